v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -100 60 -100 60 100 -60 100 -60 -100 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
B 5 -82.5 -62.5 -77.5 -57.5 {name=CMP1 dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=CMP2 dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=READY dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=PD dir=in}
B 5 77.5 -62.5 82.5 -57.5 {name=Q dir=out}
B 5 77.5 -22.5 82.5 -17.5 {name=QB dir=out}
B 5 77.5 17.5 82.5 22.5 {name=RST1 dir=out}
B 5 77.5 57.5 82.5 62.5 {name=RST2 dir=out}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
L 4 -80 -60 -60 -60 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 -80 60 -60 60 {}
L 4 60 -60 80 -60 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 60 60 80 60 {}
T {CMP1} -55 -68 0 0 0.15 0.15 {}
T {CMP2} -55 -28 0 0 0.15 0.15 {}
T {READY} -55 12 0 0 0.15 0.15 {}
T {PD} -55 52 0 0 0.15 0.15 {}
T {Q} 40 -68 0 0 0.15 0.15 {}
T {QB} 35 -28 0 0 0.15 0.15 {}
T {RST1} 25 12 0 0 0.15 0.15 {}
T {RST2} 25 52 0 0 0.15 0.15 {}
T {@symname} -40 -95 0 0 0.2 0.2 {}
T {@name} 10 -125 0 0 0.2 0.2 {}
