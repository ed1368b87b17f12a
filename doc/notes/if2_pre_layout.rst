==============
if2_pre layout
==============

1 Design
========

if2_pre holds both IF2 pre-amplifiers in one leaf. The I half takes ip and in,
the Q half qp and qn, and each half is the degenerated CS pair of the earlier
cell: W 200 / L 1 um inputs, a W 525 / L 3 um tail from nbias, 1.8 kohm loads,
40 ohm of degeneration a side and 14.5 pF of coupling into 10 kohm of gate bias
from ngate. The degeneration was 67 ohm in the earlier cell and in the first
drawing, and was lightened to hold the chain's noise (section 11). Both halves share the bias lines, so
their devices can share one common-centroid array and interdigitated resistor
rows. A CS stage inverts, so the device on ip drives oin. The differential
transfer of each half keeps its sign.

The ports are listed below in their order.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Layout
   * - vdda, vss
     - supply
     - met3, top edge (vdda) and left end of the first output shield (vss)
   * - nbias, ngate
     - in
     - met3, left edge
   * - ip, qp, in, qn
     - in, from the stage-1 outputs
     - met3, left edge, bottom
   * - oip, oqp, oin, oqn
     - out, to IF2 stage 2
     - met3, right edge, top

The devices are numbered in the phase order ip, qp, in, qn, as the table below
gives. Testbenches reach the internal nets as v(xdut.xpre.gate_ip) and the
devices as @m.xdut.xpre.xm1.msky130_fd_pr__nfet_01v8[...] (with --schematic).

.. list-table::
   :header-rows: 1

   * - Element
     - Nets
     - Drawn as
   * - M1, M2, M3, M4
     - drains oin, oqn, oip, oqp; gates gate_ip, gate_qp, gate_in, gate_qn;
       sources source_ip, source_qp, source_in, source_qn
     - two halves of 20 fingers (W 5, L 1 um) each
   * - M5, M6
     - drains tail_i, tail_q; gate nbias; source vss
     - 105 fingers (W 5, L 3 um) each, in three shared 70-finger cells
   * - R1 to R4 (gate bias)
     - gate_ip to gate_qn, and ngate
     - one unit of 5.73 x 175.27 um each
   * - R5 to R8 (loads)
     - vdda, and oin, oqn, oip, oqp
     - two units of 5.73 x 62.27 um each
   * - R9 to R12 (degeneration)
     - source_ip to source_qn, and tail_i (R9, R11) or tail_q (R10, R12)
     - twelve units of 5.73 x 7.19 um (480 ohm) each
   * - C1 to C4
     - top plates gate_ip to gate_qn, bottom plates ip to qn
     - eight MIM units of 30 x 30 um each

2 Floorplan
===========

if2_pre is drawn by layout/if2_pre.tcl, which ``make build/layout/if2_pre.gds``
runs in batch. The transistors, resistors and capacitors are unit cells from the
PDK's Magic generators, and the script places them with the procedures of
layout/place.tcl and paints the straps and tracks. The cell measures 371 um by
371 um (137,641 um2 as counted by the LVS check), and a third of it is the
capacitor array. ``make picture`` writes a picture of it to
doc/if2_pre_layout.png, which was not made for this note.

The rows are placed from top to bottom as listed below.

