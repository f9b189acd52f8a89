* ---------------------------------------------------------------------------
* blocks_comparator.sp: quantizer decisions on a slow input triangle
* ---------------------------------------------------------------------------
* The differential input ramps from -span to +span and back over 2 ramp
* cycles, so each decision sees the input move by about 2 span / ramp.

* ================================================================ stimulus
.param fs     = 30e6
.param period = {1/fs}
.param span   = 10m
.param ramp   = 15
.param start  = {4*period}

vvdd    vdd   0 {vdd}
vvcm    vcm   0 0.9
ibias   vdd   ibias 20u

vclk    clks  0 pulse(0 {vdd} {period/2} 0.3n 0.3n {period/2-0.3n} {period})
rclk    clks  clk 50

* the adder's outputs, through 1 kohm and the quantizer's wire estimate
vqp     qps   0 pwl(0 {0.9-span/2} {start} {0.9-span/2} {start+ramp*period} {0.9+span/2}
+                   {start+2*ramp*period} {0.9-span/2})
rqp     qps   qp 1k
vqn     qns   0 pwl(0 {0.9+span/2} {start} {0.9+span/2} {start+ramp*period} {0.9-span/2}
+                   {start+2*ramp*period} {0.9+span/2})
rqn     qns   qn 1k
cqp     qp    0 20f
cqn     qn    0 20f

* ================================================================ clock generator and quantizer
xclk    clk ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db ckq vdd 0 clkgen
xquant  qp qn ckq y yb valid vdd 0 quantizer

.save v(ph2) v(y) v(qp) v(qn)
.options reltol=1e-3
.tran 0.1n {start+2*ramp*period+period}
