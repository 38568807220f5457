v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {jonosc_vdiv.sym  supply divider} -120 -90 0 0 0.2 0.2 {}
L 4 -100 -70 100 -70 {}
L 4 100 -70 100 70 {}
L 4 100 70 -100 70 {}
L 4 -100 70 -100 -70 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=VDD dir=inout}
B 5 -102.5 -32.5 -97.5 -27.5 {name=VSS dir=inout}
B 5 -102.5 -12.5 -97.5 -7.5 {name=SEN dir=in}
B 5 97.5 -52.5 102.5 -47.5 {name=TAP dir=out}
T {@symname} -60 60 0 0 0.25 0.25 {}
T {@name} -60 -90 0 0 0.25 0.25 {}
