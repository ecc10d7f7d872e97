# =============================================================================
# miss_lacks_shortfall.toml : proposed device sizes and predicted rows
# =============================================================================

[proposal]
command = "padra size tests/cases/first_cut/spec_hard_offset.toml --first-cut"
method  = "first cut"

[[miss]]
cell      = "sense_amp"
name      = "sa_offset"
figure    = "sense.offset_mv"
unit      = "mV"
mean      = 0.00
sigma     = 3.34
low       = -10.02
high      = 10.02
min       = -15.0           # limit of the row
max       = 15.0            # limit of the row
corner    = "fs_1v62_m40"
sizes     = "8 input and 16 latch fingers a side"
bound     = "16 fingers of each group"
equation  = "Pelgrom's law with the kit's law per finger, latch nfets referred to the input through the stack of input and latch nfets, clearing 15 mV at 3 sigma by 1.5 sigma"

[[device]]
cell     = "sram_cell"
name     = "XPU1"
type     = "pfet_01v8"
width    = 0.420           # um, of one finger
length   = 0.195           # um
fingers  = 1
equation = "pull-up ratio: shortest pull-up whose write trip (bit line that pulls Q to vdd/2 or to QB's trip point against the pull-up) clears 200 mV at mean - 3 sigma by 1.5 sigma"
corner   = "fs_1v62_m40"

[[device]]
cell     = "sram_cell"
name     = "XPU2"
type     = "pfet_01v8"
width    = 0.420           # um, of one finger
length   = 0.195           # um
fingers  = 1
equation = "pull-up ratio: shortest pull-up whose write trip (bit line that pulls Q to vdd/2 or to QB's trip point against the pull-up) clears 200 mV at mean - 3 sigma by 1.5 sigma"
corner   = "fs_1v62_m40"

[[device]]
cell     = "sram_cell"
name     = "XPD1"
type     = "nfet_01v8"
width    = 0.420           # um, of one finger
length   = 0.150           # um
fingers  = 1
equation = "cell ratio: least pull-down width whose read SNM (Seevinck's inscribed square on the analytic butterfly, sigma from the kit's law) clears 60 mV at mean - 3 sigma by 1.5 sigma"
corner   = "fs_1v62_m40"

[[device]]
cell     = "sram_cell"
name     = "XPD2"
type     = "nfet_01v8"
width    = 0.420           # um, of one finger
length   = 0.150           # um
fingers  = 1
equation = "cell ratio: least pull-down width whose read SNM (Seevinck's inscribed square on the analytic butterfly, sigma from the kit's law) clears 60 mV at mean - 3 sigma by 1.5 sigma"
corner   = "fs_1v62_m40"

[[device]]
cell     = "sram_cell"
name     = "XPG1"
type     = "nfet_01v8"
width    = 0.420           # um, of one finger
length   = 0.150           # um
fingers  = 1
equation = "least legal size, the pull-down and pull-up ratios are set against it"
corner   = "fs_1v62_m40"

[[device]]
cell     = "sram_cell"
name     = "XPG2"
type     = "nfet_01v8"
width    = 0.420           # um, of one finger
length   = 0.150           # um
fingers  = 1
equation = "least legal size, the pull-down and pull-up ratios are set against it"
corner   = "fs_1v62_m40"

[[row]]
name      = "hold_snm"
figure    = "bitcell.hold_snm_mv"
unit      = "mV"
mean      = 721.4
sigma     = 26.1
predicted = 643.2
corner    = "fs_1v62_m40"
equation  = "Seevinck's inscribed square on the analytic hold butterfly"

[[row]]
name      = "read_snm"
figure    = "bitcell.read_snm_mv"
unit      = "mV"
mean      = 320.1
sigma     = 44.4
predicted = 186.7
corner    = "fs_1v62_m40"
equation  = "cell ratio: least pull-down width whose read SNM (Seevinck's inscribed square on the analytic butterfly, sigma from the kit's law) clears 60 mV at mean - 3 sigma by 1.5 sigma"

[[row]]
name      = "write_margin"
figure    = "bitcell.write_margin_mv"
unit      = "mV"
mean      = 449.4
sigma     = 55.2
predicted = 283.9
corner    = "fs_1v62_m40"
equation  = "pull-up ratio: shortest pull-up whose write trip (bit line that pulls Q to vdd/2 or to QB's trip point against the pull-up) clears 200 mV at mean - 3 sigma by 1.5 sigma"
