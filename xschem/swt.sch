v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {swt.sch  low-Vt transmission gate unit} -200 -300 0 0 0.4 0.4 {}
T {twice the NMOS width,
weaker PMOS at the high end} 90 -140 0 0 0.2 0.2 {}
T {carries the low half
of the 0.4 to 1.4 V range} 90 110 0 0 0.2 0.2 {}
N -200 -200 0 -200 {lab=VDD}
N 0 -200 0 -80 {lab=VDD}
N -200 200 0 200 {lab=VSS}
N 0 80 0 200 {lab=VSS}
N -200 -20 0 -20 {lab=GB}
N 0 -40 0 -20 {lab=GB}
N -200 20 0 20 {lab=G}
N 0 20 0 40 {lab=G}
N -200 -80 -60 -80 {lab=A}
N -60 -80 -30 -80 {lab=A}
N -60 -80 -60 80 {lab=A}
N -60 80 -30 80 {lab=A}
N 30 -80 60 -80 {lab=B}
N 60 -80 60 80 {lab=B}
N 30 80 60 80 {lab=B}
N 60 -80 200 -80 {lab=B}
C {devices/iopin.sym} -200 -80 2 0 {name=p1 lab=A}
C {devices/iopin.sym} 200 -80 0 0 {name=p2 lab=B}
C {devices/ipin.sym} -200 20 0 0 {name=p3 lab=G}
C {devices/ipin.sym} -200 -20 0 0 {name=p4 lab=GB}
C {devices/iopin.sym} -200 -200 2 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -200 200 2 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -60 3 0 {name=M2
L=0.35
W=10
nf=2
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 60 3 1 {name=M1
L=0.15
W=5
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
