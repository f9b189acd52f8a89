v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {swp.sch  low-Vt PMOS switch unit, active-low gate} -200 -200 0 0 0.4 0.4 {}
T {570 ohm at 1.4 V at ss_cold,
seven units per 1 pF,
shortest low-Vt PMOS length} 50 50 0 0 0.2 0.2 {}
N -200 -100 0 -100 {lab=VDD}
N 0 -100 0 0 {lab=VDD}
N -200 0 -30 0 {lab=A}
N 30 0 200 0 {lab=B}
N 0 40 0 100 {lab=GB}
N -200 100 0 100 {lab=GB}
C {devices/iopin.sym} -200 0 2 0 {name=p1 lab=A}
C {devices/iopin.sym} 200 0 0 0 {name=p2 lab=B}
C {devices/ipin.sym} -200 100 0 0 {name=p3 lab=GB}
C {devices/iopin.sym} -200 -100 2 0 {name=p4 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 20 3 0 {name=M1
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
