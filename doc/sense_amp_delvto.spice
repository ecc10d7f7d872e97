* sense_amp_delvto.spice : current change for delvto against gate shift
* Run from the project's root with: ngspice -b doc/sense_amp_delvto.spice

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

* One input finger of the sense amplifier, gate at the bench's common level
Vgate  gate  0 1.775
Vdrain drain 0 0.05
X1 drain gate 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=2.0

.control
set num_threads=1
foreach vds 0.05 0.2 0.5 1.0
  alter vdrain dc = $vds

  * nominal, gate 10 mV lower, threshold 10 mV higher
  alter vgate dc = 1.775
  op
  let current = -i(vdrain)
  set nominal = "$&current"
  destroy all
  alter vgate dc = 1.765
  op
  let current = -i(vdrain)
  set gate_shift = "$&current"
  destroy all
  alter vgate dc = 1.775
  let threshold = @m.x1.msky130_fd_pr__nfet_01v8[delvto] + 0.01
  alter @m.x1.msky130_fd_pr__nfet_01v8[delvto] = $&threshold
  op
  let current = -i(vdrain)
  set delvto_shift = "$&current"
  destroy all
  let threshold = @m.x1.msky130_fd_pr__nfet_01v8[delvto] - 0.01
  alter @m.x1.msky130_fd_pr__nfet_01v8[delvto] = $&threshold

  let ratio = ($nominal - $delvto_shift) / ($nominal - $gate_shift)
  echo drain $vds V: delvto against gate current change $&ratio
end
.endc
.end
