v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -40 40 0 {}
L 4 -40 40 40 0 {}
L 4 -40 -40 -40 40 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDD dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=VSS dir=inout}
B 5 -62.5 -2.5 -57.5 2.5 {name=IN dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=OUT dir=out}
L 4 -60 0 -40 0 {}
L 4 40 0 60 0 {}
L 4 0 -40 0 -20 {}
L 4 0 40 0 20 {}
T {@name} 10 -50 0 0 0.2 0.2 {}
