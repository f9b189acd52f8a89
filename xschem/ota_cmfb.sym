v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist ota_cmfb"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -120 100 -120 {}
L 4 -100 120 100 120 {}
L 4 -100 -120 -100 120 {}
L 4 100 -120 100 120 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=OUTP dir=in}
B 5 -122.5 -42.5 -117.5 -37.5 {name=OUTN dir=in}
B 5 117.5 -2.5 122.5 2.5 {name=CMC dir=out}
B 5 -122.5 -2.5 -117.5 2.5 {name=VCM dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=VBN dir=in}
B 5 -122.5 77.5 -117.5 82.5 {name=PH1 dir=in}
B 5 117.5 77.5 122.5 82.5 {name=PH2 dir=in}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
L 4 -120 -80 -100 -80 {}
L 4 -120 -40 -100 -40 {}
L 4 100 0 120 0 {}
L 4 -120 0 -100 0 {}
L 4 -120 40 -100 40 {}
L 4 -120 80 -100 80 {}
L 4 100 80 120 80 {}
T {OUTP} -95 -87 0 0 0.2 0.2 {}
T {OUTN} -95 -47 0 0 0.2 0.2 {}
T {VCM} -95 -7 0 0 0.2 0.2 {}
T {VBN} -95 33 0 0 0.2 0.2 {}
T {PH1} -95 73 0 0 0.2 0.2 {}
T {PH2} 95 73 0 1 0.2 0.2 {}
T {CMC} 95 -7 0 1 0.2 0.2 {}
T {VDD} -10 -115 0 0 0.2 0.2 {}
T {VSS} -10 100 0 0 0.2 0.2 {}
T {@symname} -40 -40 0 0 0.3 0.3 {}
T {@name} 105 105 0 0 0.2 0.2 {}
