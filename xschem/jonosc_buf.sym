v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 0 60 100 {}
B 5 -62.5 17.5 -57.5 22.5 {name=VDD dir=inout}
L 4 -80 20 -60 20 {}
T {VDD} -55 14 0 0 0.2 0.2 {}
B 5 -62.5 37.5 -57.5 42.5 {name=VSS dir=inout}
L 4 -80 40 -60 40 {}
T {VSS} -55 34 0 0 0.2 0.2 {}
B 5 -62.5 57.5 -57.5 62.5 {name=Q dir=in}
L 4 -80 60 -60 60 {}
T {Q} -55 54 0 0 0.2 0.2 {}
B 5 -62.5 77.5 -57.5 82.5 {name=OUT dir=out}
L 4 -80 80 -60 80 {}
T {OUT} -55 74 0 0 0.2 0.2 {}
T {@symname} -50 -20 0 0 0.25 0.25 {}
T {@name} -50 105 0 0 0.25 0.25 {}
