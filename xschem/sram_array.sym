v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist sram_array"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -180 80 -180 {}
L 4 80 -180 80 180 {}
L 4 80 180 -80 180 {}
L 4 -80 180 -80 -180 {}
L 4 -100 -160 -80 -160 {}
L 4 -100 -140 -80 -140 {}
L 4 -100 -120 -80 -120 {}
L 4 -100 -100 -80 -100 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 -100 80 -80 80 {}
L 4 -100 100 -80 100 {}
L 4 -100 120 -80 120 {}
L 4 -100 140 -80 140 {}
L 4 80 -160 100 -160 {}
L 4 80 -140 100 -140 {}
L 4 80 -120 100 -120 {}
L 4 80 -100 100 -100 {}
L 4 -100 160 -80 160 {}
L 4 0 -200 0 -180 {}
L 4 0 180 0 200 {}
B 5 -102.5 -162.5 -97.5 -157.5 {name=WL0 dir=in}
B 5 -102.5 -142.5 -97.5 -137.5 {name=WL1 dir=in}
B 5 -102.5 -122.5 -97.5 -117.5 {name=WL2 dir=in}
B 5 -102.5 -102.5 -97.5 -97.5 {name=WL3 dir=in}
B 5 -102.5 -82.5 -97.5 -77.5 {name=WL4 dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=WL5 dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=WL6 dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=WL7 dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=WL8 dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=WL9 dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=WL10 dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=WL11 dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=WL12 dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=WL13 dir=in}
B 5 -102.5 117.5 -97.5 122.5 {name=WL14 dir=in}
B 5 -102.5 137.5 -97.5 142.5 {name=WL15 dir=in}
B 5 97.5 -162.5 102.5 -157.5 {name=BL0 dir=inout}
B 5 97.5 -142.5 102.5 -137.5 {name=BLB0 dir=inout}
B 5 97.5 -122.5 102.5 -117.5 {name=BL1 dir=inout}
B 5 97.5 -102.5 102.5 -97.5 {name=BLB1 dir=inout}
B 5 -102.5 157.5 -97.5 162.5 {name=PRE_B dir=in}
B 5 -2.5 -202.5 2.5 -197.5 {name=VDD dir=inout}
B 5 -2.5 197.5 2.5 202.5 {name=VSS dir=inout}
T {WL0} -75 -167 0 0 0.2 0.2 {}
T {WL1} -75 -147 0 0 0.2 0.2 {}
T {WL2} -75 -127 0 0 0.2 0.2 {}
T {WL3} -75 -107 0 0 0.2 0.2 {}
T {WL4} -75 -87 0 0 0.2 0.2 {}
T {WL5} -75 -67 0 0 0.2 0.2 {}
T {WL6} -75 -47 0 0 0.2 0.2 {}
T {WL7} -75 -27 0 0 0.2 0.2 {}
T {WL8} -75 -7 0 0 0.2 0.2 {}
T {WL9} -75 13 0 0 0.2 0.2 {}
T {WL10} -75 33 0 0 0.2 0.2 {}
T {WL11} -75 53 0 0 0.2 0.2 {}
T {WL12} -75 73 0 0 0.2 0.2 {}
T {WL13} -75 93 0 0 0.2 0.2 {}
T {WL14} -75 113 0 0 0.2 0.2 {}
T {WL15} -75 133 0 0 0.2 0.2 {}
T {BL0} 75 -167 0 1 0.2 0.2 {}
T {BLB0} 75 -147 0 1 0.2 0.2 {}
T {BL1} 75 -127 0 1 0.2 0.2 {}
T {BLB1} 75 -107 0 1 0.2 0.2 {}
T {PRE_B} -75 153 0 0 0.2 0.2 {}
T {VDD} 5 -177 0 0 0.2 0.2 {}
T {VSS} 5 160 0 0 0.2 0.2 {}
T {@symname} 0 140 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -160 0 0 0.2 0.2 {hcenter=true}
