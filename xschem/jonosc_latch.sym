v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 0 60 180 {}
B 5 -62.5 17.5 -57.5 22.5 {name=VDD dir=inout}
L 4 -80 20 -60 20 {}
T {VDD} -55 14 0 0 0.2 0.2 {}
B 5 -62.5 37.5 -57.5 42.5 {name=VSS dir=inout}
L 4 -80 40 -60 40 {}
T {VSS} -55 34 0 0 0.2 0.2 {}
B 5 -62.5 57.5 -57.5 62.5 {name=PB dir=in}
L 4 -80 60 -60 60 {}
T {PB} -55 54 0 0 0.2 0.2 {}
B 5 -62.5 77.5 -57.5 82.5 {name=PC dir=in}
L 4 -80 80 -60 80 {}
T {PC} -55 74 0 0 0.2 0.2 {}
B 5 -62.5 97.5 -57.5 102.5 {name=R dir=in}
L 4 -80 100 -60 100 {}
T {R} -55 94 0 0 0.2 0.2 {}
B 5 -62.5 117.5 -57.5 122.5 {name=S dir=in}
L 4 -80 120 -60 120 {}
T {S} -55 114 0 0 0.2 0.2 {}
B 5 -62.5 137.5 -57.5 142.5 {name=Q dir=out}
L 4 -80 140 -60 140 {}
T {Q} -55 134 0 0 0.2 0.2 {}
B 5 -62.5 157.5 -57.5 162.5 {name=QN dir=out}
L 4 -80 160 -60 160 {}
T {QN} -55 154 0 0 0.2 0.2 {}
T {@symname} -50 -20 0 0 0.25 0.25 {}
T {@name} -50 185 0 0 0.25 0.25 {}
