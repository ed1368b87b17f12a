=================
mixer_core layout
=================

1 Floorplan
===========

mixer_core is drawn by layout/mixer_core.tcl, which Magic runs in batch through
``make layout``. The transistors, resistors and capacitors are unit cells from the
PDK's own Magic generators, and the script places them and paints the straps and
tracks. The cell measures 276 um by 535 um (147,656 um2 as counted by the LVS
check), most of it taken by the capacitor array. doc/mixer_core_layout.png is a
picture of it, generated from the GDS by ``make picture``.

The rows are placed from top to bottom as listed below.

.. list-table::
   :header-rows: 1

   * - Row
     - Contents
     - Pitch
   * - IF1 input tracks
     - i1p, q1p, i1n, q1n in met3, port labels at the left end
     - 1.0 um
   * - Isolation resistors
     - R1 to R8, 32 units of res_high_po 5.73 x 34.025 um and 2 dummies
     - 8 um
   * - Switch-side tracks
     - the eight nodes between the isolation resistors and the switches
     - 1.0 um
   * - Switches
     - M1 to M16 as 32 halves (nf 10, W 75 um) and 2 dummies, substrate tap strips
       above and below
     - 8 um
   * - LO and mixer tracks
     - lo_ip, lo_qp, lo_in, lo_qn, then the four mixer nodes
     - 1.0 um
   * - Stage-1 resistors
     - R9 to R12, 16 units and 2 dummies, centred under the switches
     - 8 um
   * - IF2 output and header tracks
     - i2p, q2p, i2n, q2n, then the four mixer nodes again for the capacitor tops
     - 1.0 um
   * - Capacitor array
     - six rows of 29.94 um units (C1 to C4), four rows of 28.72 um units (C5 to C8)
     - 34 um by 38 um

Devices connect in met1. Vertical met2 stubs carry every terminal to its met3
track, and every met3 signal track has a grounded met3 track on each side. The
capacitor top plates reach the header tracks through met5 tracks that run down each
column of units, four to a column. The bottom plates reach met2 buses under each
unit row, which are joined by met4 trunks on the right. Four met4 trunks on the
left join the mixer tracks under the switches to the header tracks.

2 Matching
==========

Every switch is split into two halves, and the second half of the row repeats the
first in reverse order (M1 M5 M9 M13 M2 M6 M10 M14 M3 M7 M11 M15 M4 M8 M12 M16,
then back). Each switch therefore has its centroid at the centre of the row, so a
linear gradient of threshold or oxide along the row moves all sixteen on-resistances
equally.

The resistor units follow the same rule. The isolation row holds R1 to R8 and back
again, twice, and the stage-1 row holds R9 to R12 and back, twice. Each resistor's
four units have their centroid at the centre of their row. Where the order turns
back, two units of one resistor sit side by side. These pairs are R8 twice and R1
once in the isolation row, and R12 twice and R9 once in the stage-1 row. Every
other pair of neighbouring units belongs to two different resistors.

The capacitor units are placed as given below, by index of the capacitor. Each
unit is paired with its mirror image through the array centre.

.. list-table::
   :header-rows: 1

   * - Array
     - Units per capacitor
     - Centroid
   * - C1 to C4, 6 x 6
     - 9
     - four pairs and one of the four centre units each, so every centroid sits
       1/18 of a pitch off the centre
   * - C5 to C8, 6 x 4
     - 6
     - three mirrored pairs each, centroid exactly at the centre

The cap_mim_m3_1 mismatch is negligible next to the resistors, so the capacitor
arrangement mainly keeps the wiring seen by each phase alike. C1 and C4 have four
units on the array's edge and C2 and C3 have six, because mirrored pairs cannot
share out twenty edge units evenly.

The four top-plate tracks over each column and the four bottom-plate buses under
each filter row are not in one fixed order. Six orders are used, one for each
column and row, so that each pair of phases is adjacent exactly three times and
each phase lies at an edge exactly three times.

3 Dummies
=========

A dummy half switch closes each end of the switch row, and a dummy resistor unit
closes each end of both resistor rows. Every terminal of a dummy is tied to vss, so
LVS drops them as shorted devices. The capacitor array has no dummy ring. The
outer units face the bus channels and the array edge, and this is shared out as
described in section 2.

