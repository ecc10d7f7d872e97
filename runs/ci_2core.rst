=======================
CI run on two cores
=======================

The CI job was run on a clean clone of commit 0f1ce18, pinned to two cores with an empty HOME, by the command below from the clone's root.

::

    HOME=$(mktemp -d) /usr/bin/time -v taskset -c 0,1 bash .ci/run

The clone sat beside the project's own checkout, so that signoff's lock check could compare the locked files. The run installed the Python environment, built the netlists, layouts and bench decks of sram_cell and sense_amp from source (the bit cell with the sizes of proposals/sram.toml, the sense amplifier with those of trial 34 of its loop's study, doc/sense_amp.rst, section 2.5), ran the test suite and ran `signoff run signoff/sram.toml` whole. The sizing loop of the sense amplifier ran on two other cores of the machine during it, and a 500-sample engine run of the amplifier on four more. Its results are listed below.

=================================== =============================================
item                                result
=================================== =============================================
wall time                           1041 s (17 min 21 s under /usr/bin/time)
CPU time                            1426 s user, 81 s system
tests (`make test`)                 650 passed, 2 listed misses, in 255 s
lock, drc, lvs, pex                 pass
spec                                7 of 8 items pass, the open item pending, 329 s
faults                              shrink_sense_input and shrink_pulldown not caught, both pending; 430 s
verdict                             SIGNOFF OPEN
=================================== =============================================

The figures of the binding rows, on the extracted cells, were hold_snm 504.7 mV, read_snm 200.9 mV, write_margin 248.0 mV, bitcell_area 6.1362 um2, sa_offset -11.81 to 13.33 mV (mean minus 3 sigma at sf, 1.98 V, 125 C and mean plus 3 sigma at sf, 1.62 V, 125 C) and sa_resolution 0.708 ns, each met. The sense amplifier's area (figure sense_amp.area_um2) was 159.01 um2. The stretch rows gave read_snm_aged 194.5 mV and bitline_swing 46.2 mV (ss, 1.62 V, 125 C), both met. The open spec item was array_pattern, whose array and bench are not built yet. The fault shrink_pulldown was not caught: its read SNM stayed at 144.1 mV at sf, 1.98 V, 125 C, and its row in signoff/pending names its three attempts. The fault shrink_sense_input was not caught on this amplifier: it took sa_offset to 28.33 mV at sf, 1.98 V, 125 C, inside the 30 mV row, and its row in signoff/pending gives the figure. The two listed misses are the bit-line estimate I * t / C held to 25 % and to 15 % in tests/test_bitline.py, which is 28 % off (doc/sram_cell.rst, section 5.5). `make datasheet`, `padra size` and `padra contributions` are not part of the CI job. The run used 29 % of the 60 minute limit. A run of the same tree with its changes not yet committed, on the same cores while other runs used four further cores, gave the same figures and verdict in 1097 s. A clean clone of commit f82fe0e, which adds the loop's report and proposal and changes only documents and records, gave the same figures and verdict in 913 s on the same two cores, with no other run on the machine after its first 9 minutes. Commit b2b84a3, with the hand-sized amplifier, had taken 912 s.
