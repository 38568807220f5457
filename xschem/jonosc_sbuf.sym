v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {jonosc_sbuf.sym  tap buffer and M2S bias} -120 -130 0 0 0.2 0.2 {}
L 4 -100 -110 100 -110 {}
L 4 100 -110 100 110 {}
L 4 100 110 -100 110 {}
L 4 -100 110 -100 -110 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=VDD dir=inout}
B 5 -102.5 -72.5 -97.5 -67.5 {name=VSS dir=inout}
B 5 -102.5 -52.5 -97.5 -47.5 {name=PB dir=in}
B 5 -102.5 -32.5 -97.5 -27.5 {name=PC dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=SEN dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=TAP dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=VSX dir=inout}
B 5 97.5 -92.5 102.5 -87.5 {name=VGS dir=out}
T {@symname} -60 100 0 0 0.25 0.25 {}
T {@name} -60 -130 0 0 0.25 0.25 {}
