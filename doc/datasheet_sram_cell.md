# sram_cell: 6T SRAM bit cell on the SKY130 1.8 V devices

This datasheet is written by `make datasheet` (padra/datasheet.py) from cace/sram_cell.yaml and the runs named in section 6; regenerate it rather than edit it.

## 1. Specification rows

Each row is judged at every corner it names, as mean minus 3 sigma against a minimum and mean plus 3 sigma against a maximum, over the Monte Carlo samples of section 6. The table gives the worst corner on each netlist.

| Row | Limit | Samples | Schematic | Corner | Extracted | Corner | Status |
|---|---|---|---|---|---|---|---|
| hold_snm | min 200 mV | 20 | 503.41 | sf_1v62_m40 | 526.29 | sf_1v62_m40 | met |
| read_snm | min 60 mV | 20 | 199.28 | sf_1v62_125 | 194.81 | sf_1v62_125 | met |
| write_margin | min 200 mV | 20 | 261.09 | fs_1v62_125 | 263.49 | fs_1v62_125 | met |

## 2. Monte Carlo figures per corner

The tables give the mean, the sample sigma and the judged bound at each corner of a row, schematic first and extracted layout second.

### 2.1 hold_snm (mV)

| Corner | Schematic mean | Sigma | Bound | Extracted mean | Sigma | Bound |
|---|---|---|---|---|---|---|
| ss_1v62_125 | 635.36 | 17.55 | 582.72 | 635.45 | 13.24 | 595.73 |
| sf_1v62_125 | 574.31 | 20.82 | 511.85 | 574.53 | 14.36 | 531.45 |
| sf_1v62_m40 | 561.14 | 19.24 | 503.41 | 561.68 | 11.80 | 526.29 |
| fs_1v62_125 | 624.11 | 13.84 | 582.60 | 624.44 | 12.50 | 586.94 |
| fs_1v62_m40 | 703.61 | 13.02 | 664.55 | 703.86 | 11.10 | 670.56 |

### 2.2 read_snm (mV)

| Corner | Schematic mean | Sigma | Bound | Extracted mean | Sigma | Bound |
|---|---|---|---|---|---|---|
| tt_1v80_27 | 353.17 | 19.28 | 295.32 | 358.40 | 22.39 | 291.24 |
| ss_1v62_125 | 353.15 | 18.70 | 297.05 | 358.33 | 21.92 | 292.57 |
| ff_1v98_m40 | 352.75 | 19.88 | 293.12 | 357.81 | 22.37 | 290.69 |
| sf_1v62_125 | 254.25 | 18.32 | 199.28 | 259.33 | 21.51 | 194.81 |
| sf_1v98_125 | 271.68 | 20.03 | 211.59 | 276.76 | 22.68 | 208.73 |
| sf_1v62_m40 | 277.01 | 14.99 | 232.03 | 282.19 | 18.64 | 226.27 |
| fs_1v62_125 | 369.91 | 19.93 | 310.13 | 374.85 | 22.91 | 306.12 |
| fs_1v62_m40 | 390.71 | 19.34 | 332.70 | 395.92 | 22.49 | 328.43 |

### 2.3 write_margin (mV)

| Corner | Schematic mean | Sigma | Bound | Extracted mean | Sigma | Bound |
|---|---|---|---|---|---|---|
| tt_1v80_27 | 653.07 | 47.45 | 510.73 | 640.27 | 41.36 | 516.20 |
| ss_1v62_125 | 455.95 | 46.25 | 317.18 | 443.30 | 41.12 | 319.93 |
| ff_1v98_m40 | 829.26 | 47.77 | 685.96 | 816.29 | 41.27 | 692.49 |
| sf_1v62_125 | 661.99 | 45.98 | 524.04 | 649.64 | 40.30 | 528.75 |
| sf_1v98_125 | 856.66 | 46.18 | 718.14 | 843.85 | 42.11 | 717.53 |
| sf_1v62_m40 | 696.37 | 46.57 | 556.67 | 683.54 | 38.45 | 568.19 |
| fs_1v62_125 | 405.45 | 48.12 | 261.09 | 392.53 | 43.01 | 263.49 |
| fs_1v62_m40 | 441.46 | 46.57 | 301.74 | 428.83 | 40.22 | 308.18 |

## 3. Nominal figures

Without mismatch, the bench prints these figures at each corner.

Bit cell, nominal, schematic:

