* ring: resonator rings after a one-cycle kick of u at 0.7 FS
* ---------------------------------------------------------------------------
* ring.sp: resonator ringing-frequency testbench
* ---------------------------------------------------------------------------
* Y is held high and INP/INN sit on VREFP/VREFN, so the shared A0/B0 and A1/B1
* capacitors move no charge except in the kick cycle.

.include $ROOT/spice/adder.spice

* schematic cells the drawn resonator's configuration does not list
.include $ROOT/build/netlist/bias.spice
.include $ROOT/build/netlist/clkgen.spice
.include $ROOT/build/netlist/swn.spice
.include $ROOT/build/netlist/swt.spice
.include $ROOT/build/netlist/inv.spice
.include $ROOT/build/netlist/nand2.spice

* ================================================================ stimulus
.param fs      = 30e6
.param period  = {1/fs}
.param trst    = {9.75*period}
.param kick    = 12
.param tkick   = {(kick+0.75)*period}
.param tstop   = {(kick+26)*period}

vvdd    vdd   0 {vdd}
vvrefp  vrefp 0 1.4
vvrefn  vrefn 0 0.4
vvcm    vcm   0 0.9
ibias   vdd   ibias 20u

* 50 ohm sources with 0.3 ns edges
vclk    clks  0 pulse(0 {vdd} {period/2} 0.3n 0.3n {period/2-0.3n} {period})
rclk    clks  clk 50
vinp    inps  0 pwl(0 1.4  {tkick} 1.4  {tkick+0.3n} 1.25 {tkick+period} 1.25 {tkick+period+0.3n} 1.4)
rinp    inps  inp 50
vinn    inns  0 pwl(0 0.4  {tkick} 0.4  {tkick+0.3n} 0.55 {tkick+period} 0.55 {tkick+period+0.3n} 0.4)
rinn    inns  inn 50
vrange  ranges 0 {vdd*range}
rrange  ranges range 50
vrst    rsts  0 pwl(0 0 {trst} 0 {trst+0.3n} {vdd})
rrst    rsts  rst_n 50
vy      ys    0 {vdd}
ry      ys    y 200
vyb     ybs   0 0
ryb     ybs   yb 200
vvalid  valids 0 {vdd}
rvalid  valids valid 200

* ================================================================ device under test
xbias   ibias vbn vbnc vbp vbpc vcmi vdd 0 bias
xclk    clk ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db ckq vdd 0 clkgen
xdut    inp inn x1p x1n y yb valid range rst_n vrefp vrefn vcm vcmi
+       vbn vbnc vbp vbpc ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db vdd 0 resonator

* adder as the x1 load, quantizer input as its load
xadd    inp inn x1p x1n vop von valid vcm vcmi vbn vbnc vbp vbpc
+       ph1 ph1d ph1db ph2 ph2d ph2db vdd 0 adder
cvop    vop 0 20f
cvon    von 0 20f

.save v(ph2) v(x1p) v(x1n) v(xdut.wp) v(xdut.wn)

.options reltol=1e-3
.options klu
.tran 0.25n {tstop} 0 0.5n

.control
set num_threads=1
run
linearize v(ph2) v(x1p) v(x1n) v(xdut.wp) v(xdut.wn)
wrdata ring.txt v(ph2) v(x1p) v(x1n) v(xdut.wp) v(xdut.wn)
.endc
.end
