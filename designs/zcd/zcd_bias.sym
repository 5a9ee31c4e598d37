v {xschem version=3.4.7 file_version=1.2 written_by="bitsiz views"}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
T {VDD} -75 -84 0 0 0.2 0.2 {}
L 4 -100 -80 -80 -80 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=VDD dir=inout}
T {VSS} -75 -64 0 0 0.2 0.2 {}
L 4 -100 -60 -80 -60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=VSS dir=inout}
T {IREF} -75 -44 0 0 0.2 0.2 {}
L 4 -100 -40 -80 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=IREF dir=in}
T {B0} -75 -24 0 0 0.2 0.2 {}
L 4 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=B0 dir=in}
T {B1} -75 -4 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=B1 dir=in}
T {B2} -75 16 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=B2 dir=in}
T {B3} -75 36 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=B3 dir=in}
T {B4} -75 56 0 0 0.2 0.2 {}
L 4 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=B4 dir=in}
T {B5} -75 76 0 0 0.2 0.2 {}
L 4 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=B5 dir=in}
T {BIAS} 75 -84 0 1 0.2 0.2 {}
L 4 100 -80 80 -80 {}
B 5 97.5 -82.5 102.5 -77.5 {name=BIAS dir=out}
T {@symname} 0 -130 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 105 0 0 0.2 0.2 {hcenter=true}
