v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {jonosc_vsel.sym  M4 gate selector} -120 -110 0 0 0.2 0.2 {}
L 4 -100 -90 100 -90 {}
L 4 100 -90 100 90 {}
L 4 100 90 -100 90 {}
L 4 -100 90 -100 -90 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=VDD dir=inout}
B 5 -102.5 -52.5 -97.5 -47.5 {name=VSS dir=inout}
B 5 -102.5 -32.5 -97.5 -27.5 {name=VSEL dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=VG dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=VGS dir=in}
B 5 97.5 -72.5 102.5 -67.5 {name=G4 dir=out}
T {@symname} -60 80 0 0 0.25 0.25 {}
T {@name} -60 -110 0 0 0.25 0.25 {}
