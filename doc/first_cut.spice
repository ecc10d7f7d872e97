* first_cut.spice : device currents for the bit-cell first cut
* Run from the project's root with: ngspice -b doc/first_cut.spice

.lib /opt/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice tt
.temp 27

* Gates and drains at the rail
Vdrain   drain   0 1.8
Vgate    gate    0 1.8
Vsupply  supply  0 1.8
Vpdrain  pdrain  0 0
Vpgate   pgate   0 0

Xaccess    drain  gate  0      0      sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xpulldown  drain  gate  0      0      sky130_fd_pr__nfet_01v8 w=0.70 l=0.15
Xpullup    pdrain pgate supply supply sky130_fd_pr__pfet_01v8 w=0.42 l=0.30

.control
set num_threads=1
op
let access   = 1e6 * @m.xaccess.msky130_fd_pr__nfet_01v8[id]
let pulldown = 1e6 * @m.xpulldown.msky130_fd_pr__nfet_01v8[id]
let pullup   = 1e6 * @m.xpullup.msky130_fd_pr__pfet_01v8[id]
echo "access_ua   = $&access"
echo "pulldown_ua = $&pulldown"
echo "pullup_ua   = $&pullup"
.endc
.end
