v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {strongarm.sch  StrongARM comparator, NMOS input pair} -260 -460 0 0 0.4 0.4 {}
T {CW: estimated wire load} -260 -410 0 0 0.25 0.25 {}
T {internal node reset,
clears the last decision} -90 -225 0 0 0.2 0.2 {}
T {output reset, done
well inside PH2} 110 -225 0 0 0.2 0.2 {}
T {restores the
winning side} 290 -225 0 1 0.2 0.2 {}
T {PMOS latch,
matched} 510 -225 0 0 0.2 0.2 {}
T {output reset,
matched} 690 -225 0 1 0.2 0.2 {}
T {internal node reset,
matched} 890 -225 0 1 0.2 0.2 {}
T {NMOS latch,
half the input width} 290 -105 0 1 0.2 0.2 {}
T {NMOS latch,
matched} 510 -105 0 0 0.2 0.2 {}
T {input pair, gain and
offset against kickback} 250 65 0 1 0.2 0.2 {}
T {input pair,
matched} 550 65 0 0 0.2 0.2 {}
T {tail as wide as
one input device} 430 265 0 0 0.2 0.2 {}
N -260 -340 -100 -340 {lab=VDD}
N -100 -340 100 -340 {lab=VDD}
N 100 -340 300 -340 {lab=VDD}
N 300 -340 500 -340 {lab=VDD}
N 500 -340 700 -340 {lab=VDD}
N 700 -340 900 -340 {lab=VDD}
N -100 -340 -100 -280 {lab=VDD}
N 100 -340 100 -280 {lab=VDD}
N 300 -340 300 -280 {lab=VDD}
N 500 -340 500 -280 {lab=VDD}
N 700 -340 700 -280 {lab=VDD}
N 900 -340 900 -280 {lab=VDD}
N -260 360 400 360 {lab=VSS}
N 400 270 400 360 {lab=VSS}
N 300 -220 300 -190 {lab=OUTN}
N 300 -190 300 -160 {lab=OUTN}
N 100 -220 100 -190 {lab=OUTN}
N 100 -190 300 -190 {lab=OUTN}
N 0 -190 100 -190 {lab=OUTN}
N -260 -190 0 -190 {lab=OUTN}
N 300 -190 460 -190 {lab=OUTN}
N 460 -250 460 -190 {lab=OUTN}
N 460 -190 460 -130 {lab=OUTN}
N 500 -220 500 -170 {lab=OUTP}
N 500 -170 500 -160 {lab=OUTP}
N 700 -220 700 -170 {lab=OUTP}
N 500 -170 700 -170 {lab=OUTP}
N 700 -170 800 -170 {lab=OUTP}
N 800 -170 1060 -170 {lab=OUTP}
N 340 -170 500 -170 {lab=OUTP}
N 340 -250 340 -170 {lab=OUTP}
N 340 -170 340 -130 {lab=OUTP}
N 300 -100 300 -40 {lab=XN}
N 300 -40 300 10 {lab=XN}
N -100 -220 -100 -40 {lab=XN}
N -100 -40 200 -40 {lab=XN}
N 200 -40 300 -40 {lab=XN}
N 500 -100 500 -40 {lab=XP}
N 500 -40 500 10 {lab=XP}
N 900 -220 900 -40 {lab=XP}
N 600 -40 900 -40 {lab=XP}
N 500 -40 600 -40 {lab=XP}
N 300 70 300 120 {lab=TAIL}
N 300 120 340 120 {lab=TAIL}
N 340 120 400 120 {lab=TAIL}
N 400 120 500 120 {lab=TAIL}
N 500 70 500 120 {lab=TAIL}
N 400 120 400 210 {lab=TAIL}
N -260 40 260 40 {lab=VIP}
N 540 40 1060 40 {lab=VIN}
N -260 240 360 240 {lab=CK}
C {devices/ipin.sym} -260 40 0 0 {name=p1 lab=VIP}
C {devices/ipin.sym} 1060 40 2 0 {name=p2 lab=VIN}
C {devices/ipin.sym} -260 240 0 0 {name=p3 lab=CK}
C {devices/opin.sym} 1060 -170 0 0 {name=p4 lab=OUTP}
C {devices/opin.sym} -260 -190 2 0 {name=p5 lab=OUTN}
C {devices/iopin.sym} -260 -340 2 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -260 360 2 0 {name=p7 lab=VSS}
C {devices/lab_pin.sym} -140 -250 0 0 {name=l1 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 60 -250 0 0 {name=l2 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 740 -250 2 0 {name=l3 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 940 -250 2 0 {name=l4 sig_type=std_logic lab=CK}
C {devices/lab_wire.sym} 250 -40 0 0 {name=l5 sig_type=std_logic lab=XN}
C {devices/lab_wire.sym} 550 -40 0 1 {name=l6 sig_type=std_logic lab=XP}
C {devices/lab_wire.sym} 460 120 0 1 {name=l7 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 0 -130 3 0 {name=l8 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 800 -110 3 0 {name=l9 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 200 20 3 0 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 600 20 3 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 340 180 3 0 {name=l12 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 0 -160 0 0 {name=CW1
m=1
value=3f}
C {devices/capa.sym} 800 -140 0 0 {name=CW2
m=1
value=3f}
C {devices/capa.sym} 200 -10 0 0 {name=CW3
m=1
value=2f}
C {devices/capa.sym} 600 -10 0 0 {name=CW4
m=1
value=2f}
C {devices/capa.sym} 340 150 0 0 {name=CW5
m=1
value=2f}
C {sky130_fd_pr/pfet3_01v8.sym} -120 -250 0 0 {name=M10
L=0.15
W=1
body=VDD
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
C {sky130_fd_pr/pfet3_01v8.sym} 80 -250 0 0 {name=M8
L=0.15
W=1
body=VDD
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
C {sky130_fd_pr/pfet3_01v8.sym} 320 -250 0 1 {name=M6
L=0.15
W=2
body=VDD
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
C {sky130_fd_pr/pfet3_01v8.sym} 480 -250 0 0 {name=M7
L=0.15
W=2
body=VDD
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
C {sky130_fd_pr/pfet3_01v8.sym} 720 -250 0 1 {name=M9
L=0.15
W=1
body=VDD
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
C {sky130_fd_pr/pfet3_01v8.sym} 920 -250 0 1 {name=M11
L=0.15
W=1
body=VDD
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
C {sky130_fd_pr/nfet3_01v8.sym} 320 -130 0 1 {name=M4
L=0.15
W=2
body=VSS
nf=2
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
C {sky130_fd_pr/nfet3_01v8.sym} 480 -130 0 0 {name=M5
L=0.15
W=2
body=VSS
nf=2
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
C {sky130_fd_pr/nfet3_01v8.sym} 280 40 0 0 {name=M2
L=0.15
W=4
body=VSS
nf=2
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
C {sky130_fd_pr/nfet3_01v8.sym} 520 40 0 1 {name=M3
L=0.15
W=4
body=VSS
nf=2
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
C {sky130_fd_pr/nfet3_01v8.sym} 380 240 0 0 {name=M1
L=0.15
W=4
body=VSS
nf=2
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
