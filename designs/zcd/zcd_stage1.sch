v {xschem version=3.4.7 file_version=1.2 written_by="bitsiz views"}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -240 -160 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -240 -120 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -240 -80 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -240 -40 0 0 {name=p4 lab=INN}
C {devices/opin.sym} -240 0 0 0 {name=p5 lab=OUTP}
C {devices/opin.sym} -240 40 0 0 {name=p6 lab=OUTN}
C {devices/ipin.sym} -240 80 0 0 {name=p7 lab=VCM}
C {devices/ipin.sym} -240 120 0 0 {name=p8 lab=BIAS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 160 0 0 {name=M1
L=0.15
W=5
nf=1
mult=4
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 130 0 1 {name=l1 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} -20 160 0 0 {name=l2 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 20 190 0 1 {name=l3 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 20 160 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 160 0 0 {name=M2
L=0.15
W=5
nf=1
mult=4
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 260 130 0 1 {name=l5 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 220 160 0 0 {name=l6 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 260 190 0 1 {name=l7 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 260 160 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 160 0 0 {name=M3
L=2
W=1
nf=1
mult=4
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 500 130 0 1 {name=l9 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 460 160 0 0 {name=l10 sig_type=std_logic lab=BIAS}
C {devices/lab_pin.sym} 500 190 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 160 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -160 0 0 {name=M4
L=4
W=1
nf=1
mult=4
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l13 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} -20 -160 0 0 {name=l14 sig_type=std_logic lab=VP}
C {devices/lab_pin.sym} 20 -190 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -160 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 -160 0 0 {name=M5
L=4
W=1
nf=1
mult=4
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 260 -130 0 1 {name=l17 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 220 -160 0 0 {name=l18 sig_type=std_logic lab=VP}
C {devices/lab_pin.sym} 260 -190 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 260 -160 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 -160 0 0 {name=M6
L=4
W=1
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 500 -130 0 1 {name=l21 sig_type=std_logic lab=VP}
C {devices/lab_pin.sym} 460 -160 0 0 {name=l22 sig_type=std_logic lab=VP}
C {devices/lab_pin.sym} 500 -190 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 -160 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 160 0 0 {name=M7
L=0.5
W=1
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 740 130 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 700 160 0 0 {name=l26 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 740 190 0 1 {name=l27 sig_type=std_logic lab=CTAIL}
C {devices/lab_pin.sym} 740 160 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 160 0 0 {name=M8
L=0.5
W=1
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 980 130 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 940 160 0 0 {name=l30 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 980 190 0 1 {name=l31 sig_type=std_logic lab=CTAIL}
C {devices/lab_pin.sym} 980 160 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 160 0 0 {name=M9
L=0.5
W=1
nf=1
mult=2
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 130 0 1 {name=l33 sig_type=std_logic lab=VP}
C {devices/lab_pin.sym} 1180 160 0 0 {name=l34 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 1220 190 0 1 {name=l35 sig_type=std_logic lab=CTAIL}
C {devices/lab_pin.sym} 1220 160 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 160 0 0 {name=M10
L=2
W=1
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 130 0 1 {name=l37 sig_type=std_logic lab=CTAIL}
C {devices/lab_pin.sym} 1420 160 0 0 {name=l38 sig_type=std_logic lab=BIAS}
C {devices/lab_pin.sym} 1460 190 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1460 160 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_2.sym} 0 400 0 0 {name=C1
L=7.9
W=9.4
MF=1
model=cap_mim_m3_2
spiceprefix=X
}
C {devices/lab_pin.sym} 0 370 0 1 {name=l41 sig_type=std_logic lab=VP}
C {devices/lab_pin.sym} 0 430 0 1 {name=l42 sig_type=std_logic lab=CTAIL}
