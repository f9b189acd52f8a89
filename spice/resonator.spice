* ---------------------------------------------------------------------------
* resonator.spice: two-integrator resonator with the C1 bank
* ---------------------------------------------------------------------------
* Unit capacitor: sky130_fd_pr__cap_mim_m3_1 5 x 5 um, top plate (first node)
* on the virtual-ground side, bottom plate on the driven side.

.subckt resonator INP INN X1P X1N Y YB VALID RANGE RST_N VREFP VREFN VCM VCMI
+ VBN VBNC VBP VBPC PH1 PH1B PH1D PH1DB PH2 PH2B PH2D PH2DB VDD VSS

* ================================================================ control gates
* DAC select, only after the quantizer is valid in PH1D
xgdyn   PH1D VALID Y  dyn  VDD VSS nand3
xgdy    dyn  dy             VDD VSS inv
xgdybn  PH1D VALID YB dybn VDD VSS nand3
xgdyb   dybn dyb            VDD VSS inv

* integrator reset
xgrst   RST_N rst           VDD VSS inv
xgrstn  rst  rstn           VDD VSS inv

* C1 bank select
xgrb    RANGE rb            VDD VSS inv
xgwn    PH1D RANGE gwn      VDD VSS nand2
xgw     gwn  gw             VDD VSS inv
xglb    PH2D rb  glb        VDD VSS nor2
xgl     glb  gl             VDD VSS inv
xgrvb   PH1  rb  grvb       VDD VSS nor2
xgrv    grvb grv            VDD VSS inv
xggvn   PH2  RANGE ggvn     VDD VSS nand2
xggv    ggvn ggv            VDD VSS inv

* ================================================================ OTA1, INT1
xota1   g1b g1a X1P X1N VCM VBN VBNC VBP VBPC PH1 PH2 VDD VSS ota

* Ci1, 10 units per side
xci1p1  g1a X1P sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xci1p2  g1a X1P sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xci1p3  g1a X1P sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xci1p4  g1a X1P sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xci1p5  g1a X1P sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xci1p6  g1a X1P sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xci1p7  g1a X1P sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xci1p8  g1a X1P sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xci1p9  g1a X1P sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xci1p10 g1a X1P sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xci1n1  g1b X1N sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xci1n2  g1b X1N sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xci1n3  g1b X1N sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xci1n4  g1b X1N sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xci1n5  g1b X1N sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xci1n6  g1b X1N sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xci1n7  g1b X1N sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xci1n8  g1b X1N sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xci1n9  g1b X1N sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xci1n10 g1b X1N sky130_fd_pr__cap_mim_m3_1 W=5 L=5

* INT1 reset
xr1ga   g1a VCMI rst VSS swn
xr1gb   g1b VCMI rst VSS swn
xr1xp   X1P VCM  rst rstn VDD VSS swt
xr1xn   X1N VCM  rst rstn VDD VSS swt

* ---------------------------------------------------------------- A0/B0, 4 units per side
* samples u in PH2, meets VREF(y) in PH1; one capacitor gives A0 = B0
xa0p1   ra0p la0p sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xa0p2   ra0p la0p sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xa0p3   ra0p la0p sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xa0p4   ra0p la0p sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xa0n1   ra0n la0n sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xa0n2   ra0n la0n sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xa0n3   ra0n la0n sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xa0n4   ra0n la0n sky130_fd_pr__cap_mim_m3_1 W=5 L=5

xsa0pu  la0p INP   PH2D PH2DB VDD VSS swt
xsa0pr  la0p VREFP dyn  VDD swp
xsa0pf  la0p VREFN dyb  VSS swn
xsa0pc  ra0p VCMI  PH2  VSS swn
xsa0pg  ra0p g1a   PH1  VSS swn
xsa0nu  la0n INN   PH2D PH2DB VDD VSS swt
xsa0nr  la0n VREFP dybn VDD swp
xsa0nf  la0n VREFN dy   VSS swn
xsa0nc  ra0n VCMI  PH2  VSS swn
xsa0ng  ra0n g1b   PH1  VSS swn

* ---------------------------------------------------------------- C1 bank, fixed half, 10 units per side
* samples w in PH1, gives -C1 w to INT1 in PH2 (crossed)
xc1fp1  rc1fp lc1fp sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xc1fp2  rc1fp lc1fp sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xc1fp3  rc1fp lc1fp sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xc1fp4  rc1fp lc1fp sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xc1fp5  rc1fp lc1fp sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xc1fp6  rc1fp lc1fp sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xc1fp7  rc1fp lc1fp sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xc1fp8  rc1fp lc1fp sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xc1fp9  rc1fp lc1fp sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xc1fp10 rc1fp lc1fp sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xc1fn1  rc1fn lc1fn sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xc1fn2  rc1fn lc1fn sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xc1fn3  rc1fn lc1fn sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xc1fn4  rc1fn lc1fn sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xc1fn5  rc1fn lc1fn sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xc1fn6  rc1fn lc1fn sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xc1fn7  rc1fn lc1fn sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xc1fn8  rc1fn lc1fn sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xc1fn9  rc1fn lc1fn sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xc1fn10 rc1fn lc1fn sky130_fd_pr__cap_mim_m3_1 W=5 L=5

