# sram_cell: 6T SRAM bit cell on the SKY130 1.8 V devices

This datasheet is written by `make datasheet` (padra/datasheet.py) from cace/sram_cell.yaml and the runs named in section 6; regenerate it rather than edit it.

## 1. Specification rows

Each row is judged at every corner it names, as mean minus 3 sigma against a minimum and mean plus 3 sigma against a maximum, over the Monte Carlo samples of section 6. The table gives the worst corner on each netlist.

| Row | Limit | Samples | Schematic | Corner | Extracted | Corner | Status |
|---|---|---|---|---|---|---|---|
| hold_snm | min 200 mV | 20 | 482.92 | sf_1v62_m40 | 481.14 | sf_1v62_m40 | met |
| read_snm | min 60 mV | 20 | 162.53 | sf_1v62_125 | 159.27 | sf_1v62_125 | met |
| write_margin | min 200 mV | 20 | 312.45 | fs_1v62_m40 | 370.06 | fs_1v62_m40 | met |

## 2. Monte Carlo figures per corner

The tables give the mean, the sample sigma and the judged bound at each corner of a row, schematic first and extracted layout second.

### 2.1 hold_snm (mV)

| Corner | Schematic mean | Sigma | Bound | Extracted mean | Sigma | Bound |
|---|---|---|---|---|---|---|
| ss_1v62_125 | 628.30 | 17.98 | 574.35 | 627.47 | 18.93 | 570.67 |
| sf_1v62_125 | 553.37 | 19.86 | 493.80 | 552.93 | 20.53 | 491.34 |
| sf_1v62_m40 | 534.91 | 17.33 | 482.92 | 535.05 | 17.97 | 481.14 |
| fs_1v62_125 | 647.07 | 15.40 | 600.86 | 645.84 | 16.62 | 595.97 |
| fs_1v62_m40 | 695.34 | 16.89 | 644.66 | 695.05 | 17.54 | 642.42 |

### 2.2 read_snm (mV)

| Corner | Schematic mean | Sigma | Bound | Extracted mean | Sigma | Bound |
|---|---|---|---|---|---|---|
| tt_1v80_27 | 333.85 | 19.44 | 275.52 | 336.77 | 21.03 | 273.69 |
| ss_1v62_125 | 326.06 | 19.71 | 266.94 | 328.81 | 20.94 | 265.99 |
| ff_1v98_m40 | 337.77 | 19.19 | 280.19 | 340.90 | 21.33 | 276.90 |
| sf_1v62_125 | 219.05 | 18.84 | 162.53 | 221.97 | 20.90 | 159.27 |
| sf_1v98_125 | 234.73 | 20.15 | 174.29 | 237.99 | 22.78 | 169.65 |
| sf_1v62_m40 | 262.44 | 15.59 | 215.67 | 265.21 | 17.46 | 212.83 |
| fs_1v62_125 | 349.20 | 21.32 | 285.25 | 351.77 | 21.72 | 286.59 |
| fs_1v62_m40 | 379.94 | 20.42 | 318.67 | 382.21 | 19.98 | 322.28 |

### 2.3 write_margin (mV)

| Corner | Schematic mean | Sigma | Bound | Extracted mean | Sigma | Bound |
|---|---|---|---|---|---|---|
| tt_1v80_27 | 737.82 | 59.28 | 559.98 | 758.82 | 46.48 | 619.36 |
| ss_1v62_125 | 553.12 | 58.38 | 377.97 | 573.54 | 45.99 | 435.55 |
| ff_1v98_m40 | 917.52 | 58.88 | 740.87 | 938.14 | 45.69 | 801.07 |
| sf_1v62_125 | 758.70 | 57.36 | 586.63 | 777.80 | 44.34 | 644.77 |
| sf_1v98_125 | 984.38 | 55.57 | 817.66 | 1004.83 | 44.87 | 870.23 |
| sf_1v62_m40 | 743.13 | 57.96 | 569.25 | 762.71 | 44.54 | 629.10 |
| fs_1v62_125 | 499.11 | 59.37 | 321.01 | 520.20 | 47.42 | 377.95 |
| fs_1v62_m40 | 487.53 | 58.36 | 312.45 | 508.15 | 46.03 | 370.06 |

## 3. Nominal figures

Without mismatch, the bench prints these figures at each corner.

Bit cell, nominal, schematic:

