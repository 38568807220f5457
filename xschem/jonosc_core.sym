v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {jonosc_core.sym  diode threshold, comparator and ramps} -120 -170 0 0 0.2 0.2 {}
L 4 -100 -150 100 -150 {}
L 4 100 -150 100 150 {}
L 4 100 150 -100 150 {}
L 4 -100 150 -100 -150 {}
B 5 -102.5 -132.5 -97.5 -127.5 {name=VDD dir=inout}
B 5 -102.5 -112.5 -97.5 -107.5 {name=VSS dir=inout}
B 5 -102.5 -92.5 -97.5 -87.5 {name=PB dir=in}
B 5 -102.5 -72.5 -97.5 -67.5 {name=PC dir=in}
B 5 -102.5 -52.5 -97.5 -47.5 {name=Q dir=in}
B 5 -102.5 -32.5 -97.5 -27.5 {name=QN dir=in}
B 5 97.5 -132.5 102.5 -127.5 {name=R dir=out}
B 5 97.5 -112.5 102.5 -107.5 {name=S dir=out}
B 5 97.5 -92.5 102.5 -87.5 {name=VD dir=out}
B 5 97.5 -72.5 102.5 -67.5 {name=VG dir=out}
B 5 97.5 -52.5 102.5 -47.5 {name=C1 dir=out}
B 5 97.5 -32.5 102.5 -27.5 {name=C2 dir=out}
B 5 -102.5 -12.5 -97.5 -7.5 {name=G4 dir=in}
B 5 97.5 -12.5 102.5 -7.5 {name=VGS dir=out}
B 5 -102.5 7.5 -97.5 12.5 {name=VSX dir=in}
T {@symname} -60 140 0 0 0.25 0.25 {}
T {@name} -60 -170 0 0 0.25 0.25 {}
