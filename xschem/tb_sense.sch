v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sense_amp.sym} 0 0 0 0 {name=xdut}
C {devices/lab_pin.sym} -80 -40 0 0 {name=l1 sig_type=std_logic lab=bl}
C {devices/lab_pin.sym} -80 0 0 0 {name=l2 sig_type=std_logic lab=blb}
C {devices/lab_pin.sym} -80 40 0 0 {name=l3 sig_type=std_logic lab=sae}
C {devices/lab_pin.sym} 80 -40 2 0 {name=l4 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 80 0 2 0 {name=l5 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 0 -80 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 80 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/vsource.sym} -600 300 0 0 {name=Vdd value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} -600 270 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -600 330 0 0 {name=l9 sig_type=std_logic lab=0}
C {devices/vsource.sym} -480 300 0 0 {name=Vss value=0 savecurrent=false}
C {devices/lab_pin.sym} -480 270 0 0 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -480 330 0 0 {name=l11 sig_type=std_logic lab=0}
C {devices/vsource.sym} -360 300 0 0 {name=Vbl value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} -360 270 0 0 {name=l12 sig_type=std_logic lab=bl}
C {devices/lab_pin.sym} -360 330 0 0 {name=l13 sig_type=std_logic lab=0}
C {devices/vsource.sym} -240 300 0 0 {name=Vblb value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} -240 270 0 0 {name=l14 sig_type=std_logic lab=blb}
C {devices/lab_pin.sym} -240 330 0 0 {name=l15 sig_type=std_logic lab=0}
C {devices/vsource.sym} -120 300 0 0 {name=Vsae value="pulse(0 \{vdd\} 2n 20p 20p 10n 20n)" savecurrent=false}
C {devices/lab_pin.sym} -120 270 0 0 {name=l16 sig_type=std_logic lab=sae}
C {devices/lab_pin.sym} -120 330 0 0 {name=l17 sig_type=std_logic lab=0}
C {devices/capa.sym} 0 300 0 0 {name=Cout value=5f footprint=1206 device="ceramic capacitor" m=1}
C {devices/lab_pin.sym} 0 270 0 0 {name=l18 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 0 330 0 0 {name=l19 sig_type=std_logic lab=0}
C {devices/capa.sym} 120 300 0 0 {name=Coutb value=5f footprint=1206 device="ceramic capacitor" m=1}
C {devices/lab_pin.sym} 120 270 0 0 {name=l20 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 120 330 0 0 {name=l21 sig_type=std_logic lab=0}
C {devices/code_shown.sym} -600 450 0 0 {name=control only_toplevel=false value=".csparam vdd_cs=\{vdd\}
.control
set num_threads=1
let vcm   = vdd_cs - 0.025
let lo    = -1.024
let hi    = 1.024
let steps = 12

* offset, bisection on BL minus BLB about vdd - 25 mV
* Each step keeps its results in shell variables and destroys its plot, so that
* the search state stays in the constant plot.
echo \\"range $&lo $&hi steps $&steps vdd $&vdd_cs\\" > sense_offset.txt
let k = 0
while k < steps
  let mid = (lo + hi) / 2
  let vp  = vcm + mid / 2
  let vn  = vcm - mid / 2
  alter vbl  dc = $&vp
  alter vblb dc = $&vn
  tran 10p 6n
  let last    = length(time) - 1
  let out_at  = v(out)[last]
  let outb_at = v(outb)[last]
  set out_at  = \\"$&out_at\\"
  set outb_at = \\"$&outb_at\\"
  destroy all
  echo \\"$&k $&mid $out_at $outb_at\\" >> sense_offset.txt
  if $out_at > $outb_at
    let hi = mid
  else
    let lo = mid
  end
  let k = k + 1
end

* delay, one input at vdd and the other 50 mV below, both ways
let vlow = vdd_cs - 0.05
alter vbl  dc = $&vdd_cs
alter vblb dc = $&vlow
tran 5p 6n
wrdata sense_delay_bl.txt v(sae) v(out) v(outb) v(vdd)
alter vbl  dc = $&vlow
alter vblb dc = $&vdd_cs
tran 5p 6n
wrdata sense_delay_blb.txt v(sae) v(out) v(outb) v(vdd)
.endc
"}
