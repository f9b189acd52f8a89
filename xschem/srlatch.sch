v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {srlatch.sch  NAND set-reset latch, active-low inputs} -180 -500 0 0 0.4 0.4 {}
T {CW: estimated wire load} -180 -450 0 0 0.25 0.25 {}
T {sets Q on
a falling S} 130 -325 0 0 0.2 0.2 {}
T {same size as
the S device} 460 -325 0 0 0.2 0.2 {}
T {series pair, drives one
gate and one inverter} 460 -185 0 0 0.2 0.2 {}
T {series pair,
matched} 500 10 0 0 0.2 0.2 {}
T {sets QB on
a falling R} 130 275 0 0 0.2 0.2 {}
T {same size as
the R device} 460 275 0 0 0.2 0.2 {}
T {series pair, matched
to the Q side} 460 415 0 0 0.2 0.2 {}
T {series pair,
matched} 500 610 0 0 0.2 0.2 {}
N -180 -360 20 -360 {lab=VDD}
N 20 -360 360 -360 {lab=VDD}
N 20 -360 20 -330 {lab=VDD}
N 360 -360 360 -330 {lab=VDD}
N 20 -270 20 -240 {lab=Q}
N 20 -240 360 -240 {lab=Q}
N 360 -270 360 -240 {lab=Q}
N 360 -240 360 -200 {lab=Q}
N 360 -240 600 -240 {lab=Q}
N 600 -240 700 -240 {lab=Q}
N 360 40 360 80 {lab=VSS}
N -180 80 360 80 {lab=VSS}
N 360 -140 360 -100 {lab=XS}
N 360 -100 360 -20 {lab=XS}
N 360 -100 480 -100 {lab=XS}
N -180 -300 -60 -300 {lab=S}
N -60 -300 -20 -300 {lab=S}
N -60 -300 -60 -170 {lab=S}
N -60 -170 320 -170 {lab=S}
N 200 10 290 10 {lab=QB}
N 290 10 320 10 {lab=QB}
N 290 -300 290 10 {lab=QB}
N 290 -300 320 -300 {lab=QB}
N -180 240 20 240 {lab=VDD}
N 20 240 360 240 {lab=VDD}
N 20 240 20 270 {lab=VDD}
N 360 240 360 270 {lab=VDD}
N 20 330 20 360 {lab=QB}
N 20 360 360 360 {lab=QB}
N 360 330 360 360 {lab=QB}
N 360 360 360 400 {lab=QB}
N 360 360 600 360 {lab=QB}
N 600 360 700 360 {lab=QB}
N 360 640 360 680 {lab=VSS}
N -180 680 360 680 {lab=VSS}
N 360 460 360 500 {lab=XR}
N 360 500 360 580 {lab=XR}
N 360 500 480 500 {lab=XR}
N -180 300 -60 300 {lab=R}
N -60 300 -20 300 {lab=R}
N -60 300 -60 430 {lab=R}
N -60 430 320 430 {lab=R}
N 200 610 290 610 {lab=Q}
N 290 610 320 610 {lab=Q}
N 290 300 290 610 {lab=Q}
N 290 300 320 300 {lab=Q}
C {devices/ipin.sym} -180 -300 0 0 {name=p1 lab=S}
C {devices/ipin.sym} -180 300 0 0 {name=p2 lab=R}
C {devices/opin.sym} 700 -240 0 0 {name=p3 lab=Q}
C {devices/opin.sym} 700 360 0 0 {name=p4 lab=QB}
C {devices/iopin.sym} -180 -360 2 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -180 680 2 0 {name=p6 lab=VSS}
C {devices/lab_pin.sym} -180 80 0 0 {name=l1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -180 240 0 0 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 200 10 0 0 {name=l3 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 200 610 0 0 {name=l4 sig_type=std_logic lab=Q}
C {devices/lab_wire.sym} 440 -100 0 1 {name=l5 sig_type=std_logic lab=XS}
C {devices/lab_wire.sym} 440 500 0 1 {name=l6 sig_type=std_logic lab=XR}
C {devices/lab_pin.sym} 600 -180 3 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 -40 3 0 {name=l8 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 600 420 3 0 {name=l9 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 560 3 0 {name=l10 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 600 -210 0 0 {name=CW1
m=1
value=3f}
C {devices/capa.sym} 480 -70 0 0 {name=CW2
m=1
value=1f}
C {devices/capa.sym} 600 390 0 0 {name=CW3
m=1
value=3f}
C {devices/capa.sym} 480 530 0 0 {name=CW4
m=1
value=1f}
C {sky130_fd_pr/pfet3_01v8.sym} 0 -300 0 0 {name=M3
L=0.15
W=2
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
C {sky130_fd_pr/pfet3_01v8.sym} 340 -300 0 0 {name=M4
L=0.15
W=2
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
C {sky130_fd_pr/nfet3_01v8.sym} 340 -170 0 0 {name=M1
L=0.15
W=2
body=VSS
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
C {sky130_fd_pr/nfet3_01v8.sym} 340 10 0 0 {name=M2
L=0.15
W=2
body=VSS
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
C {sky130_fd_pr/pfet3_01v8.sym} 0 300 0 0 {name=M7
L=0.15
W=2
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
C {sky130_fd_pr/pfet3_01v8.sym} 340 300 0 0 {name=M8
L=0.15
W=2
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
C {sky130_fd_pr/nfet3_01v8.sym} 340 430 0 0 {name=M5
L=0.15
W=2
body=VSS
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
C {sky130_fd_pr/nfet3_01v8.sym} 340 610 0 0 {name=M6
L=0.15
W=2
body=VSS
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
