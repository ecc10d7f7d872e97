=========================
Proposal file of padra
=========================

1. Purpose
==========

A proposal holds the device sizes that Padra proposes for the bit cell and the sense amplifier, with the equation and corner behind each size and the figure that each row of the specification is predicted to reach. `padra size DATASHEET --first-cut` writes proposals/first_cut.toml from the ratio equations (padra.ratios). `padra apply PROPOSAL` writes its sizes into the schematics, and make then rebuilds the netlists and layouts. The file is TOML, read and written by padra.proposal, and a written file reads back unchanged. A cell whose sizes the equations cannot find within their bounds is named in the file as a miss, and the other cell's sizes are still proposed (section 3).

2. Tables
=========

The file has one [proposal] table, a [[miss]] table for every missed cell, one [[device]] table for every proposed device and one [[row]] table for every predicted row. The keys of [proposal] are listed below.

======== ======================================================
key      meaning
======== ======================================================
command  the command that wrote the file
method   "first cut", or the method of a later sizing step
======== ======================================================

The keys of [[device]] are listed below. A bit-cell device is named by its netlist instance (XPD1). A sense-amplifier device is named by its group in the generator's table (XINL stands for XINL1 to XINLn), and its finger count sets n.

======== ==============================================================================
key      meaning
======== ==============================================================================
cell     sram_cell or sense_amp
name     netlist instance (sram_cell) or group (sense_amp)
type     nfet_01v8 or pfet_01v8, as drawn
width    um, of one finger, at least 0.42 and on the 5 nm grid
length   um, at least 0.15 and on the 5 nm grid
fingers  1 for the bit cell; for a sense-amplifier group, the instances of the group
equation the relation that set the size, or "drawn size kept"
corner   the corner at which the relation was solved, empty where none
======== ==============================================================================

The keys of [[row]] are listed below. A one-sided row gives its bound in predicted. A two-sided row gives low and high in its place.

========== ==========================================================================
key        meaning
========== ==========================================================================
name       row of the specification
figure     BENCH.FIGURE, as the specification names it
unit       mV or ns
mean       predicted mean at the row's worst corner
sigma      predicted sigma there, from the kit's mismatch law
predicted  mean minus 3 sigma for a row with a minimum, mean plus 3 sigma for a maximum
low, high  mean minus and plus 3 sigma of a two-sided row
corner     the row's worst corner by the prediction
equation   the relation that predicts the figure
========== ==========================================================================

The keys of [[miss]] are listed below. The figures are those of the sizes with the greatest margin that the search tried, at their worst corner, rounded to 0.01 mV (0.001 ns). A cell has at most one [[miss]], because its search stops at its first missed row, and a missed cell has no [[device]] or [[row]] tables.

=========== ===============================================================================
key         meaning
=========== ===============================================================================
cell        the cell whose sizes are not proposed
name        the missed row of the specification
figure      BENCH.FIGURE, as the specification names it
unit        mV or ns
mean        predicted mean at corner
sigma       predicted sigma at corner
predicted   mean minus or plus 3 sigma of a one-sided row, as in [[row]]
low, high   mean minus and plus 3 sigma of a two-sided row
min, max    the row's limits, as the specification gives them
shortfall   distance of the guarded bound (3 sigma plus the 1.5 sigma guard band) past the limit, rounded up
corner      the worst corner of these sizes
sizes       the sizes with the greatest margin, in words
bound       the search's bound that stopped it
equation    the relation that predicts the figure, with the row's limit
=========== ===============================================================================

3. Missed rows
==============

Each search of the first cut has a bound: 2.00 um of pull-down width for read_snm, 1.00 um of pull-up length for write_margin, and 16 fingers a side for sa_offset, which tries every even input count and every latch count up to it. A row that is not cleared with the guard band within its bound is missed. `padra size --first-cut` then prints one line for the miss with the best figure and the bound, writes the proposal with the [[miss]] table and the other cell's sizes, and exits with status 1. The exit statuses are listed below.

====== ====================================================================================
status meaning
====== ====================================================================================
0      every row met, the proposal written
1      a row missed, the proposal written without the missed cell's sizes
1      an error, nothing written
2      an argument refused, nothing written
====== ====================================================================================

An error names its cause in its own line, and a miss is printed as in the example below, from `padra size tests/cases/first_cut/spec_hard_offset.toml --first-cut --output build/padra/hard_offset.toml` (the limits with sa_offset at ±15 mV, held at fs_1v62_m40).

::

    padra: sa_offset not met: best ±13.23 mV at mean ± 3 sigma, at fs_1v62_m40 with 4 input and 16 latch fingers a side, stopped at the bound of 16 fingers of each group; with the 1.5 sigma guard band it misses the limit of ±15 mV by 4.86 mV

The 3 sigma bound lies inside the limit in this example, and only the guard band puts it past. The sizing loop of the bit cell (`padra size` without `--first-cut`) starts from the first cut, so it stops with the same line when the bit cell is missed. A missed sense amplifier does not stop it.

4. Applying a proposal
======================

`padra apply` checks every device before it writes any file. It refuses a cell or device that the schematics do not hold, a type other than the drawn one, a size below the kit's least width or length or off its grid, more than one finger on a bit-cell device, and a sense-amplifier group whose mirror on the other side would differ or an input pair with an odd finger count, which the layout generator cannot draw. Bit-cell sizes go into the W and L lines of xschem/sram_cell.sch. Sense-amplifier sizes go into the table of xschem/sense_amp_sch.py, which then writes xschem/sense_amp.sch again. Applying the drawn sizes leaves all three files unchanged byte for byte.

A proposal with a [[miss]] is applied to the met cell alone. The missed cell keeps its drawn sizes, because the file holds no sizes for it, and `padra apply` prints a line naming the cell and its missed row and exits with status 0. A file that gives [[device]] tables for a cell it also names in a [[miss]] is refused.
