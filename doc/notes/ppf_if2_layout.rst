==============
ppf_if2 layout
==============

1 Design
========

ppf_if2 holds stages 2 to 5 of the IF2 polyphase filter, written device by device
in xschem/ppf_if2.sch and drawn by layout/ppf_if2.tcl, which Magic runs in batch
through ``make build/layout/ppf_if2.gds``. Each stage has the topology of ppf_rc.
Resistor p joins phase p of the stage's input to phase p of its output, and
capacitor p has its top plate on input phase p + 1 and its bottom plate on output
phase p. The phase order is I+, Q+, I-, Q- throughout. The stage values are those
of the earlier hand-written level, without its wire loads, because the extraction
now carries them.

The ports are listed below, in the order of the subcircuit.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ip, qp, in, qn
     - in
     - if2_pre outputs, 1.8 kohm source per phase
   * - oip, oqp, oin, oqn
     - out
     - to if2_amp (I phases) and if2_term (Q phases)
   * - vss
     - ground
     - shields, dummies and substrate

The internal lines are b_*, c_* and d_* after stages 2, 3 and 4.

2 Unit counts
=============

Every resistor is W 5.73 um, the widest unit of the PDK generator, so that the
contact heads match well. Its length is solved for the unit's value at 27 C from
the kit's head and body equations, as in ppf_rc. Every capacitor is made of square
cap_mim_m3_1 units whose side follows from 2 fF/um2 over (W + 0.15)^2. The units
are chosen so that each device has an even count and an exact common centroid,
as given below.

.. list-table::
   :header-rows: 1

   * - Stage
     - R, C
     - Pole (MHz)
     - Resistor units
     - Capacitor units
   * - 2
     - 700 ohm, 17.49 pF
     - 13.0
     - 4 x 2.8 kohm, L 48.15 um
     - 12 x 26.85 um
   * - 3
     - 1000 ohm, 18.72 pF
     - 8.50
     - 2 x 2 kohm, L 34.025 um
     - 12 x 27.78 um
   * - 4
     - 1400 ohm, 20.67 pF
     - 5.50
     - 2 x 2.8 kohm, L 48.15 um
     - 12 x 29.20 um
   * - 5
     - 2000 ohm, 21.51 pF
     - 3.70
     - 2 x 4 kohm, L 69.335 um
     - 12 x 29.79 um

Stage 2 had three units of 2.1 kohm. Four units of 2.8 kohm give an even count and
1.8 times the resistor area, which lowers the mismatch of the stage with the
largest sensitivity. Stage 3 had eleven capacitor units. Ten would need a side of
30.44 um, over the 30 um limit, so it takes twelve. Stage 2 could have kept ten
units of 29.42 um, but twelve give all four stages the same 8 x 6 array, and with
it the same balanced track orders (section 3).

3 Floorplan and matching
========================

The cell measures 308 um by 1261 um (388,283 um2 as counted by the LVS check). The
MiM units cover 155,200 um2 of it (40%). Each stage is placed under the one before,
from top to bottom as listed below.

.. list-table::
   :header-rows: 1

   * - Band
     - Contents
     - Pitch
   * - Input tracks
     - the stage's four inputs in met3, each between grounded tracks
     - 1.0 um
   * - Resistor row
     - the stage's resistor units with a dummy at each end, and a substrate tap
       strip under the row
     - 8 um
   * - Output tracks
     - the stage's four outputs
     - 1.0 um
   * - Header tracks
     - the four inputs again, for the capacitor top plates
     - 1.0 um
   * - Capacitor array
     - 8 columns by 6 rows of the stage's units
     - 33 um by 37.5 um

The output tracks of stage 5 are repeated under its array as the oip to oqn ports.
The port labels sit at the left end of the first and last input tracks.

The resistor units are placed as A B C D D C B A (stages 3 to 5) or twice that
(stage 2), so each resistor has its centroid at the centre of its row. The
capacitor units are placed as given below, by capacitor index p.

::

    0 2 2 3 3 1 1 0
    1 3 1 0 3 2 0 2
    0 2 1 3 1 2 0 3
    3 0 2 1 3 1 2 0
    2 0 2 3 0 1 3 1
    0 1 1 3 3 2 2 0

Every unit is paired with its mirror image through the array centre, every row
holds two units of each capacitor, and every capacitor has six units on the array
edge. In the rows, every pair of capacitors of neighbouring phases sits side by
side four times and every pair of opposite phases ten times. In the columns the
counts are six and four. The plate-to-plate coupling therefore stays symmetric
among the four phases. The four corner units all belong to capacitor 0.

