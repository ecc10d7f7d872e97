======================================
sram_cell: 6T bit cell datasheet
======================================

1. Design
=========

sram_cell is a 6T latch of two cross-coupled inverters with two nfet access devices, on the SKY130 1.8 V devices. It holds its own n-well tap and substrate tap, so a lone cell passes DRC and LVS. Q and QB are labelled on metal in the top cell, because the benches force and probe them.

The ports are listed below.

======== ========= =================================================
port     direction function
======== ========= =================================================
BL, BLB  inout     bit lines
WL       input     word line
VDD      supply    1.8 V rail, also the n-well tie
VSS      supply    ground, also the substrate tie
======== ========= =================================================

The devices and their sizes are written once, in xschem/sram_cell.sch. The layout generator layout/sram_cell.tcl reads them from the netlisted schematic.

======== ========== =============== ======== ========
device   type       role            W (um)   L (um)
======== ========== =============== ======== ========
XPD1     nfet_01v8  pull-down, Q    0.70     0.15
XPD2     nfet_01v8  pull-down, QB   0.70     0.15
XPG1     nfet_01v8  pass gate, BL   0.42     0.15
XPG2     nfet_01v8  pass gate, BLB  0.42     0.15
XPU1     pfet_01v8  pull-up, Q      0.42     0.30
XPU2     pfet_01v8  pull-up, QB     0.42     0.30
======== ========== =============== ======== ========

2. First cut
============

The first cut uses square-law devices and the drain currents of single devices at tt, 1.8 V, 27 C with gate and drain at the rail, taken from one ngspice operating point with the kit's models. The currents are 196.5 uA for an nfet of 0.42/0.15 um, 348.9 uA for 0.70/0.15 um and 39.6 uA for a pfet of 0.42/0.30 um. Threshold magnitudes of 0.5 V (nfet) and 0.7 V (pfet at L = 0.30 um) are assumed.

2.1 Read disturbance and cell ratio
-----------------------------------

During a read of Q low, the pass gate XPG1 (saturated, gate at vdd, source at Q) fights the pull-down XPD1 (linear). With the cell ratio r = (W/L of XPD1) / (W/L of XPG1) and a = vdd - Vtn, the disturbed level is

    V_read = a * (1 - sqrt(r / (1 + r)))

The trip point V_m of the inverter XPU2 and XPD2 follows from equal saturation currents, (V_m - Vtn) * sqrt(I_PD / I_PU) = vdd - V_m - abs(Vtp), with I_PD scaled from the 0.70 um current by width. The table below gives both levels for three pull-down widths.

================= ====== =========== ======== ==================
pull-down W (um)  r      V_read (V)  V_m (V)  V_m - V_read (V)
================= ====== =========== ======== ==================
0.42              1.00   0.38        0.69     0.31
0.64              1.52   0.29        0.66     0.37
0.70              1.67   0.27        0.65     0.38
================= ====== =========== ======== ==================

A Monte Carlo screen with the kit's mismatch sections put the pull-down between 0.55 and 0.64 um for the read SNM row, so the first cut was 0.64 um.

2.2 Write and pull-up ratio
---------------------------

A write of Q from high to low needs the pass gate to pull Q below V_m against the saturated pull-up XPU1. With BL at 0 the pull-up current of 39.6 uA settles Q where the linear pass gate carries the same current, at Q = 0.14 V, well below V_m. The pull-up ratio (W/L of XPU1) / (W/L of XPG1) is 0.5. The same balance with Q at V_m gives the write trip, BL = 0.43 V. This is a lower bound, because the short-channel pass gate keeps more current at low overdrive than the square law gives.

2.3 From the first cut to the drawn sizes
-----------------------------------------

The first cut (pull-down 0.64/0.15 um, pull-up and pass gate 0.42/0.15 um) missed the write margin row in `signoff sim signoff/sram.toml bitcell --schematic --samples 20`: 194 mV at fs, 1.62 V, 125 C against at least 200 mV, with a sigma of 60 to 65 mV. The pull-ups were lengthened to 0.30 um, which raised the write margin to 312 mV and lowered the read SNM to 120 mV, because a weaker pull-up lowers the trip point of the inverter. A pull-down of 0.70 um brought the read SNM back to 145 mV. Both rows then clear their limits by more than 1.5 sigma of the figure (read SNM sigma about 30 mV, write margin sigma about 60 mV).
