# =============================================================================
# length_0150.toml : pull-up at the length rule
# =============================================================================

[proposal]
command = "test case of tests/test_apply.py"
method  = "test case"

[[device]]
cell     = "sram_cell"
name     = "XPU1"
type     = "pfet_01v8"
width    = 0.435           # um, of one finger
length   = 0.150           # um
fingers  = 1
equation = "at the length rule"
corner   = "tt_1v80_27"