.. list-table::
   :header-rows: 1

   * - Row
     - Contents
     - Pitch
   * - vdda
     - one met3 track, 2 um wide
     -
   * - Loads
     - R5 R6 R7 R8 R8 R7 R6 R5 between two dummy units
     - 8 um
   * - Output tracks
     - oip, oqp, oin, oqn in met3, port labels at the right end
     - 1.0 um
   * - Input row
     - M1 M2 M3 M4 M4 M3 M2 M1 as 20-finger halves, a 2-finger dummy at each
       end, substrate tap strips above and below
     - 28 um
   * - Gate and source tracks
     - gate_ip to gate_qn, then source_ip to source_qn
     - 1.0 um
   * - Degeneration
     - 48 units of R9 to R12 between two dummy units
     - 7 um
   * - Tail tracks
     - tail_i, tail_q
     - 1.0 um
   * - Tail rows
     - three 70-finger cells, a 2-finger dummy at each end, tap strips between
     - 9.1 um
   * - nbias track and gate header
     - nbias, then gate_ip to gate_qn for the capacitor top plates
     - 1.0 um
   * - Capacitor array and gate-bias column
     - 4 rows of 8 MIM units, and R2 R1 R3 R4 between two dummy units to the
       right of them
     - 34 um by 45 um, and 8 um
   * - Input tracks
     - ip, qp, in, qn, ngate, port labels at the left end
     - 1.0 um

Devices connect in met1. Vertical met2 stubs carry every terminal to its met3
track, and every met3 signal track has a grounded met3 track on each side. The
left 19 um of the cell hold met4 trunks: the four gate nets run down from
their tracks under the input row to the header over the array, and the four
inputs run from the bus channels under the capacitor rows down to the input
tracks, in the same columns. Grounded met4 lines run between the columns over
the full height. A met4 spine on the right edge ties every shield track and
every tap strip to vss. The capacitor top plates reach the header through four
met5 tracks over each column, and the bottom plates reach met2 buses under each
row.

3 Matching
==========

The halves of the input devices are placed as M1 M2 M3 M4 and back, so the
four devices share the row centre as centroid. M5 and M6 share gate and
source, so each tail row is one 70-finger cell whose drain strips alternate
between tail_i and tail_q. The end strips carry one finger and the others two.
The rows start with tail_i, tail_q and tail_i, so each tail has 35 fingers in
every row, and the two centroids lie 0.03 um apart about the row centre.

The load row and the degeneration row repeat each resistor's units in the
order R5 to R8 and R9 to R12, then mirror it, so every resistor has its
centroid at its row centre. The gate-bias resistors have one unit each and sit
as R2 R1 R3 R4, so the pair of each half is centred on the column.

The capacitor units are placed as given below, by index of the capacitor. Each
unit is paired with its mirror image through the array centre.

.. list-table::
   :header-rows: 1

   * - Row
     - Units
   * - 1
     - C2 C1 C4 C1 C3 C2 C4 C3
   * - 2
     - C4 C2 C3 C4 C2 C1 C3 C1
   * - 3
     - C1 C3 C1 C2 C4 C3 C2 C4
   * - 4
     - C3 C4 C2 C3 C1 C4 C1 C2

Each unit's bottom plate has a met4 strip on its right edge, so left and right
neighbours count apart. Side by side, every neighbouring pair of phases meets
twice in each order and every opposite pair three times. One above the other,
every pair meets four times. C1 and C4 have six units on the array edge and C2
and C3 four, so each half has ten. The met5 tracks take one of eight orders per
column and the buses one of four orders per row, so that each pair of phases
is adjacent equally often and each phase lies at an edge equally often.

4 Routing symmetry and dummies
==============================

Every stub is carried on past its own via to the far track of its group, and
every met5 column track runs up to the first header track, so each net of a
group sees the same lengths and crossings. Every bus starts at the first input
trunk and every input trunk spans the same height. The middle tail row swaps
the heights of the tail_i and tail_q straps, because the lower strap sits
nearer the nbias strap.

A 2-finger dummy closes each end of the input row and of each tail row, with
every strip tied to the tap above and the gates to the tap below. A shorted
dummy unit closes each end of the three resistor rows. LVS drops all of them as
shorted devices. The capacitor array has no dummy ring.

The wiring capacitance of the signal nets in build/extracted_own/if2_pre.spice,
summed over its lines, is listed below.

