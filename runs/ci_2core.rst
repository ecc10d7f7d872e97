=======================
CI run on two cores
=======================

The CI job was run on a clean clone of commit 0cfec79, pinned to two cores with an empty HOME, by the command below from the clone's root.

::

    HOME=$(mktemp -d) /usr/bin/time -v taskset -c 0,1 bash .ci/run

The clone sat beside the project's own checkout, so that signoff's lock check could compare the locked files. The run installed the Python environment, built the netlists, layouts and bench decks of sram_cell and sense_amp from source (the bit cell with the sizes of proposals/sram.toml, the sense amplifier with those of proposals/sense_amp.toml, trial 26 of its loop's study, doc/sense_amp.rst, section 2.5), ran the test suite and ran `signoff run signoff/sram.toml` whole. No other run used the machine during it. Its results are listed below.

=================================== =============================================
item                                result
=================================== =============================================
wall time                           1334 s (22 min 14 s under /usr/bin/time)
CPU time                            1861 s user, 97 s system
tests (`make test`)                 651 passed, 2 listed misses, in 315 s
lock, drc, lvs, pex                 pass
spec                                7 of 8 items pass, the open item pending, 439 s
faults                              shrink_sense_input and shrink_pulldown not caught, both pending; 541 s
verdict                             SIGNOFF OPEN
=================================== =============================================

The figures of the binding rows, on the extracted cells, were hold_snm 504.7 mV, read_snm 200.9 mV, write_margin 248.0 mV, bitcell_area 6.1362 um2, sa_offset -12.87 to 10.82 mV (mean minus and plus 3 sigma, both at sf, 1.62 V, 125 C) and sa_resolution 0.825 ns, each met. The sense amplifier's area (figure sense_amp.area_um2) was 181.44 um2. The stretch rows gave read_snm_aged 194.5 mV and bitline_swing 39.9 mV (ss, 1.62 V, 125 C), both met. The open spec item was array_pattern, whose array and bench are not built yet. The fault shrink_pulldown was not caught: its read SNM stayed at 144.1 mV at sf, 1.98 V, 125 C, and its row in signoff/pending names its three attempts. The fault shrink_sense_input was not caught on this amplifier: it took sa_offset to 27.85 mV at sf, 1.98 V, 125 C, inside the 30 mV row, and its row in signoff/pending gives the figure. The two listed misses are the bit-line estimate I * t / C held to 25 % and to 15 % in tests/test_bitline.py, which is 27 % off (doc/sram_cell.rst, section 5.5). `make datasheet`, `padra size` and `padra contributions` are not part of the CI job. The run used 37 % of the 60 minute limit.

The run took longer than the 1041 s of commit 0f1ce18, which held trial 34 of the loop (159.01 um2). The sized amplifier has 56 devices against 48 and a slower resolution (0.825 against 0.708 ns at ss, 1.62 V, 125 C), and an engine run of it took 2570 ms of CPU a sample against 2001 ms for trial 34 on the schematic (runs/characterise_schematic.rst). Its spec and faults sections took 439 and 541 s against 329 and 430 s. Two clean clones of commit 6329263, whose tree differs from this one only in documents and run records, gave the same figures and verdict on the same two cores in 1370 s and 1379 s while other runs used four to six further cores. A clean clone of commit bca45ae, which corrects one figure in the documents and adds one test of the sizing loop's sign-off check, gave the same figures and verdict on the same two cores in 1311 s with no other run on the machine, with 652 tests passed and the same 2 listed misses. Commit b2b84a3, with the hand-sized amplifier, had taken 912 s.
