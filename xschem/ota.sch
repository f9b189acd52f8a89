v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota.sch  folded-cascode OTA with switched-capacitor CMFB} -400 -420 0 0 0.5 0.5 {}
T {core and CMFB are separate cells, so the ota testbench can open the common-mode loop at CMC} -400 -370 0 0 0.2 0.2 {}
C {devices/ipin.sym} -560 -300 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -560 -260 0 0 {name=p2 lab=INN}
C {devices/opin.sym} -540 -220 0 0 {name=p3 lab=OUTP}
C {devices/opin.sym} -540 -180 0 0 {name=p4 lab=OUTN}
C {devices/ipin.sym} -560 -140 0 0 {name=p5 lab=VCM}
C {devices/ipin.sym} -560 -100 0 0 {name=p6 lab=VBN}
C {devices/ipin.sym} -560 -60 0 0 {name=p7 lab=VBNC}
C {devices/ipin.sym} -560 -20 0 0 {name=p8 lab=VBP}
C {devices/ipin.sym} -560 20 0 0 {name=p9 lab=VBPC}
C {devices/ipin.sym} -560 60 0 0 {name=p10 lab=PH1}
C {devices/ipin.sym} -560 100 0 0 {name=p11 lab=PH2}
C {devices/iopin.sym} -560 140 0 0 {name=p12 lab=VDD}
C {devices/iopin.sym} -560 180 0 0 {name=p13 lab=VSS}
C {xschem/ota_core.sym} 0 0 0 0 {name=xcore}
C {xschem/ota_cmfb.sym} 500 300 0 0 {name=xcmfb}
N -220 -120 -140 -120 {lab=INP}
N -220 -80 -140 -80 {lab=INN}
N -220 -40 -140 -40 {lab=VBP}
N -220 0 -140 0 {lab=VBN}
N -220 40 -140 40 {lab=VBNC}
N -220 80 -140 80 {lab=VBPC}
C {devices/lab_pin.sym} -220 -120 0 0 {name=l1 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} -220 -80 0 0 {name=l2 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} -220 -40 0 0 {name=l3 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} -220 0 0 0 {name=l4 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} -220 40 0 0 {name=l5 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} -220 80 0 0 {name=l6 sig_type=std_logic lab=VBPC}
N 0 -160 0 -200 {lab=VDD}
N 0 160 0 200 {lab=VSS}
C {devices/lab_pin.sym} 0 -200 3 0 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 200 1 0 {name=l8 sig_type=std_logic lab=VSS}
N 140 -120 320 -120 {lab=OUTP}
N 320 -120 700 -120 {lab=OUTP}
C {devices/lab_pin.sym} 700 -120 2 0 {name=l9 sig_type=std_logic lab=OUTP}
N 320 -120 320 220 {lab=OUTP}
N 320 220 380 220 {lab=OUTP}
N 140 -80 220 -80 {lab=OUTN}
N 220 -80 220 100 {lab=OUTN}
N 220 100 220 260 {lab=OUTN}
N 220 260 380 260 {lab=OUTN}
C {devices/lab_pin.sym} 220 100 0 0 {name=l10 sig_type=std_logic lab=OUTN}
N 340 300 380 300 {lab=VCM}
N 340 340 380 340 {lab=VBN}
N 340 380 380 380 {lab=PH1}
C {devices/lab_pin.sym} 340 300 0 0 {name=l11 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 340 340 0 0 {name=l12 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 340 380 0 0 {name=l13 sig_type=std_logic lab=PH1}
N 620 380 660 380 {lab=PH2}
C {devices/lab_pin.sym} 660 380 2 0 {name=l14 sig_type=std_logic lab=PH2}
N 500 180 500 140 {lab=VDD}
N 500 420 500 450 {lab=VSS}
C {devices/lab_pin.sym} 500 140 3 0 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 450 1 0 {name=l16 sig_type=std_logic lab=VSS}
N 620 300 700 300 {lab=CMC}
N 700 300 700 400 {lab=CMC}
N 700 400 700 480 {lab=CMC}
N 700 480 -200 480 {lab=CMC}
N -200 480 -200 120 {lab=CMC}
N -200 120 -140 120 {lab=CMC}
C {devices/lab_pin.sym} 700 400 2 0 {name=l17 sig_type=std_logic lab=CMC}
