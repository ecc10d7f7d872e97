v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist sense_amp"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 0 -60 0 {}
L 4 -80 40 -60 40 {}
L 4 60 -40 80 -40 {}
L 4 60 0 80 0 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=BL dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=BLB dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=SAE dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=OUT dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=OUTB dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {BL} -55 -47 0 0 0.2 0.2 {}
T {BLB} -55 -7 0 0 0.2 0.2 {}
T {SAE} -55 33 0 0 0.2 0.2 {}
T {OUT} 55 -47 0 1 0.2 0.2 {}
T {OUTB} 55 -7 0 1 0.2 0.2 {}
T {VDD} 5 -57 0 0 0.2 0.2 {}
T {VSS} 5 40 0 0 0.2 0.2 {}
T {@symname} 0 10 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -20 0 0 0.2 0.2 {hcenter=true}
