v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sram_cell.sym} 0 0 0 0 {name=xdut}
C {devices/lab_pin.sym} -80 -40 0 0 {name=l1 sig_type=std_logic lab=bl}
C {devices/lab_pin.sym} 80 -40 0 0 {name=l2 sig_type=std_logic lab=blb}
C {devices/lab_pin.sym} -80 0 0 0 {name=l3 sig_type=std_logic lab=wl}
C {devices/lab_pin.sym} 0 -80 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 80 0 0 {name=l5 sig_type=std_logic lab=vss}
C {devices/vsource.sym} -600 300 0 0 {name=Vdd value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} -600 270 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -600 330 0 0 {name=l7 sig_type=std_logic lab=0}
C {devices/vsource.sym} -480 300 0 0 {name=Vss value=0 savecurrent=false}
C {devices/lab_pin.sym} -480 270 0 0 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -480 330 0 0 {name=l9 sig_type=std_logic lab=0}
C {devices/vsource.sym} -360 300 0 0 {name=Vwl value=0 savecurrent=false}
C {devices/lab_pin.sym} -360 270 0 0 {name=l10 sig_type=std_logic lab=wl}
C {devices/lab_pin.sym} -360 330 0 0 {name=l11 sig_type=std_logic lab=0}
C {devices/vsource.sym} -240 300 0 0 {name=Vbl value="pwl(0 \{vdd\} 10n \{vdd\} 210n 0)" savecurrent=false}
C {devices/lab_pin.sym} -240 270 0 0 {name=l12 sig_type=std_logic lab=bl}
C {devices/lab_pin.sym} -240 330 0 0 {name=l13 sig_type=std_logic lab=0}
C {devices/vsource.sym} -120 300 0 0 {name=Vblb value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} -120 270 0 0 {name=l14 sig_type=std_logic lab=blb}
C {devices/lab_pin.sym} -120 330 0 0 {name=l15 sig_type=std_logic lab=0}
C {devices/vsource.sym} 0 300 0 0 {name=Vq value=0 savecurrent=false}
C {devices/lab_pin.sym} 0 270 0 0 {name=l16 sig_type=std_logic lab=fq}
C {devices/lab_pin.sym} 0 330 0 0 {name=l17 sig_type=std_logic lab=0}
C {devices/vsource.sym} 120 300 0 0 {name=Vqb value=0 savecurrent=false}
C {devices/lab_pin.sym} 120 270 0 0 {name=l18 sig_type=std_logic lab=fqb}
C {devices/lab_pin.sym} 120 330 0 0 {name=l19 sig_type=std_logic lab=0}
C {devices/res.sym} 240 300 0 0 {name=Rq value=1e-3 footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 240 270 0 0 {name=l20 sig_type=std_logic lab=fq}
C {devices/lab_pin.sym} 240 330 0 0 {name=l21 sig_type=std_logic lab=xdut.q}
C {devices/res.sym} 360 300 0 0 {name=Rqb value=1e12 footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 360 270 0 0 {name=l22 sig_type=std_logic lab=fqb}
C {devices/lab_pin.sym} 360 330 0 0 {name=l23 sig_type=std_logic lab=xdut.qb}
C {devices/code_shown.sym} -600 450 0 0 {name=control only_toplevel=false value=".csparam vdd_cs=\{vdd\}
.ic v(xdut.q)=\{vdd\} v(xdut.qb)=0
.control
set num_threads=1
let vmax  = vdd_cs + 0.05
let vstep = 0.002

* hold butterfly, word line low, Q forced
alter vwl dc = 0
alter rq  = 1e-3
alter rqb = 1e12
dc vq -0.05 $&vmax $&vstep
wrdata hold_q.txt v(xdut.qb)
alter rq  = 1e12
alter rqb = 1e-3
dc vqb -0.05 $&vmax $&vstep
wrdata hold_qb.txt v(xdut.q)

* read butterfly, word line and both bit lines at vdd, QB forced
alter vwl dc = $&vdd_cs
alter rq  = 1e12
alter rqb = 1e-3
dc vqb -0.05 $&vmax $&vstep
wrdata read_qb.txt v(xdut.q)
alter rq  = 1e-3
alter rqb = 1e12
dc vq -0.05 $&vmax $&vstep
wrdata read_q.txt v(xdut.qb)
* N-curve of the same sweep, the current that Vq drives into Q
let into_q = -i(vq)
wrdata ncurve.txt into_q

* write trip, Q high, BL ramped down over 200 ns
alter rq  = 1e12
tran 0.1n 220n
wrdata write.txt v(bl) v(xdut.q) v(vdd)
* read current of the QB-low side, before the BL ramp starts at 10 ns
let read_current = -i(vblb)
wrdata read.txt read_current
.endc
"}
