v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -80 60 80 {fill=false}
B 5 -82.5 -62.5 -77.5 -57.5 {name=TOP dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=VSS dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=TRIM0 dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=TRIM1 dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=TRIM2 dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=TRIM3 dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=TRIM4 dir=in}
L 4 -80 -60 -60 -60 {}
T {TOP} -55 -66 0 0 0.15 0.15 {}
L 4 -80 -40 -60 -40 {}
T {VSS} -55 -46 0 0 0.15 0.15 {}
L 4 -80 -20 -60 -20 {}
T {TRIM0} -55 -26 0 0 0.15 0.15 {}
L 4 -80 0 -60 0 {}
T {TRIM1} -55 -6 0 0 0.15 0.15 {}
L 4 -80 20 -60 20 {}
T {TRIM2} -55 14 0 0 0.15 0.15 {}
L 4 -80 40 -60 40 {}
T {TRIM3} -55 34 0 0 0.15 0.15 {}
L 4 -80 60 -60 60 {}
T {TRIM4} -55 54 0 0 0.15 0.15 {}
T {@symname} -40 -100 0 0 0.2 0.2 {}
T {@name} -40 85 0 0 0.2 0.2 {}
