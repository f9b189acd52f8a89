v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {inv.sch  static inverter, 1.8 V devices} -160 -220 0 0 0.4 0.4 {}
T {rise under 0.5 ns into 200 fF, 2.8x NMOS} 110 -75 0 0 0.2 0.2 {}
T {fall under 0.5 ns into 200 fF at tt} 110 45 0 0 0.2 0.2 {}
N -160 -120 20 -120 {lab=VDD}
N 20 -120 80 -120 {lab=VDD}
N 20 -120 20 -90 {lab=VDD}
N 20 -60 80 -60 {lab=VDD}
N 80 -120 80 -60 {lab=VDD}
N -160 120 20 120 {lab=VSS}
N 20 120 80 120 {lab=VSS}
N 20 90 20 120 {lab=VSS}
N 20 60 80 60 {lab=VSS}
N 80 60 80 120 {lab=VSS}
N -160 0 -20 0 {lab=A}
N -20 -60 -20 0 {lab=A}
N -20 0 -20 60 {lab=A}
N 20 -30 20 0 {lab=Y}
N 20 0 20 30 {lab=Y}
N 20 0 160 0 {lab=Y}
C {devices/ipin.sym} -160 0 0 0 {name=p1 lab=A}
C {devices/opin.sym} 160 0 0 0 {name=p2 lab=Y}
C {devices/iopin.sym} -160 -120 2 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -160 120 2 0 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=M2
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
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=M1
L=0.15
W=2.5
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
