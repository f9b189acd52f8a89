* power: supply power of each block of the running modulator
* ---------------------------------------------------------------------------
* power.sp: power per block, -6 dBFS tone, 32 cycles
* ---------------------------------------------------------------------------
* The stimulus is that of the mod bench. Each block of venbpsd_core has a
* supply source of its own, all at {vdd}, and IBIAS is drawn from the bias
* supply. The average is taken over 32 cycles, from 20 cycles after the
* integrators are released.

.include $ROOT/spice/adder.spice
.include $ROOT/spice/quantizer.spice
.include $ROOT/spice/venbpsd.spice
.include $ROOT/build/logic/venbpsd_ctrl.spice

* ================================================================ stimulus
.param fs      = 30e6
.param period  = {1/fs}
.param bin     = {43 + 21*range}
.param ftone   = {bin*fs/256}
.param amp     = 0.25
.param trst    = {3.75*period}
.param tstop   = {65*period}

vvddb   vddb  0 {vdd}
vvddc   vddc  0 {vdd}
vvddr   vddr  0 {vdd}
vvdda   vdda  0 {vdd}
vvddq   vddq  0 {vdd}
vvddl   vddl  0 {vdd}
vvrefp  vrefp 0 1.4
vvrefn  vrefn 0 0.4
vvcm    vcm   0 0.9
ibias   vddb  ibias 20u

* 50 ohm sources with 0.3 ns edges
vclk    clks  0 pulse(0 {vdd} {period/2} 0.3n 0.3n {period/2-0.3n} {period})
rclk    clks  clk 50
vinp    inps  0 sin(0.9 {amp} {ftone} {trst})
rinp    inps  inp 50
vinn    inns  0 sin(0.9 {-amp} {ftone} {trst})
rinn    inns  inn 50
vrange  ranges 0 {vdd*range}
rrange  ranges range 50
vrst    rsts  0 pwl(0 0 {trst} 0 {trst+0.3n} {vdd})
rrst    rsts  rst_n 50

* ================================================================ device under test
xdut    vddb vddc vddr vdda vddq vddl 0 inp inn vrefp vrefn vcm ibias clk range rst_n dout
+       venbpsd_core
cdout   dout  0 100f

.save i(vvddb) i(vvddc) i(vvddr) i(vvdda) i(vvddq) i(vvddl) i(vvrefp) i(vvrefn) i(vvcm)
+ v(xdut.res_rst_n)

.options reltol=1e-3
.options klu
.tran 0.25n {tstop} 0 0.5n

.control
set num_threads=1
run
let period = 1/30e6
let supply = @vvddb[dc]
let half   = supply/2

* release of the integrators, the one rising edge of RES_RST_N
let release = -1
meas tran release when v(xdut.res_rst_n)=$&half rise=1
if release le 0
  echo "RES_RST_N never rises"
  let p_total_mw = no_release_found
end
let tfrom = release + 20*period
let tto   = tfrom + 32*period

* ---------------------------------------------------------------- blocks
meas tran ib avg i(vvddb) from=$&tfrom to=$&tto
meas tran ic avg i(vvddc) from=$&tfrom to=$&tto
meas tran ir avg i(vvddr) from=$&tfrom to=$&tto
meas tran ia avg i(vvdda) from=$&tfrom to=$&tto
meas tran iq avg i(vvddq) from=$&tfrom to=$&tto
meas tran il avg i(vvddl) from=$&tfrom to=$&tto
meas tran irp avg i(vvrefp) from=$&tfrom to=$&tto
meas tran irn avg i(vvrefn) from=$&tfrom to=$&tto
meas tran icm avg i(vvcm) from=$&tfrom to=$&tto

let p_bias_mw      = -1000*supply*ib
let p_clock_mw     = -1000*supply*ic
let p_resonator_mw = -1000*supply*ir
let p_adder_mw     = -1000*supply*ia
let p_quantizer_mw = -1000*supply*iq
let p_logic_mw     = -1000*supply*il
let p_refs_mw      = -1000*(1.4*irp + 0.4*irn + 0.9*icm)
let p_total_mw     = p_bias_mw + p_clock_mw + p_resonator_mw + p_adder_mw + p_quantizer_mw + p_logic_mw + p_refs_mw
echo "p_bias_mw = $&p_bias_mw"
echo "p_clock_mw = $&p_clock_mw"
echo "p_resonator_mw = $&p_resonator_mw"
echo "p_adder_mw = $&p_adder_mw"
echo "p_quantizer_mw = $&p_quantizer_mw"
echo "p_logic_mw = $&p_logic_mw"
echo "p_refs_mw = $&p_refs_mw"
echo "p_total_mw = $&p_total_mw"
.endc
.end