vss is the only ground. It joins the two substrate tap strips along the switch row,
every shield track, the dummies, the C5 to C8 bottom plates and a met4 spine along
the right edge. The resistor bodies sit on the same substrate.

4 Results
=========

The figures below come from ``signoff run signoff/mixer_core.toml`` on the
extracted layout (capacitance only) at commit 4fec3c1. The run took 320 s of wall
time and 322 s of CPU time with one core.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC, KLayout deck of the PDK and Magic full rules
     - no violation (density and antenna rules not run)
   * - LVS, netgen
     - 36 devices and 13 ports match
   * - Wiring capacitance, Magic
     - 10,242 fF in all
   * - Planted fault, switch M5 gate on lo_in
     - caught by LVS (lo_ip lacks one gate, lo_in has one too many)

Most of the wiring capacitance sits on the mixer nodes (2.33 pF each, of which
715 fF lies across the filter capacitor that the node feeds and 270 fF goes to
each other mixer node) and on the IF2 outputs (1.15 pF each). The switch-side
nodes carry 133 fF, the LO inputs 108 to 114 fF and the IF1 inputs 70 to 76 fF.

The testbench benches/mixer_core_gain.sp drives the core alone as the chain does.
Each IF1 input sees a 10 mV, 188 MHz source of 300 ohm (the IF1 filter's output
impedance) with Q+ lagging I+ by 90 degrees. The LO is four 178 MHz phases of
100 ps edges through 50 ohm. Each output is loaded by 14.4 pF in series with
10 kohm and 1.6 pF to ground, the coupling and gate bias of the next stage. The
10 MHz amplitude of each output is read by a Fourier sum over 1 us to 1.5 us. The
gain is referred to the 10 mV source and is listed below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain, mean of four (dB)
     - Spread, max - min (dB)
     - Limit (dB)
   * - tt
     - -13.25
     - 0.0139
     - 0.15
   * - ss_cold
     - -11.92
     - 0.0040
     - 0.15
   * - ff_hot
     - -14.66
     - 0.0037
     - 0.15

The limit follows from image rejection. An I/Q gain error d at the stage-1 outputs
passes the image into the wanted sequence at d/2 of its amplitude, which limits the
rejection to about 9 dB + 20 log(2/d). The specification's 50 dB at typical needs
d below 1.8%, which is 0.15 dB.

A copy of the layout with one unit of R1 left out (a dummy in its place) read
spreads of 0.126, 0.089 and 0.186 dB at tt, ss_cold and ff_hot in the same bench,
run by ``signoff sim`` with a scratch configuration. The row therefore fails it at
ff_hot. LVS refuses it as well, because the merged width of R1 is 17.19 um
against the schematic's 22.92 um.

5 Phase sequence at the core outputs
====================================

5.1 Bench
---------

The gain bench drives every path alike and reads each output alone, so it finds a
path whose gain is off but not a coupling between the paths. Unequal coupling
between the mixer nodes turns part of the image from the rejected sequence into
the passing one and leaves every gain as it was. benches/core_sequence.sp measures
that part on the core alone, and the row core_sequence holds it.

The wanted tone (188 MHz) and the image tone (169 MHz) enter as one pure
four-phase sequence with Q+ lagging I+, 20 mV per phase each, on the DC level of
the IF1 filter outputs in the chain at that corner. The level is the parameter
``level`` of each corner in signoff/mixer_core.toml (0.590, 0.492 and 0.648 V at
tt, ss_cold and ff_hot), taken from the switch_level_v of ``make voltages``
(doc/records.rst section 13). The sources drive a copy of the two IF1 polyphase
stages (ppf_rc with the values and wire loads of ppf_if1), phase by phase, so the
core sees the filter's own output impedance in both sequences. The output
resistance of the IF1 followers, which drive the filter in the chain, is left out.
The gates are driven by four lo_drv inverter chains from four-phase pins as in the
chain bench (178 MHz, 100 ps edges, 50 ohm), in exact quadrature, so that the
figure belongs to the core alone. Each output carries the 100 fF of top-level
wiring and the load of the gain bench.

