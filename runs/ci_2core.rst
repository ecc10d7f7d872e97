=======================
CI run on two cores
=======================

The CI job was run once on a clean clone of commit 1f22c28, pinned to two cores with an empty HOME, by the command below from the clone's root.

::

    HOME=$(mktemp -d) /usr/bin/time -v taskset -c 0,1 bash .ci/run

The clone sat beside the project's own checkout, so that signoff's lock check could compare the locked files. The run installed the Python environment, built the netlist, layout and bench deck of sram_cell from source, ran the test suite and ran `signoff run signoff/sram.toml` whole. Its results are listed below.

=================================== =============================================
item                                result
=================================== =============================================
wall time                           177 s
CPU time                            273 s user, 22 s system
tests (`make test`)                 39 passed in 26.6 s
lock, drc, lvs, pex                 pass
spec                                5 of 8 items pass, the 3 open items pending
faults                              shrink_pulldown caught by spec:read_snm
verdict                             SIGNOFF OPEN
=================================== =============================================

The figures of the binding rows were hold_snm 483.7 mV, read_snm 148.7 mV, write_margin 295.5 mV and bitcell_area 6.41 um2, each met. The open items were sa_offset, sa_resolution and array_pattern, whose benches are not built yet. The plan's budget for the whole project is about 45 minutes on two cores. This run holds the bit cell alone and used 4 % of the 60 minute limit.
