v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -240 -160 0 0 {name=p1 lab=VSS}
C {sky130_fd_pr/nfet_nosuch.sym} 0 160 0 0 {name=M1
L=1
W=1
nf=1
mult=1
model=nfet_nosuch
spiceprefix=X
}
C {devices/lab_pin.sym} 20 130 0 1 {name=l1 sig_type=std_logic lab=VSS}
