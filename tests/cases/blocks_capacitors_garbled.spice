* capacitor reader case: two sides of one branch, wiring both ways round
.subckt other A B
XC1 A B sky130_fd_pr__cap_mim_m3_1 l=5 w=5
.ends other
.subckt pair TP TN BP BN VSS
XC1 TP BP sky130_fd_pr__cap_mim_m3_1 l=5 w=5
XC2 TP BP sky130_fd_pr__cap_mim_m3_1 l=5 w=5
XC3 TP BP sky130_fd_pr__cap_mim_m3_1
+ l=5 w=5
XC4 TN BN sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XC5 TN BN sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XC6 TN BN sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XD1 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=5 w=5
C1 TP BP 1.5f
C2 BP TP 0.5f
C3 TN BN 0.001p
C4 TP VSS 7ff
C5 TN VSS 0
C6 BN TP 0.25f
C7 TN TP 3f
.ends pair