| Corner | hold_snm (mV) | read_snm (mV) | write_margin (mV) | svnm (mV) | sinm (uA) | wtv (mV) | wti (uA) |
|---|---|---|---|---|---|---|---|
| tt_1v80_27 | 711.11 | 380.01 | 656.77 | 630.40 | 200.28 | 962.29 | 25.29 |
| ss_1v62_125 | 651.20 | 379.24 | 459.80 | 596.58 | 125.73 | 850.22 | 18.56 |
| ff_1v98_m40 | 740.49 | 380.06 | 832.88 | 685.13 | 276.11 | 1062.89 | 36.67 |
| sf_1v62_125 | 590.50 | 280.18 | 665.80 | 536.42 | 131.54 | 872.22 | 16.34 |
| sf_1v98_125 | 663.72 | 299.09 | 861.34 | 632.52 | 158.96 | 1072.08 | 31.13 |
| sf_1v62_m40 | 575.44 | 300.47 | 699.65 | 436.03 | 189.05 | 740.26 | 8.54 |
| fs_1v62_125 | 639.76 | 396.05 | 409.24 | 666.18 | 136.37 | 775.90 | 25.97 |
| fs_1v62_m40 | 718.52 | 415.74 | 444.67 | 660.10 | 182.46 | 811.41 | 19.86 |

Bit cell, nominal, extracted layout:

| Corner | hold_snm (mV) | read_snm (mV) | write_margin (mV) | svnm (mV) | sinm (uA) | wtv (mV) | wti (uA) |
|---|---|---|---|---|---|---|---|
| tt_1v80_27 | 711.11 | 380.01 | 654.38 | 630.40 | 200.28 | 962.29 | 25.29 |
| ss_1v62_125 | 651.20 | 379.24 | 457.10 | 596.58 | 125.73 | 850.22 | 18.56 |
| ff_1v98_m40 | 740.49 | 380.06 | 830.65 | 685.13 | 276.11 | 1062.89 | 36.67 |
| sf_1v62_125 | 590.50 | 280.18 | 663.25 | 536.42 | 131.54 | 872.22 | 16.34 |
| sf_1v98_125 | 663.72 | 299.09 | 858.40 | 632.52 | 158.96 | 1072.08 | 31.13 |
| sf_1v62_m40 | 575.44 | 300.47 | 696.97 | 436.03 | 189.05 | 740.26 | 8.54 |
| fs_1v62_125 | 639.76 | 396.05 | 406.70 | 666.18 | 136.37 | 775.90 | 25.97 |
| fs_1v62_m40 | 718.52 | 415.74 | 442.43 | 660.10 | 182.46 | 811.41 | 19.86 |

## 4. Curves

The curves come from the nominal run at tt_1v80_27, solid for the schematic and dashed for the extracted layout.

![butterfly](datasheet_sram_cell/butterfly.png)

![ncurve](datasheet_sram_cell/ncurve.png)

## 5. Agreement with the sign-off bench

At tt_1v80_27 without mismatch, the figures of the rows in mV must agree with those that the sign-off's own run of the bench prints within 2 mV, or make datasheet fails.

| Figure | Netlist | Datasheet | signoff sim | Difference |
|---|---|---|---|---|
| hold_snm_mv | schematic | 711.11 | 711.11 | +0.00 |
| read_snm_mv | schematic | 380.01 | 380.01 | +0.00 |
| write_margin_mv | schematic | 656.77 | 656.77 | -0.00 |
| hold_snm_mv | extracted layout | 711.11 | 711.11 | +0.00 |
| read_snm_mv | extracted layout | 380.01 | 380.01 | +0.00 |
| write_margin_mv | extracted layout | 654.38 | 654.38 | +0.00 |

The sign-off figures come from these commands:

- `signoff sim signoff/sram.toml bitcell --corner tt_1v80_27 --samples 0 --schematic`
- `signoff sim signoff/sram.toml bitcell --corner tt_1v80_27 --samples 0`

## 6. Runs

Each row's parameter runs its samples with the kit's mismatch models and `.option seed` of 10000 plus the sample number; the nominal parameters run with the mismatch models off. The corner files hold the kit's corner section with its resistor and capacitor corner, as the sign-off writes them. The extracted netlist is the one that `signoff extract` writes with the cell's parasitics of signoff/sram.toml.

The simulations were run by:

- schematic: CACE 2.13.0
- extracted layout: CACE 2.13.0

with these commands, from the project's root:

- `cace cace/sram_cell.yaml -s schematic -j 4 --max-runs 1 --run-path build/cace/runs/sram_cell/schematic --no-progress-bar --no-plot`
- `cace cace/sram_cell.yaml -s pex -j 4 --max-runs 1 --run-path build/cace/runs/sram_cell/pex --no-progress-bar --no-plot`

The rows of sram_cell in signoff/sram.limits.toml that this datasheet does not carry are judged by the sign-off alone: read_snm_aged, bitline_swing.
