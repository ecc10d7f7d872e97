==============================================
Sense amplifier with rc parasitics, outside CI
==============================================

The sign-off extracts the sense amplifier with "c" parasitics, because a run of its bench on the "rc" netlist takes about four times as long and the CI job could not hold the 320 runs of the bench and its planted fault. The sense bench was therefore run on the "rc" netlist of the sized amplifier (the sizes of proposals/sense_amp.toml), pinned to two cores, by the command below from the project's root. It took 19 min 35 s of wall time.

::

    signoff sim signoff/sram.toml sense --samples 20 -D sense_parasitics=rc -j 2

The run held 20 fixed-seed mismatch samples at each of the eight corners. Both rows of the sense amplifier were met, as listed below.

============== =============== =================== ================== ======
row            limit           figure              worst corner       status
============== =============== =================== ================== ======
sa_offset      -30 to 30 mV    -11.97 to 13.82 mV  ss, 1.62 V, 125 C  met
sa_resolution  1 ns            0.784 ns            ss, 1.62 V, 125 C  met
============== =============== =================== ================== ======

The offset's mean and sigma at each corner follow, beside those of the "c" netlist in the sign-off run (`signoff run signoff/sram.toml`).

=================== ========= ========== ============= ==============
corner              mean (mV) sigma (mV) mean, "c"     sigma, "c"
=================== ========= ========== ============= ==============
tt, 1.80 V, 27 C    0.73      4.29       0.88          4.11
ss, 1.62 V, 125 C   0.93      4.30       0.93          4.08
ff, 1.98 V, -40 C   0.48      4.10       0.75          4.02
sf, 1.62 V, 125 C   0.73      4.30       0.85          4.16
sf, 1.98 V, 125 C   0.50      4.23       0.72          4.18
sf, 1.62 V, -40 C   0.83      4.20       0.95          4.08
fs, 1.62 V, 125 C   0.75      3.94       0.82          3.91
fs, 1.62 V, -40 C   0.83      4.01       0.85          3.91
=================== ========= ========== ============= ==============

The wire resistance adds 0.076 ns to the resolution time at ss, 1.62 V, 125 C against the "c" netlist (0.708 ns in the sign-off run), and moves the offset's mean at each corner by less than 0.3 mV and its sigma by at most 0.22 mV. The planted fault was not run on the "rc" netlist.

On the hand-sized amplifier the same command (on six cores, commit 132f096) gave -13.28 to 12.28 mV at sf, 1.98 V, 125 C and 0.785 ns, about 0.12 ns above its "c" figure of 0.665 ns.
