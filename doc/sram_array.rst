======================================
sram_array: bit-cell array datasheet
======================================

1. Design
=========

The array tiles the drawn bit cell, sram_cell, in rows and columns with mirrored neighbours, and adds one precharge and equalise row of three pfets per column, gated by PRE_B. It comes as two cells from one schematic generator and one layout generator. sram_array (16 rows x 2 columns) keeps the full bit-line load of 16 cells and carries the pattern bench of the row array_pattern. sram_array_16x16 (16 x 16) is a cell of its own for DRC, LVS and extraction, because only the full array holds both kinds of column seam. Word-line drivers, write drivers and sense amplifiers are not part of either cell.

The ports are listed below, in the order of the subckt.

============================ ========= ===============================================
port                         direction function
============================ ========= ===============================================
WL0 to WL15                  input     word lines, active high
BL0, BLB0, BL1, BLB1, ...    inout     bit lines of each column
PRE_B                        input     precharge and equalise, active low
VDD                          supply    1.8 V rail, also every n-well tie
VSS                          supply    ground, also every substrate tie
============================ ========= ===============================================

xschem/sram_array_sch.py writes both schematics and their symbols (xschem/sram_array.sch, xschem/sram_array_16x16.sch and the .sym files). Each bit is an sram_cell instance of its own, xr<row>c<column>, on the word line of its row and the bit lines of its column. The precharge row holds the devices below in every column c.

======== ========== =================================== ======== ========
device   type       role                                W (um)   L (um)
======== ========== =================================== ======== ========
XPBL<c>  pfet_01v8  precharges BL<c> to VDD             1.20     0.15
XPBLB<c> pfet_01v8  precharges BLB<c> to VDD            1.20     0.15
XPEQ<c>  pfet_01v8  equalises BL<c> and BLB<c>          0.60     0.15
======== ========== =================================== ======== ========

2. Precharge first cut
======================

A write leaves one bit line at 0 V. Its precharge pfet, gate at 0 V and source at vdd, must bring it back to within 10 mV of vdd in the write cycle's precharge phase of 1 ns at ss, 1.62 V, 125 C. With C the column's capacitance and i(V) the pfet's current per um of width at line voltage V, the phase lasts t = C / W times the integral of dV / i(V) from 0 V to vdd - 10 mV, so W = C times that integral over t. The equaliser is not counted. `.venv/bin/python3 doc/precharge_first_cut.py --bench build/signoff/sram.sim.pattern/spec/pattern/ss_1v62_125`, run after `signoff extract signoff/sram.toml sram_array sense_amp` and the pattern bench at ss, gives the following.

================================================= ==========================================
item                                              value
================================================= ==========================================
column capacitance, BL0 from vdd - 0.1 V to 0.1 V 38.84 fF
pfet current at 0 V, per um                       134.6 uA
integral of dV / i                                29.160 V/mA um
least precharge width                             1.133 um
drawn precharge and equaliser widths              1.20 and 0.60 um
restore time, first cut                           0.944 ns, 0.629 ns with the equaliser counted
restore time, pattern bench                       0.775 to 0.825 ns over 46 phases
================================================= ==========================================

The column capacitance is measured, not summed: a deck of the extracted array with one extracted sense amplifier per column, every word line low, PRE_B high and SAE low, draws a constant 20 uA from BL0 while BLB0 is held at vdd, and C is the charge over the fall. The drawn width is 1.20 um, 6 % over the least width, and the equaliser has half of it. The bench's restore time, from the start of each precharge phase after a write to both lines of every column back within 10 mV of vdd, lies between the first cut's figures for the precharge pfet alone and with the equaliser counted as a second pfet of its width, so the two methods agree far better than a factor of 2.

3. Layout
=========

layout/sram_array.tcl draws both arrays. It reads the rows, the columns and the precharge sizes from the array's netlist, and places the bit cell from the .mag that layout/sram_cell.tcl leaves in build/layout, so the array holds the drawn cell as a subcell. It stops with an error on a netlist whose bit cells do not fill an even number of rows and columns once each, on a missing or mis-typed precharge device, on precharge devices of unequal sizes, and on a width under 0.42 um. It writes no GDS while Magic's full DRC reports an error.

