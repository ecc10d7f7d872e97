=======================
CI run on two cores
=======================

The CI job was run on a clean clone of commit 8e854a3, pinned to two cores with an empty HOME, by the command below from the clone's root.

::

    HOME=$(mktemp -d) /usr/bin/time -v taskset -c 0,1 bash .ci/run

The clone sat beside the project's own checkout, so that signoff's lock check could compare the locked files. The run installed the Python environment, built the netlists, layouts and bench decks of sram_cell, sense_amp, sram_array and sram_array_16x16 from source, ran the test suite and ran `signoff run signoff/sram.toml` whole. No other run used cores 0 and 1 during it. Its results are listed below.

=================================== =============================================
item                                result
=================================== =============================================
wall time                           1391 s (23 min 12 s under /usr/bin/time)
CPU time                            2198 s user, 93 s system
tests (`make test`)                 900 passed, 1 listed miss, in 282 s
lock, drc, lvs, pex                 pass, 15 s together
spec                                8 of 8 items pass, 480 s
faults                              shrink_sense_input_min caught; shrink_sense_input and shrink_pulldown not caught, both pending; 604 s
verdict                             SIGNOFF OPEN
=================================== =============================================

The figures of the binding rows, on the extracted cells, are given below. Each is mean minus (or plus) 3 sigma over 20 samples at the row's worst corner, except the area and the pattern row, which has no mismatch.

============== ===================== ====================
row            figure                worst corner
============== ===================== ====================
hold_snm       504.7 mV              sf, 1.62 V, -40 C
read_snm       200.9 mV              sf, 1.62 V, 125 C
write_margin   248.0 mV              fs, 1.62 V, 125 C
sa_offset      -12.87 to 10.82 mV    sf, 1.62 V, 125 C
sa_resolution  0.825 ns              ss, 1.62 V, 125 C
bitcell_area   6.1362 um2            layout
array_pattern  0 errors              tt, ss and ff
============== ===================== ====================

Every binding row is met. The stretch rows gave read_snm_aged 194.5 mV (sf, 1.62 V, 125 C) and bitline_swing 64.2 mV (ss, 1.62 V, 125 C), both met. The areas were 181.44 um2 for sense_amp, 308.7 um2 for sram_array and 1988.7 um2 for sram_array_16x16. The fault shrink_pulldown was not caught, with read SNM at 144.1 mV at sf, 1.98 V, 125 C, and its row in signoff/pending names its three attempts. The fault shrink_sense_input was not caught, with sa_offset at 27.85 mV at sf, 1.98 V, 125 C against the 30 mV row, and its row in signoff/pending gives the figure. The fault shrink_sense_input_min was caught, with sa_offset at 524.89 mV at sf, 1.98 V, 125 C. The faults section took 604 s with three faults, against 410 s with two in the run of commit d3c46f9. The listed miss is the bit-line estimate I * t / C held to 15 % in tests/test_bitline.py, which reads 22 % high (doc/sram_cell.rst, section 5.5). `make datasheet`, `padra size`, `padra contributions` and `padra age` are not part of the CI job; tests/test_age.py runs `padra age`'s code on 3 samples of the schematic cell. The run used 39 % of the 60 minute limit.

The pattern bench was measured on its own before it was added: one run at ss, 1.62 V, 125 C took 57 s of ngspice CPU on one core, and its three corners took 71 s of wall time on three cores (doc/sram_array.rst, section 5).
