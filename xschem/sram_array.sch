v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by sram_array_sch.py, 16 rows x 2 columns} -400 -600 0 0 0.4 0.4 {}
C {sram_cell.sym} 0 0 0 0 {name=xr0c0}
C {devices/lab_pin.sym} -80 -40 0 0 {name=l1 sig_type=std_logic lab=BL0}
C {devices/lab_pin.sym} 80 -40 2 0 {name=l2 sig_type=std_logic lab=BLB0}
C {devices/lab_pin.sym} -80 0 0 0 {name=l3 sig_type=std_logic lab=WL0}
C {devices/lab_pin.sym} 0 -80 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 80 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {sram_cell.sym} 300 0 0 0 {name=xr0c1}
C {devices/lab_pin.sym} 220 -40 0 0 {name=l6 sig_type=std_logic lab=BL1}
C {devices/lab_pin.sym} 380 -40 2 0 {name=l7 sig_type=std_logic lab=BLB1}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=WL0}
C {devices/lab_pin.sym} 300 -80 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 300 80 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {sram_cell.sym} 0 300 0 0 {name=xr1c0}
C {devices/lab_pin.sym} -80 260 0 0 {name=l11 sig_type=std_logic lab=BL0}
C {devices/lab_pin.sym} 80 260 2 0 {name=l12 sig_type=std_logic lab=BLB0}
C {devices/lab_pin.sym} -80 300 0 0 {name=l13 sig_type=std_logic lab=WL1}
C {devices/lab_pin.sym} 0 220 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 380 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {sram_cell.sym} 300 300 0 0 {name=xr1c1}
C {devices/lab_pin.sym} 220 260 0 0 {name=l16 sig_type=std_logic lab=BL1}
C {devices/lab_pin.sym} 380 260 2 0 {name=l17 sig_type=std_logic lab=BLB1}
C {devices/lab_pin.sym} 220 300 0 0 {name=l18 sig_type=std_logic lab=WL1}
C {devices/lab_pin.sym} 300 220 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 300 380 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sram_cell.sym} 0 600 0 0 {name=xr2c0}
C {devices/lab_pin.sym} -80 560 0 0 {name=l21 sig_type=std_logic lab=BL0}
C {devices/lab_pin.sym} 80 560 2 0 {name=l22 sig_type=std_logic lab=BLB0}
C {devices/lab_pin.sym} -80 600 0 0 {name=l23 sig_type=std_logic lab=WL2}
C {devices/lab_pin.sym} 0 520 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 680 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {sram_cell.sym} 300 600 0 0 {name=xr2c1}
C {devices/lab_pin.sym} 220 560 0 0 {name=l26 sig_type=std_logic lab=BL1}
C {devices/lab_pin.sym} 380 560 2 0 {name=l27 sig_type=std_logic lab=BLB1}
C {devices/lab_pin.sym} 220 600 0 0 {name=l28 sig_type=std_logic lab=WL2}
C {devices/lab_pin.sym} 300 520 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 300 680 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {sram_cell.sym} 0 900 0 0 {name=xr3c0}
C {devices/lab_pin.sym} -80 860 0 0 {name=l31 sig_type=std_logic lab=BL0}
C {devices/lab_pin.sym} 80 860 2 0 {name=l32 sig_type=std_logic lab=BLB0}
C {devices/lab_pin.sym} -80 900 0 0 {name=l33 sig_type=std_logic lab=WL3}
C {devices/lab_pin.sym} 0 820 0 0 {name=l34 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 980 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {sram_cell.sym} 300 900 0 0 {name=xr3c1}
C {devices/lab_pin.sym} 220 860 0 0 {name=l36 sig_type=std_logic lab=BL1}
C {devices/lab_pin.sym} 380 860 2 0 {name=l37 sig_type=std_logic lab=BLB1}
C {devices/lab_pin.sym} 220 900 0 0 {name=l38 sig_type=std_logic lab=WL3}
C {devices/lab_pin.sym} 300 820 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 300 980 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sram_cell.sym} 0 1200 0 0 {name=xr4c0}
C {devices/lab_pin.sym} -80 1160 0 0 {name=l41 sig_type=std_logic lab=BL0}
C {devices/lab_pin.sym} 80 1160 2 0 {name=l42 sig_type=std_logic lab=BLB0}
C {devices/lab_pin.sym} -80 1200 0 0 {name=l43 sig_type=std_logic lab=WL4}
C {devices/lab_pin.sym} 0 1120 0 0 {name=l44 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 1280 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {sram_cell.sym} 300 1200 0 0 {name=xr4c1}
C {devices/lab_pin.sym} 220 1160 0 0 {name=l46 sig_type=std_logic lab=BL1}
C {devices/lab_pin.sym} 380 1160 2 0 {name=l47 sig_type=std_logic lab=BLB1}
C {devices/lab_pin.sym} 220 1200 0 0 {name=l48 sig_type=std_logic lab=WL4}
C {devices/lab_pin.sym} 300 1120 0 0 {name=l49 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 300 1280 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {sram_cell.sym} 0 1500 0 0 {name=xr5c0}
C {devices/lab_pin.sym} -80 1460 0 0 {name=l51 sig_type=std_logic lab=BL0}
C {devices/lab_pin.sym} 80 1460 2 0 {name=l52 sig_type=std_logic lab=BLB0}
C {devices/lab_pin.sym} -80 1500 0 0 {name=l53 sig_type=std_logic lab=WL5}
C {devices/lab_pin.sym} 0 1420 0 0 {name=l54 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 1580 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {sram_cell.sym} 300 1500 0 0 {name=xr5c1}
C {devices/lab_pin.sym} 220 1460 0 0 {name=l56 sig_type=std_logic lab=BL1}
C {devices/lab_pin.sym} 380 1460 2 0 {name=l57 sig_type=std_logic lab=BLB1}
C {devices/lab_pin.sym} 220 1500 0 0 {name=l58 sig_type=std_logic lab=WL5}
C {devices/lab_pin.sym} 300 1420 0 0 {name=l59 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 300 1580 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {sram_cell.sym} 0 1800 0 0 {name=xr6c0}
C {devices/lab_pin.sym} -80 1760 0 0 {name=l61 sig_type=std_logic lab=BL0}
C {devices/lab_pin.sym} 80 1760 2 0 {name=l62 sig_type=std_logic lab=BLB0}
C {devices/lab_pin.sym} -80 1800 0 0 {name=l63 sig_type=std_logic lab=WL6}
C {devices/lab_pin.sym} 0 1720 0 0 {name=l64 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 1880 0 0 {name=l65 sig_type=std_logic lab=VSS}
C {sram_cell.sym} 300 1800 0 0 {name=xr6c1}
C {devices/lab_pin.sym} 220 1760 0 0 {name=l66 sig_type=std_logic lab=BL1}
C {devices/lab_pin.sym} 380 1760 2 0 {name=l67 sig_type=std_logic lab=BLB1}
C {devices/lab_pin.sym} 220 1800 0 0 {name=l68 sig_type=std_logic lab=WL6}
C {devices/lab_pin.sym} 300 1720 0 0 {name=l69 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 300 1880 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {sram_cell.sym} 0 2100 0 0 {name=xr7c0}
C {devices/lab_pin.sym} -80 2060 0 0 {name=l71 sig_type=std_logic lab=BL0}
C {devices/lab_pin.sym} 80 2060 2 0 {name=l72 sig_type=std_logic lab=BLB0}
C {devices/lab_pin.sym} -80 2100 0 0 {name=l73 sig_type=std_logic lab=WL7}
C {devices/lab_pin.sym} 0 2020 0 0 {name=l74 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 2180 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {sram_cell.sym} 300 2100 0 0 {name=xr7c1}
C {devices/lab_pin.sym} 220 2060 0 0 {name=l76 sig_type=std_logic lab=BL1}
C {devices/lab_pin.sym} 380 2060 2 0 {name=l77 sig_type=std_logic lab=BLB1}
C {devices/lab_pin.sym} 220 2100 0 0 {name=l78 sig_type=std_logic lab=WL7}
C {devices/lab_pin.sym} 300 2020 0 0 {name=l79 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 300 2180 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {sram_cell.sym} 0 2400 0 0 {name=xr8c0}
C {devices/lab_pin.sym} -80 2360 0 0 {name=l81 sig_type=std_logic lab=BL0}
C {devices/lab_pin.sym} 80 2360 2 0 {name=l82 sig_type=std_logic lab=BLB0}
C {devices/lab_pin.sym} -80 2400 0 0 {name=l83 sig_type=std_logic lab=WL8}
C {devices/lab_pin.sym} 0 2320 0 0 {name=l84 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 2480 0 0 {name=l85 sig_type=std_logic lab=VSS}
C {sram_cell.sym} 300 2400 0 0 {name=xr8c1}
C {devices/lab_pin.sym} 220 2360 0 0 {name=l86 sig_type=std_logic lab=BL1}
C {devices/lab_pin.sym} 380 2360 2 0 {name=l87 sig_type=std_logic lab=BLB1}
C {devices/lab_pin.sym} 220 2400 0 0 {name=l88 sig_type=std_logic lab=WL8}
C {devices/lab_pin.sym} 300 2320 0 0 {name=l89 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 300 2480 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {sram_cell.sym} 0 2700 0 0 {name=xr9c0}
C {devices/lab_pin.sym} -80 2660 0 0 {name=l91 sig_type=std_logic lab=BL0}
C {devices/lab_pin.sym} 80 2660 2 0 {name=l92 sig_type=std_logic lab=BLB0}
C {devices/lab_pin.sym} -80 2700 0 0 {name=l93 sig_type=std_logic lab=WL9}
C {devices/lab_pin.sym} 0 2620 0 0 {name=l94 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 2780 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {sram_cell.sym} 300 2700 0 0 {name=xr9c1}
C {devices/lab_pin.sym} 220 2660 0 0 {name=l96 sig_type=std_logic lab=BL1}
C {devices/lab_pin.sym} 380 2660 2 0 {name=l97 sig_type=std_logic lab=BLB1}
C {devices/lab_pin.sym} 220 2700 0 0 {name=l98 sig_type=std_logic lab=WL9}
C {devices/lab_pin.sym} 300 2620 0 0 {name=l99 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 300 2780 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {sram_cell.sym} 0 3000 0 0 {name=xr10c0}
C {devices/lab_pin.sym} -80 2960 0 0 {name=l101 sig_type=std_logic lab=BL0}
C {devices/lab_pin.sym} 80 2960 2 0 {name=l102 sig_type=std_logic lab=BLB0}
C {devices/lab_pin.sym} -80 3000 0 0 {name=l103 sig_type=std_logic lab=WL10}
C {devices/lab_pin.sym} 0 2920 0 0 {name=l104 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 3080 0 0 {name=l105 sig_type=std_logic lab=VSS}
C {sram_cell.sym} 300 3000 0 0 {name=xr10c1}
C {devices/lab_pin.sym} 220 2960 0 0 {name=l106 sig_type=std_logic lab=BL1}
C {devices/lab_pin.sym} 380 2960 2 0 {name=l107 sig_type=std_logic lab=BLB1}
C {devices/lab_pin.sym} 220 3000 0 0 {name=l108 sig_type=std_logic lab=WL10}
C {devices/lab_pin.sym} 300 2920 0 0 {name=l109 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 300 3080 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {sram_cell.sym} 0 3300 0 0 {name=xr11c0}
C {devices/lab_pin.sym} -80 3260 0 0 {name=l111 sig_type=std_logic lab=BL0}
C {devices/lab_pin.sym} 80 3260 2 0 {name=l112 sig_type=std_logic lab=BLB0}
C {devices/lab_pin.sym} -80 3300 0 0 {name=l113 sig_type=std_logic lab=WL11}
C {devices/lab_pin.sym} 0 3220 0 0 {name=l114 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 3380 0 0 {name=l115 sig_type=std_logic lab=VSS}
C {sram_cell.sym} 300 3300 0 0 {name=xr11c1}
C {devices/lab_pin.sym} 220 3260 0 0 {name=l116 sig_type=std_logic lab=BL1}
C {devices/lab_pin.sym} 380 3260 2 0 {name=l117 sig_type=std_logic lab=BLB1}
C {devices/lab_pin.sym} 220 3300 0 0 {name=l118 sig_type=std_logic lab=WL11}
C {devices/lab_pin.sym} 300 3220 0 0 {name=l119 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 300 3380 0 0 {name=l120 sig_type=std_logic lab=VSS}
C {sram_cell.sym} 0 3600 0 0 {name=xr12c0}
C {devices/lab_pin.sym} -80 3560 0 0 {name=l121 sig_type=std_logic lab=BL0}
C {devices/lab_pin.sym} 80 3560 2 0 {name=l122 sig_type=std_logic lab=BLB0}
C {devices/lab_pin.sym} -80 3600 0 0 {name=l123 sig_type=std_logic lab=WL12}
C {devices/lab_pin.sym} 0 3520 0 0 {name=l124 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 3680 0 0 {name=l125 sig_type=std_logic lab=VSS}
C {sram_cell.sym} 300 3600 0 0 {name=xr12c1}
C {devices/lab_pin.sym} 220 3560 0 0 {name=l126 sig_type=std_logic lab=BL1}
C {devices/lab_pin.sym} 380 3560 2 0 {name=l127 sig_type=std_logic lab=BLB1}
C {devices/lab_pin.sym} 220 3600 0 0 {name=l128 sig_type=std_logic lab=WL12}
C {devices/lab_pin.sym} 300 3520 0 0 {name=l129 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 300 3680 0 0 {name=l130 sig_type=std_logic lab=VSS}
C {sram_cell.sym} 0 3900 0 0 {name=xr13c0}
C {devices/lab_pin.sym} -80 3860 0 0 {name=l131 sig_type=std_logic lab=BL0}
C {devices/lab_pin.sym} 80 3860 2 0 {name=l132 sig_type=std_logic lab=BLB0}
C {devices/lab_pin.sym} -80 3900 0 0 {name=l133 sig_type=std_logic lab=WL13}
C {devices/lab_pin.sym} 0 3820 0 0 {name=l134 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 3980 0 0 {name=l135 sig_type=std_logic lab=VSS}
C {sram_cell.sym} 300 3900 0 0 {name=xr13c1}
C {devices/lab_pin.sym} 220 3860 0 0 {name=l136 sig_type=std_logic lab=BL1}
C {devices/lab_pin.sym} 380 3860 2 0 {name=l137 sig_type=std_logic lab=BLB1}
C {devices/lab_pin.sym} 220 3900 0 0 {name=l138 sig_type=std_logic lab=WL13}
C {devices/lab_pin.sym} 300 3820 0 0 {name=l139 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 300 3980 0 0 {name=l140 sig_type=std_logic lab=VSS}
C {sram_cell.sym} 0 4200 0 0 {name=xr14c0}
C {devices/lab_pin.sym} -80 4160 0 0 {name=l141 sig_type=std_logic lab=BL0}
C {devices/lab_pin.sym} 80 4160 2 0 {name=l142 sig_type=std_logic lab=BLB0}
C {devices/lab_pin.sym} -80 4200 0 0 {name=l143 sig_type=std_logic lab=WL14}
C {devices/lab_pin.sym} 0 4120 0 0 {name=l144 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 4280 0 0 {name=l145 sig_type=std_logic lab=VSS}
C {sram_cell.sym} 300 4200 0 0 {name=xr14c1}
C {devices/lab_pin.sym} 220 4160 0 0 {name=l146 sig_type=std_logic lab=BL1}
C {devices/lab_pin.sym} 380 4160 2 0 {name=l147 sig_type=std_logic lab=BLB1}
C {devices/lab_pin.sym} 220 4200 0 0 {name=l148 sig_type=std_logic lab=WL14}
C {devices/lab_pin.sym} 300 4120 0 0 {name=l149 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 300 4280 0 0 {name=l150 sig_type=std_logic lab=VSS}
C {sram_cell.sym} 0 4500 0 0 {name=xr15c0}
C {devices/lab_pin.sym} -80 4460 0 0 {name=l151 sig_type=std_logic lab=BL0}
C {devices/lab_pin.sym} 80 4460 2 0 {name=l152 sig_type=std_logic lab=BLB0}
C {devices/lab_pin.sym} -80 4500 0 0 {name=l153 sig_type=std_logic lab=WL15}
C {devices/lab_pin.sym} 0 4420 0 0 {name=l154 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 4580 0 0 {name=l155 sig_type=std_logic lab=VSS}
C {sram_cell.sym} 300 4500 0 0 {name=xr15c1}
C {devices/lab_pin.sym} 220 4460 0 0 {name=l156 sig_type=std_logic lab=BL1}
C {devices/lab_pin.sym} 380 4460 2 0 {name=l157 sig_type=std_logic lab=BLB1}
C {devices/lab_pin.sym} 220 4500 0 0 {name=l158 sig_type=std_logic lab=WL15}
C {devices/lab_pin.sym} 300 4420 0 0 {name=l159 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 300 4580 0 0 {name=l160 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=PBL0
W=1.20
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -330 2 0 {name=l161 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l162 sig_type=std_logic lab=PRE_B}
C {devices/lab_pin.sym} 20 -270 2 0 {name=l163 sig_type=std_logic lab=BL0}
C {devices/lab_pin.sym} 20 -300 2 0 {name=l164 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -500 0 0 {name=PBLB0
W=1.20
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -530 2 0 {name=l165 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l166 sig_type=std_logic lab=PRE_B}
C {devices/lab_pin.sym} 20 -470 2 0 {name=l167 sig_type=std_logic lab=BLB0}
C {devices/lab_pin.sym} 20 -500 2 0 {name=l168 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -700 0 0 {name=PEQ0
W=0.60
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -730 2 0 {name=l169 sig_type=std_logic lab=BLB0}
C {devices/lab_pin.sym} -20 -700 0 0 {name=l170 sig_type=std_logic lab=PRE_B}
C {devices/lab_pin.sym} 20 -670 2 0 {name=l171 sig_type=std_logic lab=BL0}
C {devices/lab_pin.sym} 20 -700 2 0 {name=l172 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=PBL1
W=1.20
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -330 2 0 {name=l173 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l174 sig_type=std_logic lab=PRE_B}
C {devices/lab_pin.sym} 320 -270 2 0 {name=l175 sig_type=std_logic lab=BL1}
C {devices/lab_pin.sym} 320 -300 2 0 {name=l176 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 -500 0 0 {name=PBLB1
W=1.20
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -530 2 0 {name=l177 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 -500 0 0 {name=l178 sig_type=std_logic lab=PRE_B}
C {devices/lab_pin.sym} 320 -470 2 0 {name=l179 sig_type=std_logic lab=BLB1}
C {devices/lab_pin.sym} 320 -500 2 0 {name=l180 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 -700 0 0 {name=PEQ1
W=0.60
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -730 2 0 {name=l181 sig_type=std_logic lab=BLB1}
C {devices/lab_pin.sym} 280 -700 0 0 {name=l182 sig_type=std_logic lab=PRE_B}
C {devices/lab_pin.sym} 320 -670 2 0 {name=l183 sig_type=std_logic lab=BL1}
C {devices/lab_pin.sym} 320 -700 2 0 {name=l184 sig_type=std_logic lab=VDD}
C {devices/ipin.sym} -600 -1200 0 0 {name=p1 lab=WL0}
C {devices/lab_pin.sym} -600 -1200 2 0 {name=l185 sig_type=std_logic lab=WL0}
C {devices/ipin.sym} -600 -1180 0 0 {name=p2 lab=WL1}
C {devices/lab_pin.sym} -600 -1180 2 0 {name=l186 sig_type=std_logic lab=WL1}
C {devices/ipin.sym} -600 -1160 0 0 {name=p3 lab=WL2}
C {devices/lab_pin.sym} -600 -1160 2 0 {name=l187 sig_type=std_logic lab=WL2}
C {devices/ipin.sym} -600 -1140 0 0 {name=p4 lab=WL3}
C {devices/lab_pin.sym} -600 -1140 2 0 {name=l188 sig_type=std_logic lab=WL3}
C {devices/ipin.sym} -600 -1120 0 0 {name=p5 lab=WL4}
C {devices/lab_pin.sym} -600 -1120 2 0 {name=l189 sig_type=std_logic lab=WL4}
C {devices/ipin.sym} -600 -1100 0 0 {name=p6 lab=WL5}
C {devices/lab_pin.sym} -600 -1100 2 0 {name=l190 sig_type=std_logic lab=WL5}
C {devices/ipin.sym} -600 -1080 0 0 {name=p7 lab=WL6}
C {devices/lab_pin.sym} -600 -1080 2 0 {name=l191 sig_type=std_logic lab=WL6}
C {devices/ipin.sym} -600 -1060 0 0 {name=p8 lab=WL7}
C {devices/lab_pin.sym} -600 -1060 2 0 {name=l192 sig_type=std_logic lab=WL7}
C {devices/ipin.sym} -600 -1040 0 0 {name=p9 lab=WL8}
C {devices/lab_pin.sym} -600 -1040 2 0 {name=l193 sig_type=std_logic lab=WL8}
C {devices/ipin.sym} -600 -1020 0 0 {name=p10 lab=WL9}
C {devices/lab_pin.sym} -600 -1020 2 0 {name=l194 sig_type=std_logic lab=WL9}
C {devices/ipin.sym} -600 -1000 0 0 {name=p11 lab=WL10}
C {devices/lab_pin.sym} -600 -1000 2 0 {name=l195 sig_type=std_logic lab=WL10}
C {devices/ipin.sym} -600 -980 0 0 {name=p12 lab=WL11}
C {devices/lab_pin.sym} -600 -980 2 0 {name=l196 sig_type=std_logic lab=WL11}
C {devices/ipin.sym} -600 -960 0 0 {name=p13 lab=WL12}
C {devices/lab_pin.sym} -600 -960 2 0 {name=l197 sig_type=std_logic lab=WL12}
C {devices/ipin.sym} -600 -940 0 0 {name=p14 lab=WL13}
C {devices/lab_pin.sym} -600 -940 2 0 {name=l198 sig_type=std_logic lab=WL13}
C {devices/ipin.sym} -600 -920 0 0 {name=p15 lab=WL14}
C {devices/lab_pin.sym} -600 -920 2 0 {name=l199 sig_type=std_logic lab=WL14}
C {devices/ipin.sym} -600 -900 0 0 {name=p16 lab=WL15}
C {devices/lab_pin.sym} -600 -900 2 0 {name=l200 sig_type=std_logic lab=WL15}
C {devices/iopin.sym} -600 -880 0 0 {name=p17 lab=BL0}
C {devices/lab_pin.sym} -600 -880 2 0 {name=l201 sig_type=std_logic lab=BL0}
C {devices/iopin.sym} -600 -860 0 0 {name=p18 lab=BLB0}
C {devices/lab_pin.sym} -600 -860 2 0 {name=l202 sig_type=std_logic lab=BLB0}
C {devices/iopin.sym} -600 -840 0 0 {name=p19 lab=BL1}
C {devices/lab_pin.sym} -600 -840 2 0 {name=l203 sig_type=std_logic lab=BL1}
C {devices/iopin.sym} -600 -820 0 0 {name=p20 lab=BLB1}
C {devices/lab_pin.sym} -600 -820 2 0 {name=l204 sig_type=std_logic lab=BLB1}
C {devices/ipin.sym} -600 -800 0 0 {name=p21 lab=PRE_B}
C {devices/lab_pin.sym} -600 -800 2 0 {name=l205 sig_type=std_logic lab=PRE_B}
C {devices/iopin.sym} -600 -780 0 0 {name=p22 lab=VDD}
C {devices/lab_pin.sym} -600 -780 2 0 {name=l206 sig_type=std_logic lab=VDD}
C {devices/iopin.sym} -600 -760 0 0 {name=p23 lab=VSS}
C {devices/lab_pin.sym} -600 -760 2 0 {name=l207 sig_type=std_logic lab=VSS}
