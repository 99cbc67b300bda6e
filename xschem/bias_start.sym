v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -70 60 70 {fill=false}
B 5 -82.5 -52.5 -77.5 -47.5 {name=VDD dir=inout}
B 5 -82.5 -32.5 -77.5 -27.5 {name=VSS dir=inout}
B 5 -82.5 -12.5 -77.5 -7.5 {name=PD dir=in}
B 5 -82.5 7.5 -77.5 12.5 {name=VP dir=inout}
B 5 -82.5 27.5 -77.5 32.5 {name=REPL dir=inout}
B 5 -82.5 47.5 -77.5 52.5 {name=VBP dir=inout}
B 5 77.5 -52.5 82.5 -47.5 {name=BIAS_READY dir=out}
L 4 -80 -50 -60 -50 {}
T {VDD} -55 -56 0 0 0.15 0.15 {}
L 4 -80 -30 -60 -30 {}
T {VSS} -55 -36 0 0 0.15 0.15 {}
L 4 -80 -10 -60 -10 {}
T {PD} -55 -16 0 0 0.15 0.15 {}
L 4 -80 10 -60 10 {}
T {VP} -55 4 0 0 0.15 0.15 {}
L 4 -80 30 -60 30 {}
T {REPL} -55 24 0 0 0.15 0.15 {}
L 4 -80 50 -60 50 {}
T {VBP} -55 44 0 0 0.15 0.15 {}
L 4 60 -50 80 -50 {}
T {BIAS_READY} 55 -56 0 1 0.15 0.15 {}
T {@symname} -40 -90 0 0 0.2 0.2 {}
T {@name} -40 75 0 0 0.2 0.2 {}
