=========================
Crossing study
=========================

The eight corners of the specification pair each process corner with one supply and temperature. The ranges also allow the crossings below, which the study ran outside CI on the extracted cells (signoff extract with the parasitics of signoff/sram.toml) with 20 mismatch samples each. runs/crossings.toml includes signoff/sram.toml and adds the crossing corners and rows that carry the specification's limits there. Every figure below comes from the command

::

    signoff sim runs/crossings.toml BENCH --corner CORNER --samples 20

with BENCH and CORNER as named in each table. The bit cell is the one sized by `padra size` (runs/size.rst), and the sense amplifier that of commit 8ae8493, which the sizing left unchanged. The bounds are mean minus 3 sigma against a minimum and mean plus 3 sigma against a maximum, as the sign-off judges them.

1. Corners
==========

The crossings are the following.

===================== ======= ====== ====== =============== =============================================
corner                process vdd    temp   res and cap     reason
===================== ======= ====== ====== =============== =============================================
ss_1v62_m40           ss      1.62 V -40 C  nominal         slow devices, low supply, cold
ff_1v62_125           ff      1.62 V 125 C  nominal         fast devices, low supply, hot
sf_1v98_m40           sf      1.98 V -40 C  nominal         strong pull-down and pass gate, high supply, cold
fs_1v98_m40           fs      1.98 V -40 C  nominal         strong pull-up, high supply, cold
ff_1v98_m40_rc_high   ff      1.98 V -40 C  high            ff_1v98_m40 with the passive corner reversed
ss_1v62_125_rc_low    ss      1.62 V 125 C  low             ss_1v62_125 with the passive corner reversed
===================== ======= ====== ====== =============== =============================================

2. Bit cell
===========

The bit-cell bench (bench bitcell) gave these figures. Hold SNM is specified at 1.62 V only, so its limit applies to the first two crossings and the last one.

===================== ============== ============== ============== ========================
corner                hold_snm (mV)  read_snm (mV)  write (mV)     sigma hold / read / write
===================== ============== ============== ============== ========================
ss_1v62_m40           605.7          308.1          367.8          18.7 / 20.1 / 47.7
ff_1v62_125           543.9          227.6          434.9          15.9 / 21.7 / 50.6
sf_1v98_m40           613.2          274.2          763.8          22.3 / 20.3 / 49.8
fs_1v98_m40           754.2          392.1          486.2          17.5 / 21.5 / 52.0
ff_1v98_m40_rc_high   659.3          299.9          675.6          21.9 / 21.3 / 50.8
ss_1v62_125_rc_low    592.6          301.5          303.8          15.1 / 20.9 / 50.4
===================== ============== ============== ============== ========================

The limits are 200, 60 and 200 mV, so every row is met at every crossing. The least margins are read SNM at ff, 1.62 V, 125 C (227.6 mV) and write margin at ss, 1.62 V, 125 C with low passives (303.8 mV), both above the worst figures of the eight corners in the sign-off run of the sized cell (runs/ci_2core.rst). The same runs of the bit cell drawn before the sizing loop also met every row, with read SNM 180.1 mV at ff, 1.62 V, 125 C and write margin 357.5 mV at ss, 1.62 V, -40 C as the least.

3. Sense amplifier
==================

The sense bench (bench sense) gave these figures. The resolution time is specified at ss, 1.62 V, 125 C only, and is given for the others as measured.

===================== ====================== =========== =================== =========
corner                sa_offset bounds (mV)  sigma (mV)  resolution (ns)     sigma (ns)
===================== ====================== =========== =================== =========
ss_1v62_m40           -11.42 to 10.07        3.58        0.670               0.018
ff_1v62_125           -12.71 to 10.26        3.83        0.434               0.006
sf_1v98_m40           -12.10 to 10.31        3.73        0.369               0.009
fs_1v98_m40           -11.51 to 9.96         3.58        0.304               0.004
ff_1v98_m40_rc_high   -11.19 to 9.44         3.44        0.262               0.004
ss_1v62_125_rc_low    -12.58 to 10.23        3.80        0.665               0.011
===================== ====================== =========== =================== =========

The offset limit is -30 to 30 mV and the resolution limit 1 ns, so both are met at every crossing. The slowest resolution, 0.670 ns at ss, 1.62 V, -40 C, is 5 ps above the specified corner's 0.665 ns.

4. Bit-line swing
=================

The bit-line bench (bench bitline) with the 40 ps WL-to-SAE delay of doc/sense_amp.rst, section 6, gave these swings, against the 30 mV of the stretch row bitline_swing. All but ss_1v62_m40 are corners of signoff/sram.toml and were run with `signoff sim signoff/sram.toml bitline --corner CORNER --samples 20`; the first two are the row's own.

===================== ================= ===========
corner                mean - 3 sigma    sigma (mV)
===================== ================= ===========
tt_1v80_27            89.2 mV           8.8
ss_1v62_125           38.6 mV           5.2
ss_1v62_m40           54.6 mV           7.2
sf_1v62_m40           91.1 mV           9.6
fs_1v62_m40           54.4 mV           8.0
===================== ================= ===========

The least swing stays at ss, 1.62 V, 125 C, the corner that sets the delay.

5. Passive corners
==================

The passive crossings gave the same figures as their transistor corners to every printed digit: `signoff sim runs/crossings.toml bitcell --corner ss_1v62_125 --samples 20` and `... sense --corner ss_1v62_125 ...` printed read SNM 301.5493 mV and write margin 303.798 mV for the sized cell and resolution 0.6647591 ns, as ss_1v62_125_rc_low did, and ff_1v98_m40 matched ff_1v98_m40_rc_high in the same way on the cell drawn before the sizing loop. Neither cell nor bench holds a resistor or capacitor device of the kit, and the extracted parasitics are fixed values, so the kit's passive corners cannot reach them.

6. Result
=========

No block stops working or misses a row at any crossing, before or after the sizing loop, so no crossing corner is added to signoff/sram.toml. The crossings stay in runs/crossings.toml, and a change of either cell's sizes runs them again.
