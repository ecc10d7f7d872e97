# sense_amp: latch-type sense amplifier on the SKY130 1.8 V devices

This datasheet is written by `make datasheet` (padra/datasheet.py) from cace/sense_amp.yaml and the runs named in section 6; regenerate it rather than edit it.

## 1. Specification rows

Each row is judged at every corner it names, as mean minus 3 sigma against a minimum and mean plus 3 sigma against a maximum, over the Monte Carlo samples of section 6. The table gives the worst corner on each netlist.

| Row | Limit | Samples | Schematic | Corner | Extracted | Corner | Status |
|---|---|---|---|---|---|---|---|
| sa_offset | min -30, max 30 mV | 20 | -13.47 / 12.47 | ss_1v62_125 | -8.72 / 7.17 | sf_1v98_125 | met |
| sa_resolution | max 1 ns | 20 | 0.53 | ss_1v62_125 | 0.66 | ss_1v62_125 | met |

## 2. Monte Carlo figures per corner

The tables give the mean, the sample sigma and the judged bound at each corner of a row, schematic first and extracted layout second.

### 2.1 sa_offset (mV)

| Corner | Schematic mean | Sigma | Bound | Extracted mean | Sigma | Bound |
|---|---|---|---|---|---|---|
| tt_1v80_27 | -0.40 | 3.88 | -12.03 / 11.23 | -0.80 | 2.56 | -8.48 / 6.88 |
| ss_1v62_125 | -0.50 | 4.32 | -13.47 / 12.47 | -0.80 | 2.62 | -8.65 / 7.05 |
| ff_1v98_m40 | -0.30 | 3.37 | -10.41 / 9.81 | -0.70 | 2.39 | -7.87 / 6.47 |
| sf_1v62_125 | -0.45 | 4.00 | -12.46 / 11.56 | -0.80 | 2.56 | -8.49 / 6.89 |
| sf_1v98_125 | -0.42 | 3.88 | -12.07 / 11.22 | -0.78 | 2.65 | -8.72 / 7.17 |
| sf_1v62_m40 | -0.30 | 3.58 | -11.04 / 10.44 | -0.75 | 2.56 | -8.43 / 6.93 |
| fs_1v62_125 | -0.45 | 4.30 | -13.36 / 12.46 | -0.70 | 2.46 | -8.08 / 6.68 |
| fs_1v62_m40 | -0.33 | 3.53 | -10.90 / 10.25 | -0.72 | 2.40 | -7.93 / 6.48 |

### 2.2 sa_resolution (ns)

| Corner | Schematic mean | Sigma | Bound | Extracted mean | Sigma | Bound |
|---|---|---|---|---|---|---|
| ss_1v62_125 | 0.51 | 0.01 | 0.53 | 0.63 | 0.01 | 0.66 |

## 3. Nominal figures

Without mismatch, the bench prints these figures at each corner.

Sense amplifier, nominal, schematic:

| Corner | offset (mV) | resolution (ns) |
|---|---|---|
| tt_1v80_27 | 0.25 | 0.31 |
| ss_1v62_125 | -0.25 | 0.50 |
| ff_1v98_m40 | 0.25 | 0.20 |
| sf_1v62_125 | -0.25 | 0.42 |
| sf_1v98_125 | -0.25 | 0.30 |
| sf_1v62_m40 | -0.25 | 0.48 |
| fs_1v62_125 | -0.25 | 0.40 |
| fs_1v62_m40 | -0.25 | 0.36 |

Sense amplifier, nominal, extracted layout:

| Corner | offset (mV) | resolution (ns) |
|---|---|---|
| tt_1v80_27 | -0.25 | 0.39 |
| ss_1v62_125 | -0.25 | 0.62 |
| ff_1v98_m40 | -0.25 | 0.25 |
| sf_1v62_125 | -0.25 | 0.53 |
| sf_1v98_125 | -0.25 | 0.38 |
| sf_1v62_m40 | -0.25 | 0.56 |
| fs_1v62_125 | -0.25 | 0.50 |
| fs_1v62_m40 | -0.25 | 0.44 |

## 4. Curves

The curves come from the nominal run at tt_1v80_27, solid for the schematic and dashed for the extracted layout.

![resolution](datasheet_sense_amp/resolution.png)

## 5. Agreement with the sign-off bench

At tt_1v80_27 without mismatch, the figures of the rows in mV must agree with those that the sign-off's own run of the bench prints within 2 mV, or make datasheet fails.

| Figure | Netlist | Datasheet | signoff sim | Difference |
|---|---|---|---|---|
| offset_mv | schematic | 0.25 | 0.25 | +0.00 |
| offset_mv | extracted layout | -0.25 | -0.25 | +0.00 |

The sign-off figures come from these commands:

- `signoff sim signoff/sram.toml sense --corner tt_1v80_27 --samples 0 --schematic`
- `signoff sim signoff/sram.toml sense --corner tt_1v80_27 --samples 0`

## 6. Runs

Each row's parameter runs its samples with the kit's mismatch models and `.option seed` of 10000 plus the sample number; the nominal parameters run with the mismatch models off. The corner files hold the kit's corner section with its resistor and capacitor corner, as the sign-off writes them. The extracted netlist is the one that `signoff extract` writes with the cell's parasitics of signoff/sram.toml.

The simulations were run by:

- schematic: CACE 2.13.0
- extracted layout: CACE 2.13.0

with these commands, from the project's root:

- `cace cace/sense_amp.yaml -s schematic -j 4 --max-runs 1 --run-path build/cace/runs/sense_amp/schematic --no-progress-bar --no-plot`
- `cace cace/sense_amp.yaml -s pex -j 4 --max-runs 1 --run-path build/cace/runs/sense_amp/pex --no-progress-bar --no-plot`
