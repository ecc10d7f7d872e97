=========================
Crossing study
=========================

The eight corners of the specification pair each process corner with one supply and temperature. The ranges also allow the crossings below, which the study ran outside CI on the extracted cells (signoff extract with the parasitics of signoff/sram.toml) with 20 mismatch samples each. runs/crossings.toml includes signoff/sram.toml and adds the crossing corners and rows that carry the specification's limits there. Every figure below comes from the command

::

    signoff sim runs/crossings.toml BENCH --corner CORNER --samples 20

with BENCH and CORNER as named in each table. The cells were those of commit 8ae8493, which the commit that adds this report leaves unchanged. The bounds are mean minus 3 sigma against a minimum and mean plus 3 sigma against a maximum, as the sign-off judges them.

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
ss_1v62_m40           578.2          285.0          357.5          14.8 / 21.5 / 63.1
ff_1v62_125           535.8          180.1          494.1          15.7 / 22.6 / 64.7
sf_1v98_m40           593.3          250.0          789.2          17.3 / 20.5 / 63.5
fs_1v98_m40           738.0          372.0          519.0          16.8 / 22.0 / 66.9
ff_1v98_m40_rc_high   637.3          271.4          723.8          18.1 / 21.1 / 64.9
ss_1v62_125_rc_low    576.5          254.9          359.1          15.0 / 22.8 / 64.9
===================== ============== ============== ============== ========================

The limits are 200, 60 and 200 mV, so every row is met at every crossing. The least margins are read SNM at ff, 1.62 V, 125 C (180.1 mV) and write margin at ss, 1.62 V, -40 C (357.5 mV), both above the worst figures of the eight corners (read SNM 148.7 mV at sf, 1.62 V, 125 C and write margin 295.5 mV at fs, 1.62 V, -40 C, runs/ci_2core.rst).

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

The bit-line bench (bench bitline) with the 50 ps WL-to-SAE delay of doc/sense_amp.rst, section 6, gave these swings, against the 30 mV of the stretch row bitline_swing.

===================== ================= ===========
corner                mean - 3 sigma    sigma (mV)
===================== ================= ===========
tt_1v80_27            116.8 mV          17.2
ss_1v62_125           50.4 mV           10.9
ss_1v62_m40           64.8 mV           14.5
sf_1v62_m40           119.3 mV          18.7
fs_1v62_m40           63.8 mV           15.9
===================== ================= ===========

The least swing stays at ss, 1.62 V, 125 C, the corner that sets the delay.

5. Passive corners
==================

The passive crossings gave the same figures as their transistor corners to every printed digit: `signoff sim runs/crossings.toml bitcell --corner ss_1v62_125 --samples 20` and `... sense --corner ss_1v62_125 ...` printed read SNM 254.9382 mV, write margin 359.0805 mV and resolution 0.6647591 ns, as ss_1v62_125_rc_low did, and ff_1v98_m40 matched ff_1v98_m40_rc_high in the same way. Neither cell nor bench holds a resistor or capacitor device of the kit, and the extracted parasitics are fixed values, so the kit's passive corners cannot reach them.

6. Result
=========

No block stops working or misses a row at any crossing, so no crossing corner is added to signoff/sram.toml. The crossings stay in runs/crossings.toml for the next study, and a change of either cell's sizes should run them again.
