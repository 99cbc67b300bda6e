v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 0 {}
L 4 -60 60 60 0 {}
L 4 -60 -60 -60 60 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
B 5 -82.5 -32.5 -77.5 -27.5 {name=INP dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=INN dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=VBP dir=in}
B 5 -2.5 -2.5 2.5 2.5 {name=PD dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=OUT dir=out}
L 4 -80 -30 -60 -30 {}
L 4 -80 30 -60 30 {}
L 4 -80 0 -60 0 {}
L 4 60 0 80 0 {}
L 4 0 -60 0 -30 {}
L 4 0 60 0 30 {}
T {@symname} -50 -10 0 0 0.2 0.2 {}
T {@name} 10 -60 0 0 0.2 0.2 {}
T {+} -55 -40 0 0 0.25 0.25 {}
T {-} -55 20 0 0 0.25 0.25 {}
