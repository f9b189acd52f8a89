* ota: differential and common-mode loop gain of every OTA network
* ---------------------------------------------------------------------------
* ota.sp: OTA gain and phase-margin testbench, one line per network
* ---------------------------------------------------------------------------
* Both loops are broken by Middlebrook's double injection, so the loading of
* the break point stays in place. The differential loop is opened at the OTA
* inputs, and its ratios are taken between the two sides, because the drawn
* OTA is not its own mirror image and one side alone carries common mode.
* The common-mode loop is opened between the CMFB capacitors of
* ota_cmfb and the sink gates of ota_core, the two cells that make up ota.
* DC paths close through 1e12 H and open for AC.

* ================================================================ network
* one unit is a 5 x 5 um MIM capacitor, 53 fF; 50 fF of wire on every node
.param u    = 53f
.param wire = 50f
.param cs   = {4*u + wire}
.param cf   = {10*u}
.param cl   = {wire}
.param ph1v = 1
.param ph2v = 0
.param vod  = 0

vvdd    vdd   0 {vdd}
vvcm    vcm   0 0.9
ibias   vdd   ibias 20u
vph1    ph1   0 {ph1v*vdd}
vph2    ph2   0 {ph2v*vdd}
xbias   ibias vbn vbnc vbp vbpc vcmi vdd 0 bias

* ---------------------------------------------------------------- differential loop
xd      gp gn outp outn vcm vbn vbnc vbp vbpc ph1 ph2 vdd 0 ota
via     gn yn dc 0 ac 0
vib     gp yp dc 0 ac 0
iia     0  yn dc 0 ac 0
iib     0  yp dc 0 ac 0
cfa     outp yn {cf}
cfb     outn yp {cf}
csa     yn 0 {cs}
csb     yp 0 {cs}
cla     outp 0 {cl}
clb     outn 0 {cl}
bfa     fa 0 v = v(vcmi) + 10*(v(outp) - v(outn) - vod)
bfb     fb 0 v = v(vcmi) - 10*(v(outp) - v(outn) - vod)
lfa     fa yn 1e12
lfb     fb yp 1e12
bdm     dm 0 v = v(vbn) + 20*((v(outp) + v(outn))/2 - v(vcm))
ldm     dm xd.cmc 1e12

* ---------------------------------------------------------------- common-mode loop
xc      cgp cgn coutp coutn ccmg vbn vbnc vbp vbpc vdd 0 ota_core
xccm    coutp coutn ccmc vcm vbn ph1 ph2 vdd 0 ota_cmfb
vic     ccmg ccmc dc 0 ac 0
iic     0 ccmc dc 0 ac 0
ccfa    coutp cgn {cf}
ccfb    coutn cgp {cf}
ccsa    cgn 0 {cs}
ccsb    cgp 0 {cs}
ccla    coutp 0 {cl}
cclb    coutn 0 {cl}
bcfa    cfa 0 v = v(vcmi) + 10*(v(coutp) - v(coutn))
bcfb    cfb 0 v = v(vcmi) - 10*(v(coutp) - v(coutn))
lcfa    cfa cgn 1e12
lcfb    cfb cgp 1e12
bcm     cm 0 v = v(vbn) + 20*((v(coutp) + v(coutn))/2 - v(vcm))
lcm     cm ccmg 1e12

* The boosted cascodes leave the solver a poor first guess at the swing
* edges, so each operating point starts from its target outputs.
.nodeset v(outp)={0.9+vod/2} v(outn)={0.9-vod/2} v(coutp)=0.9 v(coutn)=0.9

.control
set num_threads=1
let u = 53e-15
let wire = 50e-15

* ---------------------------------------------------------------- DC gain over the output range
* balanced, then 0.36 V per side each way
let vodv = vector(3)
let vodv[1] = 0.72
let vodv[2] = -0.72
let j = 0
while j lt 3
  let vodj = vodv[j]
  alterparam vod = $&vodj
  reset
  alter via acmag = 1
  alter vib acmag = -1
  op
  let vop = v(outp)
  let von = v(outn)
  echo "outputs $&vop V and $&von V"
  ac lin 1 1k 1k
  let gain_db = db(mag((v(outp) - v(outn))/(v(gp) - v(gn))))
  echo "gain_db = $&gain_db"
  let j = j + 1
end
alterparam vod = 0
alter via acmag = 0
alter vib acmag = 0

