* startup: supply ramp with discharged capacitors, 100 cycles
* ---------------------------------------------------------------------------
* startup.sp: start-up testbench of the core blocks
* ---------------------------------------------------------------------------
* Every node starts at 0 V (uic). The figure counts clock cycles from the
* start of the ramp until the output common mode of OTA1, OTA2 and OTA3 stays
* within 20 mV of VCM, sampled just before every clock edge. From 0 V the
* registers of the control logic come up in reset, so RES_RST_N holds the
* integrators for about the first eight cycles.

.include $ROOT/spice/adder.spice
.include $ROOT/spice/quantizer.spice
.include $ROOT/spice/venbpsd.spice
.include $ROOT/build/logic/venbpsd_ctrl.spice

* ================================================================ stimulus
.param fs      = 30e6
.param period  = {1/fs}
.param tramp   = 100n
.param tstop   = {100*period}

vvdd    vdd   0 pwl(0 0 {tramp} {vdd})
vvrefp  vrefp 0 pwl(0 0 {tramp} 1.4)
vvrefn  vrefn 0 pwl(0 0 {tramp} 0.4)
vvcm    vcm   0 pwl(0 0 {tramp} 0.9)
ibias   vdd   ibias pwl(0 0 {tramp} 20u)

vclk    clks  0 pulse(0 {vdd} {period/2} 0.3n 0.3n {period/2-0.3n} {period})
rclk    clks  clk 50
vinp    inps  0 pwl(0 0 {tramp} 0.9)
rinp    inps  inp 50
vinn    inns  0 pwl(0 0 {tramp} 0.9)
rinn    inns  inn 50
vrange  ranges 0 0
rrange  ranges range 50
vrst    rsts  0 pwl(0 0 {tramp} {vdd})
rrst    rsts  rst_n 50

* ================================================================ device under test
xdut    vdd 0 inp inn vrefp vrefn vcm ibias clk range rst_n dout venbpsd
cdout   dout  0 100f

.save v(vcm) v(xdut.xcore.x1p) v(xdut.xcore.x1n) v(xdut.xcore.xres.wp) v(xdut.xcore.xres.wn) v(xdut.xcore.vop) v(xdut.xcore.von)

.options reltol=1e-3
.options klu
.tran 0.1n {tstop} 0 0.5n uic

.control
set num_threads=1
run
let period = 1/30e6
let e1 = abs((v(xdut.xcore.x1p)+v(xdut.xcore.x1n))/2 - v(vcm))
let e2 = abs((v(xdut.xcore.xres.wp)+v(xdut.xcore.xres.wn))/2 - v(vcm))
let e3 = abs((v(xdut.xcore.vop)+v(xdut.xcore.von))/2 - v(vcm))
let e12 = (e1 + e2 + abs(e1 - e2))/2
let emax = (e12 + e3 + abs(e12 - e3))/2
let elast = emax[length(emax)-1]
let e1last = e1[length(e1)-1]
let e2last = e2[length(e2)-1]
let e3last = e3[length(e3)-1]
echo "final common-mode error: OTA1 $&e1last, OTA2 $&e2last, OTA3 $&e3last V"

* settled values, just before every clock edge; the last half cycle outside
* 20 mV sets the count, and one still outside at the end fails the row
let lastbad = 0
let m = 1
while m le 200
  let tsample = m*period/2 - 0.2e-9
  meas tran esample find emax at=$&tsample
  if esample gt 0.02
    let lastbad = m
  end
  let m = m + 1
end
let cycles = ceil(lastbad/2)
if lastbad ge 199
  let cycles = 101
  echo "common mode still off by $&elast V at 100 cycles"
end
echo "cycles = $&cycles"
.endc
.end
