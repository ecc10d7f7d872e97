v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by sense_amp_sch.py from its device table} -200 -2500 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=TAIL1
W=1.00
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -230 2 0 {name=l1 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l2 sig_type=std_logic lab=SAE}
C {devices/lab_pin.sym} 220 -170 2 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 -200 2 0 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 -200 0 0 {name=TAIL2
W=1.00
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -230 2 0 {name=l5 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l6 sig_type=std_logic lab=SAE}
C {devices/lab_pin.sym} 520 -170 2 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 -200 2 0 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 -200 0 0 {name=INL1
W=1.975
L=0.47
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -230 2 0 {name=l9 sig_type=std_logic lab=DL}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l10 sig_type=std_logic lab=BL}
C {devices/lab_pin.sym} 820 -170 2 0 {name=l11 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 820 -200 2 0 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -200 0 0 {name=INL2
W=1.975
L=0.47
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -230 2 0 {name=l13 sig_type=std_logic lab=DL}
C {devices/lab_pin.sym} 1080 -200 0 0 {name=l14 sig_type=std_logic lab=BL}
C {devices/lab_pin.sym} 1120 -170 2 0 {name=l15 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1120 -200 2 0 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -200 0 0 {name=INL3
W=1.975
L=0.47
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -230 2 0 {name=l17 sig_type=std_logic lab=DL}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l18 sig_type=std_logic lab=BL}
C {devices/lab_pin.sym} 1420 -170 2 0 {name=l19 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1420 -200 2 0 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -200 0 0 {name=INL4
W=1.975
L=0.47
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -230 2 0 {name=l21 sig_type=std_logic lab=DL}
C {devices/lab_pin.sym} 1680 -200 0 0 {name=l22 sig_type=std_logic lab=BL}
C {devices/lab_pin.sym} 1720 -170 2 0 {name=l23 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1720 -200 2 0 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -200 0 0 {name=INL5
W=1.975
L=0.47
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -230 2 0 {name=l25 sig_type=std_logic lab=DL}
C {devices/lab_pin.sym} 1980 -200 0 0 {name=l26 sig_type=std_logic lab=BL}
C {devices/lab_pin.sym} 2020 -170 2 0 {name=l27 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 2020 -200 2 0 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -200 0 0 {name=INL6
W=1.975
L=0.47
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 -230 2 0 {name=l29 sig_type=std_logic lab=DL}
C {devices/lab_pin.sym} 2280 -200 0 0 {name=l30 sig_type=std_logic lab=BL}
C {devices/lab_pin.sym} 2320 -170 2 0 {name=l31 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 2320 -200 2 0 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -400 0 0 {name=INL7
W=1.975
L=0.47
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -430 2 0 {name=l33 sig_type=std_logic lab=DL}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l34 sig_type=std_logic lab=BL}
C {devices/lab_pin.sym} 220 -370 2 0 {name=l35 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 220 -400 2 0 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 -400 0 0 {name=INL8
W=1.975
L=0.47
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -430 2 0 {name=l37 sig_type=std_logic lab=DL}
C {devices/lab_pin.sym} 480 -400 0 0 {name=l38 sig_type=std_logic lab=BL}
C {devices/lab_pin.sym} 520 -370 2 0 {name=l39 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 520 -400 2 0 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 -400 0 0 {name=INR1
W=1.975
L=0.47
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -430 2 0 {name=l41 sig_type=std_logic lab=DR}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l42 sig_type=std_logic lab=BLB}
C {devices/lab_pin.sym} 820 -370 2 0 {name=l43 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 820 -400 2 0 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -400 0 0 {name=INR2
W=1.975
L=0.47
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -430 2 0 {name=l45 sig_type=std_logic lab=DR}
C {devices/lab_pin.sym} 1080 -400 0 0 {name=l46 sig_type=std_logic lab=BLB}
C {devices/lab_pin.sym} 1120 -370 2 0 {name=l47 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1120 -400 2 0 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -400 0 0 {name=INR3
W=1.975
L=0.47
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -430 2 0 {name=l49 sig_type=std_logic lab=DR}
C {devices/lab_pin.sym} 1380 -400 0 0 {name=l50 sig_type=std_logic lab=BLB}
C {devices/lab_pin.sym} 1420 -370 2 0 {name=l51 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1420 -400 2 0 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -400 0 0 {name=INR4
W=1.975
L=0.47
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -430 2 0 {name=l53 sig_type=std_logic lab=DR}
C {devices/lab_pin.sym} 1680 -400 0 0 {name=l54 sig_type=std_logic lab=BLB}
C {devices/lab_pin.sym} 1720 -370 2 0 {name=l55 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1720 -400 2 0 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -400 0 0 {name=INR5
W=1.975
L=0.47
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -430 2 0 {name=l57 sig_type=std_logic lab=DR}
C {devices/lab_pin.sym} 1980 -400 0 0 {name=l58 sig_type=std_logic lab=BLB}
C {devices/lab_pin.sym} 2020 -370 2 0 {name=l59 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 2020 -400 2 0 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -400 0 0 {name=INR6
W=1.975
L=0.47
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 -430 2 0 {name=l61 sig_type=std_logic lab=DR}
C {devices/lab_pin.sym} 2280 -400 0 0 {name=l62 sig_type=std_logic lab=BLB}
C {devices/lab_pin.sym} 2320 -370 2 0 {name=l63 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 2320 -400 2 0 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -600 0 0 {name=INR7
W=1.975
L=0.47
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -630 2 0 {name=l65 sig_type=std_logic lab=DR}
C {devices/lab_pin.sym} 180 -600 0 0 {name=l66 sig_type=std_logic lab=BLB}
C {devices/lab_pin.sym} 220 -570 2 0 {name=l67 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 220 -600 2 0 {name=l68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 -600 0 0 {name=INR8
W=1.975
L=0.47
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -630 2 0 {name=l69 sig_type=std_logic lab=DR}
C {devices/lab_pin.sym} 480 -600 0 0 {name=l70 sig_type=std_logic lab=BLB}
C {devices/lab_pin.sym} 520 -570 2 0 {name=l71 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 520 -600 2 0 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 -600 0 0 {name=DUM1
W=1.975
L=0.47
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -630 2 0 {name=l73 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 780 -600 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 -570 2 0 {name=l75 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 820 -600 2 0 {name=l76 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -600 0 0 {name=DUM2
W=1.975
L=0.47
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -630 2 0 {name=l77 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1080 -600 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 -570 2 0 {name=l79 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1120 -600 2 0 {name=l80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -600 0 0 {name=NL1
W=2.64
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -630 2 0 {name=l81 sig_type=std_logic lab=XA}
C {devices/lab_pin.sym} 1380 -600 0 0 {name=l82 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 1420 -570 2 0 {name=l83 sig_type=std_logic lab=DL}
C {devices/lab_pin.sym} 1420 -600 2 0 {name=l84 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -600 0 0 {name=NL2
W=2.64
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -630 2 0 {name=l85 sig_type=std_logic lab=XA}
C {devices/lab_pin.sym} 1680 -600 0 0 {name=l86 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 1720 -570 2 0 {name=l87 sig_type=std_logic lab=DL}
C {devices/lab_pin.sym} 1720 -600 2 0 {name=l88 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -600 0 0 {name=NL3
W=2.64
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -630 2 0 {name=l89 sig_type=std_logic lab=XA}
C {devices/lab_pin.sym} 1980 -600 0 0 {name=l90 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 2020 -570 2 0 {name=l91 sig_type=std_logic lab=DL}
C {devices/lab_pin.sym} 2020 -600 2 0 {name=l92 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -600 0 0 {name=NL4
W=2.64
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 -630 2 0 {name=l93 sig_type=std_logic lab=XA}
C {devices/lab_pin.sym} 2280 -600 0 0 {name=l94 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 2320 -570 2 0 {name=l95 sig_type=std_logic lab=DL}
C {devices/lab_pin.sym} 2320 -600 2 0 {name=l96 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -800 0 0 {name=NL5
W=2.64
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -830 2 0 {name=l97 sig_type=std_logic lab=XA}
C {devices/lab_pin.sym} 180 -800 0 0 {name=l98 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 220 -770 2 0 {name=l99 sig_type=std_logic lab=DL}
C {devices/lab_pin.sym} 220 -800 2 0 {name=l100 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 -800 0 0 {name=NL6
W=2.64
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -830 2 0 {name=l101 sig_type=std_logic lab=XA}
C {devices/lab_pin.sym} 480 -800 0 0 {name=l102 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 520 -770 2 0 {name=l103 sig_type=std_logic lab=DL}
C {devices/lab_pin.sym} 520 -800 2 0 {name=l104 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 -800 0 0 {name=NL7
W=2.64
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -830 2 0 {name=l105 sig_type=std_logic lab=XA}
C {devices/lab_pin.sym} 780 -800 0 0 {name=l106 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 820 -770 2 0 {name=l107 sig_type=std_logic lab=DL}
C {devices/lab_pin.sym} 820 -800 2 0 {name=l108 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -800 0 0 {name=NL8
W=2.64
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -830 2 0 {name=l109 sig_type=std_logic lab=XA}
C {devices/lab_pin.sym} 1080 -800 0 0 {name=l110 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 1120 -770 2 0 {name=l111 sig_type=std_logic lab=DL}
C {devices/lab_pin.sym} 1120 -800 2 0 {name=l112 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -800 0 0 {name=NR1
W=2.64
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -830 2 0 {name=l113 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 1380 -800 0 0 {name=l114 sig_type=std_logic lab=XA}
C {devices/lab_pin.sym} 1420 -770 2 0 {name=l115 sig_type=std_logic lab=DR}
C {devices/lab_pin.sym} 1420 -800 2 0 {name=l116 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -800 0 0 {name=NR2
W=2.64
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -830 2 0 {name=l117 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 1680 -800 0 0 {name=l118 sig_type=std_logic lab=XA}
C {devices/lab_pin.sym} 1720 -770 2 0 {name=l119 sig_type=std_logic lab=DR}
C {devices/lab_pin.sym} 1720 -800 2 0 {name=l120 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -800 0 0 {name=NR3
W=2.64
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -830 2 0 {name=l121 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 1980 -800 0 0 {name=l122 sig_type=std_logic lab=XA}
C {devices/lab_pin.sym} 2020 -770 2 0 {name=l123 sig_type=std_logic lab=DR}
C {devices/lab_pin.sym} 2020 -800 2 0 {name=l124 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -800 0 0 {name=NR4
W=2.64
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 -830 2 0 {name=l125 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 2280 -800 0 0 {name=l126 sig_type=std_logic lab=XA}
C {devices/lab_pin.sym} 2320 -770 2 0 {name=l127 sig_type=std_logic lab=DR}
C {devices/lab_pin.sym} 2320 -800 2 0 {name=l128 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -1000 0 0 {name=NR5
W=2.64
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -1030 2 0 {name=l129 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 180 -1000 0 0 {name=l130 sig_type=std_logic lab=XA}
C {devices/lab_pin.sym} 220 -970 2 0 {name=l131 sig_type=std_logic lab=DR}
C {devices/lab_pin.sym} 220 -1000 2 0 {name=l132 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 -1000 0 0 {name=NR6
W=2.64
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -1030 2 0 {name=l133 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 480 -1000 0 0 {name=l134 sig_type=std_logic lab=XA}
C {devices/lab_pin.sym} 520 -970 2 0 {name=l135 sig_type=std_logic lab=DR}
C {devices/lab_pin.sym} 520 -1000 2 0 {name=l136 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 -1000 0 0 {name=NR7
W=2.64
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -1030 2 0 {name=l137 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 780 -1000 0 0 {name=l138 sig_type=std_logic lab=XA}
C {devices/lab_pin.sym} 820 -970 2 0 {name=l139 sig_type=std_logic lab=DR}
C {devices/lab_pin.sym} 820 -1000 2 0 {name=l140 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -1000 0 0 {name=NR8
W=2.64
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -1030 2 0 {name=l141 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 1080 -1000 0 0 {name=l142 sig_type=std_logic lab=XA}
C {devices/lab_pin.sym} 1120 -970 2 0 {name=l143 sig_type=std_logic lab=DR}
C {devices/lab_pin.sym} 1120 -1000 2 0 {name=l144 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -1000 0 0 {name=PL1
W=0.945
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -1030 2 0 {name=l145 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 -1000 0 0 {name=l146 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 1420 -970 2 0 {name=l147 sig_type=std_logic lab=XA}
C {devices/lab_pin.sym} 1420 -1000 2 0 {name=l148 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -1000 0 0 {name=PL2
W=0.945
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -1030 2 0 {name=l149 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1680 -1000 0 0 {name=l150 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 1720 -970 2 0 {name=l151 sig_type=std_logic lab=XA}
C {devices/lab_pin.sym} 1720 -1000 2 0 {name=l152 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -1000 0 0 {name=PL3
W=0.945
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -1030 2 0 {name=l153 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1980 -1000 0 0 {name=l154 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 2020 -970 2 0 {name=l155 sig_type=std_logic lab=XA}
C {devices/lab_pin.sym} 2020 -1000 2 0 {name=l156 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -1000 0 0 {name=PL4
W=0.945
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 -1030 2 0 {name=l157 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2280 -1000 0 0 {name=l158 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 2320 -970 2 0 {name=l159 sig_type=std_logic lab=XA}
C {devices/lab_pin.sym} 2320 -1000 2 0 {name=l160 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -1200 0 0 {name=PL5
W=0.945
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -1230 2 0 {name=l161 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 -1200 0 0 {name=l162 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 220 -1170 2 0 {name=l163 sig_type=std_logic lab=XA}
C {devices/lab_pin.sym} 220 -1200 2 0 {name=l164 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 -1200 0 0 {name=PL6
W=0.945
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -1230 2 0 {name=l165 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 -1200 0 0 {name=l166 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 520 -1170 2 0 {name=l167 sig_type=std_logic lab=XA}
C {devices/lab_pin.sym} 520 -1200 2 0 {name=l168 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 -1200 0 0 {name=PL7
W=0.945
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -1230 2 0 {name=l169 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 -1200 0 0 {name=l170 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 820 -1170 2 0 {name=l171 sig_type=std_logic lab=XA}
C {devices/lab_pin.sym} 820 -1200 2 0 {name=l172 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -1200 0 0 {name=PR1
W=0.945
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -1230 2 0 {name=l173 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1080 -1200 0 0 {name=l174 sig_type=std_logic lab=XA}
C {devices/lab_pin.sym} 1120 -1170 2 0 {name=l175 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 1120 -1200 2 0 {name=l176 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -1200 0 0 {name=PR2
W=0.945
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -1230 2 0 {name=l177 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 -1200 0 0 {name=l178 sig_type=std_logic lab=XA}
C {devices/lab_pin.sym} 1420 -1170 2 0 {name=l179 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 1420 -1200 2 0 {name=l180 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -1200 0 0 {name=PR3
W=0.945
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -1230 2 0 {name=l181 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1680 -1200 0 0 {name=l182 sig_type=std_logic lab=XA}
C {devices/lab_pin.sym} 1720 -1170 2 0 {name=l183 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 1720 -1200 2 0 {name=l184 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -1200 0 0 {name=PR4
W=0.945
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -1230 2 0 {name=l185 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1980 -1200 0 0 {name=l186 sig_type=std_logic lab=XA}
C {devices/lab_pin.sym} 2020 -1170 2 0 {name=l187 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 2020 -1200 2 0 {name=l188 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -1200 0 0 {name=PR5
W=0.945
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 -1230 2 0 {name=l189 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2280 -1200 0 0 {name=l190 sig_type=std_logic lab=XA}
C {devices/lab_pin.sym} 2320 -1170 2 0 {name=l191 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 2320 -1200 2 0 {name=l192 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -1400 0 0 {name=PR6
W=0.945
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -1430 2 0 {name=l193 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 -1400 0 0 {name=l194 sig_type=std_logic lab=XA}
C {devices/lab_pin.sym} 220 -1370 2 0 {name=l195 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 220 -1400 2 0 {name=l196 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 -1400 0 0 {name=PR7
W=0.945
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -1430 2 0 {name=l197 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 -1400 0 0 {name=l198 sig_type=std_logic lab=XA}
C {devices/lab_pin.sym} 520 -1370 2 0 {name=l199 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 520 -1400 2 0 {name=l200 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 -1400 0 0 {name=PCL
W=1.00
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -1430 2 0 {name=l201 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 -1400 0 0 {name=l202 sig_type=std_logic lab=SAE}
C {devices/lab_pin.sym} 820 -1370 2 0 {name=l203 sig_type=std_logic lab=XA}
C {devices/lab_pin.sym} 820 -1400 2 0 {name=l204 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -1400 0 0 {name=PCR
W=1.00
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -1430 2 0 {name=l205 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1080 -1400 0 0 {name=l206 sig_type=std_logic lab=SAE}
C {devices/lab_pin.sym} 1120 -1370 2 0 {name=l207 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 1120 -1400 2 0 {name=l208 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -1400 0 0 {name=PDL
W=1.00
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -1430 2 0 {name=l209 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 -1400 0 0 {name=l210 sig_type=std_logic lab=SAE}
C {devices/lab_pin.sym} 1420 -1370 2 0 {name=l211 sig_type=std_logic lab=DL}
C {devices/lab_pin.sym} 1420 -1400 2 0 {name=l212 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -1400 0 0 {name=PDR
W=1.00
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -1430 2 0 {name=l213 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1680 -1400 0 0 {name=l214 sig_type=std_logic lab=SAE}
C {devices/lab_pin.sym} 1720 -1370 2 0 {name=l215 sig_type=std_logic lab=DR}
C {devices/lab_pin.sym} 1720 -1400 2 0 {name=l216 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -1400 0 0 {name=ON
W=2.00
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -1430 2 0 {name=l217 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1980 -1400 0 0 {name=l218 sig_type=std_logic lab=XA}
C {devices/lab_pin.sym} 2020 -1370 2 0 {name=l219 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 -1400 2 0 {name=l220 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -1400 0 0 {name=OP
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 -1430 2 0 {name=l221 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2280 -1400 0 0 {name=l222 sig_type=std_logic lab=XA}
C {devices/lab_pin.sym} 2320 -1370 2 0 {name=l223 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 2320 -1400 2 0 {name=l224 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 -1600 0 0 {name=OBN
W=2.00
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -1630 2 0 {name=l225 sig_type=std_logic lab=OUTB}
C {devices/lab_pin.sym} 180 -1600 0 0 {name=l226 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 220 -1570 2 0 {name=l227 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 -1600 2 0 {name=l228 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 -1600 0 0 {name=OBP
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -1630 2 0 {name=l229 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 -1600 0 0 {name=l230 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 520 -1570 2 0 {name=l231 sig_type=std_logic lab=OUTB}
C {devices/lab_pin.sym} 520 -1600 2 0 {name=l232 sig_type=std_logic lab=VDD}
C {devices/ipin.sym} -200 -2400 0 0 {name=p1 lab=BL}
C {devices/lab_pin.sym} -200 -2400 2 0 {name=l233 sig_type=std_logic lab=BL}
C {devices/ipin.sym} -200 -2380 0 0 {name=p2 lab=BLB}
C {devices/lab_pin.sym} -200 -2380 2 0 {name=l234 sig_type=std_logic lab=BLB}
C {devices/ipin.sym} -200 -2360 0 0 {name=p3 lab=SAE}
C {devices/lab_pin.sym} -200 -2360 2 0 {name=l235 sig_type=std_logic lab=SAE}
C {devices/opin.sym} -200 -2340 0 0 {name=p4 lab=OUT}
C {devices/lab_pin.sym} -200 -2340 0 0 {name=l236 sig_type=std_logic lab=OUT}
C {devices/opin.sym} -200 -2320 0 0 {name=p5 lab=OUTB}
C {devices/lab_pin.sym} -200 -2320 0 0 {name=l237 sig_type=std_logic lab=OUTB}
C {devices/iopin.sym} -200 -2300 0 0 {name=p6 lab=VDD}
C {devices/lab_pin.sym} -200 -2300 2 0 {name=l238 sig_type=std_logic lab=VDD}
C {devices/iopin.sym} -200 -2280 0 0 {name=p7 lab=VSS}
C {devices/lab_pin.sym} -200 -2280 2 0 {name=l239 sig_type=std_logic lab=VSS}
