v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nand3.sch  three-input NAND, 1.8 V devices} -180 -260 0 0 0.4 0.4 {}
T {pulls up alone,
near inverter width} 150 -125 0 0 0.2 0.2 {}
T {pulls up alone,
near inverter width} 470 -125 0 0 0.2 0.2 {}
T {pulls up alone,
near inverter width} 810 -125 0 0 0.2 0.2 {}
T {stack of three,
2.4x inverter NMOS} 810 5 0 0 0.2 0.2 {}
T {stack of three,
2.4x inverter NMOS} 810 95 0 0 0.2 0.2 {}
T {stack of three,
2.4x inverter NMOS} 810 185 0 0 0.2 0.2 {}
N -180 -160 20 -160 {lab=VDD}
N 20 -160 110 -160 {lab=VDD}
N 110 -160 360 -160 {lab=VDD}
N 360 -160 450 -160 {lab=VDD}
N 450 -160 700 -160 {lab=VDD}
N 700 -160 790 -160 {lab=VDD}
N 20 -160 20 -130 {lab=VDD}
N 20 -100 110 -100 {lab=VDD}
N 110 -160 110 -100 {lab=VDD}
N 360 -160 360 -130 {lab=VDD}
N 360 -100 450 -100 {lab=VDD}
N 450 -160 450 -100 {lab=VDD}
N 700 -160 700 -130 {lab=VDD}
N 700 -100 790 -100 {lab=VDD}
N 790 -160 790 -100 {lab=VDD}
N -180 280 700 280 {lab=VSS}
N 700 280 790 280 {lab=VSS}
N 700 240 700 280 {lab=VSS}
N 700 30 790 30 {lab=VSS}
N 700 120 790 120 {lab=VSS}
N 700 210 790 210 {lab=VSS}
N 790 30 790 120 {lab=VSS}
N 790 120 790 210 {lab=VSS}
N 790 210 790 280 {lab=VSS}
N -180 -100 -60 -100 {lab=A}
N -60 -100 -20 -100 {lab=A}
N -60 -100 -60 30 {lab=A}
N -60 30 660 30 {lab=A}
N -180 120 290 120 {lab=B}
N 290 120 660 120 {lab=B}
N 290 -100 290 120 {lab=B}
N 290 -100 320 -100 {lab=B}
N -180 210 630 210 {lab=C}
N 630 210 660 210 {lab=C}
N 630 -100 630 210 {lab=C}
N 630 -100 660 -100 {lab=C}
N 20 -70 20 -40 {lab=Y}
N 20 -40 360 -40 {lab=Y}
N 360 -70 360 -40 {lab=Y}
N 360 -40 700 -40 {lab=Y}
N 700 -70 700 -40 {lab=Y}
N 700 -40 700 0 {lab=Y}
N 700 -40 960 -40 {lab=Y}
N 700 60 700 90 {lab=X1}
N 700 150 700 180 {lab=X2}
C {devices/ipin.sym} -180 -100 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -180 120 0 0 {name=p2 lab=B}
C {devices/ipin.sym} -180 210 0 0 {name=p3 lab=C}
C {devices/opin.sym} 960 -40 0 0 {name=p4 lab=Y}
C {devices/iopin.sym} -180 -160 2 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -180 280 2 0 {name=p6 lab=VSS}
C {devices/lab_wire.sym} 700 75 3 0 {name=l1 sig_type=std_logic lab=X1}
C {devices/lab_wire.sym} 700 165 3 0 {name=l2 sig_type=std_logic lab=X2}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M4
L=0.15
W=7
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
C {sky130_fd_pr/pfet_01v8.sym} 340 -100 0 0 {name=M5
L=0.15
W=7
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
C {sky130_fd_pr/pfet_01v8.sym} 680 -100 0 0 {name=M6
L=0.15
W=7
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
C {sky130_fd_pr/nfet_01v8.sym} 680 30 0 0 {name=M1
L=0.15
W=6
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
C {sky130_fd_pr/nfet_01v8.sym} 680 120 0 0 {name=M2
L=0.15
W=6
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
C {sky130_fd_pr/nfet_01v8.sym} 680 210 0 0 {name=M3
L=0.15
W=6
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