| Corner | hold_snm (mV) | read_snm (mV) | write_margin (mV) | svnm (mV) | sinm (uA) | wtv (mV) | wti (uA) |
|---|---|---|---|---|---|---|---|
| tt_1v80_27 | 689.54 | 359.47 | 741.53 | 622.08 | 217.67 | 977.26 | 14.70 |
| ss_1v62_125 | 643.11 | 351.50 | 557.01 | 564.93 | 137.93 | 881.61 | 11.07 |
| ff_1v98_m40 | 714.35 | 363.39 | 921.29 | 687.35 | 295.81 | 1069.32 | 20.76 |
| sf_1v62_125 | 568.21 | 244.08 | 762.64 | 531.49 | 133.39 | 869.97 | 9.09 |
| sf_1v98_125 | 643.63 | 261.16 | 993.11 | 629.73 | 159.93 | 1072.52 | 18.68 |
| sf_1v62_m40 | 547.62 | 284.70 | 746.52 | 398.38 | 202.82 | 689.54 | 4.83 |
| fs_1v62_125 | 661.91 | 375.24 | 503.02 | 605.43 | 152.08 | 840.64 | 15.15 |
| fs_1v62_m40 | 708.88 | 403.77 | 490.81 | 607.45 | 206.75 | 876.30 | 11.14 |

Bit cell, nominal, extracted layout:

| Corner | hold_snm (mV) | read_snm (mV) | write_margin (mV) | svnm (mV) | sinm (uA) | wtv (mV) | wti (uA) |
|---|---|---|---|---|---|---|---|
| tt_1v80_27 | 689.54 | 359.47 | 738.94 | 622.08 | 217.67 | 977.26 | 14.70 |
| ss_1v62_125 | 643.11 | 351.50 | 554.09 | 564.93 | 137.93 | 881.61 | 11.07 |
| ff_1v98_m40 | 714.35 | 363.39 | 918.88 | 687.35 | 295.81 | 1069.32 | 20.76 |
| sf_1v62_125 | 568.21 | 244.08 | 759.84 | 531.49 | 133.39 | 869.96 | 9.09 |
| sf_1v98_125 | 643.63 | 261.16 | 990.32 | 629.73 | 159.93 | 1072.52 | 18.68 |
| sf_1v62_m40 | 547.62 | 284.70 | 743.07 | 398.38 | 202.82 | 689.54 | 4.83 |
| fs_1v62_125 | 661.91 | 375.24 | 500.48 | 605.43 | 152.08 | 840.64 | 15.15 |
| fs_1v62_m40 | 708.88 | 403.77 | 488.38 | 607.45 | 206.75 | 876.30 | 11.14 |

## 4. Curves

The curves come from the nominal run at tt_1v80_27, solid for the schematic and dashed for the extracted layout.

![butterfly](datasheet_sram_cell/butterfly.png)

![ncurve](datasheet_sram_cell/ncurve.png)

## 5. Agreement with the sign-off bench

At tt_1v80_27 without mismatch, the figures of the rows in mV must agree with those that the sign-off's own run of the bench prints within 2 mV, or make datasheet fails.

| Figure | Netlist | Datasheet | signoff sim | Difference |
|---|---|---|---|---|
| hold_snm_mv | schematic | 689.54 | 689.54 | +0.00 |
| read_snm_mv | schematic | 359.47 | 359.47 | +0.00 |
| write_margin_mv | schematic | 741.53 | 741.53 | -0.00 |
| hold_snm_mv | extracted layout | 689.54 | 689.54 | +0.00 |
| read_snm_mv | extracted layout | 359.47 | 359.47 | +0.00 |
| write_margin_mv | extracted layout | 738.94 | 738.94 | -0.00 |

The sign-off figures come from these commands:

- `signoff sim signoff/sram.toml bitcell --corner tt_1v80_27 --samples 0 --schematic`
- `signoff sim signoff/sram.toml bitcell --corner tt_1v80_27 --samples 0`

## 6. Runs

Each row's parameter runs its samples with the kit's mismatch models and `.option seed` of 10000 plus the sample number; the nominal parameters run with the mismatch models off. The corner files hold the kit's corner section with its resistor and capacitor corner, as the sign-off writes them. The extracted netlist is the one that `signoff extract` writes with the cell's parasitics of signoff/sram.toml.

The simulations were run by:

- schematic: CACE 2.13.0
- extracted layout: CACE 2.13.0

with these commands, from the project's root:

- `cace cace/sram_cell.yaml -s schematic -j 6 --max-runs 1 --run-path build/cace/runs/sram_cell/schematic --no-progress-bar --no-plot`
- `cace cace/sram_cell.yaml -s pex -j 6 --max-runs 1 --run-path build/cace/runs/sram_cell/pex --no-progress-bar --no-plot`

The rows of sram_cell in signoff/sram.limits.toml that this datasheet does not carry are judged by the sign-off alone: read_snm_aged, bitline_swing.
