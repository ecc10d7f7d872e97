==============================================
Sense amplifier with rc parasitics, outside CI
==============================================

The sign-off extracts the sense amplifier with "c" parasitics, because a run of its bench on the "rc" netlist takes about four times as long and the CI job could not hold the 320 runs of the bench and its planted fault. The sense bench was therefore run once on the "rc" netlist of commit 132f096, on six cores, by the command below from the project's root.

::

    signoff sim signoff/sram.toml sense --samples 20 -D sense_parasitics=rc

The run held 20 fixed-seed mismatch samples at each of the eight corners. Both rows of the sense amplifier were met, as listed below.

============== =============== =================== ================== ======
row            limit           figure              worst corner       status
============== =============== =================== ================== ======
sa_offset      -30 to 30 mV    -13.28 to 12.28 mV  sf, 1.98 V, 125 C  met
sa_resolution  1 ns            0.785 ns            ss, 1.62 V, 125 C  met
============== =============== =================== ================== ======

The offset's mean and sigma at each corner follow.

=================== ========= =========
corner              mean (mV) sigma (mV)
=================== ========= =========
tt, 1.80 V, 27 C    -0.33     4.05
ss, 1.62 V, 125 C   -0.73     4.12
ff, 1.98 V, -40 C   0.05      3.81
sf, 1.62 V, 125 C   -0.70     4.12
sf, 1.98 V, 125 C   -0.50     4.26
sf, 1.62 V, -40 C   -0.20     3.93
fs, 1.62 V, 125 C   -0.67     4.10
fs, 1.62 V, -40 C   -0.17     3.71
=================== ========= =========

The wire resistance adds about 0.12 ns to the resolution time at ss against the "c" netlist (0.665 ns in the sign-off run), and moves the offset's mean at each corner by less than 1 mV and its sigma by at most 0.4 mV. The planted fault was not run on the "rc" netlist.
