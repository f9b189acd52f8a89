v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {swn.sch  low-Vt NMOS switch unit} -200 -200 0 0 0.4 0.4 {}
T {320 ohm at 0.55 V at ss_cold,
four units per 1 pF} 50 -80 0 0 0.2 0.2 {}
N -200 -100 0 -100 {lab=G}
N 0 -100 0 -40 {lab=G}
N -200 0 -30 0 {lab=A}
N 30 0 200 0 {lab=B}
N 0 0 0 100 {lab=VSS}
N -200 100 0 100 {lab=VSS}
C {devices/iopin.sym} -200 0 2 0 {name=p1 lab=A}
C {devices/iopin.sym} 200 0 0 0 {name=p2 lab=B}
C {devices/ipin.sym} -200 -100 0 0 {name=p3 lab=G}
C {devices/iopin.sym} -200 100 2 0 {name=p4 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -20 3 1 {name=M1
L=0.15
W=4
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