xsc1fpw1 lc1fp wp    PH1D PH1DB VDD VSS swt
xsc1fpw2 lc1fp wp    PH1D PH1DB VDD VSS swt
xsc1fpm1 lc1fp VCM   PH2D PH2DB VDD VSS swt
xsc1fpm2 lc1fp VCM   PH2D PH2DB VDD VSS swt
xsc1fpm3 lc1fp VCM   PH2D PH2DB VDD VSS swt
xsc1fpm4 lc1fp VCM   PH2D PH2DB VDD VSS swt
xsc1fpm5 lc1fp VCM   PH2D PH2DB VDD VSS swt
xsc1fpm6 lc1fp VCM   PH2D PH2DB VDD VSS swt
xsc1fpc1 rc1fp VCMI  PH1  VSS swn
xsc1fpc2 rc1fp VCMI  PH1  VSS swn
xsc1fpg1 rc1fp g1b   PH2  VSS swn
xsc1fpg2 rc1fp g1b   PH2  VSS swn
xsc1fpg3 rc1fp g1b   PH2  VSS swn
xsc1fpg4 rc1fp g1b   PH2  VSS swn
xsc1fnw1 lc1fn wn    PH1D PH1DB VDD VSS swt
xsc1fnw2 lc1fn wn    PH1D PH1DB VDD VSS swt
xsc1fnm1 lc1fn VCM   PH2D PH2DB VDD VSS swt
xsc1fnm2 lc1fn VCM   PH2D PH2DB VDD VSS swt
xsc1fnm3 lc1fn VCM   PH2D PH2DB VDD VSS swt
xsc1fnm4 lc1fn VCM   PH2D PH2DB VDD VSS swt
xsc1fnm5 lc1fn VCM   PH2D PH2DB VDD VSS swt
xsc1fnm6 lc1fn VCM   PH2D PH2DB VDD VSS swt
xsc1fnc1 rc1fn VCMI  PH1  VSS swn
xsc1fnc2 rc1fn VCMI  PH1  VSS swn
xsc1fng1 rc1fn g1a   PH2  VSS swn
xsc1fng2 rc1fn g1a   PH2  VSS swn
xsc1fng3 rc1fn g1a   PH2  VSS swn
xsc1fng4 rc1fn g1a   PH2  VSS swn

* ---------------------------------------------------------------- C1 bank, switched half, 10 units per side
* Off (RANGE low), its plates rest on VCM and VCMI, so its switch parasitics
* never reach a virtual ground.
xc1sp1  rc1sp lc1sp sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xc1sp2  rc1sp lc1sp sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xc1sp3  rc1sp lc1sp sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xc1sp4  rc1sp lc1sp sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xc1sp5  rc1sp lc1sp sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xc1sp6  rc1sp lc1sp sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xc1sp7  rc1sp lc1sp sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xc1sp8  rc1sp lc1sp sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xc1sp9  rc1sp lc1sp sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xc1sp10 rc1sp lc1sp sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xc1sn1  rc1sn lc1sn sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xc1sn2  rc1sn lc1sn sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xc1sn3  rc1sn lc1sn sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xc1sn4  rc1sn lc1sn sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xc1sn5  rc1sn lc1sn sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xc1sn6  rc1sn lc1sn sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xc1sn7  rc1sn lc1sn sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xc1sn8  rc1sn lc1sn sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xc1sn9  rc1sn lc1sn sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xc1sn10 rc1sn lc1sn sky130_fd_pr__cap_mim_m3_1 W=5 L=5

xsc1spw1 lc1sp wp    gw   gwn VDD VSS swt
xsc1spw2 lc1sp wp    gw   gwn VDD VSS swt
xsc1spm1 lc1sp VCM   gl   glb VDD VSS swt
xsc1spm2 lc1sp VCM   gl   glb VDD VSS swt
xsc1spm3 lc1sp VCM   gl   glb VDD VSS swt
xsc1spm4 lc1sp VCM   gl   glb VDD VSS swt
xsc1spm5 lc1sp VCM   gl   glb VDD VSS swt
xsc1spm6 lc1sp VCM   gl   glb VDD VSS swt
xsc1spc1 rc1sp VCMI  grv  VSS swn
xsc1spc2 rc1sp VCMI  grv  VSS swn
xsc1spg1 rc1sp g1b   ggv  VSS swn
xsc1spg2 rc1sp g1b   ggv  VSS swn
xsc1spg3 rc1sp g1b   ggv  VSS swn
xsc1spg4 rc1sp g1b   ggv  VSS swn
xsc1snw1 lc1sn wn    gw   gwn VDD VSS swt
xsc1snw2 lc1sn wn    gw   gwn VDD VSS swt
xsc1snm1 lc1sn VCM   gl   glb VDD VSS swt
xsc1snm2 lc1sn VCM   gl   glb VDD VSS swt
xsc1snm3 lc1sn VCM   gl   glb VDD VSS swt
xsc1snm4 lc1sn VCM   gl   glb VDD VSS swt
xsc1snm5 lc1sn VCM   gl   glb VDD VSS swt
xsc1snm6 lc1sn VCM   gl   glb VDD VSS swt
xsc1snc1 rc1sn VCMI  grv  VSS swn
xsc1snc2 rc1sn VCMI  grv  VSS swn
xsc1sng1 rc1sn g1a   ggv  VSS swn
xsc1sng2 rc1sn g1a   ggv  VSS swn
xsc1sng3 rc1sn g1a   ggv  VSS swn
xsc1sng4 rc1sn g1a   ggv  VSS swn

