# =============================================================================
# spec_hard_read.toml : limits with read_snm at 1000 mV, one corner
# =============================================================================
# Written by tests/cases/make_first_cut_cases.py from signoff/sram.limits.toml.
# Every row is held at fs_1v62_m40 alone, so that the first cut runs in
# seconds. sa_resolution, specified at ss_1v62_125, moves there too.
# read_snm is raised from 60 to 1000 mV, more than half the supply,
# which no pull-down width can meet.

kind = "analog"
kit  = "sky130"

# -----------------------------------------------------------------------------
# Corners
# -----------------------------------------------------------------------------
# The kit's sf section lowers the nfet threshold and raises the pfet's, so it
# behaves as fast nfet with slow pfet; fs is the reverse.

[[corner]]
name    = "fs_1v62_m40"
process = "fs"
vdd     = 1.62
temp    = -40

# -----------------------------------------------------------------------------
# Binding rows: mean minus (or plus) 3 sigma at the worst corner
# -----------------------------------------------------------------------------

[[spec]]
name      = "hold_snm"
cell      = "sram_cell"
figure    = "bitcell.hold_snm_mv"
min       = 200
unit      = "mV"
samples   = 20
statistic = "3sigma"
corners   = ["fs_1v62_m40"]
reason    = "the hold margin is specified at 1.62 V only"
about     = "hold static noise margin, word line low"

[[spec]]
name      = "read_snm"
cell      = "sram_cell"
figure    = "bitcell.read_snm_mv"
min       = 1000
unit      = "mV"
samples   = 20
statistic = "3sigma"
corners   = ["fs_1v62_m40"]
about     = "read static noise margin, word line and both bit lines at vdd"

[[spec]]
name      = "write_margin"
cell      = "sram_cell"
figure    = "bitcell.write_margin_mv"
min       = 200
unit      = "mV"
samples   = 20
statistic = "3sigma"
corners   = ["fs_1v62_m40"]
about     = "highest bit-line voltage that flips the cell, word line at vdd"

[[spec]]
name      = "sa_offset"
cell      = "sense_amp"
figure    = "sense.offset_mv"
min       = -30
max       = 30
unit      = "mV"
samples   = 20
statistic = "3sigma"
corners   = ["fs_1v62_m40"]
about     = "input offset of the sense amplifier, mean plus and minus 3 sigma"

[[spec]]
name      = "sa_resolution"
cell      = "sense_amp"
figure    = "sense.resolution_ns"
max       = 1.0
unit      = "ns"
samples   = 20
statistic = "3sigma"
corners   = ["fs_1v62_m40"]
reason    = "the resolution time is specified at ss, 1.62 V and 125 C"
about     = "sense-enable to resolved output for a 50 mV input"

[[spec]]
name   = "bitcell_area"
figure = "sram_cell.area_um2"
max    = 8.0
unit   = "um2"
about  = "bounding box of the bit-cell layout"

# -----------------------------------------------------------------------------
# Stretch rows: measured and printed, gating nothing
# -----------------------------------------------------------------------------

[[spec]]
name      = "read_snm_aged"
cell      = "sram_cell"
figure    = "aged_read.read_snm_mv"
min       = 60
unit      = "mV"
samples   = 20
statistic = "3sigma"
stretch   = true
corners   = ["fs_1v62_m40"]
about     = "read static noise margin with the pull-up NBTI shift applied"

[[spec]]
name      = "bitline_swing"
cell      = "sram_cell"
figure    = "bitline.swing_mv"
min       = 30
unit      = "mV"
samples   = 20
statistic = "3sigma"
stretch   = true
corners   = ["fs_1v62_m40"]
about     = "bit-line swing at sense enable against the 3 sigma offset bound"

# -----------------------------------------------------------------------------
# Array pattern test
# -----------------------------------------------------------------------------

[[spec]]
name    = "array_pattern"
cell    = "sram_array"
figure  = "pattern.errors"
max     = 0
about   = "bits read back wrong in write-and-read patterns on the array"
corners = ["fs_1v62_m40"]
reason  = "a functional check, run at typical and at the slow and fast extremes"
