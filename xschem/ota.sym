v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -60 60 60 {fill=false}
B 5 -82.5 -42.5 -77.5 -37.5 {name=VDD dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=VSS dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=INP dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=INN dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=OUT dir=out}
B 5 -82.5 37.5 -77.5 42.5 {name=VBP dir=in}
L 4 -80 -40 -60 -40 {}
T {VDD} -55 -46 0 0 0.15 0.15 {}
L 4 -80 -20 -60 -20 {}
T {VSS} -55 -26 0 0 0.15 0.15 {}
L 4 -80 0 -60 0 {}
T {INP} -55 -6 0 0 0.15 0.15 {}
L 4 -80 20 -60 20 {}
T {INN} -55 14 0 0 0.15 0.15 {}
L 4 60 -40 80 -40 {}
T {OUT} 55 -46 0 1 0.15 0.15 {}
L 4 -80 40 -60 40 {}
T {VBP} -55 34 0 0 0.15 0.15 {}
T {@symname} -40 -80 0 0 0.2 0.2 {}
T {@name} -40 65 0 0 0.2 0.2 {}