Columns are mirrored in x and rows in y, alternately. The cell's box is 2.52 x 2.435 um. The table below gives the seams.

================================= ======= ===============================================================
seam                              gap     what sets it
================================= ======= ===============================================================
columns, n-well sides             0       the n-wells join
columns, bit-line sides           0.34 um the two columns' n-wells, 0.93 um apart in the cells, must be 1.27 um apart
rows, n-well sides                0.11 um the pull-up gates' poly ends, 0.05 um inside each cell, must be 0.21 um apart
rows, word-line sides             0.17 um the word-line contact pads, 0.02 um inside each cell, must be 0.21 um apart
================================= ======= ===============================================================

Only sram_array_16x16 holds the bit-line seam, and the first draft of the generator, with a 20 nm gap there, passed Magic's DRC on sram_array and failed it on sram_array_16x16 for n-well spacing. The generator paints the word-line and supply rails across every row and the bit lines down every column, over the gaps, and fills the n-well across the gaps of the n-well rows. The implant gaps at the seams are left to Magic's GDS output, and the kit's KLayout deck finds no implant error there.

The precharge row lies 0.1 um above the top row, in one n-well with an n-tap strip under its VDD rail. In each column the precharge pfets share one horizontal diffusion (BL contact, gate, VDD contacts, gate, BLB contact) and the equaliser has its own, with its gate in the middle. A poly bar joins every gate to the PRE_B rail, with a contact in each column. The bit-line contacts of both diffusions sit under the metal 2 bit lines, on via stacks. VSS and VDD straps in metal 2 stand 0.6 um off the outer bit lines, on the left and the right, on a via at every rail. Straps 0.1 um off loaded the outer BL about 4.5 fF more than its BLB in the extracted netlist, and an unequal load turns the amplifier's kick into a differential error (doc/sense_amp.rst, section 6). Every port is labelled on metal in the top cell: the word lines and PRE_B on metal 1 at the left, the bit lines on metal 2 in the bottom row, VDD and VSS on their straps.

The figures below come from `signoff run signoff/sram.toml --only drc,lvs,pex -v`, and each box from the last line of the generator's log in build/layout.

================ ================ ========== ============ ======= =============
cell             box              area       wiring       devices ports
================ ================ ========== ============ ======= =============
sram_array       6.92 x 44.61 um  308.7 um2  106.5 fF     198     23
sram_array_16x16 44.58 x 44.61 um 1988.7 um2 818.8 fF     1584    51
================ ================ ========== ============ ======= =============

Both pass the kit's KLayout deck and Magic's full rules, and LVS with sizes. Each is extracted with "c" parasitics, and the pattern bench runs on the extracted sram_array.

4. Pattern bench
================

xschem/tb_pattern.sch, written by xschem/tb_pattern_sch.py from padra.pattern, places sram_array, one drawn sense_amp per column on its bit lines with the sense bench's 5 fF loads on OUT and OUTB, and xschem/sense_timing.sym, which holds the one WL-to-SAE delay (doc/sense_amp.rst, section 6). The word lines, PRE_B, SAE and the write data are ideal sources of the bench. A write pulls BL or BLB of each column low through an ideal switch (50 Ohm on, 1 TOhm off), open during reads.

The bench writes a checkerboard into every row (bit (r, c) is 1, Q high, where r + c is even) and reads every row, then writes and reads the inverse. Reads in that pass come at least sixteen cycles after a write, so the bench goes on with reads that follow a write one or two cycles after a read, listed below with words given column 0 first (10 is Q high in column 0). Each read expects the word last written to its row, 43 reads and 86 bits in all.

============ ==========================================================================
part         operations
============ ==========================================================================
corner rows  write 10 into row 0 and 01 into row 15, read both, write the inverse into both, read both
single       W0=10, W1=01, W2=10, R2; W0=01, W1=10, R0; W0=10, R0; W1=01, R0; W1=10, R1; W0=01, W2=01, R1; R0
============ ==========================================================================

padra.pattern holds the steps and builds the sources' waveforms from them. Each cycle starts with its precharge phase. The table below gives one cycle of each kind, from the end of its precharge phase; every edge is 20 ps.

