==================================================
First-cut runs of the hand-sized sense amplifier
==================================================

This record keeps runs of the earlier, hand-sized sense amplifier, which the sizing loop started from as its trial 0, and of the first sizes that preceded it. The figures and commands are those that sections 2.2 and 2.3 of the sense_amp datasheet gave before the sized cell (trial 26 of the loop) replaced them there. None of the runs was repeated for this record.

The hand-sized cell had the fingers below a side, with the precharge and output devices of the present cell. Its layout measured 14.36 x 18.085 um, 259.7 um2.

=========== ======= =========
group       fingers W/L (um)
=========== ======= =========
input pair  8       2.00/0.50
latch nfet  12      4.00/0.15
latch pfet  8       1.00/0.15
tail        6       1.00/0.15
=========== ======= =========

1. Offset budget
================

The offset budget of the hand-sized cell's schematic, from `.venv/bin/python3 doc/sense_amp_first_cut.py`, is listed below. Each referral factor k comes from every finger of one group shifted by 20 mV of delvto, and the "pair" column is k * sigma * sqrt(2) for the two mirrored groups.

=========== ======= ========= ===== ======= ======= ===== ===== ========
group       fingers W/L (um)  G     finger  device  k, tt k, ss pair, ss
=========== ======= ========= ===== ======= ======= ===== ===== ========
input pair  8       2.00/0.50 1.285 4.31 mV 1.52 mV 1.150 1.125 2.43 mV
latch nfet  12      4.00/0.15 1.590 6.89 mV 1.99 mV 1.425 1.475 4.15 mV
latch pfet  8       1.00/0.15 1.000 15.1 mV 5.35 mV 0.100 0.225 1.70 mV
precharge   1       1.00/0.15 1.000 15.1 mV 15.1 mV 0.025 0.025 0.53 mV
output nfet 1       2.00/0.15 1.829 11.2 mV 11.2 mV 0.000 0.000 0.00 mV
output pfet 1       0.42/0.15 1.000 23.3 mV 23.3 mV 0.025 0.025 0.82 mV
=========== ======= ========= ===== ======= ======= ===== ===== ========

The predicted offset sigma was 4.9 mV at tt and 5.2 mV at ss.

2. Referral factors and sensitivities
=====================================

`padra contributions --workers 2` on the hand-sized cell's schematic gave the sensitivities S in the table below beside the referral factors. Each pair of its runs is read to one bisection step over twice the finger sigma, which was 0.058 for the input pair and 0.036 for the latch nfets.

=========== ===== ======= ============= ===== ======= =============
group       k, tt S, tt   difference    k, ss S, ss   difference
=========== ===== ======= ============= ===== ======= =============
input pair  1.150 1.102   -0.048        1.125 1.101   -0.024
latch nfet  1.425 1.343   -0.082        1.475 1.451   -0.024
=========== ===== ======= ============= ===== ======= =============

Three of the four differences lay within that step, and the latch nfets' difference at tt, 0.082, was 2.3 of their steps. The linear offset sigma was 4.55 mV at tt and 5.00 mV at ss, against 4.52 and 5.16 mV over 500 engine samples of the same schematic (`padra characterise --workers 6`).

3. First sizes
==============

The first sizes had four input fingers of 1.50/0.30 um a side (1.90 mV from the kit's law), two latch nfet fingers of 1.00/0.15 um, one latch pfet of 1.00/0.15 um and two tail fingers of 1.00/0.15 um. They assumed that the input pair sets the offset, as in a latch whose input pair works in saturation. That schematic was not kept. `signoff sim signoff/sram.toml sense --schematic --samples 20` on that schematic gave an offset sigma of 27.3 mV at tt, which fails the 30 mV row.

With both bit lines near VDD the input devices had about 1.2 V of overdrive and worked as switches in their linear region, while the latch nfets turned on near their threshold. A threshold shift of a latch nfet then moved the offset by 1.4 to 3 times its size, and at 1.00/0.15 um each latch finger has a sigma of 20.4 mV. Further probes, for which the datasheet named no command, gave the figures below.

- Longer latch fingers raised k (2.95 at 2.00/0.50 um) faster than they lowered sigma.
- A weaker tail lowered k to 1.4 but made the resolution time 1.5 ns at tt.

The hand-sized cell therefore took many wide, short latch nfet fingers (twelve of 4.00/0.15 um a side), a tail of six fingers of 1.00/0.15 um for speed, and eight input fingers of 2.00/0.50 um a side.
