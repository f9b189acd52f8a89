OTA2 in hold, small differential step, ff_hot
* ---------------------------------------------------------------------------
* ota_step.sp: step response of OTA2 in its hold network
* ---------------------------------------------------------------------------
* OTA2 holds with only Ci2 around it (about 0.9 feedback) and 0.2 pF of load.
* The integrator is released from reset, the CMFB runs on the real phases for
* 30 cycles, and a 10 fF capacitor then steps charge into both virtual grounds
* in opposite directions.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp 85
.param vdd=1.9

.include build/netlist/inv.spice
.include build/netlist/swn.spice
.include build/netlist/swt.spice
.include build/netlist/clkgen.spice
.include build/netlist/ota.spice
.include build/netlist/ota_core.spice
.include build/netlist/ota_cmfb.spice
.include build/netlist/bias.spice

* ================================================================ stimulus
.param t     = {1/30e6}
.param tstep = {30.6*t}

vvdd    vdd   0 {vdd}
vvcm    vcm   0 0.9
ibias   vdd   ibias 20u
vclk    clks  0 pulse(0 {vdd} {t/2} 0.3n 0.3n {t/2-0.3n} {t})
rclk    clks  clk 50
vrst    rst   0 pwl(0 {vdd} {10*t} {vdd} {10*t+0.3n} 0)
vrstn   rstn  0 pwl(0 0 {10*t} 0 {10*t+0.3n} {vdd})
vkick   kick  0 pwl(0 0 {tstep} 0 {tstep+0.1n} 1)
bkickn  kickn 0 v = -v(kick)

* ================================================================ device under test
xbias   ibias vbn vbnc vbp vbpc vcmi vdd 0 bias
xclk    clk ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db ckq vdd 0 clkgen
xota    gb ga wp wn vcm vbn vbnc vbp vbpc ph1 ph2 vdd 0 ota
xcia1   ga wp sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xcia2   ga wp sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xcia3   ga wp sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xcia4   ga wp sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xcia5   ga wp sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xcia6   ga wp sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xcia7   ga wp sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xcia8   ga wp sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xcia9   ga wp sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xcia10  ga wp sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xcib1   gb wn sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xcib2   gb wn sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xcib3   gb wn sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xcib4   gb wn sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xcib5   gb wn sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xcib6   gb wn sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xcib7   gb wn sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xcib8   gb wn sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xcib9   gb wn sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xcib10  gb wn sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xrga    ga vcmi rst 0 swn
xrgb    gb vcmi rst 0 swn
xrwp    wp vcm rst rstn vdd 0 swt
xrwn    wn vcm rst rstn vdd 0 swt
cwga    ga 0 50f
cwgb    gb 0 50f
clwp    wp 0 200f
clwn    wn 0 200f
ckga    kick  ga 10f
ckgb    kickn gb 10f

.options reltol=1e-4
.tran 0.01n {tstep+20n}

.control
set num_threads=1
run
let t = 1/30e6
let wd = v(wp) - v(wn)
let tb = 30.6*t - 1n
let te = 30.6*t + 19n
meas tran wbefore find wd at=$&tb
meas tran wfinal find wd at=$&te
let tfrom = 30.6*t
meas tran wmax max wd from=$&tfrom to=$&te
meas tran wmin min wd from=$&tfrom to=$&te
let step = wfinal - wbefore
let peak = wmax - wbefore
if step lt 0
  let peak = wmin - wbefore
end
let overshoot_pct = 100*(peak - step)/step
echo "step $&step V, peak $&peak V"
echo "overshoot_pct = $&overshoot_pct"
.endc
.end
