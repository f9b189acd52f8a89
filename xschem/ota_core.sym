v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist ota_core"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -160 120 -160 {}
L 4 -120 160 120 160 {}
L 4 -120 -160 -120 160 {}
L 4 120 -160 120 160 {}
B 5 -142.5 -122.5 -137.5 -117.5 {name=INP dir=in}
B 5 -142.5 -82.5 -137.5 -77.5 {name=INN dir=in}
B 5 137.5 -122.5 142.5 -117.5 {name=OUTP dir=out}
B 5 137.5 -82.5 142.5 -77.5 {name=OUTN dir=out}
B 5 -142.5 117.5 -137.5 122.5 {name=CMC dir=in}
B 5 -142.5 -2.5 -137.5 2.5 {name=VBN dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=VBNC dir=in}
B 5 -142.5 -42.5 -137.5 -37.5 {name=VBP dir=in}
B 5 -142.5 77.5 -137.5 82.5 {name=VBPC dir=in}
B 5 -2.5 -162.5 2.5 -157.5 {name=VDD dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=VSS dir=inout}
L 4 -140 -120 -120 -120 {}
L 4 -140 -80 -120 -80 {}
L 4 120 -120 140 -120 {}
L 4 120 -80 140 -80 {}
L 4 -140 120 -120 120 {}
L 4 -140 0 -120 0 {}
L 4 -140 40 -120 40 {}
L 4 -140 -40 -120 -40 {}
L 4 -140 80 -120 80 {}
T {INP} -115 -127 0 0 0.2 0.2 {}
T {INN} -115 -87 0 0 0.2 0.2 {}
T {OUTP} 115 -127 0 1 0.2 0.2 {}
T {OUTN} 115 -87 0 1 0.2 0.2 {}
T {VBP} -115 -47 0 0 0.2 0.2 {}
T {VBN} -115 -7 0 0 0.2 0.2 {}
T {VBNC} -115 33 0 0 0.2 0.2 {}
T {VBPC} -115 73 0 0 0.2 0.2 {}
T {CMC} -115 113 0 0 0.2 0.2 {}
T {VDD} -10 -155 0 0 0.2 0.2 {}
T {VSS} -10 140 0 0 0.2 0.2 {}
T {@symname} -40 -20 0 0 0.3 0.3 {}
T {@name} 125 145 0 0 0.2 0.2 {}
