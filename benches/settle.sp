* settle: integrator settling after the loop's largest transfers
* ---------------------------------------------------------------------------
* settle.sp: INT1 and INT2 settling-error testbench
* ---------------------------------------------------------------------------
* The quantizer decides a 10 mV input every cycle, so y stays +1 and VALID
* rises with the quantizer's own slow-decision delay, as in the loop.
* Idle cycles hold u = +1 FS against y = +1, so the shared capacitors move no
* charge, while the common-mode loops settle after the reset. Cycle na takes
* u = 0, the full DAC step into both integrators. Cycle na+1 takes u = ub,
* chosen so that w reaches 1.65 FS at range 0 and 0.95 FS at range 1, and
* PH2(na+1) gives INT1 the loop's largest C1 w charge.
* Each measured phase is run again 300 ns longer, and the error is the
* distance from that settled value, relative to the step.

.include $ROOT/spice/adder.spice
.include $ROOT/spice/quantizer.spice

* ================================================================ stimulus
.param fs      = 30e6
.param t       = {1/fs}
.param tr      = 0.3n
.param ub      = {-0.474 + 0.474*range}
.param na      = 15
.param s1      = 0
.param s2      = 0
.param s3      = 0
.param o1      = {s1}
.param o2      = {s1+s2}
.param o3      = {s1+s2+s3}
.param tend    = 3
.param tstop   = {(na+tend)*t+o3}

vvdd    vdd   0 {vdd}
vvrefp  vrefp 0 1.4
vvrefn  vrefn 0 0.4
vvcm    vcm   0 0.9
ibias   vdd   ibias 20u

* clock: na plain cycles, then PH1(na) longer by s1, PH1(na+1) by s2 and
* PH2(na+1) by s3
vclka   clka  0 pulse(0 {vdd} {0.5*t} {tr} {tr} {0.5*t-tr} {t} {na})
vclkb   clks  clka pwl(0 0
+ {(na+0.5)*t} 0 {(na+0.5)*t+tr} {vdd} {(na+1)*t+o1} {vdd} {(na+1)*t+o1+tr} 0
+ {(na+1.5)*t+o1} 0 {(na+1.5)*t+o1+tr} {vdd} {(na+2)*t+o2} {vdd} {(na+2)*t+o2+tr} 0
+ {(na+2.5)*t+o3} 0 {(na+2.5)*t+o3+tr} {vdd} {(na+3)*t+o3} {vdd} {(na+3)*t+o3+tr} 0
+ {(na+3.5)*t+o3} 0 {(na+3.5)*t+o3+tr} {vdd} {(na+4)*t+o3} {vdd} {(na+4)*t+o3+tr} 0)
rclk    clks  clk 50

* u changes in mid PH1 and is sampled at the end of PH2
vinp    inps  0 pwl(0 1.4 {(na-0.25)*t} 1.4 {(na-0.25)*t+tr} 0.9 {(na+0.75)*t} 0.9
+ {(na+0.75)*t+tr} {0.9+ub/2} {(na+1.75)*t+o1} {0.9+ub/2} {(na+1.75)*t+o1+tr} 1.4)
rinp    inps  inp 50
vinn    inns  0 pwl(0 0.4 {(na-0.25)*t} 0.4 {(na-0.25)*t+tr} 0.9 {(na+0.75)*t} 0.9
+ {(na+0.75)*t+tr} {0.9-ub/2} {(na+1.75)*t+o1} {0.9-ub/2} {(na+1.75)*t+o1+tr} 0.4)
rinn    inns  inn 50
vrange  ranges 0 {vdd*range}
rrange  ranges range 50
vrst    rsts  0 pwl(0 0 {2.25*t} 0 {2.25*t+tr} {vdd})
rrst    rsts  rst_n 50

* 10 mV quantizer input, the slow decision
vqp     qps   0 0.905
rqp     qps   qp 1k
vqn     qns   0 0.895
rqn     qns   qn 1k

* ================================================================ device under test
xbias   ibias vbn vbnc vbp vbpc vcmi vdd 0 bias
xclk    clk ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db ckq vdd 0 clkgen
xdut    inp inn x1p x1n y yb valid range rst_n vrefp vrefn vcm vcmi
+       vbn vbnc vbp vbpc ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db vdd 0 resonator
xadd    inp inn x1p x1n vop von valid vcm vcmi vbn vbnc vbp vbpc
+       ph1 ph1d ph1db ph2 ph2d ph2db vdd 0 adder
xquant  qp qn ckq y yb valid vdd 0 quantizer

* adder output loaded as by the quantizer input
cvop    vop 0 20f
cvon    von 0 20f

.save v(ph1) v(ph2) v(valid) v(x1p) v(x1n) v(xdut.wp) v(xdut.wn) v(vdd)

.options method=gear reltol=1e-4
.options klu
.tran 0.05n {tstop} 0 0.2n

