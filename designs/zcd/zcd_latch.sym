v {xschem version=3.4.7 file_version=1.2 written_by="bitsiz views"}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 80 -70 80 70 {}
L 4 80 70 -80 70 {}
L 4 -80 70 -80 -70 {}
T {VDD} -75 -54 0 0 0.2 0.2 {}
L 4 -100 -50 -80 -50 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=VDD dir=inout}
T {VSS} -75 -34 0 0 0.2 0.2 {}
L 4 -100 -30 -80 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=VSS dir=inout}
T {INP} -75 -14 0 0 0.2 0.2 {}
L 4 -100 -10 -80 -10 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=INP dir=in}
T {INN} -75 6 0 0 0.2 0.2 {}
L 4 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=INN dir=in}
T {RST} -75 26 0 0 0.2 0.2 {}
L 4 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=RST dir=in}
T {OUT} 75 -54 0 1 0.2 0.2 {}
L 4 100 -50 80 -50 {}
B 5 97.5 -52.5 102.5 -47.5 {name=OUT dir=out}
T {BIAS} -75 46 0 0 0.2 0.2 {}
L 4 -100 50 -80 50 {}
B 5 -102.5 47.5 -97.5 52.5 {name=BIAS dir=in}
T {@symname} 0 -100 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 75 0 0 0.2 0.2 {hcenter=true}