* ---------------------------------------------------------------- networks
* INT1 PH1, INT1 PH2 (range 0, 1), INT2 PH1 (range 0, 1), INT2 hold, adder
* tracking, adder hold after PH2 (gap, then PH1 before the reset), INT1 and
* INT2 in the non-overlap gap; capacitance on the virtual ground, load, and
* the phase that sets the CMFB switches (0 for the gap)
setplot const
let n = 11
let csv = vector(n)
let clv = vector(n)
let phv = vector(n)
let csv[0]  = 4*u + wire
let clv[0]  = wire
let phv[0]  = 1
let csv[1]  = 10*u + wire
let clv[1]  = 17*u + wire
let phv[1]  = 2
let csv[2]  = 20*u + wire
let clv[2]  = 17*u + wire
let phv[2]  = 2
let csv[3]  = 12*u + wire
let clv[3]  = 10*u + wire
let phv[3]  = 1
let csv[4]  = 12*u + wire
let clv[4]  = 20*u + wire
let phv[4]  = 1
let csv[5]  = wire
let clv[5]  = 200e-15
let phv[5]  = 2
let csv[6]  = 10*u + wire
let clv[6]  = 20e-15 + wire
let phv[6]  = 2
let csv[7]  = 30e-15
let clv[7]  = 50e-15
let phv[7]  = 0
let csv[8]  = 30e-15
let clv[8]  = 50e-15
let phv[8]  = 1
let csv[9]  = wire
let clv[9]  = 100e-15
let phv[9]  = 0
let csv[10] = wire
let clv[10] = 100e-15
let phv[10] = 0

let k = 0
while k lt n
  let csk = csv[k]
  let clk = clv[k]
  let p1k = phv[k] eq 1
  let p2k = phv[k] eq 2
  alterparam cs = $&csk
  alterparam cl = $&clk
  alterparam ph1v = $&p1k
  alterparam ph2v = $&p2k
  reset

  * voltage injection, both loops
  alter via acmag = 1
  alter vib acmag = -1
  alter vic acmag = 1
  ac dec 40 1k 20g
  let tv = -(v(yn) - v(yp))/(v(gn) - v(gp))
  let tvc = -v(ccmc)/v(ccmg)
  set pv = $curplot

  * current injection, both loops
  alter via acmag = 0
  alter vib acmag = 0
  alter vic acmag = 0
  alter iia acmag = 1
  alter iib acmag = -1
  alter iic acmag = 1
  ac dec 40 1k 20g
  let ix = (i(vib) - i(via))/2
  let ti = (1 - ix)/ix
  let ixc = -i(vic)
  let tic = (1 - ixc)/ixc
  let tdm = ({$pv}.tv*ti - 1)/({$pv}.tv + ti + 2)
  let tcm = ({$pv}.tvc*tic - 1)/({$pv}.tvc + tic + 2)
  let mdm = mag(tdm)
  let mcm = mag(tcm)
  let pdm = 180 + cph(tdm)*180/pi
  let pcm = 180 + cph(tcm)*180/pi
  set loopfile = ota_loop_{$&k}.txt
  wrdata $loopfile mdm pdm

  * a failed meas leaves its vector as it was, so each is preset to a value
  * that no crossover can take and checked; a network without a crossover
  * stops the deck on an undefined vector, which voids the run
  let fdm = -1
  let fcm = -1
  meas ac fdm when mdm=1 fall=1
  meas ac fcm when mcm=1 fall=1
  if fdm le 0
    echo "network $&k: no differential crossover"
    let pm_deg = no_crossover_found
  end
  if fcm le 0
    echo "network $&k: no common-mode crossover"
    let cmfb_pm_deg = no_crossover_found
  end
  let pm_deg = -1000
  let cmfb_pm_deg = -1000
  meas ac pm_deg find pdm at=fdm
  meas ac cmfb_pm_deg find pcm at=fcm
  if pm_deg lt -999
    let pm_deg = no_margin_found
  end
  if cmfb_pm_deg lt -999
    let cmfb_pm_deg = no_margin_found
  end
  let fdm_mhz = fdm/1e6
  let fcm_mhz = fcm/1e6
  echo "network $&k: crossover $&fdm_mhz MHz, common mode $&fcm_mhz MHz"
  echo "pm_deg = $&pm_deg"
  echo "cmfb_pm_deg = $&cmfb_pm_deg"

  alter iia acmag = 0
  alter iib acmag = 0
  alter iic acmag = 0
  let k = k + 1
end
.endc
.end
