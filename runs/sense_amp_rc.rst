==============================================
Sense amplifier with rc parasitics, outside CI
==============================================

The sign-off extracts the sense amplifier with "c" parasitics, because a run of its bench on the "rc" netlist takes about four times as long and the CI job could not hold the 320 runs of the bench and its planted fault. The sense bench was therefore run on the "rc" netlist of the sized amplifier (the sizes of proposals/sense_amp.toml, trial 26 of its loop), pinned to two cores, by the command below from the project's root, in a checkout of commit 7526237 with the proposal applied (the tree of commit f625851). It took 25 min 37 s of wall time; for its last 7 minutes a bit-line run at low priority shared the same two cores.

::

    signoff sim signoff/sram.toml sense --samples 20 -D sense_parasitics=rc -j 2

The run held 20 fixed-seed mismatch samples at each of the eight corners. Both rows of the sense amplifier were met, as listed below.

============== =============== =================== ================== ======
row            limit           figure              worst corner       status
============== =============== =================== ================== ======
sa_offset      -30 to 30 mV    -13.41 to 12.16 mV  sf, 1.98 V, 125 C  met
sa_resolution  1 ns            0.900 ns            ss, 1.62 V, 125 C  met
============== =============== =================== ================== ======

The offset's mean and sigma at each corner follow, beside those of the "c" netlist from `signoff sim signoff/sram.toml sense -j 4`, which runs the sign-off's bench with its samples.

=================== ========= ========== ============= ==============
corner              mean (mV) sigma (mV) mean, "c"     sigma, "c"
=================== ========= ========== ============= ==============
tt, 1.80 V, 27 C    -0.55     4.17       -0.97         3.91
ss, 1.62 V, 125 C   -0.78     4.14       -1.00         3.86
ff, 1.98 V, -40 C   -0.28     4.08       -0.90         3.67
sf, 1.62 V, 125 C   -0.70     4.22       -1.03         3.95
sf, 1.98 V, 125 C   -0.62     4.26       -1.10         3.91
sf, 1.62 V, -40 C   -0.43     4.05       -0.88         3.69
fs, 1.62 V, 125 C   -0.70     3.90       -0.95         3.74
fs, 1.62 V, -40 C   -0.50     3.85       -0.82         3.64
=================== ========= ========== ============= ==============

The wire resistance adds 0.075 ns to the resolution time at ss, 1.62 V, 125 C against the "c" netlist (0.825 ns), moves the offset's mean at each corner by 0.22 to 0.62 mV, always upwards, and raises its sigma by 0.11 to 0.41 mV. With the same 20 draws at every corner, a sigma estimate spreads by about 16 %, 0.6 mV, so the sigma changes lie inside one spread; the common upward shift of the mean was not run down. The resolution row keeps 0.100 ns of room with "rc". The planted fault was not run on the "rc" netlist.

On trial 34 of the loop, drawn before the proposal, the same command gave -11.97 to 13.82 mV at ss, 1.62 V, 125 C and 0.784 ns, 0.076 ns above its "c" figure of 0.708 ns, with its sigma moved by at most 0.22 mV. On the hand-sized amplifier (on six cores, commit 132f096) it gave -13.28 to 12.28 mV at sf, 1.98 V, 125 C and 0.785 ns, about 0.12 ns above its "c" figure of 0.665 ns.