.. list-table::
   :header-rows: 1

   * - Nets
     - Total (fF)
     - To vss (fF)
   * - oip, oqp, oin, oqn
     - 112.3, 111.6, 112.0, 111.8
     - 76.5, 75.9, 76.8, 76.3
   * - gate_ip, gate_qp, gate_in, gate_qn
     - 1353.8, 1353.2, 1352.2, 1351.7
     - 221.9, 220.6, 219.1, 218.7
   * - source_ip, source_qp, source_in, source_qn
     - 154.9, 155.2, 154.8, 154.2
     - 106.3, 105.3, 104.8, 104.8
   * - ip, qp, in, qn
     - 1034.7, 1036.9, 1031.0, 1032.7
     - 259.3, 258.9, 259.9, 259.9
   * - tail_i, tail_q
     - 314.0, 325.6
     - 168.7, 168.5

Magic puts 637 fF across each coupling capacitor besides the MIM device, and
149 to 150 fF between any two gate nets, from the met5 tracks over the top
plates. The inputs couple by 37.6 to 40.8 fF to the neighbouring phases and by
40.9 and 41.1 fF to the opposite ones. tail_q carries 12 fF more than tail_i,
mostly to nbias. On the first extracted layout (section 10.3), a scratch run of
the bench below with 18 fF added to tail_i moved iq_layout_pct by less than
1e-5 %, because the tail carries common mode only.

5 Testbench
===========

The command bench ``python3 -m model.pre_iq`` writes one .ac deck into the run
folder. It includes signoff's header and netlist (the extracted cell) and a
copy of build/xschem/if2_pre.spice renamed to if2_pre_schematic, because
signoff drops a deck's own copy of the listed cell. Each copy has its own
bias_gm, source and load, built from the kit's devices. Four sources feed a
copy of IF2 stage 1 (ppf_rc, 500 ohm and 16.32 pF) through 250 ohm of
res_high_po, two isolation resistors of mixer_core in parallel, and the hold
capacitors of the mixer nodes (6 units of 28.72 um). The outputs drive a copy of
IF2 stage 2 (ppf_rc, 700 ohm and 17.49 pF) with the chain's wire loads.

Two runs at 10 MHz drive the I sources and then the Q sources. The stage-1
filter couples the phases, so both halves see signal in both runs, and the
2 x 2 transfer from the differential input pins to the differential outputs is
solved from the two runs. H_I and H_Q are its diagonal, the gain of each half
into the real load with the other half's input at zero. The bench prints the
figures below, and ngspice or a reader failure ends it with a non-zero status.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - e_extracted_pct, e_schematic_pct
     - 100 abs(H_I/H_Q - 1) of each copy
   * - iq_layout_pct
     - 100 abs(e_extracted - e_schematic), the pre_iq_layout row's figure
   * - iq_gain_pct
     - 100 (abs(H_I)/abs(H_Q) - 1) of the extracted copy, signed, the pre_iq_mc
       row's figure
   * - iq_phase_deg
     - phase of H_I/H_Q, extracted copy
   * - gain_i_db, gain_schematic_i_db
     - abs(H_I) of each copy
   * - pin_leak_pct, out_leak_pct
     - passing-sequence part at the input pins or outputs with the sources in
       the rejected sequence, over that part with the sources in the passing
       sequence, extracted copy
   * - out_leak_schematic_pct
     - the same at the outputs of the schematic copy

The row figures are taken from the pins, so they do not see capacitance at the
inputs. pin_leak_pct shows that side, and out_leak_pct the block as a whole.

6 Results
=========

The figures below come from ``signoff run signoff/if2_pre.toml`` in the CI run
of ``.ci/run`` at commit 33bc8a3 on a clean clone, on the extracted layout
(capacitance only, fingers merged by ``make build/extracted_own/if2_pre.spice``)
with 40 ohm of degeneration. The run ended SIGNOFF OPEN, because pre_iq_mc is
not met and stands in signoff/pending.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC, KLayout deck of the PDK and Magic full rules
     - no violation (density and antenna rules not run)
   * - LVS, netgen
     - match
   * - Area, CELL.area_um2
     - 137,641 um2
   * - Wiring capacitance, CELL.wiring_fF
     - 7,775 fF
   * - Planted fault if2_pre_long_route
     - caught by pre_iq_layout, 0.137 to 0.144% at the three corners

