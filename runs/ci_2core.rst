=======================
CI run on two cores
=======================

The CI job was run on a clean clone of commit b2b84a3, pinned to two cores with an empty HOME, by the command below from the clone's root.

::

    HOME=$(mktemp -d) /usr/bin/time -v taskset -c 0,1 bash .ci/run

The clone sat beside the project's own checkout, so that signoff's lock check could compare the locked files. The run installed the Python environment, built the netlists, layouts and bench decks of sram_cell and sense_amp from source (the bit cell with the sizes of proposals/sram.toml), ran the test suite and ran `signoff run signoff/sram.toml` whole. No other run used the machine during it. Its results are listed below.

=================================== =============================================
item                                result
=================================== =============================================
wall time                           912 s (15 min 13 s under /usr/bin/time)
CPU time                            1245 s user, 70 s system
tests (`make test`)                 557 passed, 4 listed misses, in 203 s
lock, drc, lvs, pex                 pass
spec                                7 of 8 items pass, the open item pending, 308 s
faults                              shrink_sense_input caught by spec:sa_offset; shrink_pulldown not caught, pending; 384 s
verdict                             SIGNOFF OPEN
=================================== =============================================

The figures of the binding rows, on the extracted cells, were hold_snm 504.7 mV, read_snm 200.9 mV, write_margin 248.0 mV, bitcell_area 6.1362 um2, sa_offset -13.03 to 10.68 mV and sa_resolution 0.665 ns, each met. The stretch rows gave read_snm_aged 194.5 mV and bitline_swing 38.6 mV (ss, 1.62 V, 125 C), both met. The open spec item was array_pattern, whose array and bench are not built yet. The fault shrink_pulldown was not caught: its read SNM stayed at 144.1 mV at sf, 1.98 V, 125 C, and the row in signoff/pending names its three attempts. The shrink_sense_input fault took sa_offset to 47.1 mV at sf, 1.98 V, 125 C. The four listed misses are the three delvto-imbalance comparisons of the sense amplifier, two through the bench deck (datasheet of sense_amp, section 5.4) and one through the engine (doc/engine.rst, section 5), and the bit-line hand estimate I * t / C held to 15 % (tests/test_bitline.py), which is 24 % off. `make datasheet`, `padra size` and `padra contributions` are not part of the CI job. The run used 25 % of the 60 minute limit. Earlier runs of commits df90935, c830f08 and 6e805e2 gave the same figures and verdict in 954, 875 and 937 s.
