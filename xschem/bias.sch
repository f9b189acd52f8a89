v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias.sch  OTA bias from IBIAS, replica stacks and VCMI} -300 -700 0 0 0.5 0.5 {}
T {every PMOS source at L 2 and every stack at the OTA's own current density} -300 -650 0 0 0.25 0.25 {}
C {devices/ipin.sym} -300 -560 0 0 {name=p1 lab=IBIAS}
C {devices/opin.sym} -280 -520 0 0 {name=p2 lab=VBN}
C {devices/opin.sym} -280 -480 0 0 {name=p3 lab=VBNC}
C {devices/opin.sym} -280 -440 0 0 {name=p4 lab=VBP}
C {devices/opin.sym} -280 -400 0 0 {name=p5 lab=VBPC}
C {devices/opin.sym} -280 -360 0 0 {name=p6 lab=VCMI}
C {devices/iopin.sym} -300 -320 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -300 -280 0 0 {name=p8 lab=VSS}
N -100 -500 220 -500 {lab=VDD}
N 220 -500 420 -500 {lab=VDD}
N 420 -500 620 -500 {lab=VDD}
N 620 -500 820 -500 {lab=VDD}
N 820 -500 920 -500 {lab=VDD}
N 920 -500 1020 -500 {lab=VDD}
C {devices/lab_pin.sym} -100 -500 0 0 {name=l1 sig_type=std_logic lab=VDD}
N -100 500 20 500 {lab=VSS}
N 20 500 220 500 {lab=VSS}
N 220 500 420 500 {lab=VSS}
N 420 500 620 500 {lab=VSS}
N 620 500 820 500 {lab=VSS}
N 820 500 920 500 {lab=VSS}
N 920 500 1020 500 {lab=VSS}
N 1020 500 1120 500 {lab=VSS}
N 1120 500 1180 500 {lab=VSS}
N 1180 500 1240 500 {lab=VSS}
N 1240 500 1300 500 {lab=VSS}
C {devices/lab_pin.sym} -100 500 0 0 {name=l2 sig_type=std_logic lab=VSS}
T {IBIAS, 20 uA} -80 180 0 0 0.2 0.2 {}
T {reference diode} -80 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M1
L=1
W=6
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
N 20 200 20 350 {lab=IBIAS}
N 20 350 20 370 {lab=IBIAS}
N -20 350 20 350 {lab=IBIAS}
N -20 350 -20 400 {lab=IBIAS}
C {devices/lab_pin.sym} 20 200 3 0 {name=l3 sig_type=std_logic lab=IBIAS}
N 20 430 20 500 {lab=VSS}
C {devices/lab_pin.sym} 20 400 2 0 {name=l4 sig_type=std_logic lab=VSS}
T {VBP: 60 uA through a copy} 140 -560 0 0 0.2 0.2 {}
T {of a top source and its cascode} 140 -540 0 0 0.2 0.2 {}
T {260/2, the OTA top source over 3.7} 240 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -420 0 0 {name=M2
L=2
W=260
nf=26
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
C {devices/lab_pin.sym} 180 -420 0 0 {name=l5 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 220 -420 2 0 {name=l6 sig_type=std_logic lab=VDD}
N 220 -390 220 -360 {lab=PBX}
N 220 -360 220 -330 {lab=PBX}
C {devices/lab_pin.sym} 220 -360 2 0 {name=l7 sig_type=std_logic lab=PBX}
T {260/2, cascode at its density} 275 -352 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -300 0 0 {name=M3
L=2
W=260
nf=26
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
C {devices/lab_pin.sym} 180 -300 0 0 {name=l8 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 220 -300 2 0 {name=l9 sig_type=std_logic lab=VDD}
N 220 -270 220 0 {lab=VBP}
N 220 0 220 370 {lab=VBP}
C {devices/lab_pin.sym} 220 0 2 0 {name=l10 sig_type=std_logic lab=VBP}
T {3x reference} 240 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=M4
L=1
W=18
nf=3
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
C {devices/lab_pin.sym} 180 400 0 0 {name=l11 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 220 400 2 0 {name=l12 sig_type=std_logic lab=VSS}
N 220 430 220 500 {lab=VSS}
T {VBPC: 60 uA, low-voltage cascode bias, charges the cascode gates at start-up} 380 -580 0 0 0.2 0.2 {}
T {14/2 in triode sets 0.22 V} 440 -490 0 0 0.2 0.2 {}
T {on the top sources} 440 -474 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -420 0 0 {name=M5
L=2
W=28
nf=4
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
N 420 -450 420 -500 {lab=VDD}
C {devices/lab_pin.sym} 380 -420 0 0 {name=l13 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 420 -420 2 0 {name=l14 sig_type=std_logic lab=VDD}
N 420 -390 420 -360 {lab=PTX}
N 420 -360 420 -330 {lab=PTX}
C {devices/lab_pin.sym} 420 -360 2 0 {name=l15 sig_type=std_logic lab=PTX}
T {260/2, cascode density} 475 -352 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -300 0 0 {name=M6
L=2
W=260
nf=26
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
C {devices/lab_pin.sym} 380 -300 0 0 {name=l16 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 420 -300 2 0 {name=l17 sig_type=std_logic lab=VDD}
N 420 -270 420 0 {lab=VBPC}
N 420 0 420 370 {lab=VBPC}
C {devices/lab_pin.sym} 420 0 2 0 {name=l18 sig_type=std_logic lab=VBPC}
T {1.5x reference} 440 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=M7
L=1
W=18
nf=6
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
C {devices/lab_pin.sym} 380 400 0 0 {name=l19 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 420 400 2 0 {name=l20 sig_type=std_logic lab=VSS}
N 420 430 420 500 {lab=VSS}
T {NCB: 30 uA, gate of the replica cascode} 580 -620 0 0 0.2 0.2 {}
T {130/2, cascode density} 640 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -420 0 0 {name=M8
L=2
W=130
nf=13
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
N 620 -450 620 -500 {lab=VDD}
C {devices/lab_pin.sym} 580 -420 0 0 {name=l21 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 620 -420 2 0 {name=l22 sig_type=std_logic lab=VDD}
N 620 -390 620 -100 {lab=NCB}
N 620 -100 620 120 {lab=NCB}
C {devices/lab_pin.sym} 620 -100 2 0 {name=l23 sig_type=std_logic lab=NCB}
T {24/0.7, cascode density} 640 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 150 0 0 {name=M9
L=0.7
W=24
nf=4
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
C {devices/lab_pin.sym} 580 150 0 0 {name=l24 sig_type=std_logic lab=NCB}
C {devices/lab_pin.sym} 620 150 2 0 {name=l25 sig_type=std_logic lab=VSS}
N 620 180 620 225 {lab=NTX}
N 620 225 620 270 {lab=NTX}
C {devices/lab_pin.sym} 620 225 2 0 {name=l26 sig_type=std_logic lab=NTX}
T {3.6/2 in triode sets} 640 290 0 0 0.2 0.2 {}
T {about 0.27 V on the sinks} 640 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=M10
L=2
W=3.6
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
C {devices/lab_pin.sym} 580 300 0 0 {name=l27 sig_type=std_logic lab=NCB}
C {devices/lab_pin.sym} 620 300 2 0 {name=l28 sig_type=std_logic lab=VSS}
N 620 330 620 500 {lab=VSS}
T {VBN: half of the OTA at 1/16, diode at the output} 780 -700 0 0 0.2 0.2 {}
T {every device at its own density and drain voltage,} 780 -684 0 0 0.2 0.2 {}
T {so CMC balances at VBN; 38 uA charges the sink gates} 780 -668 0 0 0.2 0.2 {}
T {top 60/2} 720 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -420 0 0 {name=M11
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
N 820 -450 820 -500 {lab=VDD}
C {devices/lab_pin.sym} 780 -420 0 0 {name=l29 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 820 -420 2 0 {name=l30 sig_type=std_logic lab=VDD}
N 820 -390 820 -360 {lab=RPX}
N 820 -360 820 -330 {lab=RPX}
C {devices/lab_pin.sym} 820 -360 2 0 {name=l31 sig_type=std_logic lab=RPX}
T {60/2} 720 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -300 0 0 {name=M12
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
C {devices/lab_pin.sym} 780 -300 0 0 {name=l32 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 820 -300 2 0 {name=l33 sig_type=std_logic lab=VDD}
N 820 -270 820 0 {lab=VBN}
N 820 0 820 120 {lab=VBN}
C {devices/lab_pin.sym} 820 0 2 0 {name=l34 sig_type=std_logic lab=VBN}
T {tail half 115/2 nf 12, 5 um fingers offset CMC by 20 mV} 940 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -420 0 0 {name=M17
L=2
W=115
nf=12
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
N 920 -450 920 -500 {lab=VDD}
C {devices/lab_pin.sym} 880 -420 0 0 {name=l52 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 920 -420 2 0 {name=l53 sig_type=std_logic lab=VDD}
N 920 -390 920 -360 {lab=TRX}
N 920 -360 920 -330 {lab=TRX}
C {devices/lab_pin.sym} 920 -360 2 0 {name=l54 sig_type=std_logic lab=TRX}
T {input device 40/0.35 at VCMI} 975 -352 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -300 0 0 {name=M18
L=0.35
W=40
nf=4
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
C {devices/lab_pin.sym} 880 -300 0 0 {name=l55 sig_type=std_logic lab=VCMI}
C {devices/lab_pin.sym} 920 -300 2 0 {name=l56 sig_type=std_logic lab=TRX}
N 920 -270 920 225 {lab=VBNC}
T {10.5/0.7, NMOS cascode copy} 840 140 0 0 0.2 0.2 {}
T {VBNC: the copy of the folding node,} 840 245 0 0 0.2 0.2 {}
T {reference of the cascode boosters} 840 262 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 150 0 0 {name=M13
L=0.7
W=10.5
nf=3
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
C {devices/lab_pin.sym} 780 150 0 0 {name=l35 sig_type=std_logic lab=NCB}
C {devices/lab_pin.sym} 820 150 2 0 {name=l36 sig_type=std_logic lab=VSS}
N 820 180 820 225 {lab=VBNC}
N 820 225 820 270 {lab=VBNC}
C {devices/lab_pin.sym} 820 225 2 0 {name=l37 sig_type=std_logic lab=VBNC}
T {fixed sink over 16} 720 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=M14
L=0.5
W=9.375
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
C {devices/lab_pin.sym} 780 300 0 0 {name=l38 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 820 300 2 0 {name=l39 sig_type=std_logic lab=VSS}
N 820 330 820 500 {lab=VSS}
T {CMFB sink over 16} 880 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=M16
L=0.5
W=4.6875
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
C {devices/lab_pin.sym} 880 300 0 0 {name=l50 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 920 300 2 0 {name=l51 sig_type=std_logic lab=VSS}
N 820 225 920 225 {lab=VBNC}
N 920 225 920 270 {lab=VBNC}
N 920 330 920 500 {lab=VSS}
T {VCMI: 20 uA into 20 kohm, near 0.4 V} 980 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -420 0 0 {name=M15
L=2
W=88
nf=8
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
N 1020 -450 1020 -500 {lab=VDD}
C {devices/lab_pin.sym} 980 -420 0 0 {name=l40 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1020 -420 2 0 {name=l41 sig_type=std_logic lab=VDD}
N 1020 -390 1020 0 {lab=VCMI}
N 1020 0 1020 200 {lab=VCMI}
N 1020 200 1020 270 {lab=VCMI}
C {devices/lab_pin.sym} 1020 0 2 0 {name=l42 sig_type=std_logic lab=VCMI}
C {sky130_fd_pr/res_high_po_0p35.sym} 1020 300 0 0 {name=R1
L=16
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1000 300 0 0 {name=l43 sig_type=std_logic lab=VSS}
N 1020 330 1020 500 {lab=VSS}
N 1020 200 1120 200 {lab=VCMI}
N 1120 200 1180 200 {lab=VCMI}
N 1180 200 1240 200 {lab=VCMI}
N 1240 200 1300 200 {lab=VCMI}
T {holds VCMI against common-mode charge} 1100 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 300 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1180 300 0 0 {name=C2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 300 0 0 {name=C3 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 300 0 0 {name=C4 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
N 1120 200 1120 270 {lab=VCMI}
N 1180 200 1180 270 {lab=VCMI}
N 1240 200 1240 270 {lab=VCMI}
N 1300 200 1300 270 {lab=VCMI}
N 1120 330 1120 500 {lab=VSS}
N 1180 330 1180 500 {lab=VSS}
N 1240 330 1240 500 {lab=VSS}
N 1300 330 1300 500 {lab=VSS}
T {wire estimates, 5 fF a net} 1500 -440 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 -320 0 0 {name=C5
m=1
value=5f}
C {devices/capa.sym} 1600 -320 0 0 {name=C6
m=1
value=5f}
C {devices/capa.sym} 1700 -320 0 0 {name=C7
m=1
value=5f}
C {devices/capa.sym} 1800 -320 0 0 {name=C8
m=1
value=5f}
C {devices/capa.sym} 1900 -320 0 0 {name=C9
m=1
value=5f}
C {devices/lab_pin.sym} 1500 -350 3 0 {name=l44 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1600 -350 3 0 {name=l45 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 1700 -350 3 0 {name=l46 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 1800 -350 3 0 {name=l47 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1900 -350 3 0 {name=l48 sig_type=std_logic lab=VCMI}
N 1500 -290 1500 -260 {lab=VSS}
N 1500 -260 1600 -260 {lab=VSS}
N 1600 -290 1600 -260 {lab=VSS}
N 1600 -260 1700 -260 {lab=VSS}
N 1700 -290 1700 -260 {lab=VSS}
N 1700 -260 1800 -260 {lab=VSS}
N 1800 -290 1800 -260 {lab=VSS}
N 1800 -260 1900 -260 {lab=VSS}
N 1900 -290 1900 -260 {lab=VSS}
C {devices/lab_pin.sym} 1900 -260 2 0 {name=l49 sig_type=std_logic lab=VSS}