The rows are listed below for each corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - pre_iq_layout, iq_layout_pct (%)
     - 0.0030
     - 0.0027
     - 0.0033
     - 0.05 or less
   * - pre_iq_mc, sigma of iq_gain_pct over 8 seeds (%)
     - 0.136
     - 0.174
     - 0.103
     - 0.1 or less, not met

The first drawing (67 ohm, commit state before 33bc8a3) ended SIGNOFF PASS in
``signoff run signoff/if2_pre.toml -j 2``, 84 s of wall time and 119 s of user
CPU time, with the figures below.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - pre_iq_layout, iq_layout_pct (%)
     - 0.0030
     - 0.0027
     - 0.0033
     - 0.05 or less
   * - pre_iq_mc, sigma of iq_gain_pct over 8 seeds (%)
     - 0.063
     - 0.080
     - 0.048
     - 0.1 or less
   * - mean of the 8 seeds (%)
     - 0.015
     - 0.019
     - 0.011
     -
   * - gain_i_db, extracted (dB)
     - 3.720
     - 3.431
     - 4.421
     -
   * - gain_schematic_i_db (dB)
     - 4.151
     - 3.866
     - 4.870
     -
   * - pin_leak_pct (%)
     - 0.00084
     - 0.00058
     - 0.00108
     -
   * - out_leak_pct (%)
     - 0.0014
     - 0.0009
     - 0.0020
     -

The extracted cell loses 0.43 to 0.45 dB of gain against its schematic, mostly
through the capacitance of its gate nodes in series with the coupling
capacitors and the 112 fF on each output. One bench run takes 1.5 to 2.5 s of
CPU time.

A scratch copy of the chain with the first drawing in place (the instance
line, the gate probes and the 11 fF wire loads of section 9, and a layout key
for if2_pre) ran ``signoff sim signoff/wurquadmix.toml chain_tone --corner tt
--samples 0 -j 1``. The same copy without the layout key and with the 100 fF
wire loads of the schematic chain gave the first column below. Image rejection
near 73 dB lies on the chain's numerical floor and is good to a few dB only.

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic if2_pre
     - Extracted if2_pre
   * - ir_db (dB)
     - 72.34
     - 73.20
   * - gain_db (dB)
     - 9.943
     - 9.366
   * - idd_ma (mA)
     - 10.787
     - 10.789
   * - mix_image_dbc (dBc)
     - -84.7
     - -91.6
   * - filter_image_dbc (dBc)
     - -81.2
     - -83.6

7 Mismatch
==========

The eight seeds of pre_iq_mc on the first drawing read the values below
(iq_gain_pct, %).

.. list-table::
   :header-rows: 1

   * - Corner
     - Seeds 1 to 8
   * - tt
     - 0.078, -0.014, -0.087, 0.021, -0.016, 0.103, 0.062, -0.029
   * - ss_cold
     - 0.101, -0.017, -0.110, 0.027, -0.026, 0.136, 0.070, -0.029
   * - ff_hot
     - 0.055, -0.011, -0.066, 0.015, -0.007, 0.073, 0.056, -0.030

``signoff sim signoff/if2_pre.toml pre_iq --corner tt --samples 24 -j 2`` read a
sigma of 0.064% and a mean of -0.013% over 24 seeds. The same 24 decks, rerun by
hand with stage 2 made of ideal resistors and capacitors, read 0.073% and
0.006%. The random draws then fall on other devices, so only the spreads
compare, and the kit's mismatch in the bench load does not raise the figure
beyond the spread of 24 seeds. The schematic alone (``--schematic``, 8 seeds)
read 0.071, 0.089 and 0.054% at tt, ss_cold and ff_hot.

8 Planted fault and slips
=========================

