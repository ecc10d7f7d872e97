=======================
CI run on two cores
=======================

The CI job was run once on a clean clone of commit 8ae8493, pinned to two cores with an empty HOME, by the command below from the clone's root.

::

    HOME=$(mktemp -d) /usr/bin/time -v taskset -c 0,1 bash .ci/run

The clone sat beside the project's own checkout, so that signoff's lock check could compare the locked files. The run installed the Python environment, built the netlists, layouts and bench decks of sram_cell and sense_amp from source, ran the test suite and ran `signoff run signoff/sram.toml` whole. Other runs shared the machine's other cores for part of the time. Its results are listed below.

=================================== =============================================
item                                result
=================================== =============================================
wall time                           1153 s
CPU time                            1597 s user, 76 s system
tests (`make test`)                 450 passed, 3 listed misses, in 243 s
lock, drc, lvs, pex                 pass
spec                                7 of 8 items pass, the open item pending, 363 s
faults                              shrink_pulldown caught by spec:read_snm, shrink_sense_input caught by spec:sa_offset, 530 s
verdict                             SIGNOFF OPEN
=================================== =============================================

The figures of the binding rows were hold_snm 483.7 mV, read_snm 148.7 mV, write_margin 295.5 mV, bitcell_area 6.41 um2, sa_offset -13.03 to 10.68 mV and sa_resolution 0.665 ns, each met, and the stretch row read_snm_aged gave 146.3 mV. The open item was array_pattern, whose array and bench are not built yet. The three listed misses are the delvto-imbalance comparisons of the sense amplifier, two through the bench deck (datasheet of sense_amp, section 5.4) and one through the engine (doc/engine.rst, section 5). The test suite grew with the CACE datasheet reader and the datasheet code by 118 tests, which take about a second; `make datasheet` itself is not part of the CI job. The run used 32 % of the 60 minute limit.