``python3 -m model.post core_sequence`` reads the differences I+ - I- and Q+ - Q-
at the core inputs and outputs over 1 us to 2 us, a whole number of cycles of every
tone. It prints the figures listed below. Each output part is referred to the
passing-sequence part of its own input tone.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - image_dbc
     - image in the passing sequence at 9 MHz over the wanted in the passing
       sequence at 10 MHz (the row's figure)
   * - image_rejected_dbc
     - image in the rejected sequence over the wanted, which stage 1 attenuates
   * - wanted_gain_db
     - wanted tone from the core inputs to the core outputs, passing sequence

5.2 Results
-----------

The table below gives ``signoff sim signoff/mixer_core.toml core_sequence --corner
tt,ss_cold,ff_hot --samples 0 -j 1`` on the extracted core (capacitance only,
merged fingers). The clean core was run on the content of the commit that added
the bench (ac1f610), with the layout of 756ab9b. The fixed track order is the same
command in a copy of it with tests/faults/track_order_fixed.patch applied and
rebuilt by ``make layout extract``.

.. list-table::
   :header-rows: 1

   * - Corner
     - image_dbc, clean (dBc)
     - image_dbc, fixed track order (dBc)
     - image_rejected_dbc (dBc)
     - wanted_gain_db (dB)
   * - tt
     - -80.3
     - -61.6
     - -9.0
     - -5.19
   * - ss_cold
     - -78.9
     - -62.5
     - -11.7
     - -5.71
   * - ff_hot
     - -81.2
     - -60.7
     - -6.9
     - -4.63

image_rejected_dbc and wanted_gain_db are those of the clean core. The fixed
order moves them by 0.01 dB or less, so they do not tell the two layouts apart.
The limit of -70 dBc lies 8.9 dB above the clean core's worst corner and 7.5 dB
below the fixed order's lowest figure. Two scratch runs of the clean core check
the figure. At ss_cold with reltol = 1e-4 it read -79.5 dBc and a wanted gain
0.02 dB higher, so it is not the solver's floor. At tt, run to 3 us, the window
from 2 to 3 us read -80.7 dBc, so 1 us is enough to settle. One corner takes 41 s
of CPU time (the user time of the whole ``signoff sim`` command at tt), against
13 s for mixer_core_gain.

The chain bench read -89.6 dBc at the same outputs on the clean core (section 6).
It differs from this bench in its source (the IF1 amplifier and filter, with their
own sequence error), its LO (1 degree off quadrature) and its load (the if2_pre
inputs), and neither bench shows which of these sets the difference. With the
fixed track order the two benches agree, at -61.6 dBc here and -61.2 dBc in one
run of chain_tone at tt on the same copy. That run read 59.1 dB of image rejection
against 72.3 dB for the clean core, which the chain's rows at 50 and 40 dB both
pass. mixer_core_gain on the same copy read spreads of 0.038, 0.036 and 0.045 dB
at tt, ss_cold and ff_hot, inside the gain_spread row's 0.15 dB.

``signoff run signoff/mixer_core.toml -j 2`` at commit 88735f6 ended SIGNOFF PASS
in 206 s of wall time and 286 s of CPU time. It ran DRC, LVS, pex, gain_spread
and core_sequence at the three corners, and both planted faults. The fixed track
order (tests/faults/track_order_fixed.patch, rebuilt by ``make layout extract``)
was caught by core_sequence at all three corners, from -62.5 to -60.7 dBc. The
run notes that the core_sequence deck holds kit devices that are in no layout,
which are the bench's own LO drivers and IF1 filter stages.

The wiring capacitance between the mixer nodes, summed over each extracted
netlist, is listed below for both layouts.

.. list-table::
   :header-rows: 1

   * - Pair
     - Clean (fF)
     - Fixed track order (fF)
   * - mixer_ip - mixer_qp, mixer_qp - mixer_in, mixer_in - mixer_qn
     - 270.3, 271.6, 270.6
     - 306.3, 308.1, 307.5
   * - mixer_qn - mixer_ip, mixer_ip - mixer_in, mixer_qp - mixer_qn
     - 269.2, 268.5, 268.4
     - 232.9, 230.9, 233.3
   * - between IF2 outputs
     - 46.9 to 57.7
     - 9.3 to 92.3

6 Chain on the extracted core
=============================

The main configuration simulates mixer_core from this layout (capacitance only)
and every other block from its schematic. The table below gives one run of
``signoff sim signoff/wurquadmix.toml chain_tone --corner tt --samples 0`` on each
netlist at two commits. The figures of 4fec3c1 were written at that commit, from
runs of the chain of that time, which had no IF2 pre-amplifier yet. The runs of
756ab9b are of the present chain, with ``-j 1`` and, for the schematic,
``--schematic``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic, 4fec3c1
     - Extracted, 4fec3c1
     - Schematic, 756ab9b
     - Extracted, 756ab9b
   * - Image rejection, ir_db (dB)
     - 80.97
     - 84.65
     - 74.45
     - 72.33
   * - Gain, gain_db (dB)
     - 3.99
     - 3.56
     - 10.68
     - 10.08
   * - Supply current, idd_ma (mA)
     - 10.28
     - 10.43
     - 11.023
     - 11.172
   * - Image in the passing sequence at the core outputs, mix_image_dbc (dBc)
     - not printed then
     - not printed then
     - -82.9
     - -89.6

Image rejection above 70 dB lies on the simulator's numerical floor for this chain
and is good to a few dB only, so the difference between the netlists is not a
property of the layout. The extracted core costs 0.43 dB of gain at 4fec3c1 and
0.60 dB at 756ab9b, mainly through the 2.3 pF of wiring on each mixer node, and the
LO drivers draw 0.15 mA more into the wiring of the gates. The run at 4fec3c1 took
503 s of wall time on one core. At 756ab9b the schematic run took 153 s and the
extracted one 174 s of CPU time (the user time of the whole command).

7 Simulated netlist
===================

Magic extracts every gate finger as a transistor of its own, so the extracted core
holds 340 nfet_01v8 instances: 20 fingers of W 7.5 um for each of the 16 switches
and 20 dummy fingers. Simulated as they are, they make a chain_tone run six to
seven times slower than on the schematic. The benches therefore simulate
build/extracted_own/mixer_core.spice, which ``make extract`` writes and which both
sign-off configurations name in their ``extracted`` key. Every target that runs
signoff builds it first.

``make extract`` runs ``signoff extract`` on the GDS (capacitance only) through a
scratch configuration without the ``extracted`` key, and model/fingers.py then
merges the fingers. Magic is run through signoff because signoff names the internal
nets as the schematic does, and benches/lo_restart.sp sets initial conditions on
them (xdut.xmix.mixer_ip). Fingers with the same model, gate, bulk, L, finger width
and drain and source nets (in either order) become one instance. Instances with
every terminal on one net, which are the dummies, are left out. Every capacitor
and resistor line and the port order stay as extracted, and signoff's pex check
confirms that the result matches the schematic.

A merged switch is written as one 7.5 um finger with ``m=20``, so ngspice evaluates
it once. Its AD, AS, PD and PS are the sums over its fingers divided by 20, taken
per net because half of the fingers are drawn flipped, so the junction areas and
gate area are those of the layout. ``mult=20`` makes the kit's mismatch term use
the area of the whole switch. The 20 copies share one draw, which has the spread
of the average of 20 separate fingers.

The first version wrote each switch as the schematic does, with W 150 um and nf 20.
The kit's model does not simulate that form as 20 separate fingers, and it read
0.22 dB less gain than they do in mixer_core_gain. The form with m agrees with the
separate fingers within 0.02 dB.

The figures below compare the four netlists at tt, all run at commit 58bd4ec on
the layout and schematics of that commit. Each comes from one run of
``signoff sim signoff/wurquadmix.toml chain_tone --corner tt --samples 0 -j 1`` or
``signoff sim signoff/mixer_core.toml mixer_core_gain --corner tt -j 1``. The
schematic column adds ``--schematic``. The separate fingers are signoff's own
extraction, simulated through a copy of the configuration without the
``extracted`` key, and the nf 20 column is the first version of
model/fingers.py. CPU time is the user time that /usr/bin/time reported for the
whole command, taken while the other cores were busy.

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic
     - Separate fingers
     - W 150, nf 20
     - Merged, m 20
   * - chain_tone ir_db (dB)
     - 75.03
     - 72.01
     - 72.18
     - 73.13
   * - chain_tone gain_db (dB)
     - 9.675
     - 9.070
     - 9.063
     - 9.070
   * - chain_tone idd_ma (mA)
     - 10.946
     - 11.095
     - 11.095
     - 11.095
   * - chain_tone CPU time (s)
     - 114
     - 737
     - 177
     - 163
   * - mixer_core_gain gain_db (dB)
     - -11.851
     - -13.249
     - -13.472
     - -13.262
   * - mixer_core_gain spread_db (dB)
     - 0.0013
     - 0.0139
     - 0.0052
     - 0.0047
   * - mixer_core_gain CPU time (s)
     - 6
     - 120
     - 16
     - 16

The merged netlist runs chain_tone 4.5 times and mixer_core_gain 7.5 times faster
than the separate fingers, and chain_tone takes 1.4 times the schematic's CPU time.
Gain and supply current agree with the separate fingers within 0.02 dB and 0.001 mA.
Image rejection near 73 dB lies on the chain's numerical floor (section 6) and
moves by up to 1.1 dB between these netlists. The spread of the four core outputs
changes by up to 0.009 dB between the forms, lower at tt and higher at ff_hot,
which the merging does not explain. It stays below 0.015 dB in every form, a tenth
of its limit.

The chain_tone rows predate three changes of the chain: the IF2 gate bias line at
90 uA (9a6337b), the if2_pre degeneration at 67 ohm (f2ab7cf) and the MIM bottom
plates in the wire loads (756ab9b). Section 6 gives the chain at 756ab9b for the
schematic and the merged netlist. None of the three changes touches the core or
its gain bench, and mixer_core_gain on the merged netlist at 756ab9b read
-13.262 dB and 0.0047 dB at tt, and -11.922 dB and 0.0040 dB at ss_cold, as in the
tables here.

The same bench at the other two corners (``--corner ss_cold`` and ``--corner
ff_hot``, and the gain_spread row of the sign-off run below for the merged
netlist) gave the figures below at 58bd4ec.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain, separate fingers (dB)
     - Gain, merged (dB)
     - Spread, separate fingers (dB)
     - Spread, merged (dB)
   * - ss_cold
     - -11.922
     - -11.922
     - 0.0040
     - 0.0040
   * - ff_hot
     - -14.659
     - -14.660
     - 0.0037
     - 0.0091

At commit 58bd4ec, ``signoff run signoff/mixer_core.toml`` on the merged netlist
ended SIGNOFF PASS (DRC, LVS, pex, the gain_spread row at all three corners and the
planted fault) in 44 s of wall time and 80 s of CPU time. The merged netlist was
not run in the mismatch samples of ir_mc against the separate fingers.

8 Design failures
=================

8.1 Via enclosure
-----------------

The first build had 5,148 errors in Magic's full rules, all on via enclosure. Vias
had been painted as contact areas exactly as large as the metal around them, but
the rules ask for metal past the contact area as well as past the cut (met2 and
met1 by 0.03 um in one direction, met3 over via2 by 0.025 um, met5 over via4 by
0.12 um). Each via is now painted as a smaller contact inside metal pads on both
layers.

8.2 Gate strap notch
--------------------

The via1 pad at the foot of each switch's gate strap was 0.06 um wider than the
strap, which left a 0.03 um notch against the bottom gate bar and a met1 spacing
error at every switch. The strap was widened to the pad's 0.46 um.

8.3 Image rejection on the first extracted core
-----------------------------------------------

The first complete layout passed DRC and LVS, but
``signoff sim signoff/wurquadmix.toml chain_tone --corner tt --samples 0`` on its
extracted core read 56.8 dB of image rejection and 3.60 dB of gain. The four phases were not
wired alike. The met5 top-plate tracks ran in one fixed order over every column and
the met3 tracks in one fixed order in each group, so neighbouring phases (ip-qp,
qp-in, in-qn) coupled by 340 fF and the end pair (qn-ip) by 233 fF. The mixer nodes
also saw 528 to 600 fF to ground, the IF2 outputs 181 to 251 fF, and lo_qn ran next
to mixer_ip.

The capacitances in this section are sums over the netlists that
``signoff extract`` wrote for each version of the layout. The track order was first
rotated over the columns and rows (section 2), which brought the adjacent pairs to
304 fF against 269 fF. The rest came from the met3
tracks, which were then each given a grounded neighbour on both sides. The final
layout has 268 to 272 fF between any two mixer nodes, 656 to 660 fF from each to
ground, and 47 to 58 fF between IF2 outputs.
