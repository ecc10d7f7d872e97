# =============================================================================
# sram_cell.yaml : CACE datasheet of the 6T bit cell
# =============================================================================
# The limits and corners equal those of signoff/sram.limits.toml, which
# tests/test_cace_spec.py holds. Each corner's model file is written from the
# corners below by make datasheet.

name: sram_cell
description: 6T SRAM bit cell on the SKY130 1.8 V devices
PDK: sky130A
cace_format: 5.2

paths:
  root: ..
  schematic: xschem
  layout: build/gds
  netlist: build/cace/netlist
  templates: build/cace/templates
  scripts: cace/scripts
  runs: build/cace/runs

pins:
  BL:
    description: bit line
    type: signal
    direction: inout
  BLB:
    description: complementary bit line
    type: signal
    direction: inout
  WL:
    description: word line
    type: signal
    direction: input
  VDD:
    description: supply
    type: power
    direction: inout
    Vmin: 1.62
    Vmax: 1.98
  VSS:
    description: ground
    type: ground
    direction: inout

# Process, supply and temperature of each corner of the specification
corners:
  tt_1v80_27:  {process: tt, vdd: 1.80, temp: 27}
  ss_1v62_125: {process: ss, vdd: 1.62, temp: 125, res: high, cap: high}
  ff_1v98_m40: {process: ff, vdd: 1.98, temp: -40, res: low, cap: low}
  sf_1v62_125: {process: sf, vdd: 1.62, temp: 125}
  sf_1v98_125: {process: sf, vdd: 1.98, temp: 125}
  sf_1v62_m40: {process: sf, vdd: 1.62, temp: -40}
  fs_1v62_125: {process: fs, vdd: 1.62, temp: 125}
  fs_1v62_m40: {process: fs, vdd: 1.62, temp: -40}

default_conditions:
  corner:
    display: Corner
    description: process, supply and temperature corner
    typical: tt_1v80_27
  mismatch:
    display: Mismatch
    description: 1 draws the kit's mismatch models, 0 leaves them at nominal
    typical: 0
  iterations:
    display: Sample
    description: Monte Carlo sample, seeded 10000 plus its number
    typical: 1

parameters:

  # ---------------------------------------------------------------------------
  # Rows of the specification: mean minus 3 sigma over 20 samples
  # ---------------------------------------------------------------------------

  hold_snm:
    display: Hold SNM
    description: hold static noise margin, word line low
    unit: mV
    spec:
      hold_snm_3sigma:
        minimum:
          value: 200
    tool:
      ngspice:
        template: tb_bitcell.sch
        collate: iterations
        variables: [hold_snm, read_snm, write_margin, svnm, sinm, wtv, wti]
        script: statistic.py
        script_variables: [hold_snm_3sigma]
    conditions:
      corner:
        enumerate: [ss_1v62_125, sf_1v62_125, sf_1v62_m40, fs_1v62_125, fs_1v62_m40]
      mismatch:
        typical: 1
      iterations:
        minimum: 1
        maximum: 20
        step: linear
        stepsize: 1

  read_snm:
    display: Read SNM
    description: read static noise margin, word line and both bit lines at vdd
    unit: mV
    spec:
      read_snm_3sigma:
        minimum:
          value: 60
    tool:
      ngspice:
        template: tb_bitcell.sch
        collate: iterations
        variables: [hold_snm, read_snm, write_margin, svnm, sinm, wtv, wti]
        script: statistic.py
        script_variables: [read_snm_3sigma]
    conditions:
      corner:
        enumerate: [tt_1v80_27, ss_1v62_125, ff_1v98_m40, sf_1v62_125, sf_1v98_125, sf_1v62_m40, fs_1v62_125, fs_1v62_m40]
      mismatch:
        typical: 1
      iterations:
        minimum: 1
        maximum: 20
        step: linear
        stepsize: 1

  write_margin:
    display: Write margin
    description: highest bit-line voltage that flips the cell, word line at vdd
    unit: mV
    spec:
      write_margin_3sigma:
        minimum:
          value: 200
    tool:
      ngspice:
        template: tb_bitcell.sch
        collate: iterations
        variables: [hold_snm, read_snm, write_margin, svnm, sinm, wtv, wti]
        script: statistic.py
        script_variables: [write_margin_3sigma]
    conditions:
      corner:
        enumerate: [tt_1v80_27, ss_1v62_125, ff_1v98_m40, sf_1v62_125, sf_1v98_125, sf_1v62_m40, fs_1v62_125, fs_1v62_m40]
      mismatch:
        typical: 1
      iterations:
        minimum: 1
        maximum: 20
        step: linear
        stepsize: 1

  # ---------------------------------------------------------------------------
  # Nominal figures at every corner, without mismatch
  # ---------------------------------------------------------------------------

  bitcell_nominal:
    display: Bit cell, nominal
    description: butterflies, N-curve and write trip without mismatch
    tool:
      ngspice:
        template: tb_bitcell.sch
        variables: [hold_snm, read_snm, write_margin, svnm, sinm, wtv, wti]
    conditions:
      corner:
        enumerate: [tt_1v80_27, ss_1v62_125, ff_1v98_m40, sf_1v62_125, sf_1v98_125, sf_1v62_m40, fs_1v62_125, fs_1v62_m40]
