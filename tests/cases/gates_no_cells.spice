* no subcircuits here
X0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15
