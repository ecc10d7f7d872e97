v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=netlist_commands
template="name=timing only_toplevel=false"
format="
* WL-to-SAE delay of the array, WL at half swing to SAE at half swing
.param t_wl_sae=60p
"}
V {}
S {}
E {}
L 4 0 -10 150 -10 {}
L 4 0 -10 0 10 {}
T {@name} 5 -30 0 0 0.3 0.3 {}
T {WL-to-SAE delay, t_wl_sae} 15 -5 0 0 0.3 0.3 {}
