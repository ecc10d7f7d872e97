# sense_amp: latch-type sense amplifier on the SKY130 1.8 V devices

This datasheet is written by `make datasheet` (padra/datasheet.py) from cace/sense_amp.yaml and the runs named in section 6; regenerate it rather than edit it.

## 1. Specification rows

Each row is judged at every corner it names, as mean minus 3 sigma against a minimum and mean plus 3 sigma against a maximum, over the Monte Carlo samples of section 6. The table gives the worst corner on each netlist.

| Row | Limit | Samples | Schematic | Corner | Extracted | Corner | Status |
|---|---|---|---|---|---|---|---|
| sa_offset | min -30, max 30 mV | 20 | -31.37 / 33.17 | fs_1v62_m40 | -20.41 / 12.36 | fs_1v62_m40 | missed |
| sa_resolution | max 1 ns | 20 | 0.69 | ss_1v62_125 | 0.87 | ss_1v62_125 | met |

## 2. Monte Carlo figures per corner

The tables give the mean, the sample sigma and the judged bound at each corner of a row, schematic first and extracted layout second.

### 2.1 sa_offset (mV)

| Corner | Schematic mean | Sigma | Bound | Extracted mean | Sigma | Bound |
|---|---|---|---|---|---|---|
| tt_1v80_27 | 0.60 | 8.73 | -25.58 / 26.78 | -3.70 | 4.88 | -18.33 / 10.93 |
| ss_1v62_125 | 0.52 | 8.50 | -24.99 / 26.04 | -3.65 | 4.84 | -18.17 / 10.87 |
| ff_1v98_m40 | 0.55 | 8.05 | -23.59 / 24.69 | -3.50 | 4.57 | -17.20 / 10.20 |
| sf_1v62_125 | 0.50 | 8.26 | -24.28 / 25.28 | -3.70 | 4.88 | -18.35 / 10.95 |
| sf_1v98_125 | 0.50 | 8.15 | -23.94 / 24.94 | -3.70 | 4.78 | -18.03 / 10.63 |
| sf_1v62_m40 | 0.75 | 9.60 | -28.04 / 29.54 | -3.95 | 5.24 | -19.67 / 11.77 |
| fs_1v62_125 | 0.57 | 8.17 | -23.93 / 25.08 | -3.25 | 4.65 | -17.21 / 10.71 |
| fs_1v62_m40 | 0.90 | 10.76 | -31.37 / 33.17 | -4.03 | 5.46 | -20.41 / 12.36 |

### 2.2 sa_resolution (ns)

| Corner | Schematic mean | Sigma | Bound | Extracted mean | Sigma | Bound |
|---|---|---|---|---|---|---|
| ss_1v62_125 | 0.65 | 0.01 | 0.69 | 0.84 | 0.01 | 0.87 |

## 3. Nominal figures

Without mismatch, the bench prints these figures at each corner.

Sense amplifier, nominal, schematic:

| Corner | offset (mV) | resolution (ns) |
|---|---|---|
| tt_1v80_27 | -0.25 | 0.41 |
| ss_1v62_125 | -0.25 | 0.65 |
| ff_1v98_m40 | -0.25 | 0.28 |
| sf_1v62_125 | -0.25 | 0.54 |
| sf_1v98_125 | -0.25 | 0.39 |
| sf_1v62_m40 | 0.25 | 0.56 |
| fs_1v62_125 | 0.25 | 0.53 |
| fs_1v62_m40 | -0.25 | 0.51 |

Sense amplifier, nominal, extracted layout:

| Corner | offset (mV) | resolution (ns) |
|---|---|---|
| tt_1v80_27 | -0.25 | 0.53 |
| ss_1v62_125 | -0.25 | 0.84 |
| ff_1v98_m40 | -0.25 | 0.35 |
| sf_1v62_125 | -0.25 | 0.67 |
| sf_1v98_125 | -0.25 | 0.49 |
| sf_1v62_m40 | -0.25 | 0.69 |
| fs_1v62_125 | -0.25 | 0.69 |
| fs_1v62_m40 | 0.25 | 0.64 |

## 4. Curves

The curves come from the nominal run at tt_1v80_27, solid for the schematic and dashed for the extracted layout.

![resolution](datasheet_sense_amp/resolution.png)

## 5. Agreement with the sign-off bench

At tt_1v80_27 without mismatch, the figures of the rows in mV must agree with those that the sign-off's own run of the bench prints within 2 mV, or make datasheet fails.

| Figure | Netlist | Datasheet | signoff sim | Difference |
|---|---|---|---|---|
| offset_mv | schematic | -0.25 | -0.25 | +0.00 |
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

- `cace cace/sense_amp.yaml -s schematic -j 5 --max-runs 1 --run-path build/cace/runs/sense_amp/schematic --no-progress-bar --no-plot`
- `cace cace/sense_amp.yaml -s pex -j 5 --max-runs 1 --run-path build/cace/runs/sense_amp/pex --no-progress-bar --no-plot`