* ================================================================ OTA2, INT2
xota2   g2b g2a wp wn VCM VBN VBNC VBP VBPC PH1 PH2 VDD VSS ota

* Ci2, 10 units per side
xci2p1  g2a wp sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xci2p2  g2a wp sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xci2p3  g2a wp sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xci2p4  g2a wp sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xci2p5  g2a wp sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xci2p6  g2a wp sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xci2p7  g2a wp sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xci2p8  g2a wp sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xci2p9  g2a wp sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xci2p10 g2a wp sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xci2n1  g2b wn sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xci2n2  g2b wn sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xci2n3  g2b wn sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xci2n4  g2b wn sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xci2n5  g2b wn sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xci2n6  g2b wn sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xci2n7  g2b wn sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xci2n8  g2b wn sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xci2n9  g2b wn sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xci2n10 g2b wn sky130_fd_pr__cap_mim_m3_1 W=5 L=5

* INT2 reset
xr2ga   g2a VCMI rst VSS swn
xr2gb   g2b VCMI rst VSS swn
xr2wp   wp  VCM  rst rstn VDD VSS swt
xr2wn   wn  VCM  rst rstn VDD VSS swt

* ---------------------------------------------------------------- C0, 10 units per side
* samples x1 in PH2, gives +C0 x1 to INT2 in PH1
xc0p1   rc0p lc0p sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xc0p2   rc0p lc0p sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xc0p3   rc0p lc0p sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xc0p4   rc0p lc0p sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xc0p5   rc0p lc0p sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xc0p6   rc0p lc0p sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xc0p7   rc0p lc0p sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xc0p8   rc0p lc0p sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xc0p9   rc0p lc0p sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xc0p10  rc0p lc0p sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xc0n1   rc0n lc0n sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xc0n2   rc0n lc0n sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xc0n3   rc0n lc0n sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xc0n4   rc0n lc0n sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xc0n5   rc0n lc0n sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xc0n6   rc0n lc0n sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xc0n7   rc0n lc0n sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xc0n8   rc0n lc0n sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xc0n9   rc0n lc0n sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xc0n10  rc0n lc0n sky130_fd_pr__cap_mim_m3_1 W=5 L=5

xsc0px1 lc0p X1P   PH2D PH2DB VDD VSS swt
xsc0px2 lc0p X1P   PH2D PH2DB VDD VSS swt
xsc0pm1 lc0p VCM   PH1D PH1DB VDD VSS swt
xsc0pm2 lc0p VCM   PH1D PH1DB VDD VSS swt
xsc0pc1 rc0p VCMI  PH2  VSS swn
xsc0pc2 rc0p VCMI  PH2  VSS swn
xsc0pg1 rc0p g2a   PH1  VSS swn
xsc0pg2 rc0p g2a   PH1  VSS swn
xsc0nx1 lc0n X1N   PH2D PH2DB VDD VSS swt
xsc0nx2 lc0n X1N   PH2D PH2DB VDD VSS swt
xsc0nm1 lc0n VCM   PH1D PH1DB VDD VSS swt
xsc0nm2 lc0n VCM   PH1D PH1DB VDD VSS swt
xsc0nc1 rc0n VCMI  PH2  VSS swn
xsc0nc2 rc0n VCMI  PH2  VSS swn
xsc0ng1 rc0n g2b   PH1  VSS swn
xsc0ng2 rc0n g2b   PH1  VSS swn

* ---------------------------------------------------------------- A1/B1, 2 units per side
xa1p1   ra1p la1p sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xa1p2   ra1p la1p sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xa1n1   ra1n la1n sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xa1n2   ra1n la1n sky130_fd_pr__cap_mim_m3_1 W=5 L=5

xsa1pu  la1p INP   PH2D PH2DB VDD VSS swt
xsa1pr  la1p VREFP dyn  VDD swp
xsa1pf  la1p VREFN dyb  VSS swn
xsa1pc  ra1p VCMI  PH2  VSS swn
xsa1pg  ra1p g2a   PH1  VSS swn
xsa1nu  la1n INN   PH2D PH2DB VDD VSS swt
xsa1nr  la1n VREFP dybn VDD swp
xsa1nf  la1n VREFN dy   VSS swn
xsa1nc  ra1n VCMI  PH2  VSS swn
xsa1ng  ra1n g2b   PH1  VSS swn

.ends resonator
