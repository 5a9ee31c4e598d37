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
C {devices/ipin.sym} -240 0 0 0 {name=p5 lab=RST}
C {devices/opin.sym} -240 40 0 0 {name=p6 lab=OUT}
C {devices/ipin.sym} -240 80 0 0 {name=p7 lab=BIAS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 160 0 0 {name=M1
L=0.5
W=1
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 130 0 1 {name=l1 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} -20 160 0 0 {name=l2 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 20 190 0 1 {name=l3 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 20 160 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 160 0 0 {name=M2
L=0.5
W=1
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 260 130 0 1 {name=l5 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 220 160 0 0 {name=l6 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 260 190 0 1 {name=l7 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 260 160 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -160 0 0 {name=M3
L=2
W=1
nf=1
mult=2
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l9 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} -20 -160 0 0 {name=l10 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 20 -190 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -160 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 -160 0 0 {name=M4
L=2
W=1
nf=1
mult=2
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 260 -130 0 1 {name=l13 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 220 -160 0 0 {name=l14 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 260 -190 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 260 -160 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 160 0 0 {name=M5
L=1
W=1
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 500 130 0 1 {name=l17 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 460 160 0 0 {name=l18 sig_type=std_logic lab=BIAS}
C {devices/lab_pin.sym} 500 190 0 1 {name=l19 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} 500 160 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 160 0 0 {name=M6
L=1
W=1
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 740 130 0 1 {name=l21 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} 700 160 0 0 {name=l22 sig_type=std_logic lab=BIAS}
C {devices/lab_pin.sym} 740 190 0 1 {name=l23 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 740 160 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 160 0 0 {name=M7
L=1
W=1
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 980 130 0 1 {name=l25 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 940 160 0 0 {name=l26 sig_type=std_logic lab=BIAS}
C {devices/lab_pin.sym} 980 190 0 1 {name=l27 sig_type=std_logic lab=N}
C {devices/lab_pin.sym} 980 160 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 160 0 0 {name=M8
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 130 0 1 {name=l29 sig_type=std_logic lab=N}
C {devices/lab_pin.sym} 1180 160 0 0 {name=l30 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1220 190 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 160 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 -160 0 0 {name=M9
L=1
W=1
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 500 -130 0 1 {name=l33 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 460 -160 0 0 {name=l34 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 500 -190 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 -160 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 -160 0 0 {name=M10
L=2
W=1
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 740 -130 0 1 {name=l37 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 700 -160 0 0 {name=l38 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 740 -190 0 1 {name=l39 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 740 -160 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 160 0 0 {name=M11
L=1
W=1
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 130 0 1 {name=l41 sig_type=std_logic lab=N}
C {devices/lab_pin.sym} 1420 160 0 0 {name=l42 sig_type=std_logic lab=BIAS}
C {devices/lab_pin.sym} 1460 190 0 1 {name=l43 sig_type=std_logic lab=L1}
C {devices/lab_pin.sym} 1460 160 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 160 0 0 {name=M12
L=1
W=1
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 130 0 1 {name=l45 sig_type=std_logic lab=L1}
C {devices/lab_pin.sym} 1660 160 0 0 {name=l46 sig_type=std_logic lab=BIAS}
C {devices/lab_pin.sym} 1700 190 0 1 {name=l47 sig_type=std_logic lab=L2}
C {devices/lab_pin.sym} 1700 160 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1920 160 0 0 {name=M13
L=1
W=1
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1940 130 0 1 {name=l49 sig_type=std_logic lab=L2}
C {devices/lab_pin.sym} 1900 160 0 0 {name=l50 sig_type=std_logic lab=BIAS}
C {devices/lab_pin.sym} 1940 190 0 1 {name=l51 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 1940 160 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 960 -160 0 0 {name=M14
L=2
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 980 -130 0 1 {name=l53 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 940 -160 0 0 {name=l54 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 980 -190 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 980 -160 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2160 160 0 0 {name=M15
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2180 130 0 1 {name=l57 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 2140 160 0 0 {name=l58 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 2180 190 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2180 160 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -160 0 0 {name=M16
L=1
W=1
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -130 0 1 {name=l61 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 1180 -160 0 0 {name=l62 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 1220 -190 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 -160 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 -160 0 0 {name=M17
L=1
W=1
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 -130 0 1 {name=l65 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 1420 -160 0 0 {name=l66 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1460 -190 0 1 {name=l67 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 1460 -160 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 160 0 0 {name=M18
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 130 0 1 {name=l69 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 2380 160 0 0 {name=l70 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 2420 190 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2420 160 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2640 160 0 0 {name=M19
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2660 130 0 1 {name=l73 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 2620 160 0 0 {name=l74 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 2660 190 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2660 160 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 -160 0 0 {name=M20
L=1
W=1
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 -130 0 1 {name=l77 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 1660 -160 0 0 {name=l78 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 1700 -190 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1700 -160 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 -160 0 0 {name=M21
L=1
W=1
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1940 -130 0 1 {name=l81 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1900 -160 0 0 {name=l82 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 1940 -190 0 1 {name=l83 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 1940 -160 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2880 160 0 0 {name=M22
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2900 130 0 1 {name=l85 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 2860 160 0 0 {name=l86 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 2900 190 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2900 160 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3120 160 0 0 {name=M23
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3140 130 0 1 {name=l89 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 3100 160 0 0 {name=l90 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 3140 190 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3140 160 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2160 -160 0 0 {name=M24
L=1
W=1
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2180 -130 0 1 {name=l93 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 2140 -160 0 0 {name=l94 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 2180 -190 0 1 {name=l95 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2180 -160 0 1 {name=l96 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3360 160 0 0 {name=M25
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3380 130 0 1 {name=l97 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 3340 160 0 0 {name=l98 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 3380 190 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3380 160 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -160 0 0 {name=M26
L=1
W=1
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 -130 0 1 {name=l101 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 2380 -160 0 0 {name=l102 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 2420 -190 0 1 {name=l103 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2420 -160 0 1 {name=l104 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 160 0 0 {name=M27
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 130 0 1 {name=l105 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 3580 160 0 0 {name=l106 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 3620 190 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3620 160 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2640 -160 0 0 {name=M28
L=2
W=1
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2660 -130 0 1 {name=l109 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 2620 -160 0 0 {name=l110 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2660 -190 0 1 {name=l111 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2660 -160 0 1 {name=l112 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3840 160 0 0 {name=M29
L=1
W=1
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3860 130 0 1 {name=l113 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 3820 160 0 0 {name=l114 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 3860 190 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3860 160 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4080 160 0 0 {name=M30
L=1
W=1
nf=1
mult=2
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 4100 130 0 1 {name=l117 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 4060 160 0 0 {name=l118 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 4100 190 0 1 {name=l119 sig_type=std_logic lab=N}
C {devices/lab_pin.sym} 4100 160 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4320 160 0 0 {name=M31
L=1
W=5
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 4340 130 0 1 {name=l121 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 4300 160 0 0 {name=l122 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 4340 190 0 1 {name=l123 sig_type=std_logic lab=N}
C {devices/lab_pin.sym} 4340 160 0 1 {name=l124 sig_type=std_logic lab=VSS}
