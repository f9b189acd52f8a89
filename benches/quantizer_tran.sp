quantizer decision delay and kickback, clkgen driven
* ---------------------------------------------------------------------------
* quantizer_tran.sp: quantizer decision delay and kickback
* ---------------------------------------------------------------------------

.include $ROOT/spice/quantizer.spice

* ------------------------------------------------------------------ supplies
vvdd    vdd     0       {vdd}
vvss    vss     0       0

* ------------------------------------------------------------------ clock
vclk    clksrc  0       pulse(0 {vdd} 1n 0.3n 0.3n 16.3667n 33.3333n)
rclk    clksrc  clk     50
xclk    clk ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db ckq vdd vss clkgen

* phase loads
cph1    ph1     0       0.5p
cph1b   ph1b    0       0.5p
cph1d   ph1d    0       0.5p
cph1db  ph1db   0       0.5p
cph2    ph2     0       0.5p
cph2b   ph2b    0       0.5p
cph2d   ph2d    0       0.5p
cph2db  ph2db   0       0.5p

* ------------------------------------------------------------------ input
* The differential input steps 5 ns after each CLK rising edge, one decision
* per period: +1, +1, -1, -1, +1 V, then +10, -10, -10, +10 mV, so that every
* sign meets both previous decisions.
vdiff   vid     0       pwl(0 1
+                           72.667n  1     72.967n  -1
+                           139.333n -1    139.633n  1
+                           172.667n 1     172.967n  0.01
+                           206.0n   0.01  206.3n   -0.01
+                           272.667n -0.01 272.967n  0.01)
bsrcp   srcp    0       v = 0.9 + v(vid)/2
bsrcn   srcn    0       v = 0.9 - v(vid)/2

* adder output impedance
rinp    srcp    vip     1.5k
rinn    srcn    vin     1.5k
cinp    vip     0       500f
cinn    vin     0       500f

* ------------------------------------------------------------------ device
xq      vip vin ckq y yb valid vdd vss quantizer

* gating logic loads
cy      y       0       100f
cyb     yb      0       100f
cvalid  valid   0       100f

* ------------------------------------------------------------------ run
.control
set num_threads=1
save v(ph2) v(ckq) v(y) v(yb) v(valid) v(vip) v(vin) v(srcp) v(srcn) v(vdd)
tran 10p 340n 0 20p

let vh     = v(vdd)[0]/2
let period = 33.3333n
let expect = vector(10)
compose expect values 1 1 1 0 0 1 1 0 0 1

* decision k is taken at the CLK rising edge 1 ns + k periods
let k = 2
while k < 10
  let tstart = 1n + k*period - 1n
  meas tran tph2 when v(ph2)=$&vh fall=1 td=$&tstart
  let tvalid = -1
  meas tran tvalid when v(valid)=$&vh rise=1 td=$&tstart
  let dvalid = (tvalid - tph2)*1e9
  let tcheck = tvalid + 10p
  meas tran ylevel find v(y) at=$&tcheck
  let ok = abs(ylevel/(2*vh) - expect[k]) lt 0.1
  echo "ok_valid_$&k = $&ok"
  echo "t_ph2_to_valid_$&k = $&dvalid"
  if expect[k] <> expect[k-1]
    let ty = -1
    meas tran ty when v(y)=$&vh cross=1 td=$&tstart
    let dy = (ty - tph2)*1e9
    echo "t_ph2_to_y_$&k = $&dy"
  end
  let k = k + 1
end

* kickback through one 10 mV decision and reset, input held
let kick = v(vip) - v(srcp)
meas tran kick_max max kick from=233n to=262n
meas tran kick_min min kick from=233n to=262n
let kick_pp = (kick_max - kick_min)*1e3
let kickd = v(vip) - v(vin) - v(srcp) + v(srcn)
meas tran kickd_max max kickd from=233n to=262n
meas tran kickd_min min kickd from=233n to=262n
let kickd_pp = (kickd_max - kickd_min)*1e3
echo "kickback_mv_pp = $&kick_pp"
echo "kickback_diff_mv_pp = $&kickd_pp"
.endc

.end
