v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by tb_bitline_sch.py} -600 -400 0 0 0.4 0.4 {}
C {sram_cell.sym} 0 0 0 0 {name=xc0}
C {devices/lab_pin.sym} -80 -40 0 0 {name=l1 sig_type=std_logic lab=bl}
C {devices/lab_pin.sym} 80 -40 2 0 {name=l2 sig_type=std_logic lab=blb}
C {devices/lab_pin.sym} -80 0 0 0 {name=l3 sig_type=std_logic lab=wl0}
C {devices/lab_pin.sym} 0 -80 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 80 0 0 {name=l5 sig_type=std_logic lab=vss}
C {sram_cell.sym} 300 0 0 0 {name=xc1}
C {devices/lab_pin.sym} 220 -40 0 0 {name=l6 sig_type=std_logic lab=bl}
C {devices/lab_pin.sym} 380 -40 2 0 {name=l7 sig_type=std_logic lab=blb}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=wloff}
C {devices/lab_pin.sym} 300 -80 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 80 0 0 {name=l10 sig_type=std_logic lab=vss}
C {sram_cell.sym} 600 0 0 0 {name=xc2}
C {devices/lab_pin.sym} 520 -40 0 0 {name=l11 sig_type=std_logic lab=bl}
C {devices/lab_pin.sym} 680 -40 2 0 {name=l12 sig_type=std_logic lab=blb}
C {devices/lab_pin.sym} 520 0 0 0 {name=l13 sig_type=std_logic lab=wloff}
C {devices/lab_pin.sym} 600 -80 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 80 0 0 {name=l15 sig_type=std_logic lab=vss}
C {sram_cell.sym} 900 0 0 0 {name=xc3}
C {devices/lab_pin.sym} 820 -40 0 0 {name=l16 sig_type=std_logic lab=bl}
C {devices/lab_pin.sym} 980 -40 2 0 {name=l17 sig_type=std_logic lab=blb}
C {devices/lab_pin.sym} 820 0 0 0 {name=l18 sig_type=std_logic lab=wloff}
C {devices/lab_pin.sym} 900 -80 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 900 80 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sram_cell.sym} 1200 0 0 0 {name=xc4}
C {devices/lab_pin.sym} 1120 -40 0 0 {name=l21 sig_type=std_logic lab=bl}
C {devices/lab_pin.sym} 1280 -40 2 0 {name=l22 sig_type=std_logic lab=blb}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l23 sig_type=std_logic lab=wloff}
C {devices/lab_pin.sym} 1200 -80 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1200 80 0 0 {name=l25 sig_type=std_logic lab=vss}
C {sram_cell.sym} 1500 0 0 0 {name=xc5}
C {devices/lab_pin.sym} 1420 -40 0 0 {name=l26 sig_type=std_logic lab=bl}
C {devices/lab_pin.sym} 1580 -40 2 0 {name=l27 sig_type=std_logic lab=blb}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l28 sig_type=std_logic lab=wloff}
C {devices/lab_pin.sym} 1500 -80 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1500 80 0 0 {name=l30 sig_type=std_logic lab=vss}
C {sram_cell.sym} 1800 0 0 0 {name=xc6}
C {devices/lab_pin.sym} 1720 -40 0 0 {name=l31 sig_type=std_logic lab=bl}
C {devices/lab_pin.sym} 1880 -40 2 0 {name=l32 sig_type=std_logic lab=blb}
C {devices/lab_pin.sym} 1720 0 0 0 {name=l33 sig_type=std_logic lab=wloff}
C {devices/lab_pin.sym} 1800 -80 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1800 80 0 0 {name=l35 sig_type=std_logic lab=vss}
C {sram_cell.sym} 2100 0 0 0 {name=xc7}
C {devices/lab_pin.sym} 2020 -40 0 0 {name=l36 sig_type=std_logic lab=bl}
C {devices/lab_pin.sym} 2180 -40 2 0 {name=l37 sig_type=std_logic lab=blb}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l38 sig_type=std_logic lab=wloff}
C {devices/lab_pin.sym} 2100 -80 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2100 80 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sram_cell.sym} 0 300 0 0 {name=xc8}
C {devices/lab_pin.sym} -80 260 0 0 {name=l41 sig_type=std_logic lab=bl}
C {devices/lab_pin.sym} 80 260 2 0 {name=l42 sig_type=std_logic lab=blb}
C {devices/lab_pin.sym} -80 300 0 0 {name=l43 sig_type=std_logic lab=wloff}
C {devices/lab_pin.sym} 0 220 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 380 0 0 {name=l45 sig_type=std_logic lab=vss}
C {sram_cell.sym} 300 300 0 0 {name=xc9}
C {devices/lab_pin.sym} 220 260 0 0 {name=l46 sig_type=std_logic lab=bl}
C {devices/lab_pin.sym} 380 260 2 0 {name=l47 sig_type=std_logic lab=blb}
C {devices/lab_pin.sym} 220 300 0 0 {name=l48 sig_type=std_logic lab=wloff}
C {devices/lab_pin.sym} 300 220 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 380 0 0 {name=l50 sig_type=std_logic lab=vss}
C {sram_cell.sym} 600 300 0 0 {name=xc10}
C {devices/lab_pin.sym} 520 260 0 0 {name=l51 sig_type=std_logic lab=bl}
C {devices/lab_pin.sym} 680 260 2 0 {name=l52 sig_type=std_logic lab=blb}
C {devices/lab_pin.sym} 520 300 0 0 {name=l53 sig_type=std_logic lab=wloff}
C {devices/lab_pin.sym} 600 220 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 380 0 0 {name=l55 sig_type=std_logic lab=vss}
C {sram_cell.sym} 900 300 0 0 {name=xc11}
C {devices/lab_pin.sym} 820 260 0 0 {name=l56 sig_type=std_logic lab=bl}
C {devices/lab_pin.sym} 980 260 2 0 {name=l57 sig_type=std_logic lab=blb}
C {devices/lab_pin.sym} 820 300 0 0 {name=l58 sig_type=std_logic lab=wloff}
C {devices/lab_pin.sym} 900 220 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 900 380 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sram_cell.sym} 1200 300 0 0 {name=xc12}
C {devices/lab_pin.sym} 1120 260 0 0 {name=l61 sig_type=std_logic lab=bl}
C {devices/lab_pin.sym} 1280 260 2 0 {name=l62 sig_type=std_logic lab=blb}
C {devices/lab_pin.sym} 1120 300 0 0 {name=l63 sig_type=std_logic lab=wloff}
C {devices/lab_pin.sym} 1200 220 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1200 380 0 0 {name=l65 sig_type=std_logic lab=vss}
C {sram_cell.sym} 1500 300 0 0 {name=xc13}
C {devices/lab_pin.sym} 1420 260 0 0 {name=l66 sig_type=std_logic lab=bl}
C {devices/lab_pin.sym} 1580 260 2 0 {name=l67 sig_type=std_logic lab=blb}
C {devices/lab_pin.sym} 1420 300 0 0 {name=l68 sig_type=std_logic lab=wloff}
C {devices/lab_pin.sym} 1500 220 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1500 380 0 0 {name=l70 sig_type=std_logic lab=vss}
C {sram_cell.sym} 1800 300 0 0 {name=xc14}
C {devices/lab_pin.sym} 1720 260 0 0 {name=l71 sig_type=std_logic lab=bl}
C {devices/lab_pin.sym} 1880 260 2 0 {name=l72 sig_type=std_logic lab=blb}
C {devices/lab_pin.sym} 1720 300 0 0 {name=l73 sig_type=std_logic lab=wloff}
C {devices/lab_pin.sym} 1800 220 0 0 {name=l74 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1800 380 0 0 {name=l75 sig_type=std_logic lab=vss}
C {sram_cell.sym} 2100 300 0 0 {name=xc15}
C {devices/lab_pin.sym} 2020 260 0 0 {name=l76 sig_type=std_logic lab=bl}
C {devices/lab_pin.sym} 2180 260 2 0 {name=l77 sig_type=std_logic lab=blb}
C {devices/lab_pin.sym} 2020 300 0 0 {name=l78 sig_type=std_logic lab=wloff}
C {devices/lab_pin.sym} 2100 220 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2100 380 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sense_amp.sym} 2700 0 0 0 {name=xsa}
C {devices/lab_pin.sym} 2620 -40 0 0 {name=l81 sig_type=std_logic lab=bl}
C {devices/lab_pin.sym} 2620 0 0 0 {name=l82 sig_type=std_logic lab=blb}
C {devices/lab_pin.sym} 2620 40 0 0 {name=l83 sig_type=std_logic lab=sae}
C {devices/lab_pin.sym} 2780 -40 2 0 {name=l84 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 2780 0 2 0 {name=l85 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 2700 -80 0 0 {name=l86 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2700 80 0 0 {name=l87 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MPBL
W=1.00
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 870 2 0 {name=l88 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 900 0 0 {name=l89 sig_type=std_logic lab=pchb}
C {devices/lab_pin.sym} 20 930 2 0 {name=l90 sig_type=std_logic lab=bl}
C {devices/lab_pin.sym} 20 900 2 0 {name=l91 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 900 0 0 {name=MPBLB
W=1.00
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 870 2 0 {name=l92 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 900 0 0 {name=l93 sig_type=std_logic lab=pchb}
C {devices/lab_pin.sym} 320 930 2 0 {name=l94 sig_type=std_logic lab=blb}
C {devices/lab_pin.sym} 320 900 2 0 {name=l95 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 900 0 0 {name=MPEQ
W=1.00
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 870 2 0 {name=l96 sig_type=std_logic lab=blb}
C {devices/lab_pin.sym} 580 900 0 0 {name=l97 sig_type=std_logic lab=pchb}
C {devices/lab_pin.sym} 620 930 2 0 {name=l98 sig_type=std_logic lab=bl}
C {devices/lab_pin.sym} 620 900 2 0 {name=l99 sig_type=std_logic lab=vdd}
C {devices/vsource.sym} 1200 900 0 0 {name=Vdd value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} 1200 870 0 0 {name=l100 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1200 930 0 0 {name=l101 sig_type=std_logic lab=0}
C {devices/vsource.sym} 1320 900 0 0 {name=Vss value=0 savecurrent=false}
C {devices/lab_pin.sym} 1320 870 0 0 {name=l102 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 930 0 0 {name=l103 sig_type=std_logic lab=0}
C {devices/vsource.sym} 1440 900 0 0 {name=Vwloff value=0 savecurrent=false}
C {devices/lab_pin.sym} 1440 870 0 0 {name=l104 sig_type=std_logic lab=wloff}
C {devices/lab_pin.sym} 1440 930 0 0 {name=l105 sig_type=std_logic lab=0}
C {devices/vsource.sym} 1560 900 0 0 {name=Vwl0 value="pwl(0 0 1.1n 0 1.12n \{vdd\})" savecurrent=false}
C {devices/lab_pin.sym} 1560 870 0 0 {name=l106 sig_type=std_logic lab=wl0}
C {devices/lab_pin.sym} 1560 930 0 0 {name=l107 sig_type=std_logic lab=0}
C {devices/vsource.sym} 1680 900 0 0 {name=Vpchb value="pwl(0 0 1n 0 1.02n \{vdd\})" savecurrent=false}
C {devices/lab_pin.sym} 1680 870 0 0 {name=l108 sig_type=std_logic lab=pchb}
C {devices/lab_pin.sym} 1680 930 0 0 {name=l109 sig_type=std_logic lab=0}
C {devices/vsource.sym} 1800 900 0 0 {name=Vsae value="pwl(0 0 \{1.1n + t_wl_sae\} 0 \{1.12n + t_wl_sae\} \{vdd\})" savecurrent=false}
C {devices/lab_pin.sym} 1800 870 0 0 {name=l110 sig_type=std_logic lab=sae}
C {devices/lab_pin.sym} 1800 930 0 0 {name=l111 sig_type=std_logic lab=0}
C {sense_timing.sym} -600 1200 0 0 {name=timing}
C {devices/code_shown.sym} -600 1300 0 0 {name=control only_toplevel=false value=".csparam vdd_cs=\{vdd\}
.csparam t_stop=\{1.11n + t_wl_sae + 0.3n\}
.ic v(bl)=\{vdd\} v(blb)=\{vdd\}
.ic v(xc0.q)=0 v(xc0.qb)=\{vdd\}
.ic v(xc1.q)=\{vdd\} v(xc1.qb)=0
.ic v(xc2.q)=\{vdd\} v(xc2.qb)=0
.ic v(xc3.q)=\{vdd\} v(xc3.qb)=0
.ic v(xc4.q)=\{vdd\} v(xc4.qb)=0
.ic v(xc5.q)=\{vdd\} v(xc5.qb)=0
.ic v(xc6.q)=\{vdd\} v(xc6.qb)=0
.ic v(xc7.q)=\{vdd\} v(xc7.qb)=0
.ic v(xc8.q)=\{vdd\} v(xc8.qb)=0
.ic v(xc9.q)=\{vdd\} v(xc9.qb)=0
.ic v(xc10.q)=\{vdd\} v(xc10.qb)=0
.ic v(xc11.q)=\{vdd\} v(xc11.qb)=0
.ic v(xc12.q)=\{vdd\} v(xc12.qb)=0
.ic v(xc13.q)=\{vdd\} v(xc13.qb)=0
.ic v(xc14.q)=\{vdd\} v(xc14.qb)=0
.ic v(xc15.q)=\{vdd\} v(xc15.qb)=0
.control
set num_threads=1
tran 1p $&t_stop
wrdata bitline.txt v(bl) v(blb) v(sae) v(vdd)
.endc
"}
