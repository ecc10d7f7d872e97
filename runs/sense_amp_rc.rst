==============================================
Sense amplifier with rc parasitics, outside CI
==============================================

The sign-off extracts the sense amplifier with "c" parasitics, because a run of its bench on the "rc" netlist takes about four times as long and the CI job could not hold the 320 runs of the bench and its planted faults. The sense bench was therefore run on the "rc" netlist of the drawn amplifier, with its DL and DR precharge pfets, pinned to two cores, by the command below from the project's root, on the tree of the commit that added those pfets. It took 25 min 2 s of wall time, while other runs used the machine's other cores.

::

    taskset -c 6,7 signoff sim signoff/sram.toml sense --samples 20 -D sense_parasitics=rc -j 2 --out build/study_rc

The run held 20 fixed-seed mismatch samples at each of the eight corners. Both rows of the sense amplifier were met, as listed below.

============== =============== =================== ================== ======
row            limit           figure              worst corner       status
============== =============== =================== ================== ======
sa_offset      -30 to 30 mV    -15.08 to 18.53 mV  fs, 1.62 V, -40 C  met
sa_resolution  1 ns            0.965 ns            ss, 1.62 V, 125 C  met
============== =============== =================== ================== ======

The offset's mean and sigma at each corner follow, beside those of the "c" netlist in the sign-off (`signoff run signoff/sram.toml -j 4`), which runs the same bench with the same samples.

=================== ========= ========== ============= ==============
corner              mean (mV) sigma (mV) mean, "c"     sigma, "c"
=================== ========= ========== ============= ==============
tt, 1.80 V, 27 C    1.57      5.34       0.98          4.84
ss, 1.62 V, 125 C   1.32      5.17       1.03          5.00
ff, 1.98 V, -40 C   1.82      5.13       1.00          4.60
sf, 1.62 V, 125 C   1.38      5.31       1.00          5.01
sf, 1.98 V, 125 C   1.50      5.38       0.95          4.98
sf, 1.62 V, -40 C   1.73      5.49       1.18          5.07
fs, 1.62 V, 125 C   1.23      5.15       1.00          4.90
fs, 1.62 V, -40 C   1.73      5.60       1.30          5.23
=================== ========= ========== ============= ==============

The wire resistance adds 0.078 ns to the resolution time at ss, 1.62 V, 125 C against the "c" netlist (0.965 against 0.887 ns as mean plus 3 sigma; the mean is 0.923 ns and the sigma 0.014 ns), moves the offset's mean at each corner by 0.23 to 0.82 mV, always upwards, and raises its sigma by 0.17 to 0.53 mV. With the same 20 draws at every corner, a sigma estimate spreads by about 16 %, 0.8 mV, so the sigma changes lie inside one spread; the common upward shift of the mean was not run down. The resolution row keeps only 0.035 ns of room with "rc", against 0.113 ns with "c", so a later change that slows the amplifier should be checked on the "rc" netlist before it lands. The planted faults were not run on the "rc" netlist.