The top plates are contacted along their west edge only (generator parameter
``ccov +4``, section 9.2). A met4 tab runs from that strip down to a bar in the
channel under the unit, and a via4 on the bar reaches the unit's met5 column
track. Four met5 tracks run over each column, one for each input phase, up to the
header tracks. The bottom plates reach four met2 buses in the channel under each
row by met3 tabs, and the buses run to four met4 trunks on the right, which join
the output tracks above the array and the next stage's input tracks below it.
Four met4 trunks on the left join the input tracks to the header tracks.

Adjacent tracks of different phases couple, and a fixed order puts three pairs of
phases side by side and the fourth nowhere, which breaks the polyphase symmetry.
So the tracks and trunks are routed as follows:

- Every met3 track and every met4 trunk has a grounded neighbour on each side.
- The met5 tracks take eight different orders over the eight columns, so each
  pair of phases is adjacent exactly four times and each phase lies at an edge
  four times. The met2 buses take six orders over the six rows, three times each.
- Every resistor stub, bar, tab and trunk runs across the whole of the buses it
  meets, so each crossing couples all four phases alike.

4 Dummies and substrate
=======================

A dummy unit closes each end of every resistor row. It is shorted end to end and
tied to vss, so LVS drops it. The capacitor arrays have no dummy ring. vss joins
every shield track and trunk, the dummies, a substrate tap strip under each
resistor row and a met4 spine on the right edge.

5 Results
=========

The figures below come from ``signoff run signoff/ppf_if2.toml -j 1`` on the
layout and schematic described here, which ended SIGNOFF PASS in 42 s of wall time
and 38 s of user CPU time (``/usr/bin/time``).

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC, KLayout deck of the PDK and Magic full rules
     - no violation (density and antenna rules not run)
   * - LVS, netgen
     - 32 devices and 9 ports match
   * - Area, CELL.area_um2
     - 388,283 um2
   * - Wiring capacitance, Magic
     - 15,324 fF in all
   * - Planted fault, one stage-3 I+ resistor unit drawn as a dummy
     - caught by LVS (R5 is W 11.46 um in the schematic, 5.73 um in the layout)

The extracted netlist (capacitance only, build/extracted_own/ppf_if2.spice) puts
205 to 211 fF from each input to ground, 532 to 546 fF from each internal line and
398 to 406 fF from each output.
Within a line, every pair of phases couples by 42 to 110 fF, for neighbouring and
opposite phases alike. Between an input and an output of one stage the coupling is
36 to 50 fF for every pair of phases, and 100 to 132 fF across each capacitor,
whose top-plate contact strip Magic counts as well (section 9.2). Over the four
phases these couplings spread by up to 5.3 fF.

6 Sequence rejection against the schematic
==========================================

6.1 Bench
---------

``python3 -m model.filter_seq`` is the command bench of the row filter_layout. It
writes one .ac deck with two copies of the test circuit. One holds the extracted
filter that signoff passes in $SIGNOFF_NETLIST. The other holds the schematic
netlist (build/xschem/ppf_if2.spice) under the name ppf_if2_schematic, because
signoff drops a deck's own copy of a listed cell. Each copy is built as follows:

- Each phase is driven from an ac source at the supply level through 1.8 kohm of
  res_high_po, drawn as if2_pre draws its loads (two W 5.73 / L 62.27 um units in
  parallel).
- The I outputs drive if2_amp, with the 10 kohm and 2 pF load on its output, and
  the Q outputs drive if2_term. Each copy has its own bias_gm.
- The wire loads of the top cell outside the filter are kept (11 fF at each input,
  66 fF at each output).

The sources are swept from 5 to 15 MHz, first with Q lagging I by 90 degrees and
then, after ``alter`` of their phases, with Q leading. The rejection is
20 log10 of the differential I output (oip - oin) in the first run over that in
the second, at 9 and 10 MHz. The schematic passes the sequence with Q lagging I,
as the mixer delivers the wanted tone, and the bench refuses a schematic that does
not. filter_layout_db is the larger of the two differences between the extracted
and the schematic rejection. The row's limit is 1 dB.

6.2 Results
-----------

The table below gives the figures of the signoff run of section 5. Each rejection
is a simulated figure of the extracted layout or of the schematic, as labelled.

.. list-table::
   :header-rows: 1

   * - Corner
     - 9 MHz, extracted (dB)
     - 9 MHz, schematic (dB)
     - 10 MHz, extracted (dB)
     - 10 MHz, schematic (dB)
     - filter_layout_db
   * - tt
     - 65.21
     - 65.64
     - 56.91
     - 57.02
     - 0.434
   * - ss_cold
     - 55.19
     - 55.14
     - 61.36
     - 60.82
     - 0.538
   * - ff_hot
     - 59.52
     - 59.53
     - 64.97
     - 64.70
     - 0.275

The three corners took 8.5 s of user CPU time in one ``signoff sim signoff/ppf_if2.toml
filter_seq --corner tt,ss_cold,ff_hot -j 1``.

