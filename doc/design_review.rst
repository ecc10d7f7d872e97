====================
Design review table
====================

1. Findings on the plan
=======================

The findings below are those of the document "Design review of the plan", with the rows of its section on the array, the mismatch contributions and the amplifier's loop as 13 to 16, each with the project's response. A row names the test or run that covers the finding, or says that none does yet and which open item in signoff/pending holds it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - 1
     - The mismatch law put the nfet's geometry factor on the pfet's draw too, which overstates the pull-up's sigma about fourfold.
     - high
     - One law per device type, with A and G read from the kit, is part of the engine.
     - padra.kit reads the law per device type from the kit's model files, with G on the nfet's draw only (tests/test_kit.py). tests/test_engine_law.py reads back the delvto of 800 instances per group from one kit Monte Carlo run (tt, seed 10,001). The measured sigma over the law's was 1.036 and 1.034 for the nfet at 0.42/0.15 and 5/1 um, and 0.939 and 1.018 for the pfet, each within the test's 10 %.
   * - 2
     - The budget screen named write margin as binding, while read SNM binds with minimum devices.
     - high
     - The first cut starts the pull-down at 0.64 um and sizes read SNM first (datasheet of sram_cell, section 2).
     - The bit cell's sign-off run (runs/ci_2core.rst), where read_snm and write_margin are met after extraction. runs/first_cut.rst compares the ratio first cut with 200 engine samples. Read SNM and write margin are both sized to clear their rows by 1.5 sigma, and the simulation finds write margin binding, as the equations predict.
   * - 3
     - A read butterfly with a third stable state crosses five times, and a three-crossing lobe finder errors out or reports the inner eye.
     - medium
     - padra.measure takes each lobe as the eye next to its stored state, and one crossing gives 0.
     - tests/test_measure.py (butterflies of one, three and five crossings), and the Seevinck method in tests/test_second_methods.py, which counts a middle state as lost.
   * - 4
     - The aged read bench addressed the pull-ups by schematic name, which the extracted netlist renumbers.
     - medium
     - The aged read bench finds both pfets by their drain and gate nets.
     - tests/test_aged_read.py finds the pull-ups of a renumbered netlist whose drain and source are swapped, and fails on a netlist with a third pfet or one pull-up missing. signoff prints read_snm_aged for the extracted cell at its three corners (doc/aging.rst, section 4).
   * - 5
     - CI did not fit 60 minutes on 2 cores.
     - high
     - One deck per cell, the array trimmed in CI, and the budget recounted.
     - The whole CI run on 2 cores in runs/ci_2core.rst, with the bit cell, the sense amplifier, both arrays and the pattern bench at three corners: 1205 s of the 60 minutes on commit 1e2ab19.
   * - 6
     - A 1 sigma guard band does not survive the spread of the 20-sample estimate of mean minus 3 sigma.
     - medium
     - The sizing loop (padra.optimise) requires each row to clear its limit by 1.5 sigma beyond mean minus 3 sigma, and verifies the best trial with 500 samples and `signoff sim` at 20 samples on the extracted cell. The sized bit cell clears read SNM by 7.1 sigma and write margin by 1.6 sigma at their worst corners over 500 samples.
     - runs/size.rst sets the 20-sample sign-off figure of every row and corner beside the 500-sample one, and tests/test_optimise.py checks the band with a row just inside and just outside it. The amplifier's loop ran its 40-trial study, and its 500-sample verification on the schematic refused trial 34, which the 40-sample screen had placed inside the band (datasheet of sense_amp, section 2.5). The loop went on and proposed trial 26, which held the band over 500 samples by 3.54 mV at least (runs/size_sense_amp.rst). The drawn amplifier holds trial 26.
   * - 7
     - The optimiser took Magic's box as the area, while signoff measures the written GDS with its implants.
     - high
     - padra.area takes the area from the GDS that the generator writes, over every layer and cell.
     - signoff's bitcell_area row on the written GDS. tests/test_area.py holds padra.area's box of the built cell to KLayout's, and the box of a generator run on the built sizes to the built cell's. padra.area gave 6.1362 um2 for the sized cell and 6.411825 um2 for the first drawn sizes, each equal to the sign-off's sram_cell.area_um2 (doc/sram_cell.rst, section 3); the sign-off figure is not compared inside the test suite.
   * - 8
     - No nfet model exists below 0.42 um, so the pull-down patch cannot shrink further and may not be caught.
     - medium
     - The patch shrinks XPD1 to 0.42 um and is tried on the drawn sizes. A miss is listed, and the cell is never resized for it.
     - The shrink_pulldown fault in signoff/sram.toml is not caught by the sized cell, and the row sram:faults:shrink_pulldown in signoff/pending holds it as out of reach with three attempts (doc/sram_cell.rst, section 5.1). With XPD1 at 0.42 um the read SNM keeps 144.1 mV at sf, 1.98 V, 125 C against the 60 mV row. At 0.36 um the kit's corner libraries have no model. On the bit-line bench at ss, 1.62 V, 125 C the patched extracted cell lowered the swing at SAE from 54.1 to 47.1 mV (mean of 20 samples), read correctly and held Q in every sample.
   * - 9
     - After extraction each finger draws its own mismatch with a larger nfet G, so the sense offset can double after layout.
     - high
     - Draws per finger, fingers of at least 0.42 um, offset sized on the drawn fingers.
     - The sense amplifier's schematic has one instance per drawn finger, and its first cut uses the kit's law per finger (datasheet of sense_amp, section 2). sa_offset is met after extraction in the sign-off run, and the datasheet gives the offset sigma of the extracted cell beside the schematic's over 300 samples. padra.engine draws every extracted finger on its own with its own width. For the sized amplifier, over 500 samples at ss, 1.62 V, 125 C, it gives an offset sigma of 4.34 mV on the extracted netlist and 5.74 mV on the schematic, against 4.20 and 5.85 mV from the kit's own draws over 300 samples (datasheet of sense_amp, section 5.2). The extracted sigma is the lower one, so the finding's doubling after layout was seen in none of the three amplifiers drawn so far (the hand-sized one, trial 34 and trial 26 of the loop).
   * - 10
     - ngspice's reset wipes delvto set by alter, so a bisection by alterparam and reset would run without mismatch.
     - high
     - Inputs are stepped by alter on sources, and engine decks never reset.
     - The sense bench steps both bit-line sources by alter and never resets. tests/test_sense_second_methods.py adds delvto to one input device from its own value through the bench. On the sized cell it gives +21.00 and -20.50 mV for 20 mV on either side, within the test's 10 % (datasheet of sense_amp, section 5.4); on the hand-sized cell it gave 13 to 15 % over, which was a listed miss until the sized cell replaced it. The engine reads every delvto back after each sample and fails when it is not nominal plus draw. tests/test_engine.py shows the draws surviving the whole bit-cell bench and a reset planted in the engine's deck being caught. tests/test_engine_sense.py applies 20 mV to the BL input fingers of the sized cell through the engine and gets +20.50 mV, one 0.5 mV search step from the bench deck's +21.00 mV and inside the test's 1 mV between the two paths (`.venv/bin/python3 -m pytest -s tests/test_engine_sense.py`), and its 10 % check against 20 mV is met.
   * - 11
     - A delay timed to the first output crossing also times a wrong decision.
     - low
     - The delay is timed on the expected output.
     - tests/test_sense_measure.py, where a reversed input and a decision on the wrong output each fail the delay measure.
   * - 12
     - Small consecutive ngspice seeds give serially correlated first draws, which understated sigma in the plan's screen.
     - medium
     - Every kit Monte Carlo run of the project uses seeds of 10,001 and up, or draws with numpy.
     - The engine draws with numpy, seeded per run, corner and sample. tests/test_engine_kit.py compares the engine with 80 processes of the kit's tt_mm section at seeds 10,001 to 10,080, and tests/test_engine_law.py uses seed 10,001. The sign-off's own samples use seeds 1 to 20 (seen in its run decks). Its figures agree with the engine's 500-sample figures within their spread at every corner (runs/characterise_extracted.rst).
   * - 13
     - The fault patches edit exact lines, so after `padra apply` writes an amplifier proposal with other input fingers, `patch --dry-run` fails on every hunk and the faults check fails on the first landing of any resized cell.
     - medium
     - A script in tests/faults writes both patches from the drawn schematics, shrinking relative to the drawn size, and a shrink below 0.42 um is a listed miss.
     - tests/faults/write_patches.py writes both patches from xschem/sram_cell.sch and xschem/sense_amp.sch (XPD1 to 0.42 um, every BL-side input finger to 0.9 of its drawn width on the 5 nm grid) and refuses a width under 0.42 um. tests/test_faults.py applies each committed patch to a copy with `patch --dry-run`, checks that the committed patches are what the script writes now, and fails a patch run against a schematic whose width has moved. On the drawn amplifier the input patch (1.975 to 1.780 um) is caught, with sa_offset at 31.95 mV at sf, 1.98 V, 125 C against the 30 mV row (`signoff run signoff/sram.toml`). Without the precharge pfets of DL and DR it had reached 27.85 mV and stood in signoff/pending, and the cell was not resized for it.
   * - 14
     - The offset's nominal value lies within the 0.5 mV bisection step of zero at every corner, so ranking the corners by the nominal figure picks one by bisection noise.
     - medium
     - The screen's corners for sa_offset are the two of largest mean plus 3 linear sigma, from the mismatch contributions at all eight corners of the first trial.
     - padra.optimise ranks the corners of sa_offset by least linear margin in the first trial that runs the contributions at all its corners, and screens every later trial there. tests/test_size_sense.py picks the first of two corners (mean 0.1 mV, sigma 4.3 mV against mean 0.4 mV, sigma 3.6 mV) given in both orders, and the report that `padra size --cell sense_amp` writes sets the screen's worst corner beside the worst corner of the 500-sample verification (tests/test_size_sense.py). In runs/size_sense_amp.rst the screen's worst corner of the proposal, ss, 1.62 V, 125 C, differs from the 500-sample worst, sf, 1.62 V, 125 C, whose guard margins differ by 0.48 mV.
   * - 15
     - The pattern bench runs without mismatch, where the amplifier's mean offset is under 0.5 mV, so it cannot be the third attempt at the pull-down fault.
     - low
     - The third attempt is the bit-line bench with the patched extracted cell, and the row stands as out of reach with 144.1 mV as its best figure.
     - The bit-line run of the patched and the unpatched extracted cell at ss, 1.62 V, 125 C in doc/sram_cell.rst, section 5.1, the faults section of the sign-off, and the row sram:faults:shrink_pulldown in signoff/pending, which names the three attempts.
   * - 16
     - When SAE fires, the amplifier's input pair kicks both bit lines down, and with the word line still high BLB fell to 0.83 V at ss, 1.62 V, 125 C.
     - low
     - The pattern bench lowers the word line as SAE rises, and the amplifier's loop reports the proposal's bit-line swing and kick.
     - The bit-line bench now prints high_low_mv, the lowest that BLB falls to after SAE rises, within the bench's 0.3 ns after SAE (padra.measure, tests/test_size_sense.py). With the drawn amplifier, trial 26 of its loop, it lay between 1029.7 and 1039.6 mV over 20 samples at ss, 1.62 V, 125 C (`signoff sim signoff/sram.toml bitline --samples 20 -j 2`), and with trial 34, drawn before it, between 1076.2 and 1091.1 mV; with the hand-sized amplifier the bit-line runs of doc/sram_cell.rst, section 5.1, had seen BLB at 0.960 V 0.3 ns after SAE, and the cell held Q. runs/size_sense_amp.rst sets the loop's proposal, trial 26, beside the hand-sized amplifier at the same corner: BLB's least low was 1029.7 against 955.7 mV, with input capacitances of 14.89 and 16.11 fF and swings of 39.90 and 38.58 mV mean minus 3 sigma. The pattern bench lowers the word line as SAE rises and reads all 64 bits right on the extracted 16 x 2 array at tt, ss and ff (doc/sram_array.rst, section 5).

