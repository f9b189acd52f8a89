v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota_core.sch  gain-boosted folded-cascode OTA core} -200 -640 0 0 0.5 0.5 {}
C {devices/ipin.sym} -200 -540 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -200 -500 0 0 {name=p2 lab=INN}
C {devices/opin.sym} -180 -460 0 0 {name=p3 lab=OUTP}
C {devices/opin.sym} -180 -420 0 0 {name=p4 lab=OUTN}
C {devices/ipin.sym} -200 -380 0 0 {name=p5 lab=CMC}
C {devices/ipin.sym} -200 -340 0 0 {name=p6 lab=VBN}
C {devices/ipin.sym} -200 -300 0 0 {name=p7 lab=VBNC}
C {devices/ipin.sym} -200 -260 0 0 {name=p8 lab=VBP}
C {devices/ipin.sym} -200 -220 0 0 {name=p9 lab=VBPC}
C {devices/iopin.sym} -200 -180 0 0 {name=p10 lab=VDD}
C {devices/iopin.sym} -200 -140 0 0 {name=p11 lab=VSS}
N 100 -500 220 -500 {lab=VDD}
N 220 -500 390 -500 {lab=VDD}
N 390 -500 510 -500 {lab=VDD}
N 510 -500 630 -500 {lab=VDD}
N 630 -500 750 -500 {lab=VDD}
N 750 -500 920 -500 {lab=VDD}
N 920 -500 1040 -500 {lab=VDD}
C {devices/lab_pin.sym} 100 -500 0 0 {name=l1 sig_type=std_logic lab=VDD}
N 100 500 220 500 {lab=VSS}
N 220 500 340 500 {lab=VSS}
N 340 500 800 500 {lab=VSS}
N 800 500 920 500 {lab=VSS}
N 920 500 1040 500 {lab=VSS}
C {devices/lab_pin.sym} 100 500 0 0 {name=l2 sig_type=std_logic lab=VSS}
T {tail, four of 920/2, 0.95 mA} 330 -560 0 0 0.2 0.2 {}
T {L 2 as the VBP diode, so the tail copies it exactly} 330 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 370 -420 0 0 {name=M1
L=2
W=920
nf=46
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 490 -420 0 0 {name=M2
L=2
W=920
nf=46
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 610 -420 0 0 {name=M3
L=2
W=920
nf=46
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 730 -420 0 0 {name=M4
L=2
W=920
nf=46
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
N 390 -450 390 -500 {lab=VDD}
N 510 -450 510 -500 {lab=VDD}
N 630 -450 630 -500 {lab=VDD}
N 750 -450 750 -500 {lab=VDD}
C {devices/lab_pin.sym} 350 -420 0 0 {name=l3 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 470 -420 0 0 {name=l4 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 590 -420 0 0 {name=l5 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 710 -420 0 0 {name=l6 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 390 -420 2 0 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 510 -420 2 0 {name=l8 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 630 -420 2 0 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 750 -420 2 0 {name=l10 sig_type=std_logic lab=VDD}
N 390 -390 390 -350 {lab=TAIL}
N 510 -390 510 -350 {lab=TAIL}
N 630 -390 630 -350 {lab=TAIL}
N 750 -390 750 -350 {lab=TAIL}
N 390 -350 500 -350 {lab=TAIL}
N 500 -350 510 -350 {lab=TAIL}
N 510 -350 630 -350 {lab=TAIL}
N 630 -350 640 -350 {lab=TAIL}
N 640 -350 750 -350 {lab=TAIL}
C {devices/lab_pin.sym} 570 -350 3 0 {name=l11 sig_type=std_logic lab=TAIL}
T {input pair 640/0.35, weak inversion, gm near 6 mS} 390 -200 0 0 0.2 0.2 {}
T {short L: same gate load as 240/0.6, more gm; the boosters restore the gain} 390 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 -250 0 0 {name=M5
L=0.35
W=640
nf=64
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 -250 0 1 {name=M6
L=0.35
W=640
nf=64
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
N 500 -280 500 -350 {lab=TAIL}
N 640 -280 640 -350 {lab=TAIL}
C {devices/lab_pin.sym} 460 -250 0 0 {name=l12 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 680 -250 2 0 {name=l13 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 500 -250 2 0 {name=l14 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 640 -250 0 0 {name=l15 sig_type=std_logic lab=TAIL}
N 500 -220 500 60 {lab=FOLDN}
N 640 -220 640 60 {lab=FOLDP}
T {top source 960/2, 0.23 mA} 40 -460 0 0 0.2 0.2 {}
T {wide and long: 0.2 V at 1.7 V supply} 40 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -420 0 0 {name=M7
L=2
W=960
nf=48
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 940 -420 0 1 {name=M8
L=2
W=960
nf=48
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
N 220 -450 220 -500 {lab=VDD}
N 920 -450 920 -500 {lab=VDD}
C {devices/lab_pin.sym} 180 -420 0 0 {name=l16 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 960 -420 2 0 {name=l17 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 220 -420 2 0 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 -420 0 0 {name=l19 sig_type=std_logic lab=VDD}
N 220 -390 220 -360 {lab=PSN}
N 220 -360 220 -330 {lab=PSN}
C {devices/lab_pin.sym} 220 -360 2 0 {name=l38 sig_type=std_logic lab=PSN}
N 920 -390 920 -360 {lab=PSP}
N 920 -360 920 -330 {lab=PSP}
C {devices/lab_pin.sym} 920 -360 0 0 {name=l39 sig_type=std_logic lab=PSP}
T {PMOS cascode 960/2} 40 -320 0 0 0.2 0.2 {}
T {low overdrive for the 1.26 V top of swing} 40 -300 0 0 0.2 0.2 {}
T {L 2 for output resistance} 40 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -300 0 0 {name=M9
L=2
W=960
nf=48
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 940 -300 0 1 {name=M10
L=2
W=960
nf=48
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
C {devices/lab_pin.sym} 180 -300 0 0 {name=l20 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 960 -300 2 0 {name=l21 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 220 -300 2 0 {name=l22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 -300 0 0 {name=l23 sig_type=std_logic lab=VDD}
N 220 -270 220 -150 {lab=OUTN}
N 220 -150 220 -80 {lab=OUTN}
N 220 -150 120 -150 {lab=OUTN}
C {devices/lab_pin.sym} 120 -150 0 0 {name=l24 sig_type=std_logic lab=OUTN}
N 920 -270 920 -150 {lab=OUTP}
N 920 -150 920 -80 {lab=OUTP}
N 920 -150 1020 -150 {lab=OUTP}
C {devices/lab_pin.sym} 1020 -150 2 0 {name=l25 sig_type=std_logic lab=OUTP}
T {NMOS cascode 120/0.5, low Vt} 40 -20 0 0 0.2 0.2 {}
T {gate below 0.95 V, in the booster output range} 40 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -50 0 0 {name=M11
L=0.5
W=120
nf=24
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 940 -50 0 1 {name=M12
L=0.5
W=120
nf=24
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
C {devices/lab_pin.sym} 180 -50 0 0 {name=l26 sig_type=std_logic lab=BGN}
C {devices/lab_pin.sym} 960 -50 2 0 {name=l27 sig_type=std_logic lab=BGP}
C {devices/lab_pin.sym} 220 -50 2 0 {name=l28 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 -50 0 0 {name=l29 sig_type=std_logic lab=VSS}
N 220 -20 220 60 {lab=FOLDN}
N 220 60 220 120 {lab=FOLDN}
N 220 60 340 60 {lab=FOLDN}
N 340 60 340 120 {lab=FOLDN}
N 340 60 500 60 {lab=FOLDN}
C {devices/lab_pin.sym} 500 60 3 0 {name=l40 sig_type=std_logic lab=FOLDN}
N 920 -20 920 60 {lab=FOLDP}
N 920 60 920 120 {lab=FOLDP}
N 920 60 800 60 {lab=FOLDP}
N 800 60 800 120 {lab=FOLDP}
N 800 60 640 60 {lab=FOLDP}
C {devices/lab_pin.sym} 640 60 3 0 {name=l41 sig_type=std_logic lab=FOLDP}
T {fixed sink 150/0.5, short:} 40 220 0 0 0.2 0.2 {}
T {light folding node for the} 40 240 0 0 0.2 0.2 {}
T {phase margin, boosted anyway} 40 260 0 0 0.2 0.2 {}
T {CMFB sink 75/0.5, a third of the fold current} 360 220 0 0 0.2 0.2 {}
T {enough range to pull the outputs back after reset} 360 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 150 0 0 {name=M13
L=0.5
W=150
nf=20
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
C {sky130_fd_pr/nfet_01v8.sym} 320 150 0 0 {name=M14
L=0.5
W=75
nf=15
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
C {sky130_fd_pr/nfet_01v8.sym} 820 150 0 1 {name=M15
L=0.5
W=75
nf=15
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
C {sky130_fd_pr/nfet_01v8.sym} 940 150 0 1 {name=M16
L=0.5
W=150
nf=20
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
C {devices/lab_pin.sym} 180 150 0 0 {name=l30 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 300 150 0 0 {name=l31 sig_type=std_logic lab=CMC}
C {devices/lab_pin.sym} 840 150 2 0 {name=l32 sig_type=std_logic lab=CMC}
C {devices/lab_pin.sym} 960 150 2 0 {name=l33 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 220 150 2 0 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 340 150 2 0 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 800 150 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 150 0 0 {name=l37 sig_type=std_logic lab=VSS}
N 220 180 220 500 {lab=VSS}
N 340 180 340 500 {lab=VSS}
N 800 180 800 500 {lab=VSS}
N 920 180 920 500 {lab=VSS}
T {booster for the FOLDN cascode: holds FOLDN at VBNC} -560 -100 0 0 0.2 0.2 {}
T {tail 60/2, 15 uA} -360 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -400 20 0 0 {name=M17
L=2
W=60
nf=6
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
N -380 -10 -380 -40 {lab=VDD}
C {devices/lab_pin.sym} -380 -40 0 0 {name=lbn1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -420 20 0 0 {name=lbn2 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} -380 20 2 0 {name=lbn3 sig_type=std_logic lab=VDD}
N -380 50 -380 80 {lab=BTN}
N -500 80 -380 80 {lab=BTN}
N -380 80 -260 80 {lab=BTN}
N -500 80 -500 110 {lab=BTN}
N -260 80 -260 110 {lab=BTN}
T {6/0.5 standard Vt: inputs near 0.27 V,} -600 190 0 0 0.2 0.2 {}
T {output reaches the cascode gate} -600 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -520 140 0 0 {name=M18
L=0.5
W=6
nf=2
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
C {sky130_fd_pr/pfet_01v8.sym} -240 140 0 1 {name=M19
L=0.5
W=6
nf=2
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
C {devices/lab_pin.sym} -540 140 0 0 {name=lbn4 sig_type=std_logic lab=FOLDN}
C {devices/lab_pin.sym} -500 140 2 0 {name=lbn5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -220 140 2 0 {name=lbn6 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} -260 140 0 0 {name=lbn7 sig_type=std_logic lab=VDD}
N -500 170 -500 270 {lab=BGN}
C {devices/lab_pin.sym} -500 230 2 0 {name=lbn8 sig_type=std_logic lab=BGN}
N -260 170 -260 270 {lab=BMN}
N -260 220 -200 220 {lab=BMN}
N -200 220 -200 300 {lab=BMN}
N -200 300 -220 300 {lab=BMN}
T {mirror 4/1} -360 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -520 300 0 0 {name=M21
L=1
W=4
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
C {sky130_fd_pr/nfet_01v8.sym} -240 300 0 1 {name=M20
L=1
W=4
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
C {devices/lab_pin.sym} -540 300 0 0 {name=lbn9 sig_type=std_logic lab=BMN}
C {devices/lab_pin.sym} -500 300 2 0 {name=lbn10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -260 300 0 0 {name=lbn11 sig_type=std_logic lab=VSS}
N -500 330 -500 400 {lab=VSS}
N -260 330 -260 400 {lab=VSS}
N -500 400 -380 400 {lab=VSS}
N -380 400 -260 400 {lab=VSS}
C {devices/lab_pin.sym} -380 400 3 0 {name=lbn12 sig_type=std_logic lab=VSS}
T {booster for the FOLDP cascode: holds FOLDP at VBNC} 1200 -100 0 0 0.2 0.2 {}
T {tail 60/2, 15 uA} 1400 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 20 0 0 {name=M22
L=2
W=60
nf=6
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
N 1380 -10 1380 -40 {lab=VDD}
C {devices/lab_pin.sym} 1380 -40 0 0 {name=lbp1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1340 20 0 0 {name=lbp2 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1380 20 2 0 {name=lbp3 sig_type=std_logic lab=VDD}
N 1380 50 1380 80 {lab=BTP}
N 1260 80 1380 80 {lab=BTP}
N 1380 80 1500 80 {lab=BTP}
N 1260 80 1260 110 {lab=BTP}
N 1500 80 1500 110 {lab=BTP}
T {6/0.5 standard Vt: inputs near 0.27 V,} 1160 190 0 0 0.2 0.2 {}
T {output reaches the cascode gate} 1160 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 140 0 0 {name=M23
L=0.5
W=6
nf=2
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
C {sky130_fd_pr/pfet_01v8.sym} 1520 140 0 1 {name=M24
L=0.5
W=6
nf=2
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
C {devices/lab_pin.sym} 1220 140 0 0 {name=lbp4 sig_type=std_logic lab=FOLDP}
C {devices/lab_pin.sym} 1260 140 2 0 {name=lbp5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1540 140 2 0 {name=lbp6 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 1500 140 0 0 {name=lbp7 sig_type=std_logic lab=VDD}
N 1260 170 1260 270 {lab=BGP}
C {devices/lab_pin.sym} 1260 230 2 0 {name=lbp8 sig_type=std_logic lab=BGP}
N 1500 170 1500 270 {lab=BMP}
N 1500 220 1560 220 {lab=BMP}
N 1560 220 1560 300 {lab=BMP}
N 1560 300 1540 300 {lab=BMP}
T {mirror 4/1} 1400 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 300 0 0 {name=M26
L=1
W=4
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
C {sky130_fd_pr/nfet_01v8.sym} 1520 300 0 1 {name=M25
L=1
W=4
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
C {devices/lab_pin.sym} 1220 300 0 0 {name=lbp9 sig_type=std_logic lab=BMP}
C {devices/lab_pin.sym} 1260 300 2 0 {name=lbp10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1500 300 0 0 {name=lbp11 sig_type=std_logic lab=VSS}
N 1260 330 1260 400 {lab=VSS}
N 1500 330 1500 400 {lab=VSS}
N 1260 400 1380 400 {lab=VSS}
N 1380 400 1500 400 {lab=VSS}
C {devices/lab_pin.sym} 1380 400 3 0 {name=lbp12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -440 80 1 0 {name=lbn13 sig_type=std_logic lab=BTN}
C {devices/lab_pin.sym} -200 260 2 0 {name=lbn14 sig_type=std_logic lab=BMN}
C {devices/lab_pin.sym} 1320 80 1 0 {name=lbp13 sig_type=std_logic lab=BTP}
C {devices/lab_pin.sym} 1560 260 2 0 {name=lbp14 sig_type=std_logic lab=BMP}
