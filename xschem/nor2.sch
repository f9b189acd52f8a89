v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nor2.sch  two-input NOR, 1.8 V devices} -180 -350 0 0 0.4 0.4 {}
T {series pair,
1.7x inverter PMOS} 470 -215 0 0 0.2 0.2 {}
T {series pair,
1.7x inverter PMOS} 470 -125 0 0 0.2 0.2 {}
T {pulls down alone,
inverter width} 150 5 0 0 0.2 0.2 {}
T {pulls down alone,
inverter width} 470 5 0 0 0.2 0.2 {}
N -180 -250 360 -250 {lab=VDD}
N 360 -250 450 -250 {lab=VDD}
N 360 -250 360 -220 {lab=VDD}
N 360 -190 450 -190 {lab=VDD}
N 360 -100 450 -100 {lab=VDD}
N 450 -250 450 -190 {lab=VDD}
N 450 -190 450 -100 {lab=VDD}
N -180 100 20 100 {lab=VSS}
N 20 100 110 100 {lab=VSS}
N 110 100 360 100 {lab=VSS}
N 360 100 450 100 {lab=VSS}
N 20 60 20 100 {lab=VSS}
N 20 30 110 30 {lab=VSS}
N 110 30 110 100 {lab=VSS}
N 360 60 360 100 {lab=VSS}
N 360 30 450 30 {lab=VSS}
N 450 30 450 100 {lab=VSS}
N -180 30 -60 30 {lab=A}
N -60 30 -20 30 {lab=A}
N -60 -190 -60 30 {lab=A}
N -60 -190 320 -190 {lab=A}
N -180 -100 290 -100 {lab=B}
N 290 -100 320 -100 {lab=B}
N 290 -100 290 30 {lab=B}
N 290 30 320 30 {lab=B}
N 360 -160 360 -130 {lab=X}
N 360 -70 360 -40 {lab=Y}
N 360 -40 360 0 {lab=Y}
N 20 -40 360 -40 {lab=Y}
N 20 -40 20 0 {lab=Y}
N 360 -40 580 -40 {lab=Y}
C {devices/ipin.sym} -180 30 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -180 -100 0 0 {name=p2 lab=B}
C {devices/opin.sym} 580 -40 0 0 {name=p3 lab=Y}
C {devices/iopin.sym} -180 -250 2 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -180 100 2 0 {name=p5 lab=VSS}
C {devices/lab_wire.sym} 360 -145 3 0 {name=l1 sig_type=std_logic lab=X}
C {sky130_fd_pr/pfet_01v8.sym} 340 -190 0 0 {name=M3
L=0.15
W=12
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
C {sky130_fd_pr/pfet_01v8.sym} 340 -100 0 0 {name=M4
L=0.15
W=12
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
C {sky130_fd_pr/nfet_01v8.sym} 0 30 0 0 {name=M1
L=0.15
W=2.5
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
C {sky130_fd_pr/nfet_01v8.sym} 340 30 0 0 {name=M2
L=0.15
W=2.5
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
