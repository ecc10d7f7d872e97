# sense_amp: latch-type sense amplifier on the SKY130 1.8 V devices

This datasheet is written by `make datasheet` (padra/datasheet.py) from cace/sense_amp.yaml and the runs named in section 6; regenerate it rather than edit it.

## 1. Specification rows

Each row is judged at every corner it names, as mean minus 3 sigma against a minimum and mean plus 3 sigma against a maximum, over the Monte Carlo samples of section 6. The table gives the worst corner on each netlist.

| Row | Limit | Samples | Schematic | Corner | Extracted | Corner | Status |
|---|---|---|---|---|---|---|---|
| sa_offset | min -30, max 30 mV | 20 | -22.39 / 20.39 | ss_1v62_125 | -14.00 / 15.10 | sf_1v98_125 | met |
| sa_resolution | max 1 ns | 20 | 0.54 | ss_1v62_125 | 0.71 | ss_1v62_125 | met |

## 2. Monte Carlo figures per corner

The tables give the mean, the sample sigma and the judged bound at each corner of a row, schematic first and extracted layout second.

### 2.1 sa_offset (mV)

| Corner | Schematic mean | Sigma | Bound | Extracted mean | Sigma | Bound |
|---|---|---|---|---|---|---|
| tt_1v80_27 | -0.88 | 6.65 | -20.84 / 19.09 | 0.55 | 4.56 | -13.12 / 14.22 |
| ss_1v62_125 | -1.00 | 7.13 | -22.39 / 20.39 | 0.65 | 4.55 | -12.99 / 14.29 |
| ff_1v98_m40 | -0.72 | 6.14 | -19.16 / 17.71 | 0.47 | 4.40 | -12.71 / 13.66 |
| sf_1v62_125 | -0.97 | 6.68 | -21.01 / 19.06 | 0.65 | 4.75 | -13.59 / 14.89 |
| sf_1v98_125 | -0.90 | 6.44 | -20.21 / 18.41 | 0.55 | 4.85 | -14.00 / 15.10 |
| sf_1v62_m40 | -0.88 | 6.63 | -20.77 / 19.02 | 0.53 | 4.53 | -13.08 / 14.13 |
| fs_1v62_125 | -1.02 | 6.32 | -19.97 / 17.92 | 0.75 | 4.36 | -12.33 / 13.83 |
| fs_1v62_m40 | -0.72 | 6.02 | -18.78 / 17.33 | 0.57 | 4.24 | -12.14 / 13.29 |

### 2.2 sa_resolution (ns)

| Corner | Schematic mean | Sigma | Bound | Extracted mean | Sigma | Bound |
|---|---|---|---|---|---|---|
| ss_1v62_125 | 0.52 | 0.01 | 0.54 | 0.67 | 0.01 | 0.71 |

## 3. Nominal figures

Without mismatch, the bench prints these figures at each corner.

Sense amplifier, nominal, schematic:

| Corner | offset (mV) | resolution (ns) |
|---|---|---|
| tt_1v80_27 | -0.25 | 0.33 |
| ss_1v62_125 | -0.25 | 0.52 |
| ff_1v98_m40 | 0.25 | 0.22 |
| sf_1v62_125 | 0.25 | 0.44 |
| sf_1v98_125 | -0.25 | 0.32 |
| sf_1v62_m40 | -0.25 | 0.44 |
| fs_1v62_125 | 0.25 | 0.42 |
| fs_1v62_m40 | -0.25 | 0.36 |

Sense amplifier, nominal, extracted layout:

| Corner | offset (mV) | resolution (ns) |
|---|---|---|
| tt_1v80_27 | -0.25 | 0.42 |
| ss_1v62_125 | -0.25 | 0.67 |
| ff_1v98_m40 | -0.75 | 0.28 |
| sf_1v62_125 | -0.25 | 0.55 |
| sf_1v98_125 | -0.75 | 0.41 |
| sf_1v62_m40 | -0.25 | 0.56 |
| fs_1v62_125 | -0.25 | 0.54 |
| fs_1v62_m40 | -0.25 | 0.47 |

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

- `cace cace/sense_amp.yaml -s schematic -j 2 --max-runs 1 --run-path build/cace/runs/sense_amp/schematic --no-progress-bar --no-plot`
- `cace cace/sense_amp.yaml -s pex -j 2 --max-runs 1 --run-path build/cace/runs/sense_amp/pex --no-progress-bar --no-plot`
