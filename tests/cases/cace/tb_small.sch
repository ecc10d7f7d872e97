v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sram_cell.sym} 0 0 0 0 {name=xdut}
C {devices/code_shown.sym} -600 450 0 0 {name=control only_toplevel=false value=".control
op
.endc
"}
