v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota_cmfb.sch  switched-capacitor common-mode feedback} -200 -700 0 0 0.5 0.5 {}
C {devices/ipin.sym} -200 -540 0 0 {name=p1 lab=OUTP}
C {devices/ipin.sym} -200 -500 0 0 {name=p2 lab=OUTN}
C {devices/opin.sym} -180 -460 0 0 {name=p3 lab=CMC}
C {devices/ipin.sym} -200 -420 0 0 {name=p4 lab=VCM}
C {devices/ipin.sym} -200 -380 0 0 {name=p5 lab=VBN}
C {devices/ipin.sym} -200 -340 0 0 {name=p6 lab=PH1}
C {devices/ipin.sym} -200 -300 0 0 {name=p7 lab=PH2}
C {devices/iopin.sym} -200 -260 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -200 -220 0 0 {name=p9 lab=VSS}
T {PH1: refresh capacitors between VCM and VBN, the sink gate voltage of the balance} 100 -640 0 0 0.2 0.2 {}
T {PH2: refresh capacitors between the outputs and CMC} 100 -615 0 0 0.2 0.2 {}
T {switches: lvt N 0.5/0.15 with lvt P 0.5/0.35, little charge on 106 fF} 100 -590 0 0 0.2 0.2 {}
T {sense, two units a side} 380 -480 0 0 0.2 0.2 {}
N 100 -400 300 -400 {lab=OUTP}
N 300 -400 400 -400 {lab=OUTP}
N 400 -400 460 -400 {lab=OUTP}
C {devices/lab_pin.sym} 100 -400 0 0 {name=l1 sig_type=std_logic lab=OUTP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -370 2 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 -370 2 0 {name=C2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
N 400 -340 460 -340 {lab=CMC}
N 460 -340 900 -340 {lab=CMC}
N 100 400 300 400 {lab=OUTN}
N 300 400 400 400 {lab=OUTN}
N 400 400 460 400 {lab=OUTN}
C {devices/lab_pin.sym} 100 400 0 0 {name=l2 sig_type=std_logic lab=OUTN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 370 0 0 {name=C3 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 370 0 0 {name=C4 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
N 400 340 460 340 {lab=CMC}
N 460 340 900 340 {lab=CMC}
N 900 -340 900 -20 {lab=CMC}
N 900 -20 900 0 {lab=CMC}
N 900 0 900 20 {lab=CMC}
N 900 20 900 340 {lab=CMC}
N 900 0 1000 0 {lab=CMC}
C {devices/lab_pin.sym} 1000 0 2 0 {name=l3 sig_type=std_logic lab=CMC}
T {refresh, two units a side, about 13 % of the error a cycle} 540 -260 0 0 0.2 0.2 {}
N 300 -200 400 -200 {lab=LRP}
N 400 -200 560 -200 {lab=LRP}
N 560 -200 620 -200 {lab=LRP}
C {devices/lab_pin.sym} 480 -200 1 0 {name=l4 sig_type=std_logic lab=LRP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 -170 2 0 {name=C5 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 -170 2 0 {name=C6 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
N 560 -140 600 -140 {lab=RRP}
N 600 -140 620 -140 {lab=RRP}
N 620 -140 760 -140 {lab=RRP}
C {devices/lab_pin.sym} 700 -140 1 0 {name=l5 sig_type=std_logic lab=RRP}
N 300 200 400 200 {lab=LRN}
N 400 200 560 200 {lab=LRN}
N 560 200 620 200 {lab=LRN}
C {devices/lab_pin.sym} 480 200 3 0 {name=l6 sig_type=std_logic lab=LRN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 170 0 0 {name=C7 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 170 0 0 {name=C8 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
N 560 140 600 140 {lab=RRN}
N 600 140 620 140 {lab=RRN}
N 620 140 760 140 {lab=RRN}
C {devices/lab_pin.sym} 700 140 3 0 {name=l7 sig_type=std_logic lab=RRN}
N 400 -80 400 0 {lab=VCM}
N 400 0 400 80 {lab=VCM}
C {devices/lab_pin.sym} 400 0 0 0 {name=l8 sig_type=std_logic lab=VCM}
N 600 -20 600 0 {lab=VBN}
N 600 0 600 20 {lab=VBN}
C {devices/lab_pin.sym} 600 0 0 0 {name=l9 sig_type=std_logic lab=VBN}
N 760 -20 900 -20 {lab=CMC}
N 760 20 900 20 {lab=CMC}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 -290 0 0 {name=M1
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 -290 0 1 {name=M2
L=0.35
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 280 -320 300 -320 {lab=OUTP}
N 300 -320 320 -320 {lab=OUTP}
N 280 -260 300 -260 {lab=LRP}
N 300 -260 320 -260 {lab=LRP}
N 300 -320 300 -400 {lab=OUTP}
N 300 -260 300 -200 {lab=LRP}
C {devices/lab_pin.sym} 240 -290 0 0 {name=l10 sig_type=std_logic lab=PH2}
C {devices/lab_pin.sym} 360 -290 2 0 {name=l11 sig_type=std_logic lab=PH2B}
C {devices/lab_pin.sym} 280 -290 2 0 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 -290 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 -110 0 0 {name=M3
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 -110 0 1 {name=M4
L=0.35
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 380 -140 400 -140 {lab=LRP}
N 400 -140 420 -140 {lab=LRP}
N 380 -80 400 -80 {lab=VCM}
N 400 -80 420 -80 {lab=VCM}
N 400 -140 400 -200 {lab=LRP}
C {devices/lab_pin.sym} 340 -110 0 0 {name=l14 sig_type=std_logic lab=PH1}
C {devices/lab_pin.sym} 460 -110 2 0 {name=l15 sig_type=std_logic lab=PH1B}
C {devices/lab_pin.sym} 380 -110 2 0 {name=l16 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 -110 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 -50 0 0 {name=M5
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 -50 0 1 {name=M6
L=0.35
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 580 -80 600 -80 {lab=RRP}
N 600 -80 620 -80 {lab=RRP}
N 580 -20 600 -20 {lab=VBN}
N 600 -20 620 -20 {lab=VBN}
N 600 -80 600 -140 {lab=RRP}
C {devices/lab_pin.sym} 540 -50 0 0 {name=l18 sig_type=std_logic lab=PH1}
C {devices/lab_pin.sym} 660 -50 2 0 {name=l19 sig_type=std_logic lab=PH1B}
C {devices/lab_pin.sym} 580 -50 2 0 {name=l20 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 -50 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 -80 0 0 {name=M7
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -80 0 1 {name=M8
L=0.35
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 740 -110 760 -110 {lab=RRP}
N 760 -110 780 -110 {lab=RRP}
N 740 -50 760 -50 {lab=CMC}
N 760 -50 780 -50 {lab=CMC}
N 760 -110 760 -140 {lab=RRP}
N 760 -50 760 -20 {lab=CMC}
C {devices/lab_pin.sym} 700 -80 0 0 {name=l22 sig_type=std_logic lab=PH2}
C {devices/lab_pin.sym} 820 -80 2 0 {name=l23 sig_type=std_logic lab=PH2B}
C {devices/lab_pin.sym} 740 -80 2 0 {name=l24 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 -80 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 290 0 0 {name=M9
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 290 0 1 {name=M10
L=0.35
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 280 260 300 260 {lab=LRN}
N 300 260 320 260 {lab=LRN}
N 280 320 300 320 {lab=OUTN}
N 300 320 320 320 {lab=OUTN}
N 300 260 300 200 {lab=LRN}
N 300 320 300 400 {lab=OUTN}
C {devices/lab_pin.sym} 240 290 0 0 {name=l26 sig_type=std_logic lab=PH2}
C {devices/lab_pin.sym} 360 290 2 0 {name=l27 sig_type=std_logic lab=PH2B}
C {devices/lab_pin.sym} 280 290 2 0 {name=l28 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 290 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 110 0 0 {name=M11
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 110 0 1 {name=M12
L=0.35
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 380 80 400 80 {lab=VCM}
N 400 80 420 80 {lab=VCM}
N 380 140 400 140 {lab=LRN}
N 400 140 420 140 {lab=LRN}
N 400 140 400 200 {lab=LRN}
C {devices/lab_pin.sym} 340 110 0 0 {name=l30 sig_type=std_logic lab=PH1}
C {devices/lab_pin.sym} 460 110 2 0 {name=l31 sig_type=std_logic lab=PH1B}
C {devices/lab_pin.sym} 380 110 2 0 {name=l32 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 110 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 50 0 0 {name=M13
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 50 0 1 {name=M14
L=0.35
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 580 20 600 20 {lab=VBN}
N 600 20 620 20 {lab=VBN}
N 580 80 600 80 {lab=RRN}
N 600 80 620 80 {lab=RRN}
N 600 80 600 140 {lab=RRN}
C {devices/lab_pin.sym} 540 50 0 0 {name=l34 sig_type=std_logic lab=PH1}
C {devices/lab_pin.sym} 660 50 2 0 {name=l35 sig_type=std_logic lab=PH1B}
C {devices/lab_pin.sym} 580 50 2 0 {name=l36 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 50 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 80 0 0 {name=M15
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 80 0 1 {name=M16
L=0.35
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 740 50 760 50 {lab=CMC}
N 760 50 780 50 {lab=CMC}
N 740 110 760 110 {lab=RRN}
N 760 110 780 110 {lab=RRN}
N 760 50 760 20 {lab=CMC}
N 760 110 760 140 {lab=RRN}
C {devices/lab_pin.sym} 700 80 0 0 {name=l38 sig_type=std_logic lab=PH2}
C {devices/lab_pin.sym} 820 80 2 0 {name=l39 sig_type=std_logic lab=PH2B}
C {devices/lab_pin.sym} 740 80 2 0 {name=l40 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 80 0 0 {name=l41 sig_type=std_logic lab=VDD}
T {local inverses, minimum size, tiny load} 100 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 580 0 0 {name=M17
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 100 680 0 0 {name=M18
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 80 580 80 630 {lab=PH1}
N 80 630 80 680 {lab=PH1}
N 80 630 20 630 {lab=PH1}
C {devices/lab_pin.sym} 20 630 0 0 {name=l42 sig_type=std_logic lab=PH1}
N 120 610 120 630 {lab=PH1B}
N 120 630 120 650 {lab=PH1B}
N 120 630 180 630 {lab=PH1B}
C {devices/lab_pin.sym} 180 630 2 0 {name=l43 sig_type=std_logic lab=PH1B}
C {devices/lab_pin.sym} 120 550 2 0 {name=l44 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 580 2 0 {name=l45 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 710 2 0 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 680 2 0 {name=l47 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 350 580 0 0 {name=M19
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 350 680 0 0 {name=M20
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 330 580 330 630 {lab=PH2}
N 330 630 330 680 {lab=PH2}
N 330 630 270 630 {lab=PH2}
C {devices/lab_pin.sym} 270 630 0 0 {name=l48 sig_type=std_logic lab=PH2}
N 370 610 370 630 {lab=PH2B}
N 370 630 370 650 {lab=PH2B}
N 370 630 430 630 {lab=PH2B}
C {devices/lab_pin.sym} 430 630 2 0 {name=l49 sig_type=std_logic lab=PH2B}
C {devices/lab_pin.sym} 370 550 2 0 {name=l50 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 370 580 2 0 {name=l51 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 370 710 2 0 {name=l52 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 370 680 2 0 {name=l53 sig_type=std_logic lab=VSS}
