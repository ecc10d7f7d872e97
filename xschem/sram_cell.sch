v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=PU1
W=0.435
L=0.175
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -370 2 0 {name=l1 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l2 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 220 -430 2 0 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 -400 2 0 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 -400 0 0 {name=PU2
W=0.435
L=0.175
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -370 2 0 {name=l5 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 480 -400 0 0 {name=l6 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 520 -430 2 0 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 -400 2 0 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=PD1
W=0.63
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -230 2 0 {name=l9 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l10 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 220 -170 2 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 -200 2 0 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 -200 0 0 {name=PD2
W=0.63
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -230 2 0 {name=l13 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l14 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 520 -170 2 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 -200 2 0 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=PG1
W=0.425
L=0.175
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -330 2 0 {name=l17 sig_type=std_logic lab=BL}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l18 sig_type=std_logic lab=WL}
C {devices/lab_pin.sym} 20 -270 2 0 {name=l19 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 20 -300 2 0 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 -300 0 0 {name=PG2
W=0.425
L=0.175
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -330 2 0 {name=l21 sig_type=std_logic lab=BLB}
C {devices/lab_pin.sym} 680 -300 0 0 {name=l22 sig_type=std_logic lab=WL}
C {devices/lab_pin.sym} 720 -270 2 0 {name=l23 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 720 -300 2 0 {name=l24 sig_type=std_logic lab=VSS}
C {devices/iopin.sym} -200 -500 0 0 {name=p1 lab=BL}
C {devices/lab_pin.sym} -200 -500 2 0 {name=l25 sig_type=std_logic lab=BL}
C {devices/iopin.sym} -200 -480 0 0 {name=p2 lab=BLB}
C {devices/lab_pin.sym} -200 -480 2 0 {name=l26 sig_type=std_logic lab=BLB}
C {devices/ipin.sym} -200 -460 0 0 {name=p3 lab=WL}
C {devices/lab_pin.sym} -200 -460 2 0 {name=l27 sig_type=std_logic lab=WL}
C {devices/iopin.sym} -200 -440 0 0 {name=p4 lab=VDD}
C {devices/lab_pin.sym} -200 -440 2 0 {name=l28 sig_type=std_logic lab=VDD}
C {devices/iopin.sym} -200 -420 0 0 {name=p5 lab=VSS}
C {devices/lab_pin.sym} -200 -420 2 0 {name=l29 sig_type=std_logic lab=VSS}
