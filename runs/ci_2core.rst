=======================
CI run on two cores
=======================

The CI job was run on a clean clone of commit 1e2ab19, pinned to two cores with an empty HOME and a bare environment (no PYTHONDONTWRITEBYTECODE, python3 from /usr/bin), by the command below from the clone's root.

::

    env -i PATH=/usr/local/bin:/usr/bin:/bin PDK_ROOT=/opt/pdk PDK=sky130A PYTHON_EXE=/opt/eda/bin/python3 HOME= \
        /usr/bin/time -v taskset -c 0,1 bash .ci/run

The clone sat beside the project's own checkout, so that signoff's lock check could compare the locked files. The run installed the Python environment, built the netlists, layouts and bench decks of sram_cell, sense_amp, sram_array and sram_array_16x16 from source, ran the test suite and ran `signoff run signoff/sram.toml` whole. No other run used cores 0 and 1 during it. Its results are listed below.

=================================== =============================================
item                                result
=================================== =============================================
wall time                           1205 s (20 min 6 s under /usr/bin/time)
CPU time                            1862 s user, 87 s system
tests (`make test`)                 923 passed, 1 listed miss, in 249 s
lock, drc, lvs, pex                 pass, 15 s together
spec                                8 of 8 items pass, 428 s
faults                              shrink_sense_input and shrink_sense_input_min caught; shrink_pulldown not caught, pending; 506 s
verdict                             SIGNOFF OPEN
=================================== =============================================

The figures of the binding rows, on the extracted cells, are given below. Each is mean minus (or plus) 3 sigma over 20 samples at the row's worst corner, except the area and the pattern row, which has no mismatch.

============== ===================== ====================
row            figure                worst corner
============== ===================== ====================
hold_snm       504.7 mV              sf, 1.62 V, -40 C
read_snm       200.9 mV              sf, 1.62 V, 125 C
write_margin   248.0 mV              fs, 1.62 V, 125 C
sa_offset      -14.40 to 17.00 mV    fs, 1.62 V, -40 C
sa_resolution  0.887 ns              ss, 1.62 V, 125 C
bitcell_area   6.1362 um2            layout
array_pattern  0 errors of 86 bits   tt, ss and ff
============== ===================== ====================

Every binding row is met. The stretch rows gave read_snm_aged 194.5 mV (sf, 1.62 V, 125 C) and bitline_swing 64.2 mV (ss, 1.62 V, 125 C), both met. The areas were 184.26 um2 for sense_amp, 308.7 um2 for sram_array and 1988.7 um2 for sram_array_16x16. The fault shrink_pulldown was not caught, with read SNM at 144.1 mV at sf, 1.98 V, 125 C, and its row in signoff/pending names its three attempts. The fault shrink_sense_input was caught, with sa_offset at 31.95 mV at sf, 1.98 V, 125 C against the 30 mV row, and shrink_sense_input_min with 554.68 mV at the same corner. The listed miss is the bit-line estimate I * t / C held to 15 % in tests/test_bitline.py, which reads 22 % high (doc/sram_cell.rst, section 5.5). `make datasheet`, `padra size`, `padra contributions`, `padra characterise` and `padra age` are not part of the CI job; tests/test_age.py runs `padra age`'s code on 3 samples of the schematic cell. The run used 33 % of the 60 minute limit.
