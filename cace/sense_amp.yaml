# =============================================================================
# sense_amp.yaml : CACE datasheet of the sense amplifier
# =============================================================================
# The limits and corners equal those of signoff/sram.limits.toml, which
# tests/test_cace_spec.py holds. Each corner's model file is written from the
# corners below by make datasheet.

name: sense_amp
description: latch-type sense amplifier on the SKY130 1.8 V devices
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
    description: bit line input
    type: signal
    direction: input
  BLB:
    description: complementary bit line input
    type: signal
    direction: input
  SAE:
    description: sense enable, active high
    type: signal
    direction: input
  OUT:
    description: output, high when BL is above BLB
    type: signal
    direction: output
  OUTB:
    description: complementary output
    type: signal
    direction: output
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
  # Rows of the specification: mean minus and plus 3 sigma over 20 samples
  # ---------------------------------------------------------------------------

  sa_offset:
    display: Input offset
    description: input offset of the sense amplifier, BL minus BLB at the decision boundary
    unit: mV
    spec:
      offset_3sigma:
        minimum:
          value: -30
        maximum:
          value: 30
    tool:
      ngspice:
        template: tb_sense.sch
        collate: iterations
        variables: [offset, resolution]
        script: statistic.py
        script_variables: [offset_3sigma]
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

  sa_resolution:
    display: Resolution time
    description: sense enable to resolved output for a 50 mV input
    unit: ns
    spec:
      resolution_3sigma:
        maximum:
          value: 1.0
    tool:
      ngspice:
        template: tb_sense.sch
        collate: iterations
        variables: [offset, resolution]
        script: statistic.py
        script_variables: [resolution_3sigma]
    conditions:
      corner:
        enumerate: [ss_1v62_125]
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

  sense_nominal:
    display: Sense amplifier, nominal
    description: offset and resolution time without mismatch
    tool:
      ngspice:
        template: tb_sense.sch
        variables: [offset, resolution]
    conditions:
      corner:
        enumerate: [tt_1v80_27, ss_1v62_125, ff_1v98_m40, sf_1v62_125, sf_1v98_125, sf_1v62_m40, fs_1v62_125, fs_1v62_m40]