Most of the remaining difference comes from the wiring load, which is symmetric.
A scratch copy of the extracted netlist in which every coupling was replaced by
its mean over the four rotations of the phases read 0.55 dB at tt, against
0.43 dB for the netlist itself.

Two slips of the layout, each drawn in a scratch copy of the project and rebuilt
by ``make build/layout/ppf_if2.gds build/extracted_own/ppf_if2.spice``, fail the
row at every corner. Both pass DRC and LVS.

.. list-table::
   :header-rows: 1

   * - Slip
     - tt (dB)
     - ss_cold (dB)
     - ff_hot (dB)
   * - one fixed track order (I+, Q+, I-, Q-) in every column and row
     - 9.34
     - 5.31
     - 3.23
   * - top plates contacted over their whole area (the generator's default)
     - 4.93
     - 12.81
     - 8.93

7 Planted faults
================

tests/faults/ppf_if2_unit_missing.patch draws one of the two units of the stage-3
I+ resistor as a dummy, in the layout script only. signoff's fault run catches it
in LVS.

tests/faults/ppf_if2_cap_decade.patch draws the stage-3 capacitors a decade low
(12 units of 8.68 um, 1.872 pF) in the layout script and the schematic together.
In a scratch copy with the patch applied, ``make build/xschem/ppf_if2.spice
build/layout/ppf_if2.gds build/extracted_own/ppf_if2.spice`` passed, so the
patched layout matches the patched schematic. The filter bench at tt then read a
rejection of 36.60 and 37.30 dB (extracted) and 36.59 and 37.24 dB (schematic) at
9 and 10 MHz, and 0.057 dB for filter_layout_db, which the row passes because
both netlists carry the slip.

8 Chain on the extracted filter
===============================

The table below gives one run of ``signoff sim signoff/wurquadmix.toml chain_tone
--corner tt --samples 0 -j 1`` on each of three scratch copies of the project. In
each copy the top cell instances ppf_if2 from its own netlist, the filter outputs
carry 66 fF of wire load (route and coupling capacitor bottom plates, without the
132 fF of stage 5 that the extraction now holds), and if2_pre is the pair of
separate I and Q cells of commit 601629c. The mixer core is extracted in all three.

.. list-table::
   :header-rows: 1

   * - Figure
     - ppf_if2 schematic
     - ppf_if2 extracted
     - extracted, stage-3 capacitors a decade low
   * - ir_db (dB)
     - 72.60
     - 72.06
     - 44.32
   * - gain_db (dB)
     - 10.03
     - 9.14
     - 8.22
   * - idd_ma (mA)
     - 10.786
     - 10.786
     - 10.787
   * - filter_image_dbc (dBc)
     - -81.9
     - -83.6
     - -81.0

The extracted filter costs 0.89 dB of gain. Its internal lines carry about
540 fF to ground, and the couplings within a line, being alike for all pairs of
phases, load the passing sequence as about four times their value to ground
(section 5). The schematic has no wire load inside the filter. Image rejection
near 72 dB lies on the chain's numerical floor, so the 0.5 dB between the first
two columns is not a property of the layout. Each run took 316 to 348 s of user
CPU time.

9 Design failures
==================

9.1 MiM spacing
---------------

The first build had 30 Magic errors of rule capm.11 (MiM to unrelated metal3
under 1.34 um) in stage 5. At a row pitch of 37 um, the bottom-plate tab of a unit
that reaches the last bus came 1.2 um from the 29.79 um unit under it. The row
pitch was raised to 37.5 um.

9.2 Top-plate contacts in the extraction
----------------------------------------

The first layout that passed DRC and LVS read 60.6 and 55.5 dB of rejection at 9
and 10 MHz at tt against the schematic's 65.6 and 57.0 dB, so filter_layout_db
was 5.05 dB. Magic extracted 64 to 79 fF between the top and bottom plate nets of
every unit (772 to 946 fF across each capacitor, 4.4%), which is its metal4 over
metal3 area capacitance (84 aF/um2) counted under the whole top-plate contact,
where the MiM plate itself lies between the two metals. A scratch copy of the
extracted netlist without those couplings read 0.36 dB. The top plates are now
contacted by a strip of 4% of their width along the west edge (``ccov +4``), which
leaves about 6 fF of this term per unit. The same term stands in every extraction
of a full-coverage cap_mim_m3_1 unit.

9.3 Top-plate bar in the patched copy
-------------------------------------

With tests/faults/ppf_if2_cap_decade.patch applied, the first run of the patched
copy failed LVS. The top-plate bar ran from the contact strip to the tracks, and
for the 8.68 um units the strip lies east of the first track, so the units whose
top plate belongs on that track were left open. The bar now starts at the first
track or at the strip, whichever lies further west. The nominal layout did not
change.
