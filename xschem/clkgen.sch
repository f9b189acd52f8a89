v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clkgen.sch  two-phase non-overlapping clock generator} -300 -440 0 0 0.5 0.5 {}
T {CW: estimated wire load} -300 -370 0 0 0.3 0.3 {}
T {2x NMOS, mid-rail trip} 30 -34 0 0 0.18 0.18 {}
T {input buffer, light load} 30 88 0 0 0.18 0.18 {}
T {series pair, 3x NMOS} 390 -124 0 0 0.18 0.18 {}
T {series pair, 3x NMOS} 390 -34 0 0 0.18 0.18 {}
T {drives one small inverter} 390 88 0 0 0.18 0.18 {}
T {drives one small inverter} 650 88 0 0 0.18 0.18 {}
T {2x NMOS} 910 -34 0 0 0.18 0.18 {}
T {early chain, fast} 910 88 0 0 0.18 0.18 {}
T {2x NMOS} 1170 -34 0 0 0.18 0.18 {}
T {early chain, fast} 1170 88 0 0 0.18 0.18 {}
T {2x NMOS, same length} 1430 -34 0 0 0.18 0.18 {}
T {L 0.3, weak, sets delay} 1430 88 0 0 0.18 0.18 {}
T {2x NMOS, same length} 1690 -34 0 0 0.18 0.18 {}
T {L 0.3, weak, sets delay} 1690 88 0 0 0.18 0.18 {}
T {2x NMOS, same length} 1950 -34 0 0 0.18 0.18 {}
T {L 0.3, weak, sets delay} 1950 88 0 0 0.18 0.18 {}
T {2x NMOS, same length} 2210 -34 0 0 0.18 0.18 {}
T {L 0.3, weak, sets delay} 2210 88 0 0 0.18 0.18 {}
T {2x NMOS} 2470 -34 0 0 0.18 0.18 {}
T {fanout 4 to output stage} 2470 88 0 0 0.18 0.18 {}
T {2.5x NMOS, equal edges} 2730 -34 0 0 0.18 0.18 {}
T {0.5 pF in 0.5 ns at tt} 2730 88 0 0 0.18 0.18 {}
T {2x NMOS} 2470 326 0 0 0.18 0.18 {}
T {fanout 4 to output stage} 2470 448 0 0 0.18 0.18 {}
T {2.5x NMOS, equal edges} 2730 326 0 0 0.18 0.18 {}
T {0.5 pF in 0.5 ns at tt} 2730 448 0 0 0.18 0.18 {}
T {2x NMOS} 2470 686 0 0 0.18 0.18 {}
T {fanout 4 to output stage} 2470 808 0 0 0.18 0.18 {}
T {2.5x NMOS, equal edges} 2730 686 0 0 0.18 0.18 {}
T {0.5 pF in 0.5 ns at tt} 2730 808 0 0 0.18 0.18 {}
T {2x NMOS} 2470 1046 0 0 0.18 0.18 {}
T {fanout 4 to output stage} 2470 1168 0 0 0.18 0.18 {}
T {2.5x NMOS, equal edges} 2730 1046 0 0 0.18 0.18 {}
T {0.5 pF in 0.5 ns at tt} 2730 1168 0 0 0.18 0.18 {}
T {2x NMOS, mid-rail trip} 30 1566 0 0 0.18 0.18 {}
T {input buffer, light load} 30 1688 0 0 0.18 0.18 {}
T {series pair, 3x NMOS} 390 1476 0 0 0.18 0.18 {}
T {series pair, 3x NMOS} 390 1566 0 0 0.18 0.18 {}
T {drives one small inverter} 390 1688 0 0 0.18 0.18 {}
T {drives one small inverter} 650 1688 0 0 0.18 0.18 {}
T {2x NMOS} 910 1566 0 0 0.18 0.18 {}
T {early chain, fast} 910 1688 0 0 0.18 0.18 {}
T {2x NMOS} 1170 1566 0 0 0.18 0.18 {}
T {early chain, fast} 1170 1688 0 0 0.18 0.18 {}
T {2x NMOS, same length} 1430 1566 0 0 0.18 0.18 {}
T {L 0.3, weak, sets delay} 1430 1688 0 0 0.18 0.18 {}
T {2x NMOS, same length} 1690 1566 0 0 0.18 0.18 {}
T {L 0.3, weak, sets delay} 1690 1688 0 0 0.18 0.18 {}
T {2x NMOS, same length} 1950 1566 0 0 0.18 0.18 {}
T {L 0.3, weak, sets delay} 1950 1688 0 0 0.18 0.18 {}
T {2x NMOS, same length} 2210 1566 0 0 0.18 0.18 {}
T {L 0.3, weak, sets delay} 2210 1688 0 0 0.18 0.18 {}
T {2x NMOS} 2470 1566 0 0 0.18 0.18 {}
T {fanout 4 to output stage} 2470 1688 0 0 0.18 0.18 {}
T {2.5x NMOS, equal edges} 2730 1566 0 0 0.18 0.18 {}
T {0.5 pF in 0.5 ns at tt} 2730 1688 0 0 0.18 0.18 {}
T {2x NMOS} 2470 1926 0 0 0.18 0.18 {}
T {fanout 4 to output stage} 2470 2048 0 0 0.18 0.18 {}
T {2.5x NMOS, equal edges} 2730 1926 0 0 0.18 0.18 {}
T {0.5 pF in 0.5 ns at tt} 2730 2048 0 0 0.18 0.18 {}
T {2x NMOS} 2470 2286 0 0 0.18 0.18 {}
T {fanout 4 to output stage} 2470 2408 0 0 0.18 0.18 {}
T {2.5x NMOS, equal edges} 2730 2286 0 0 0.18 0.18 {}
T {0.5 pF in 0.5 ns at tt} 2730 2408 0 0 0.18 0.18 {}
T {2x NMOS} 2470 2646 0 0 0.18 0.18 {}
T {fanout 4 to output stage} 2470 2768 0 0 0.18 0.18 {}
T {2.5x NMOS, equal edges} 2730 2646 0 0 0.18 0.18 {}
T {0.5 pF in 0.5 ns at tt} 2730 2768 0 0 0.18 0.18 {}
T {series pair, 3x NMOS} 890 2976 0 0 0.18 0.18 {}
T {series pair, 3x NMOS} 890 3066 0 0 0.18 0.18 {}
T {rises as PH2D falls} 890 3188 0 0 0.18 0.18 {}
T {rises as PH2D falls} 1150 3188 0 0 0.18 0.18 {}
T {2x NMOS} 1410 3066 0 0 0.18 0.18 {}
T {CKQ buffer} 1410 3188 0 0 0.18 0.18 {}
T {2x NMOS} 1670 3066 0 0 0.18 0.18 {}
T {StrongARM clock, 30 fF} 1670 3188 0 0 0.18 0.18 {}
N -300 -200 20 -200 {lab=VDD}
N 20 -200 380 -200 {lab=VDD}
N 380 -200 900 -200 {lab=VDD}
N 900 -200 1160 -200 {lab=VDD}
N 1160 -200 1420 -200 {lab=VDD}
N 1420 -200 1680 -200 {lab=VDD}
N 1680 -200 1940 -200 {lab=VDD}
N 1940 -200 2200 -200 {lab=VDD}
N 2200 -200 2460 -200 {lab=VDD}
N 2460 -200 2720 -200 {lab=VDD}
N -40 120 20 120 {lab=VSS}
N 20 120 380 120 {lab=VSS}
N 380 120 640 120 {lab=VSS}
N 640 120 900 120 {lab=VSS}
N 900 120 1030 120 {lab=VSS}
N 1030 120 1160 120 {lab=VSS}
N 1160 120 1290 120 {lab=VSS}
N 1290 120 1420 120 {lab=VSS}
N 1420 120 1550 120 {lab=VSS}
N 1550 120 1680 120 {lab=VSS}
N 1680 120 1810 120 {lab=VSS}
N 1810 120 1940 120 {lab=VSS}
N 1940 120 2070 120 {lab=VSS}
N 2070 120 2200 120 {lab=VSS}
N 2200 120 2330 120 {lab=VSS}
N 2330 120 2460 120 {lab=VSS}
N 2460 120 2720 120 {lab=VSS}
N 2720 120 2850 120 {lab=VSS}
N -300 0 -20 0 {lab=CLK}
N 20 -200 20 -90 {lab=VDD}
N 20 90 20 120 {lab=VSS}
N -20 -60 -20 0 {lab=CLK}
N -20 0 -20 60 {lab=CLK}
N 20 -30 20 0 {lab=CKB}
N 20 0 20 30 {lab=CKB}
N 20 0 100 0 {lab=CKB}
N 100 0 280 0 {lab=CKB}
N 100 0 100 1300 {lab=CKB}
N -100 1300 100 1300 {lab=CKB}
N -100 1300 -100 1600 {lab=CKB}
N -100 1600 -20 1600 {lab=CKB}
N 280 -150 280 0 {lab=CKB}
N 280 0 280 60 {lab=CKB}
N 280 -150 340 -150 {lab=CKB}
N 280 60 340 60 {lab=CKB}
N 380 -200 380 -180 {lab=VDD}
N 380 -120 380 -90 {lab=XN1}
N 380 90 380 120 {lab=VSS}
N 640 90 640 120 {lab=VSS}
N 380 -30 380 0 {lab=X1}
N 380 0 380 30 {lab=X1}
N 380 0 640 0 {lab=X1}
N 640 0 640 30 {lab=X1}
N 640 0 860 0 {lab=X1}
N 900 -200 900 -90 {lab=VDD}
N 900 90 900 120 {lab=VSS}
N 860 -60 860 0 {lab=X1}
N 860 0 860 60 {lab=X1}
N 900 -30 900 0 {lab=A1}
N 900 0 900 30 {lab=A1}
N 900 0 1030 0 {lab=A1}
N 1030 0 1090 0 {lab=A1}
N 1090 0 1120 0 {lab=A1}
N 1030 60 1030 120 {lab=VSS}
N 1090 0 1090 1080 {lab=A1}
N 1090 1080 2420 1080 {lab=A1}
N 1160 -200 1160 -90 {lab=VDD}
N 1160 90 1160 120 {lab=VSS}
N 1120 -60 1120 0 {lab=A1}
N 1120 0 1120 60 {lab=A1}
N 1160 -30 1160 0 {lab=E1}
N 1160 0 1160 30 {lab=E1}
N 1160 0 1290 0 {lab=E1}
N 1290 0 1350 0 {lab=E1}
N 1350 0 1380 0 {lab=E1}
N 1290 60 1290 120 {lab=VSS}
N 1350 0 1350 720 {lab=E1}
N 1350 720 2420 720 {lab=E1}
N 1420 -200 1420 -90 {lab=VDD}
N 1420 90 1420 120 {lab=VSS}
N 1380 -60 1380 0 {lab=E1}
N 1380 0 1380 60 {lab=E1}
N 1420 -30 1420 0 {lab=B11}
N 1420 0 1420 30 {lab=B11}
N 1420 0 1550 0 {lab=B11}
N 1550 0 1640 0 {lab=B11}
N 1550 60 1550 120 {lab=VSS}
N 1680 -200 1680 -90 {lab=VDD}
N 1680 90 1680 120 {lab=VSS}
N 1640 -60 1640 0 {lab=B11}
N 1640 0 1640 60 {lab=B11}
N 1680 -30 1680 0 {lab=B12}
N 1680 0 1680 30 {lab=B12}
N 1680 0 1810 0 {lab=B12}
N 1810 0 1900 0 {lab=B12}
N 1810 60 1810 120 {lab=VSS}
N 1940 -200 1940 -90 {lab=VDD}
N 1940 90 1940 120 {lab=VSS}
N 1900 -60 1900 0 {lab=B12}
N 1900 0 1900 60 {lab=B12}
N 1940 -30 1940 0 {lab=B13}
N 1940 0 1940 30 {lab=B13}
N 1940 0 2070 0 {lab=B13}
N 2070 0 2130 0 {lab=B13}
N 2130 0 2160 0 {lab=B13}
N 2070 60 2070 120 {lab=VSS}
N 2130 0 2130 360 {lab=B13}
N 2130 360 2420 360 {lab=B13}
N 2200 -200 2200 -90 {lab=VDD}
N 2200 90 2200 120 {lab=VSS}
N 2160 -60 2160 0 {lab=B13}
N 2160 0 2160 60 {lab=B13}
N 2200 -30 2200 0 {lab=D1}
N 2200 0 2200 30 {lab=D1}
N 2200 0 2330 0 {lab=D1}
N 2330 0 2420 0 {lab=D1}
N 2330 60 2330 120 {lab=VSS}
N 2460 -200 2460 -90 {lab=VDD}
N 2460 90 2460 120 {lab=VSS}
N 2420 -60 2420 0 {lab=D1}
N 2420 0 2420 60 {lab=D1}
N 2460 -30 2460 0 {lab=M_PH1D}
N 2460 0 2460 30 {lab=M_PH1D}
N 2460 0 2680 0 {lab=M_PH1D}
N 2720 -200 2720 -90 {lab=VDD}
N 2720 90 2720 120 {lab=VSS}
N 2680 -60 2680 0 {lab=M_PH1D}
N 2680 0 2680 60 {lab=M_PH1D}
N 2720 -30 2720 0 {lab=PH1D}
N 2720 0 2720 30 {lab=PH1D}
N 2720 0 2850 0 {lab=PH1D}
N 2850 0 3000 0 {lab=PH1D}
N 2850 60 2850 120 {lab=VSS}
N 2400 240 2460 240 {lab=VDD}
N 2460 240 2720 240 {lab=VDD}
N 2400 480 2460 480 {lab=VSS}
N 2460 480 2720 480 {lab=VSS}
N 2720 480 2850 480 {lab=VSS}
N 2460 240 2460 270 {lab=VDD}
N 2460 450 2460 480 {lab=VSS}
N 2420 300 2420 360 {lab=B13}
N 2420 360 2420 420 {lab=B13}
N 2460 330 2460 360 {lab=M_PH1DB}
N 2460 360 2460 390 {lab=M_PH1DB}
N 2460 360 2680 360 {lab=M_PH1DB}
N 2720 240 2720 270 {lab=VDD}
N 2720 450 2720 480 {lab=VSS}
N 2680 300 2680 360 {lab=M_PH1DB}
N 2680 360 2680 420 {lab=M_PH1DB}
N 2720 330 2720 360 {lab=PH1DB}
N 2720 360 2720 390 {lab=PH1DB}
N 2720 360 2850 360 {lab=PH1DB}
N 2850 360 3000 360 {lab=PH1DB}
N 2850 420 2850 480 {lab=VSS}
N 2400 600 2460 600 {lab=VDD}
N 2460 600 2720 600 {lab=VDD}
N 2400 840 2460 840 {lab=VSS}
N 2460 840 2720 840 {lab=VSS}
N 2720 840 2850 840 {lab=VSS}
N 2460 600 2460 630 {lab=VDD}
N 2460 810 2460 840 {lab=VSS}
N 2420 660 2420 720 {lab=E1}
N 2420 720 2420 780 {lab=E1}
N 2460 690 2460 720 {lab=M_PH1}
N 2460 720 2460 750 {lab=M_PH1}
N 2460 720 2680 720 {lab=M_PH1}
N 2720 600 2720 630 {lab=VDD}
N 2720 810 2720 840 {lab=VSS}
N 2680 660 2680 720 {lab=M_PH1}
N 2680 720 2680 780 {lab=M_PH1}
N 2720 690 2720 720 {lab=PH1}
N 2720 720 2720 750 {lab=PH1}
N 2720 720 2850 720 {lab=PH1}
N 2850 720 3000 720 {lab=PH1}
N 2850 780 2850 840 {lab=VSS}
N 2400 960 2460 960 {lab=VDD}
N 2460 960 2720 960 {lab=VDD}
N 2400 1200 2460 1200 {lab=VSS}
N 2460 1200 2720 1200 {lab=VSS}
N 2720 1200 2850 1200 {lab=VSS}
N 2460 960 2460 990 {lab=VDD}
N 2460 1170 2460 1200 {lab=VSS}
N 2420 1020 2420 1080 {lab=A1}
N 2420 1080 2420 1140 {lab=A1}
N 2460 1050 2460 1080 {lab=M_PH1B}
N 2460 1080 2460 1110 {lab=M_PH1B}
N 2460 1080 2680 1080 {lab=M_PH1B}
N 2720 960 2720 990 {lab=VDD}
N 2720 1170 2720 1200 {lab=VSS}
N 2680 1020 2680 1080 {lab=M_PH1B}
N 2680 1080 2680 1140 {lab=M_PH1B}
N 2720 1050 2720 1080 {lab=PH1B}
N 2720 1080 2720 1110 {lab=PH1B}
N 2720 1080 2850 1080 {lab=PH1B}
N 2850 1080 3000 1080 {lab=PH1B}
N 2850 1140 2850 1200 {lab=VSS}
N -40 1400 20 1400 {lab=VDD}
N 20 1400 380 1400 {lab=VDD}
N 380 1400 900 1400 {lab=VDD}
N 900 1400 1160 1400 {lab=VDD}
N 1160 1400 1420 1400 {lab=VDD}
N 1420 1400 1680 1400 {lab=VDD}
N 1680 1400 1940 1400 {lab=VDD}
N 1940 1400 2200 1400 {lab=VDD}
N 2200 1400 2460 1400 {lab=VDD}
N 2460 1400 2720 1400 {lab=VDD}
N -40 1720 20 1720 {lab=VSS}
N 20 1720 380 1720 {lab=VSS}
N 380 1720 640 1720 {lab=VSS}
N 640 1720 900 1720 {lab=VSS}
N 900 1720 1030 1720 {lab=VSS}
N 1030 1720 1160 1720 {lab=VSS}
N 1160 1720 1290 1720 {lab=VSS}
N 1290 1720 1420 1720 {lab=VSS}
N 1420 1720 1550 1720 {lab=VSS}
N 1550 1720 1680 1720 {lab=VSS}
N 1680 1720 1810 1720 {lab=VSS}
N 1810 1720 1940 1720 {lab=VSS}
N 1940 1720 2070 1720 {lab=VSS}
N 2070 1720 2200 1720 {lab=VSS}
N 2200 1720 2330 1720 {lab=VSS}
N 2330 1720 2460 1720 {lab=VSS}
N 2460 1720 2720 1720 {lab=VSS}
N 2720 1720 2850 1720 {lab=VSS}
N 20 1400 20 1510 {lab=VDD}
N 20 1690 20 1720 {lab=VSS}
N -20 1540 -20 1600 {lab=CKB}
N -20 1600 -20 1660 {lab=CKB}
N 20 1570 20 1600 {lab=CKI}
N 20 1600 20 1630 {lab=CKI}
N 20 1600 280 1600 {lab=CKI}
N 280 1450 280 1600 {lab=CKI}
N 280 1600 280 1660 {lab=CKI}
N 280 1450 340 1450 {lab=CKI}
N 280 1660 340 1660 {lab=CKI}
N 380 1400 380 1420 {lab=VDD}
N 380 1480 380 1510 {lab=XN2}
N 380 1690 380 1720 {lab=VSS}
N 640 1690 640 1720 {lab=VSS}
N 380 1570 380 1600 {lab=X2}
N 380 1600 380 1630 {lab=X2}
N 380 1600 640 1600 {lab=X2}
N 640 1600 640 1630 {lab=X2}
N 640 1600 780 1600 {lab=X2}
N 780 1600 860 1600 {lab=X2}
N 780 1600 780 2950 {lab=X2}
N 900 1400 900 1510 {lab=VDD}
N 900 1690 900 1720 {lab=VSS}
N 860 1540 860 1600 {lab=X2}
N 860 1600 860 1660 {lab=X2}
N 900 1570 900 1600 {lab=A2}
N 900 1600 900 1630 {lab=A2}
N 900 1600 1030 1600 {lab=A2}
N 1030 1600 1090 1600 {lab=A2}
N 1090 1600 1120 1600 {lab=A2}
N 1030 1660 1030 1720 {lab=VSS}
N 1090 1600 1090 2680 {lab=A2}
N 1090 2680 2420 2680 {lab=A2}
N 1160 1400 1160 1510 {lab=VDD}
N 1160 1690 1160 1720 {lab=VSS}
N 1120 1540 1120 1600 {lab=A2}
N 1120 1600 1120 1660 {lab=A2}
N 1160 1570 1160 1600 {lab=E2}
N 1160 1600 1160 1630 {lab=E2}
N 1160 1600 1290 1600 {lab=E2}
N 1290 1600 1350 1600 {lab=E2}
N 1350 1600 1380 1600 {lab=E2}
N 1290 1660 1290 1720 {lab=VSS}
N 1350 1600 1350 2320 {lab=E2}
N 1350 2320 2420 2320 {lab=E2}
N 1420 1400 1420 1510 {lab=VDD}
N 1420 1690 1420 1720 {lab=VSS}
N 1380 1540 1380 1600 {lab=E2}
N 1380 1600 1380 1660 {lab=E2}
N 1420 1570 1420 1600 {lab=B21}
N 1420 1600 1420 1630 {lab=B21}
N 1420 1600 1550 1600 {lab=B21}
N 1550 1600 1640 1600 {lab=B21}
N 1550 1660 1550 1720 {lab=VSS}
N 1680 1400 1680 1510 {lab=VDD}
N 1680 1690 1680 1720 {lab=VSS}
N 1640 1540 1640 1600 {lab=B21}
N 1640 1600 1640 1660 {lab=B21}
N 1680 1570 1680 1600 {lab=B22}
N 1680 1600 1680 1630 {lab=B22}
N 1680 1600 1810 1600 {lab=B22}
N 1810 1600 1900 1600 {lab=B22}
N 1810 1660 1810 1720 {lab=VSS}
N 1940 1400 1940 1510 {lab=VDD}
N 1940 1690 1940 1720 {lab=VSS}
N 1900 1540 1900 1600 {lab=B22}
N 1900 1600 1900 1660 {lab=B22}
N 1940 1570 1940 1600 {lab=B23}
N 1940 1600 1940 1630 {lab=B23}
N 1940 1600 2070 1600 {lab=B23}
N 2070 1600 2130 1600 {lab=B23}
N 2130 1600 2160 1600 {lab=B23}
N 2070 1660 2070 1720 {lab=VSS}
N 2130 1600 2130 1960 {lab=B23}
N 2130 1960 2420 1960 {lab=B23}
N 2200 1400 2200 1510 {lab=VDD}
N 2200 1690 2200 1720 {lab=VSS}
N 2160 1540 2160 1600 {lab=B23}
N 2160 1600 2160 1660 {lab=B23}
N 2200 1570 2200 1600 {lab=D2}
N 2200 1600 2200 1630 {lab=D2}
N 2200 1600 2330 1600 {lab=D2}
N 2330 1600 2420 1600 {lab=D2}
N 2330 1660 2330 1720 {lab=VSS}
N 2460 1400 2460 1510 {lab=VDD}
N 2460 1690 2460 1720 {lab=VSS}
N 2420 1540 2420 1600 {lab=D2}
N 2420 1600 2420 1660 {lab=D2}
N 2460 1570 2460 1600 {lab=M_PH2D}
N 2460 1600 2460 1630 {lab=M_PH2D}
N 2460 1600 2680 1600 {lab=M_PH2D}
N 2720 1400 2720 1510 {lab=VDD}
N 2720 1690 2720 1720 {lab=VSS}
N 2680 1540 2680 1600 {lab=M_PH2D}
N 2680 1600 2680 1660 {lab=M_PH2D}
N 2720 1570 2720 1600 {lab=PH2D}
N 2720 1600 2720 1630 {lab=PH2D}
N 2720 1600 2850 1600 {lab=PH2D}
N 2850 1600 3000 1600 {lab=PH2D}
N 2850 1660 2850 1720 {lab=VSS}
N 2400 1840 2460 1840 {lab=VDD}
N 2460 1840 2720 1840 {lab=VDD}
N 2400 2080 2460 2080 {lab=VSS}
N 2460 2080 2720 2080 {lab=VSS}
N 2720 2080 2850 2080 {lab=VSS}
N 2460 1840 2460 1870 {lab=VDD}
N 2460 2050 2460 2080 {lab=VSS}
N 2420 1900 2420 1960 {lab=B23}
N 2420 1960 2420 2020 {lab=B23}
N 2460 1930 2460 1960 {lab=M_PH2DB}
N 2460 1960 2460 1990 {lab=M_PH2DB}
N 2460 1960 2680 1960 {lab=M_PH2DB}
N 2720 1840 2720 1870 {lab=VDD}
N 2720 2050 2720 2080 {lab=VSS}
N 2680 1900 2680 1960 {lab=M_PH2DB}
N 2680 1960 2680 2020 {lab=M_PH2DB}
N 2720 1930 2720 1960 {lab=PH2DB}
N 2720 1960 2720 1990 {lab=PH2DB}
N 2720 1960 2850 1960 {lab=PH2DB}
N 2850 1960 3000 1960 {lab=PH2DB}
N 2850 2020 2850 2080 {lab=VSS}
N 2400 2200 2460 2200 {lab=VDD}
N 2460 2200 2720 2200 {lab=VDD}
N 2400 2440 2460 2440 {lab=VSS}
N 2460 2440 2720 2440 {lab=VSS}
N 2720 2440 2850 2440 {lab=VSS}
N 2460 2200 2460 2230 {lab=VDD}
N 2460 2410 2460 2440 {lab=VSS}
N 2420 2260 2420 2320 {lab=E2}
N 2420 2320 2420 2380 {lab=E2}
N 2460 2290 2460 2320 {lab=M_PH2}
N 2460 2320 2460 2350 {lab=M_PH2}
N 2460 2320 2680 2320 {lab=M_PH2}
N 2720 2200 2720 2230 {lab=VDD}
N 2720 2410 2720 2440 {lab=VSS}
N 2680 2260 2680 2320 {lab=M_PH2}
N 2680 2320 2680 2380 {lab=M_PH2}
N 2720 2290 2720 2320 {lab=PH2}
N 2720 2320 2720 2350 {lab=PH2}
N 2720 2320 2850 2320 {lab=PH2}
N 2850 2320 3000 2320 {lab=PH2}
N 2850 2380 2850 2440 {lab=VSS}
N 2400 2560 2460 2560 {lab=VDD}
N 2460 2560 2720 2560 {lab=VDD}
N 2400 2800 2460 2800 {lab=VSS}
N 2460 2800 2720 2800 {lab=VSS}
N 2720 2800 2850 2800 {lab=VSS}
N 2460 2560 2460 2590 {lab=VDD}
N 2460 2770 2460 2800 {lab=VSS}
N 2420 2620 2420 2680 {lab=A2}
N 2420 2680 2420 2740 {lab=A2}
N 2460 2650 2460 2680 {lab=M_PH2B}
N 2460 2680 2460 2710 {lab=M_PH2B}
N 2460 2680 2680 2680 {lab=M_PH2B}
N 2720 2560 2720 2590 {lab=VDD}
N 2720 2770 2720 2800 {lab=VSS}
N 2680 2620 2680 2680 {lab=M_PH2B}
N 2680 2680 2680 2740 {lab=M_PH2B}
N 2720 2650 2720 2680 {lab=PH2B}
N 2720 2680 2720 2710 {lab=PH2B}
N 2720 2680 2850 2680 {lab=PH2B}
N 2850 2680 3000 2680 {lab=PH2B}
N 2850 2740 2850 2800 {lab=VSS}
N 800 2900 880 2900 {lab=VDD}
N 880 2900 1400 2900 {lab=VDD}
N 1400 2900 1660 2900 {lab=VDD}
N -300 3220 880 3220 {lab=VSS}
N 880 3220 1140 3220 {lab=VSS}
N 1140 3220 1400 3220 {lab=VSS}
N 1400 3220 1660 3220 {lab=VSS}
N 1660 3220 1790 3220 {lab=VSS}
N 780 2950 840 2950 {lab=X2}
N 780 2950 780 3160 {lab=X2}
N 780 3160 840 3160 {lab=X2}
N 880 2900 880 2920 {lab=VDD}
N 880 2980 880 3010 {lab=QN}
N 880 3190 880 3220 {lab=VSS}
N 1140 3190 1140 3220 {lab=VSS}
N 880 3070 880 3100 {lab=Q0}
N 880 3100 880 3130 {lab=Q0}
N 880 3100 1140 3100 {lab=Q0}
N 1140 3100 1140 3130 {lab=Q0}
N 1140 3100 1360 3100 {lab=Q0}
N 1400 2900 1400 3010 {lab=VDD}
N 1400 3190 1400 3220 {lab=VSS}
N 1360 3040 1360 3100 {lab=Q0}
N 1360 3100 1360 3160 {lab=Q0}
N 1400 3070 1400 3100 {lab=Q1}
N 1400 3100 1400 3130 {lab=Q1}
N 1400 3100 1620 3100 {lab=Q1}
N 1660 2900 1660 3010 {lab=VDD}
N 1660 3190 1660 3220 {lab=VSS}
N 1620 3040 1620 3100 {lab=Q1}
N 1620 3100 1620 3160 {lab=Q1}
N 1660 3070 1660 3100 {lab=CKQ}
N 1660 3100 1660 3130 {lab=CKQ}
N 1660 3100 1790 3100 {lab=CKQ}
N 1790 3100 1950 3100 {lab=CKQ}
N 1790 3160 1790 3220 {lab=VSS}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=CLK}
C {devices/opin.sym} 3000 720 0 0 {name=p2 lab=PH1}
C {devices/opin.sym} 3000 1080 0 0 {name=p3 lab=PH1B}
C {devices/opin.sym} 3000 0 0 0 {name=p4 lab=PH1D}
C {devices/opin.sym} 3000 360 0 0 {name=p5 lab=PH1DB}
C {devices/opin.sym} 3000 2320 0 0 {name=p6 lab=PH2}
C {devices/opin.sym} 3000 2680 0 0 {name=p7 lab=PH2B}
C {devices/opin.sym} 3000 1600 0 0 {name=p8 lab=PH2D}
C {devices/opin.sym} 3000 1960 0 0 {name=p9 lab=PH2DB}
C {devices/opin.sym} 1950 3100 0 0 {name=p10 lab=CKQ}
C {devices/iopin.sym} -300 -200 2 0 {name=p11 lab=VDD}
C {devices/iopin.sym} -300 3220 2 0 {name=p12 lab=VSS}
C {devices/lab_pin.sym} -40 120 0 0 {name=l1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2400 240 0 0 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2400 480 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2400 600 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2400 840 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2400 960 0 0 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2400 1200 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -40 1400 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -40 1720 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2400 1840 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2400 2080 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2400 2200 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2400 2440 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2400 2560 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2400 2800 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 800 2900 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 340 -60 0 0 {name=l17 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 600 60 0 0 {name=l18 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 340 1540 0 0 {name=l19 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 600 1660 0 0 {name=l20 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 840 3040 0 0 {name=l21 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 1100 3160 0 0 {name=l22 sig_type=std_logic lab=D2}
C {devices/lab_wire.sym} 200 0 0 0 {name=l23 sig_type=std_logic lab=CKB}
C {devices/lab_wire.sym} 760 0 0 0 {name=l24 sig_type=std_logic lab=X1}
C {devices/lab_wire.sym} 990 0 0 0 {name=l25 sig_type=std_logic lab=A1}
C {devices/lab_wire.sym} 1250 0 0 0 {name=l26 sig_type=std_logic lab=E1}
C {devices/lab_wire.sym} 1510 0 0 0 {name=l27 sig_type=std_logic lab=B11}
C {devices/lab_wire.sym} 1770 0 0 0 {name=l28 sig_type=std_logic lab=B12}
C {devices/lab_wire.sym} 2030 0 0 0 {name=l29 sig_type=std_logic lab=B13}
C {devices/lab_wire.sym} 2290 0 0 0 {name=l30 sig_type=std_logic lab=D1}
C {devices/lab_wire.sym} 200 1600 0 0 {name=l31 sig_type=std_logic lab=CKI}
C {devices/lab_wire.sym} 720 1600 0 0 {name=l32 sig_type=std_logic lab=X2}
C {devices/lab_wire.sym} 990 1600 0 0 {name=l33 sig_type=std_logic lab=A2}
C {devices/lab_wire.sym} 1250 1600 0 0 {name=l34 sig_type=std_logic lab=E2}
C {devices/lab_wire.sym} 1510 1600 0 0 {name=l35 sig_type=std_logic lab=B21}
C {devices/lab_wire.sym} 1770 1600 0 0 {name=l36 sig_type=std_logic lab=B22}
C {devices/lab_wire.sym} 2030 1600 0 0 {name=l37 sig_type=std_logic lab=B23}
C {devices/lab_wire.sym} 2290 1600 0 0 {name=l38 sig_type=std_logic lab=D2}
C {devices/lab_wire.sym} 1250 3100 0 0 {name=l39 sig_type=std_logic lab=Q0}
C {devices/lab_wire.sym} 1510 3100 0 0 {name=l40 sig_type=std_logic lab=Q1}
C {devices/capa.sym} 1030 30 0 0 {name=CW1 m=1 value=3f}
C {devices/capa.sym} 1290 30 0 0 {name=CW2 m=1 value=3f}
C {devices/capa.sym} 1550 30 0 0 {name=CW3 m=1 value=2f}
C {devices/capa.sym} 1810 30 0 0 {name=CW4 m=1 value=2f}
C {devices/capa.sym} 2070 30 0 0 {name=CW5 m=1 value=3f}
C {devices/capa.sym} 2330 30 0 0 {name=CW6 m=1 value=6f}
C {devices/capa.sym} 2850 750 0 0 {name=CW7 m=1 value=30f}
C {devices/capa.sym} 2850 1110 0 0 {name=CW8 m=1 value=30f}
C {devices/capa.sym} 2850 30 0 0 {name=CW9 m=1 value=30f}
C {devices/capa.sym} 2850 390 0 0 {name=CW10 m=1 value=30f}
C {devices/capa.sym} 1030 1630 0 0 {name=CW11 m=1 value=3f}
C {devices/capa.sym} 1290 1630 0 0 {name=CW12 m=1 value=3f}
C {devices/capa.sym} 1550 1630 0 0 {name=CW13 m=1 value=2f}
C {devices/capa.sym} 1810 1630 0 0 {name=CW14 m=1 value=2f}
C {devices/capa.sym} 2070 1630 0 0 {name=CW15 m=1 value=3f}
C {devices/capa.sym} 2330 1630 0 0 {name=CW16 m=1 value=6f}
C {devices/capa.sym} 2850 2350 0 0 {name=CW17 m=1 value=30f}
C {devices/capa.sym} 2850 2710 0 0 {name=CW18 m=1 value=30f}
C {devices/capa.sym} 2850 1630 0 0 {name=CW19 m=1 value=30f}
C {devices/capa.sym} 2850 1990 0 0 {name=CW20 m=1 value=30f}
C {devices/capa.sym} 1790 3130 0 0 {name=CW21 m=1 value=10f}
C {sky130_fd_pr/nfet3_01v8.sym} 0 60 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 0 -60 0 0 {name=M2 L=0.15 W=2 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 0 1660 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 0 1540 0 0 {name=M4 L=0.15 W=2 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 360 60 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 620 60 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 360 -150 0 0 {name=M7 L=0.15 W=3 nf=2 mult=1 body=VDD model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 360 -60 0 0 {name=M8 L=0.15 W=3 nf=2 mult=1 body=VDD model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 880 60 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 880 -60 0 0 {name=M10 L=0.15 W=2 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 1140 60 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 1140 -60 0 0 {name=M12 L=0.15 W=2 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 1400 60 0 0 {name=M13 L=0.3 W=0.5 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 1400 -60 0 0 {name=M14 L=0.3 W=1 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 1660 60 0 0 {name=M15 L=0.3 W=0.5 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 1660 -60 0 0 {name=M16 L=0.3 W=1 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 1920 60 0 0 {name=M17 L=0.3 W=0.5 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 1920 -60 0 0 {name=M18 L=0.3 W=1 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 2180 60 0 0 {name=M19 L=0.3 W=0.5 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 2180 -60 0 0 {name=M20 L=0.3 W=1 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 2440 780 0 0 {name=M21 L=0.15 W=2 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 2440 660 0 0 {name=M22 L=0.15 W=4 nf=2 mult=1 body=VDD model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 2700 780 0 0 {name=M23 L=0.15 W=8 nf=2 mult=1 body=VSS model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 2700 660 0 0 {name=M24 L=0.15 W=20 nf=4 mult=1 body=VDD model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 2440 1140 0 0 {name=M25 L=0.15 W=2 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 2440 1020 0 0 {name=M26 L=0.15 W=4 nf=2 mult=1 body=VDD model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 2700 1140 0 0 {name=M27 L=0.15 W=8 nf=2 mult=1 body=VSS model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 2700 1020 0 0 {name=M28 L=0.15 W=20 nf=4 mult=1 body=VDD model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 2440 60 0 0 {name=M29 L=0.15 W=2 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 2440 -60 0 0 {name=M30 L=0.15 W=4 nf=2 mult=1 body=VDD model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 2700 60 0 0 {name=M31 L=0.15 W=8 nf=2 mult=1 body=VSS model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 2700 -60 0 0 {name=M32 L=0.15 W=20 nf=4 mult=1 body=VDD model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 2440 420 0 0 {name=M33 L=0.15 W=2 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 2440 300 0 0 {name=M34 L=0.15 W=4 nf=2 mult=1 body=VDD model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 2700 420 0 0 {name=M35 L=0.15 W=8 nf=2 mult=1 body=VSS model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 2700 300 0 0 {name=M36 L=0.15 W=20 nf=4 mult=1 body=VDD model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 360 1660 0 0 {name=M37 L=0.15 W=1 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 620 1660 0 0 {name=M38 L=0.15 W=1 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 360 1450 0 0 {name=M39 L=0.15 W=3 nf=2 mult=1 body=VDD model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 360 1540 0 0 {name=M40 L=0.15 W=3 nf=2 mult=1 body=VDD model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 880 1660 0 0 {name=M41 L=0.15 W=1 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 880 1540 0 0 {name=M42 L=0.15 W=2 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 1140 1660 0 0 {name=M43 L=0.15 W=1 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 1140 1540 0 0 {name=M44 L=0.15 W=2 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 1400 1660 0 0 {name=M45 L=0.3 W=0.5 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 1400 1540 0 0 {name=M46 L=0.3 W=1 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 1660 1660 0 0 {name=M47 L=0.3 W=0.5 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 1660 1540 0 0 {name=M48 L=0.3 W=1 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 1920 1660 0 0 {name=M49 L=0.3 W=0.5 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 1920 1540 0 0 {name=M50 L=0.3 W=1 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 2180 1660 0 0 {name=M51 L=0.3 W=0.5 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 2180 1540 0 0 {name=M52 L=0.3 W=1 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 2440 2380 0 0 {name=M53 L=0.15 W=2 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 2440 2260 0 0 {name=M54 L=0.15 W=4 nf=2 mult=1 body=VDD model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 2700 2380 0 0 {name=M55 L=0.15 W=8 nf=2 mult=1 body=VSS model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 2700 2260 0 0 {name=M56 L=0.15 W=20 nf=4 mult=1 body=VDD model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 2440 2740 0 0 {name=M57 L=0.15 W=2 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 2440 2620 0 0 {name=M58 L=0.15 W=4 nf=2 mult=1 body=VDD model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 2700 2740 0 0 {name=M59 L=0.15 W=8 nf=2 mult=1 body=VSS model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 2700 2620 0 0 {name=M60 L=0.15 W=20 nf=4 mult=1 body=VDD model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 2440 1660 0 0 {name=M61 L=0.15 W=2 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 2440 1540 0 0 {name=M62 L=0.15 W=4 nf=2 mult=1 body=VDD model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 2700 1660 0 0 {name=M63 L=0.15 W=8 nf=2 mult=1 body=VSS model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 2700 1540 0 0 {name=M64 L=0.15 W=20 nf=4 mult=1 body=VDD model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 2440 2020 0 0 {name=M65 L=0.15 W=2 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 2440 1900 0 0 {name=M66 L=0.15 W=4 nf=2 mult=1 body=VDD model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 2700 2020 0 0 {name=M67 L=0.15 W=8 nf=2 mult=1 body=VSS model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 2700 1900 0 0 {name=M68 L=0.15 W=20 nf=4 mult=1 body=VDD model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 860 3160 0 0 {name=M69 L=0.15 W=1 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 1120 3160 0 0 {name=M70 L=0.15 W=1 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 860 2950 0 0 {name=M71 L=0.15 W=3 nf=2 mult=1 body=VDD model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 860 3040 0 0 {name=M72 L=0.15 W=3 nf=2 mult=1 body=VDD model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 1380 3160 0 0 {name=M73 L=0.15 W=1 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 1380 3040 0 0 {name=M74 L=0.15 W=2 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 1640 3160 0 0 {name=M75 L=0.15 W=4 nf=2 mult=1 body=VSS model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 1640 3040 0 0 {name=M76 L=0.15 W=8 nf=2 mult=1 body=VDD model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
