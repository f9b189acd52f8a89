* ---------------------------------------------------------------------------
* blocks_ota.sp: OTA in one closed network, for the model's block runs
* ---------------------------------------------------------------------------
* Included by the wrapper decks of tcl/blocks.tcl, which set the network and
* add the analyses. The differential loop is broken by double injection at
* the OTA inputs as in ota.sp. Its DC paths close through noiseless 1 Tohm
* resistors rather than 1e12 H, because a transient with the inductors
* there stops on a vanishing time step. At 1 kHz the resistors load the
* 0.5 pF nodes by 0.02 %, and over a 14 ns step they hold their charge.
* The CMFB control node keeps its inductor, since a CMFB switch holds that
* node at DC and would win against a resistor.

* ================================================================ network
.param u     = 53f
.param wire  = 50f
.param cs    = {4*u + wire}
.param cf    = {10*u}
.param cl    = {wire}
.param ph1v  = 1
.param ph2v  = 0
.param vod   = 0
.param vstep = 0

vvdd    vdd   0 {vdd}
vvcm    vcm   0 0.9
ibias   vdd   ibias 20u
vph1    ph1   0 {ph1v*vdd}
vph2    ph2   0 {ph2v*vdd}
xbias   ibias vbn vbnc vbp vbpc vcmi vdd 0 bias

xd      gp gn outp outn vcm vbn vbnc vbp vbpc ph1 ph2 vdd 0 ota
via     gn yn dc 0 ac 0
vib     gp yp dc 0 ac 0
iia     0  yn dc 0 ac 0
iib     0  yp dc 0 ac 0
cfa     outp yn {cf}
cfb     outn yp {cf}
csa     yn sa {cs}
csb     yp sb {cs}
cla     outp 0 {cl}
clb     outn 0 {cl}

* ---------------------------------------------------------------- large step on the sampling plates
* A differential step of vstep on the plates moves the output by about
* vstep cs/cf, and is zero for DC and AC.
vsa     sas   0 pwl(0 0 1n 0 1.3n {-vstep/2})
rsa     sas   sa 50
vsb     sbs   0 pwl(0 0 1n 0 1.3n {vstep/2})
rsb     sbs   sb 50

* ---------------------------------------------------------------- bias loops
* The differential drive is limited to 0.15 V per side, so a demand beyond
* the swing leaves the OTA clipped instead of pulling the inputs apart.
bfa     fa 0 v = v(vcmi) + 0.15*tanh(66.7*(v(outp) - v(outn) - vod))
bfb     fb 0 v = v(vcmi) - 0.15*tanh(66.7*(v(outp) - v(outn) - vod))
rfa     fa yn 1e12 noisy=0
rfb     fb yp 1e12 noisy=0
bdm     dm 0 v = v(vbn) + 20*((v(outp) + v(outn))/2 - v(vcm))
ldm     dm xd.cmc 1e12

* ---------------------------------------------------------------- unit capacitor probe
xunit   cu 0 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
vcu     cu 0 dc 0.9 ac 1

.nodeset v(outp)={0.9+vod/2} v(outn)={0.9-vod/2}
