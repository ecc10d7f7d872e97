# sense_amp: latch-type sense amplifier on the SKY130 1.8 V devices

This datasheet is written by `make datasheet` (padra/datasheet.py) from cace/sense_amp.yaml and the runs named in section 6; regenerate it rather than edit it.

## 1. Specification rows

Each row is judged at every corner it names, as mean minus 3 sigma against a minimum and mean plus 3 sigma against a maximum, over the Monte Carlo samples of section 6. The table gives the worst corner on each netlist.

| Row | Limit | Samples | Schematic | Corner | Extracted | Corner | Status |
|---|---|---|---|---|---|---|---|
| sa_offset | min -30, max 30 mV | 20 | -18.36 / 19.36 | ss_1v62_125 | -12.52 / 10.32 | sf_1v98_125 | met |
| sa_resolution | max 1 ns | 20 | 0.65 | ss_1v62_125 | 0.83 | ss_1v62_125 | met |

## 2. Monte Carlo figures per corner

The tables give the mean, the sample sigma and the judged bound at each corner of a row, schematic first and extracted layout second.

### 2.1 sa_offset (mV)

| Corner | Schematic mean | Sigma | Bound | Extracted mean | Sigma | Bound |
|---|---|---|---|---|---|---|
| tt_1v80_27 | 0.45 | 5.71 | -16.68 / 17.58 | -0.93 | 3.74 | -12.13 / 10.28 |
| ss_1v62_125 | 0.50 | 6.29 | -18.36 / 19.36 | -1.00 | 3.82 | -12.45 / 10.45 |
| ff_1v98_m40 | 0.45 | 5.18 | -15.10 / 16.00 | -0.88 | 3.44 | -11.20 / 9.45 |
| sf_1v62_125 | 0.47 | 5.80 | -16.91 / 17.86 | -1.07 | 3.82 | -12.52 / 10.37 |
| sf_1v98_125 | 0.47 | 5.63 | -16.41 / 17.36 | -1.10 | 3.81 | -12.52 / 10.32 |
| sf_1v62_m40 | 0.45 | 5.39 | -15.73 / 16.63 | -0.88 | 3.54 | -11.50 / 9.75 |
| fs_1v62_125 | 0.57 | 5.90 | -17.13 / 18.28 | -1.07 | 3.61 | -11.92 / 9.77 |
| fs_1v62_m40 | 0.47 | 5.33 | -15.52 / 16.47 | -0.82 | 3.46 | -11.20 / 9.55 |

### 2.2 sa_resolution (ns)

| Corner | Schematic mean | Sigma | Bound | Extracted mean | Sigma | Bound |
|---|---|---|---|---|---|---|
| ss_1v62_125 | 0.62 | 0.01 | 0.65 | 0.79 | 0.01 | 0.83 |

## 3. Nominal figures

Without mismatch, the bench prints these figures at each corner.

Sense amplifier, nominal, schematic:

| Corner | offset (mV) | resolution (ns) |
|---|---|---|
| tt_1v80_27 | 0.25 | 0.39 |
| ss_1v62_125 | -0.25 | 0.62 |
| ff_1v98_m40 | -0.25 | 0.26 |
| sf_1v62_125 | -0.25 | 0.52 |
| sf_1v98_125 | -0.25 | 0.38 |
| sf_1v62_m40 | -0.25 | 0.52 |
| fs_1v62_125 | 0.25 | 0.51 |
| fs_1v62_m40 | -0.25 | 0.44 |

Sense amplifier, nominal, extracted layout:

| Corner | offset (mV) | resolution (ns) |
|---|---|---|
| tt_1v80_27 | -0.25 | 0.49 |
| ss_1v62_125 | -0.25 | 0.77 |
| ff_1v98_m40 | -0.25 | 0.32 |
| sf_1v62_125 | -0.25 | 0.64 |
| sf_1v98_125 | -0.25 | 0.47 |
| sf_1v62_m40 | -0.25 | 0.63 |
| fs_1v62_125 | -0.25 | 0.64 |
| fs_1v62_m40 | -0.25 | 0.55 |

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

- `cace cace/sense_amp.yaml -s schematic -j 2 --max-runs 1 --run-path build/cace/runs/sense_amp/schematic --no-progress-bar --no-plot`
- `cace cace/sense_amp.yaml -s pex -j 2 --max-runs 1 --run-path build/cace/runs/sense_amp/pex --no-progress-bar --no-plot`
