* ---------------------------------------------------------------------------
* blocks_clock.sp: clock generator driving its own loads
* ---------------------------------------------------------------------------
* The phases load the resonator, adder and quantizer as in the modulator.
* Only the clock edges are read, so the loop is left idle at VCM.

* ================================================================ stimulus
.param fs     = 30e6
.param period = {1/fs}

vvdd    vdd   0 {vdd}
vvrefp  vrefp 0 1.4
vvrefn  vrefn 0 0.4
vvcm    vcm   0 0.9
ibias   vdd   ibias 20u

vclk    clks  0 pulse(0 {vdd} {period/2} 0.3n 0.3n {period/2-0.3n} {period})
rclk    clks  clk 50
vinp    inps  0 0.9
rinp    inps  inp 50
vinn    inns  0 0.9
rinn    inns  inn 50
vrange  ranges 0 0
rrange  ranges range 50
vrst    rsts  0 {vdd}
rrst    rsts  rst_n 50

* ================================================================ clock generator and its loads
xbias   ibias vbn vbnc vbp vbpc vcmi vdd 0 bias
xclk    clk ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db ckq vdd 0 clkgen
xres    inp inn x1p x1n y yb valid range rst_n vrefp vrefn vcm vcmi
+       vbn vbnc vbp vbpc ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db vdd 0 resonator
xadd    inp inn x1p x1n vop von valid vcm vcmi vbn vbnc vbp vbpc
+       ph1 ph1d ph1db ph2 ph2d ph2db vdd 0 adder
xquant  vop von ckq y yb valid vdd 0 quantizer

.save v(ph1) v(ph2)
.options reltol=1e-3
.tran 0.05n {4*period} 0 0.2n
