v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist sram_array_16x16"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -330 80 -330 {}
L 4 80 -330 80 330 {}
L 4 80 330 -80 330 {}
L 4 -80 330 -80 -330 {}
L 4 -100 -310 -80 -310 {}
L 4 -100 -290 -80 -290 {}
L 4 -100 -270 -80 -270 {}
L 4 -100 -250 -80 -250 {}
L 4 -100 -230 -80 -230 {}
L 4 -100 -210 -80 -210 {}
L 4 -100 -190 -80 -190 {}
L 4 -100 -170 -80 -170 {}
L 4 -100 -150 -80 -150 {}
L 4 -100 -130 -80 -130 {}
L 4 -100 -110 -80 -110 {}
L 4 -100 -90 -80 -90 {}
L 4 -100 -70 -80 -70 {}
L 4 -100 -50 -80 -50 {}
L 4 -100 -30 -80 -30 {}
L 4 -100 -10 -80 -10 {}
L 4 80 -310 100 -310 {}
L 4 80 -290 100 -290 {}
L 4 80 -270 100 -270 {}
L 4 80 -250 100 -250 {}
L 4 80 -230 100 -230 {}
L 4 80 -210 100 -210 {}
L 4 80 -190 100 -190 {}
L 4 80 -170 100 -170 {}
L 4 80 -150 100 -150 {}
L 4 80 -130 100 -130 {}
L 4 80 -110 100 -110 {}
L 4 80 -90 100 -90 {}
L 4 80 -70 100 -70 {}
L 4 80 -50 100 -50 {}
L 4 80 -30 100 -30 {}
L 4 80 -10 100 -10 {}
L 4 80 10 100 10 {}
L 4 80 30 100 30 {}
L 4 80 50 100 50 {}
L 4 80 70 100 70 {}
L 4 80 90 100 90 {}
L 4 80 110 100 110 {}
L 4 80 130 100 130 {}
L 4 80 150 100 150 {}
L 4 80 170 100 170 {}
L 4 80 190 100 190 {}
L 4 80 210 100 210 {}
L 4 80 230 100 230 {}
L 4 80 250 100 250 {}
L 4 80 270 100 270 {}
L 4 80 290 100 290 {}
L 4 80 310 100 310 {}
L 4 -100 10 -80 10 {}
L 4 0 -350 0 -330 {}
L 4 0 330 0 350 {}
B 5 -102.5 -312.5 -97.5 -307.5 {name=WL0 dir=in}
B 5 -102.5 -292.5 -97.5 -287.5 {name=WL1 dir=in}
B 5 -102.5 -272.5 -97.5 -267.5 {name=WL2 dir=in}
B 5 -102.5 -252.5 -97.5 -247.5 {name=WL3 dir=in}
B 5 -102.5 -232.5 -97.5 -227.5 {name=WL4 dir=in}
B 5 -102.5 -212.5 -97.5 -207.5 {name=WL5 dir=in}
B 5 -102.5 -192.5 -97.5 -187.5 {name=WL6 dir=in}
B 5 -102.5 -172.5 -97.5 -167.5 {name=WL7 dir=in}
B 5 -102.5 -152.5 -97.5 -147.5 {name=WL8 dir=in}
B 5 -102.5 -132.5 -97.5 -127.5 {name=WL9 dir=in}
B 5 -102.5 -112.5 -97.5 -107.5 {name=WL10 dir=in}
B 5 -102.5 -92.5 -97.5 -87.5 {name=WL11 dir=in}
B 5 -102.5 -72.5 -97.5 -67.5 {name=WL12 dir=in}
B 5 -102.5 -52.5 -97.5 -47.5 {name=WL13 dir=in}
B 5 -102.5 -32.5 -97.5 -27.5 {name=WL14 dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=WL15 dir=in}
B 5 97.5 -312.5 102.5 -307.5 {name=BL0 dir=inout}
B 5 97.5 -292.5 102.5 -287.5 {name=BLB0 dir=inout}
B 5 97.5 -272.5 102.5 -267.5 {name=BL1 dir=inout}
B 5 97.5 -252.5 102.5 -247.5 {name=BLB1 dir=inout}
B 5 97.5 -232.5 102.5 -227.5 {name=BL2 dir=inout}
B 5 97.5 -212.5 102.5 -207.5 {name=BLB2 dir=inout}
B 5 97.5 -192.5 102.5 -187.5 {name=BL3 dir=inout}
B 5 97.5 -172.5 102.5 -167.5 {name=BLB3 dir=inout}
B 5 97.5 -152.5 102.5 -147.5 {name=BL4 dir=inout}
B 5 97.5 -132.5 102.5 -127.5 {name=BLB4 dir=inout}
B 5 97.5 -112.5 102.5 -107.5 {name=BL5 dir=inout}
B 5 97.5 -92.5 102.5 -87.5 {name=BLB5 dir=inout}
B 5 97.5 -72.5 102.5 -67.5 {name=BL6 dir=inout}
B 5 97.5 -52.5 102.5 -47.5 {name=BLB6 dir=inout}
B 5 97.5 -32.5 102.5 -27.5 {name=BL7 dir=inout}
B 5 97.5 -12.5 102.5 -7.5 {name=BLB7 dir=inout}
B 5 97.5 7.5 102.5 12.5 {name=BL8 dir=inout}
B 5 97.5 27.5 102.5 32.5 {name=BLB8 dir=inout}
B 5 97.5 47.5 102.5 52.5 {name=BL9 dir=inout}
B 5 97.5 67.5 102.5 72.5 {name=BLB9 dir=inout}
B 5 97.5 87.5 102.5 92.5 {name=BL10 dir=inout}
B 5 97.5 107.5 102.5 112.5 {name=BLB10 dir=inout}
B 5 97.5 127.5 102.5 132.5 {name=BL11 dir=inout}
B 5 97.5 147.5 102.5 152.5 {name=BLB11 dir=inout}
B 5 97.5 167.5 102.5 172.5 {name=BL12 dir=inout}
B 5 97.5 187.5 102.5 192.5 {name=BLB12 dir=inout}
B 5 97.5 207.5 102.5 212.5 {name=BL13 dir=inout}
B 5 97.5 227.5 102.5 232.5 {name=BLB13 dir=inout}
B 5 97.5 247.5 102.5 252.5 {name=BL14 dir=inout}
B 5 97.5 267.5 102.5 272.5 {name=BLB14 dir=inout}
B 5 97.5 287.5 102.5 292.5 {name=BL15 dir=inout}
B 5 97.5 307.5 102.5 312.5 {name=BLB15 dir=inout}
B 5 -102.5 7.5 -97.5 12.5 {name=PRE_B dir=in}
B 5 -2.5 -352.5 2.5 -347.5 {name=VDD dir=inout}
B 5 -2.5 347.5 2.5 352.5 {name=VSS dir=inout}
T {WL0} -75 -317 0 0 0.2 0.2 {}
T {WL1} -75 -297 0 0 0.2 0.2 {}
T {WL2} -75 -277 0 0 0.2 0.2 {}
T {WL3} -75 -257 0 0 0.2 0.2 {}
T {WL4} -75 -237 0 0 0.2 0.2 {}
T {WL5} -75 -217 0 0 0.2 0.2 {}
T {WL6} -75 -197 0 0 0.2 0.2 {}
T {WL7} -75 -177 0 0 0.2 0.2 {}
T {WL8} -75 -157 0 0 0.2 0.2 {}
T {WL9} -75 -137 0 0 0.2 0.2 {}
T {WL10} -75 -117 0 0 0.2 0.2 {}
T {WL11} -75 -97 0 0 0.2 0.2 {}
T {WL12} -75 -77 0 0 0.2 0.2 {}
T {WL13} -75 -57 0 0 0.2 0.2 {}
T {WL14} -75 -37 0 0 0.2 0.2 {}
T {WL15} -75 -17 0 0 0.2 0.2 {}
T {BL0} 75 -317 0 1 0.2 0.2 {}
T {BLB0} 75 -297 0 1 0.2 0.2 {}
T {BL1} 75 -277 0 1 0.2 0.2 {}
T {BLB1} 75 -257 0 1 0.2 0.2 {}
T {BL2} 75 -237 0 1 0.2 0.2 {}
T {BLB2} 75 -217 0 1 0.2 0.2 {}
T {BL3} 75 -197 0 1 0.2 0.2 {}
T {BLB3} 75 -177 0 1 0.2 0.2 {}
T {BL4} 75 -157 0 1 0.2 0.2 {}
T {BLB4} 75 -137 0 1 0.2 0.2 {}
T {BL5} 75 -117 0 1 0.2 0.2 {}
T {BLB5} 75 -97 0 1 0.2 0.2 {}
T {BL6} 75 -77 0 1 0.2 0.2 {}
T {BLB6} 75 -57 0 1 0.2 0.2 {}
T {BL7} 75 -37 0 1 0.2 0.2 {}
T {BLB7} 75 -17 0 1 0.2 0.2 {}
T {BL8} 75 3 0 1 0.2 0.2 {}
T {BLB8} 75 23 0 1 0.2 0.2 {}
T {BL9} 75 43 0 1 0.2 0.2 {}
T {BLB9} 75 63 0 1 0.2 0.2 {}
T {BL10} 75 83 0 1 0.2 0.2 {}
T {BLB10} 75 103 0 1 0.2 0.2 {}
T {BL11} 75 123 0 1 0.2 0.2 {}
T {BLB11} 75 143 0 1 0.2 0.2 {}
T {BL12} 75 163 0 1 0.2 0.2 {}
T {BLB12} 75 183 0 1 0.2 0.2 {}
T {BL13} 75 203 0 1 0.2 0.2 {}
T {BLB13} 75 223 0 1 0.2 0.2 {}
T {BL14} 75 243 0 1 0.2 0.2 {}
T {BLB14} 75 263 0 1 0.2 0.2 {}
T {BL15} 75 283 0 1 0.2 0.2 {}
T {BLB15} 75 303 0 1 0.2 0.2 {}
T {PRE_B} -75 3 0 0 0.2 0.2 {}
T {VDD} 5 -327 0 0 0.2 0.2 {}
T {VSS} 5 310 0 0 0.2 0.2 {}
T {@symname} 0 290 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -310 0 0 0.2 0.2 {hcenter=true}