.control
set num_threads=1
set na = 15
let k = 0.421

* ---------------------------------------------------------------- nominal clock
run
let t = 1/30e6
let half = v(vdd)[0]/2
let x1d = v(x1p) - v(x1n)
let wd = v(xdut.wp) - v(xdut.wn)
let td6 = ($na+0.2)*t
let td7 = ($na+1.2)*t
meas tran ta0 when v(ph1)=half rise=1 td=$&td6
meas tran ta1 when v(ph1)=half fall=1 td=$&td6
meas tran tb0 when v(ph1)=half rise=1 td=$&td7
meas tran tb1 when v(ph1)=half fall=1 td=$&td7
meas tran tb2 when v(ph2)=half fall=1 td=$&tb1
meas tran tv when v(valid)=half rise=1 td=$&td6
meas tran tp when v(ph2)=half fall=1 td=$&td6
meas tran xa0 find x1d at=$&ta0
meas tran wa0 find wd at=$&ta0
meas tran xa1 find x1d at=$&ta1
meas tran wa1 find wd at=$&ta1
meas tran xb0 find x1d at=$&tb0
meas tran wb0 find wd at=$&tb0
meas tran xb1 find x1d at=$&tb1
meas tran wb1 find wd at=$&tb1
meas tran xb2 find x1d at=$&tb2
let x1c = (v(x1p) + v(x1n))/2 - 0.9
let wc = (v(xdut.wp) + v(xdut.wn))/2 - 0.9
meas tran x1cm find x1c at=$&ta0
meas tran wcm find wc at=$&ta0
let cm_mv = 1000*max(abs(x1cm), abs(wcm))
echo "output common mode off VCM before the steps: $&cm_mv mV"
let valid_ns = (tv - tp)*1e9
let wfs = wb1/k
echo "valid after PH2 falls: $&valid_ns ns, w(7) = $&wfs FS"
set xa0 = $&xa0
set wa0 = $&wa0
set xa1 = $&xa1
set wa1 = $&wa1
set xb0 = $&xb0
set wb0 = $&wb0
set xb1 = $&xb1
set wb1 = $&wb1
set xb2 = $&xb2

* ---------------------------------------------------------------- PH1(6) held 300 ns longer
* every run stops half a cycle after its last measured edge
alterparam s1=300n
alterparam tend=1.5
reset
run
let t = 1/30e6
let half = v(vdd)[0]/2
let x1d = v(x1p) - v(x1n)
let wd = v(xdut.wp) - v(xdut.wn)
let td6 = ($na+0.2)*t
meas tran tl when v(ph1)=half fall=1 td=$&td6
meas tran xl find x1d at=$&tl
meas tran wl find wd at=$&tl
set xal = $&xl
set wal = $&wl

* ---------------------------------------------------------------- PH1(7) held 300 ns longer
alterparam s1=0
alterparam s2=300n
alterparam tend=2.5
reset
run
let t = 1/30e6
let half = v(vdd)[0]/2
let x1d = v(x1p) - v(x1n)
let wd = v(xdut.wp) - v(xdut.wn)
let td7 = ($na+1.2)*t
meas tran tl when v(ph1)=half fall=1 td=$&td7
meas tran xl find x1d at=$&tl
meas tran wl find wd at=$&tl
set xbl = $&xl
set wbl = $&wl

* ---------------------------------------------------------------- PH2(7) held 300 ns longer
alterparam s2=0
alterparam s3=300n
alterparam tend=3
reset
run
let t = 1/30e6
let half = v(vdd)[0]/2
let x1d = v(x1p) - v(x1n)
let td7 = ($na+1.2)*t
meas tran tb1 when v(ph1)=half fall=1 td=$&td7
meas tran tl when v(ph2)=half fall=1 td=$&tb1
meas tran xl find x1d at=$&tl
set xcl = $&xl

* ---------------------------------------------------------------- errors
let err_int1_dac = 100*abs($xa1 - $xal)/abs($xal - $xa0)
let err_int2_dac = 100*abs($wa1 - $wal)/abs($wal - $wa0)
let err_int1_ph1 = 100*abs($xb1 - $xbl)/abs($xbl - $xb0)
let err_int2_ph1 = 100*abs($wb1 - $wbl)/abs($wbl - $wb0)
let err_int1_ph2 = 100*abs($xb2 - $xcl)/abs($xcl - $xb1)
echo "steps: int1 dac $xa0 to $xal, int2 dac $wa0 to $wal"
echo "steps: int1 ph1 $xb0 to $xbl, int2 ph1 $wb0 to $wbl, int1 c1 w $xb1 to $xcl"
echo "err_pct = $&err_int1_dac"
echo "err_pct = $&err_int2_dac"
echo "err_pct = $&err_int1_ph1"
echo "err_pct = $&err_int2_ph1"
echo "err_pct = $&err_int1_ph2"
.endc
.end
