* mod: whole modulator with a -6 dBFS tone, 320 cycles after reset
* ---------------------------------------------------------------------------
* mod.sp: whole-modulator testbench, tone, notch and power
* ---------------------------------------------------------------------------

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
.param tstop   = {335*period}

vvdd    vdd   0 {vdd}
vvrefp  vrefp 0 1.4
vvrefn  vrefn 0 0.4
vvcm    vcm   0 0.9
ibias   vdd   ibias 20u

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
xdut    vdd 0 inp inn vrefp vrefn vcm ibias clk range rst_n dout venbpsd
cdout   dout  0 100f

.save v(xdut.xcore.ph2) v(inp) v(inn) v(xdut.xcore.x1p) v(xdut.xcore.x1n) v(dout) v(xdut.xcore.xres.wp) v(xdut.xcore.xres.wn)
+ v(xdut.xcore.y) v(xdut.xcore.res_rst_n) i(vvdd) i(vvrefp) i(vvrefn) i(vvcm) v(vdd)

.options reltol=1e-3
.options klu
.tran 0.25n {tstop} 0 0.5n

.control
set num_threads=1
run
let period = 1/30e6
let tfrom  = 79*period
let tto    = 335*period

* power from the supply and the references, last 256 cycles
let psrc = -(v(vdd)*i(vvdd) + 1.4*i(vvrefp) + 0.4*i(vvrefn) + 0.9*i(vvcm))
meas tran pavg avg psrc from=$&tfrom to=$&tto
let power_mw = pavg*1000
echo "power_mw = $&power_mw"

linearize v(xdut.xcore.ph2) v(inp) v(inn) v(xdut.xcore.x1p) v(xdut.xcore.x1n) v(dout) v(xdut.xcore.xres.wp) v(xdut.xcore.xres.wn) v(xdut.xcore.y) v(xdut.xcore.res_rst_n)
wrdata mod.txt v(xdut.xcore.ph2) v(inp) v(inn) v(xdut.xcore.x1p) v(xdut.xcore.x1n) v(dout) v(xdut.xcore.xres.wp) v(xdut.xcore.xres.wn) v(xdut.xcore.y) v(xdut.xcore.res_rst_n)
.endc
.end