2. Cases from the second review
===============================

A second reading of the plan gave four further cases. None of them was simulated when it was found, because each concerned a part that was not built yet. Each rule is written into the description of its open item in signoff/pending. Case A is now checked by the sense bench's tests and case B by the bit-line bench's.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - A
     - Both sense outputs can rise together before the latch regenerates, so a delay timed to the first crossing of the expected output can read short, and a wrong decision can still cross briefly.
     - medium
     - The delay runs from SAE at 50 % to the last vdd/2 crossing of either output, and the expected output must be high and the other low at the end of the run.
     - tests/test_sense_measure.py, with a losing output that crosses vdd/2 and falls back after the winner has risen, and with both outputs' end states checked.
   * - B
     - The bit-line and pattern benches each choose their own sense-enable time, so the swing row and the pattern row can both pass at timings that disagree.
     - medium
     - One WL-to-SAE delay, 60 ps, long enough to meet the swing row at ss with a stated guard and to read right after the amplifier sat unfired, is written once in xschem/sense_timing.sym and quoted in the sense amplifier's datasheet (section 6).
     - The bit-line bench and the pattern bench place the symbol. tests/test_bitline.py holds the datasheet's quoted delay to it and checks that the bench deck carries the one parameter, and tests/test_pattern.py checks that the pattern bench's waveforms stay in order at that delay.
   * - C
     - A 16x2 array holds only one of the two column seams of a mirrored array, and the full array gets no DRC or LVS.
     - medium
     - The full 16x16 array is a cell of its own for DRC and LVS, and the trimmed array serves the pattern bench.
     - sram_array_16x16 passes DRC, LVS with sizes and extraction in `signoff run signoff/sram.toml`. Its first draft, with a 20 nm gap at the bit-line seam, passed Magic's DRC as sram_array and failed it as sram_array_16x16, because the two columns' n-wells stood 0.95 um apart against 1.27 um; the gap is now 0.34 um (doc/sram_array.rst, section 3).
   * - D
     - Ageing both pull-ups at once hides the worst case, a cell that holds one value and stresses one pull-up only.
     - medium
     - Each sample ages XPU1 alone, XPU2 alone and both, and the lowest read SNM is printed.
     - tests/test_aged_read.py checks that the printed figure is the lowest of the three cases, with unequal cases in every order. In 44 of the 60 runs of `signoff sim signoff/sram.toml aged_read` one pull-up aged alone gave a lower read SNM than both aged (counted from the runs' command logs).

3. Findings while building the array
=====================================

The array's pattern bench found the faults of the column below, which no bench before it could show. Each was run down on the extracted array and amplifiers, and the design was changed or the fault is held open as listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - E
     - After a decision the amplifier's low latch node needs 3.48 ns at ss, 1.62 V, 125 C to come back within 20 mV of vdd through the latch's 1 um precharge pfet. A read cycle with 1 ns of precharge read 32 of 64 bits wrong at every corner.
     - high
     - A read's precharge phase lasts 4 ns, so that SAE stays low at least 4.11 ns before every read. The reset is not a row of the specification. With DL and DR precharged as well (finding H) it takes 1.64 ns at ss.
     - `.venv/bin/python3 doc/sense_reset.py` (reset times at tt, ss and ff), tests/test_pattern.py (SAE low for at least padra.pattern's 4.0 ns before every read), and the row array_pattern.
   * - F
     - With the word line down as SAE rises, the amplifier's input pair kicks both floating bit lines down, and any difference between the two lines' capacitance turns part of the kick into a differential error. The first read after the amplifier sat unfired for 30 ns came out wrong at ss with up to 33.7 mV of swing (30 ps delay), while the other reads came out right with 19.6 mV.
     - high
     - The WL-to-SAE delay rose from 40 to 60 ps by a rule that adds this read to the swing rule (doc/sense_amp.rst, section 6).
     - `.venv/bin/python3 doc/pattern_delay.py` at ss, and the row array_pattern at tt, ss and ff. The kick's spread under mismatch was not measured.
   * - G
     - Supply straps 0.1 um from the outer bit lines load the outer BL about 4.5 fF more than its BLB, and with finding F the first reads then fail up to 46 ps at ss, against 30 ps with the straps 0.6 um off.
     - medium
     - The straps stand 0.6 um off the outer bit lines.
     - `.venv/bin/python3 doc/pattern_delay.py --jobs 5 30 35 40 46 48` on a copy with the straps 0.1 um off (errors from 30 to 46 ps, none at 48 ps) and on the drawn array (doc/sense_amp.rst, section 6), and the row array_pattern.
   * - H
     - Reads soon after a write returned 1 for 0 at ss: the write coupled into DL and DR, which floated while SAE was low.
     - high
     - Pfets precharge DL and DR while SAE is low.
     - The reads after writes of array_pattern.
   * - I
     - The bit-line bench's 64.2 mV at ss was quoted for budgets in the array, whose reads swing less.
     - low
     - Both datasheets name the bench's loose column.
     - The read-after-idle table of the sense amplifier's datasheet, section 6.


4. Review of the 3.3 V variant, the amplifier's extracted trials and the fault definitions
==========================================================================================

The rows below are those of the section of the same name in the document "Design review of the plan", numbered as there, each with the project's response.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - 17
     - The sense bench searched the offset within -128 to 128 mV, and its delay runs raised an error when the amplifier decided against the 50 mV input. With every BL-side input finger at 0.42 um the offset is about 434 mV, and a run that crashes catches nothing.
     - high
     - The bisection spans -1024 to 1024 mV in 12 steps, with the same final step of 0.5 mV. A delay run that decides wrongly prints no time for its polarity and no resolution_ns, while the offset is still printed, and the post script exits non-zero only on a missing or garbled file (doc/sense_amp.rst, section 4). The narrowest-width fault shrink_sense_input_min is in signoff/sram.toml.
     - tests/test_sense_measure.py measures an offset of 434.25 mV from a constructed log, keeps the offset and drops the resolution of a wrong decision, and still fails on a missing or garbled log. On the patched copy the highest offset of 20 samples at the eight corners was 507.25 mV (sf, 1.98 V, 125 C), inside the range. `signoff run signoff/sram.toml --only faults` on a copy of this tree printed offset_mv and resolution_blb_ns for every sample of shrink_sense_input_min and no resolution_ns, failed sa_offset at 524.89 mV where the clean run passed it, and counted the fault as caught (doc/sense_amp.rst, section 5.6). The faults section of the sign-off in CI runs the same entry.
   * - 18
     - The locked pending list held only the drc, lvs, pex and spec rows of sram_3v3, so a 3.3 V fault that is not caught would fail CI either way.
     - high
     - sram_3v3:faults and padra:sizing:sram_3v3 are in the locked list, and signoff/pending holds both.
     - The lock check of every CI run, which compares signoff/pending with the locked list (runs/ci_2core.rst). The first CI run with the variant's cells is still open, held by padra:cell:sram_3v3.
   * - 19
     - The CI budget covered only the array, on a stale figure, and with the third 1.8 V fault, a second configuration and the pattern benches it reaches 49 to 58 minutes.
     - medium
     - Each part is measured before it is added, and the CI record on two cores is taken at every landing that adds a bench, a cell, a fault or a configuration.
     - runs/ci_2core.rst, the CI record of the latest landing: 1205 s on two cores, 33 % of the 60 minute limit, with the faults section at 506 s for three faults. The 3.3 V configuration's share is still open, held by padra:cell:sram_3v3.
   * - 20
     - The 3.3 V variant had only a 16 x 2 array, which holds one of the two column seams, so a spacing error at the other seam would pass every check.
     - medium
     - sram_array_3v3_16x16 is a cell of its own for DRC, LVS and extraction.
     - None yet. The variant is not drawn, and sram_3v3:drc, sram_3v3:lvs and padra:cell:sram_3v3 in signoff/pending hold it.
   * - 21
     - The plan aimed for an amplifier two columns wide, while a 16 x 16 macro with 16-bit words has no column multiplexer and needs one amplifier per column. The drawn amplifier is 11.09 um wide, 4.4 bit-cell widths of 2.52 um.
     - low
     - The macro's plan fixes the multiplexer ratio, and the amplifier's loop then takes that pitch as a constraint.
     - None yet. The macro has no plan, and padra:view:liberty in signoff/pending holds the macro and its views.