========================================== ======= ================================
event                                      write   read
========================================== ======= ================================
precharge phase, PRE_B low                 1.0 ns  4.0 ns
data switch closes                         50 ps   none
word line starts to rise                   100 ps  50 ps
SAE at half swing                          none    t_wl_sae after WL at half swing
word line starts to fall                   620 ps  as SAE starts to rise
data switch starts to open                 670 ps  none
OUT and OUTB sampled, SAE starts to fall   none    1.60 ns
end of cycle                               0.74 ns 1.68 ns
========================================== ======= ================================

The word line falls as SAE rises, because the amplifier's input pair kicks both bit lines down when it fires, and a cell whose word line stayed high would see that kick. With the word line high, the line that a read leaves high falls to between 1028 and 1038 mV at ss, 1.62 V, 125 C within 0.3 ns of SAE (high_low_mv of `signoff sim signoff/sram.toml bitline --samples 20 -j 6`). A read's precharge phase is the longer one because the amplifier must sit with SAE low before it fires again: after a decision, its low latch node takes 1.07 ns at ss, 1.62 V, 125 C to come back to 90 % of vdd through its precharge pfets, and 1.64 ns to within 20 mV of vdd (`.venv/bin/python3 doc/sense_reset.py` on the extracted amplifier; 1.36 ns at tt and 1.24 ns at ff to within 20 mV). The bench keeps SAE low for at least 4.11 ns before every read, and tests/test_pattern.py holds that to the 4.0 ns of padra.pattern. The whole pattern lasts 324.28 ns.

padra.measure reads OUT and OUTB of each column where SAE falls through 90 % of vdd. A bit is 1 with OUT at 90 % of vdd or more and OUTB at 10 % or less, 0 the other way round, and any other pair, both high, both low or unresolved, counts as wrong. errors is the count of bits read wrong. A count of samples other than the 43 reads, or a sample outside its read's access phase, fails the run. The bench also prints the largest distance of a bit line from vdd and the largest BL-BLB difference as each precharge phase ends (precharge_mv, equalise_mv), and the same over the phases that precede a read (read_precharge_mv, read_equalise_mv). tests/test_pattern.py holds the count to one wrong bit in the first and in the last read, an undecided and an unresolved output, a missing, an extra and a misplaced sample, a garbled file, outputs 1 mV either side of both limits, and, as the second method of the count, the inverse of the written pattern as the expectation, which counts every bit wrong.

5. Results
==========

The row array_pattern on the extracted sram_array is given below, from `signoff run signoff/sram.toml -j 4` (no mismatch).

=============== ====== ============ =========== ================= ================
corner          errors precharge_mv equalise_mv read_precharge_mv read_equalise_mv
=============== ====== ============ =========== ================= ================
tt_1v80_27      0      11.7 mV      0.62 mV     6.61 mV           0.51 mV
ss_1v62_125     0      24.8 mV      1.56 mV     5.95 mV           0.42 mV
ff_1v98_m40     0      9.60 mV      0.58 mV     7.60 mV           0.57 mV
=============== ====== ============ =========== ================= ================

Every bit of the 86 is read right at the three corners, the reads that follow writes among them. The same sequence read every bit right at ss, 1.62 V, -40 C and fs, 1.62 V, -40 C without mismatch, and in 8 samples each at tt and at ss, 1.62 V, 125 C with the kit's mismatch models (runs/pattern_after_writes.rst). The sense amplifier precharges DL and DR with XA and XB while SAE is low, so a write's swing, which couples into them through the input gates, is gone before the next read fires it.

Before every read both bit lines lie within 7.6 mV of vdd and within 0.6 mV of each other. The larger precharge_mv comes from the 1 ns phases that precede a write, where the bit lines have not yet recovered the lift that the amplifier's input gates give them while its internal nodes charge back up after SAE falls. A write then drives one line to 0 V, so the lift costs nothing there.

6. Open items
=============

- The pattern bench runs without mismatch in the sign-off. The kick of the amplifier on the floating bit lines depends on how long it sat unfired and on the capacitance of each bit line ("sense_amp: sense amplifier datasheet", section 6). The sequence was run with the kit's mismatch outside CI only, 8 samples at each of two corners.
- The full array's pattern, March C- at tt, ss and ff outside CI, is not run yet (padra:study:array_16x16).
- No row of the specification holds the amplifier's latch reset, 1.64 ns at ss, against the read's 4 ns precharge phase.