tests/faults/if2_pre_long_route.patch labels oip at the left edge and reaches
it from the right end of its track by a met3 route round the right side and the
bottom of the cell, about 970 um long. It adds 95 fF to oip (207 fF against
112 fF in the fault run's extraction). pre_iq_layout read 0.139, 0.137 and 0.144% at tt, ss_cold and ff_hot
in the fault run of section 6, against 0.05%.

pre_iq_mc was shown to fail by a size slip in a scratch copy: the loads drawn
at W 0.69 um (L 6.53 um, the same 3.6 kohm per unit) read sigmas of 0.147,
0.157 and 0.139% on the schematic with 8 seeds. The same copy with the tails
at W 87.5 / L 0.5 um read 0.83, 1.15 and 0.59%.

9 Chain
=======

The cell takes the place of the two instances of the earlier cell, once, as
``xpre vdda vss nbias ngate m_ip m_qp m_in m_qn p_ip p_qp p_in p_qn if2_pre``. Once the chain simulates the extraction, the 89 fF of MIM bottom
plates at m_ip to m_qn lie in the extraction, so those wire loads fall to the
11 fF of the route between the blocks.

10 Failures on the way
======================

10.1 MIM spacing
----------------

The first build had 9 errors in Magic's full rules (capm.11). The last shield
track of the gate header lay 1.25 um from the top edge of the upper capacitor
row, against 1.34 um for metal3 unrelated to a MIM capacitor. The array was
moved 0.5 um down.

10.2 Merged extraction
----------------------

model/fingers.py refused the first extraction. Magic writes the junction sums
of the whole vss node on one dummy finger, here as=187.05 ps=1.36482k, and the
k was not read. model/fingers.py now reads a k as 1000, and tests/test_fingers.py
holds the case.

10.3 Gate capacitance
---------------------

The first extracted cell read iq_layout_pct = 0.0129% at tt. The gate nets
carried 214 to 222 fF to vss, because the stubs and the met5 column tracks
stopped at their own tracks, which lie at different heights. A scratch deck
that evened out the four gate capacitances read 0.0006%. With every stub
carried on to the far track of its group and every met5 track up to the first
header track, the cell read 0.0034%.

10.4 Input coupling
-------------------

The scratch chain run of section 6 on the layout of 10.3 read 69.90 dB of image
rejection, mix_image_dbc = -78.8 dBc and filter_image_dbc = -75.2 dBc, against
72.34 dB, -84.7 and -81.2 dBc with the schematic cell. The rows of section 6 did
not see it, because they are taken from the pins. The inputs coupled by 48.0,
44.0, 43.8 and 39.4 fF to their neighbouring phases, and ip carried 5 fF more to
vss than the others. The capacitor grid of that layout had neighbouring pairs
side by side 8, 6, 8 and 6 times, the buses ended at their own trunks, and the
trunks had no grounded lines between them. pin_leak_pct read 0.0060%. The grid
of section 3, buses from the first trunk and trunks of equal height between
grounded lines brought it to 0.00084%, and the chain run to the figures of
section 6.

11 Degeneration at 40 ohm
=========================

With both IF2 blocks drawn, the chain read 21.6 nV/rtHz at ss, 1.62 V, 105 C
against the 20 of noise_ss_hot (doc/notes/noise_drawn_blocks.rst). The
degeneration units were shortened from 12.85 to 7.19 um, twelve of them still
in each resistor, so the row and its dummies keep their places and only the
ends of the units move (layout/if2_pre.tcl). The tail mirrors' mismatch then
reaches the gain of each half more directly. Over 32 seeds at ss_cold the I/Q
gain error of the extracted cell had a sigma of 0.091% at 67 ohm and 0.113% at
40 ohm, so pre_iq_mc, at 0.1%, is missed, and the eight seeds of the row
(0.136, 0.174 and 0.103% at the three corners) fall on other devices than
before because the redrawn extraction lists the devices in another order.

