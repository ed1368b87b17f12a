===============================================
wurquadmix 188 MHz to 10 MHz image-reject mixer
===============================================

1 Description
=============

wurquadmix is the second downconverter of a 2.4 GHz low-IF receiver on SKY130
(sky130A, 1.8 V devices). It takes a 188 MHz first IF from a 100 ohm differential
source to a 10 MHz second IF through a passive double-quadrature Weaver mixer, and
its main figure is image rejection at IF2. The LO runs at 178 MHz on the low side,
so the image of the wanted channel sits at 168 MHz.

The IF1 amplifier is a cascode common-source pair with NMOS source followers. A
two-stage RC polyphase filter turns its output into four phases, which 16 NMOS
switches mix with a four-phase LO. Each switch is padded by a 500 ohm isolation
resistor in front of it and by the 500 ohm resistors of the first IF2 polyphase
stage behind it, so the conversion gain of each path is set by resistor ratios and
the switch on-resistance enters only through its ratio to the padding. A matched
I/Q pre-amplifier follows the first IF2 stage, four more polyphase stages reject
the image sequence, and an output amplifier drives the load. The LO enters as four
CMOS phases, each buffered by its own tapered inverter chain on the supply vddlo.

The chain is shown below. Phase order is I+, Q+, I-, Q- everywhere, and LO_Q lags
LO_I by 90 degrees. Three blocks are drawn and simulated from their extractions:
the mixer core with IF2 stage 1, if2_pre with both pre-amplifiers, and IF2
stages 2 to 5 (ppf_if2).

::

              vdda                                                                        vdda
               |                                                                           |
   if1_p --+--[if1_amp]--+--[ppf_if1]==4==[mixer_core]==4==[if2_pre]==4==[ppf_if2]==+==[if2_amp]--> if2_p
   if1_n --+  cascode CS |   2 stages,     16 switches,     I and Q      stages    |   CS pair,      if2_n
              + followers|   400 ohm       8 isolation R,   CS pairs     2 to 5    |   followers
                         |                 IF2 stage 1      (drawn)      (drawn)   +==[if2_term]
                         |                 (drawn)                                    Q phases, copy
   lo_ip lo_qp lo_in lo_qn --[lo_drv] x 4 --> switch gates                            of if2_amp
     (vddlo)                                          [bias_gm] constant-gm reference, nbias ncas ngate

The wanted tone (IF1 above the LO) leaves the mixer with Q2 lagging I2, and the IF2
filter passes that sequence. The image leaves with Q2 leading I2 and is rejected.
Only the I phases are amplified to the output. The Q phases see an exact copy of the
output amplifier and of its load (if2_term), so the last filter stage is loaded
equally.

2 Pins
======

The top cell is the subcircuit ``wurquadmix`` in ``spice/wurquadmix.spice``. Its
pins are listed below in subcircuit order.

.. list-table::
   :header-rows: 1

   * - order
     - pin
     - direction
     - description
   * - 1, 2
     - if1_p, if1_n
     - in
     - IF1 input, 188 MHz, ac-coupled on chip, high impedance
   * - 3 to 6
     - lo_ip, lo_qp, lo_in, lo_qn
     - in
     - four-phase LO at 178 MHz, CMOS levels on vddlo (section 6)
   * - 7, 8
     - if2_p, if2_n
     - out
     - IF2 output (the I phases), into 10 kohm in parallel with 2 pF across the pair
   * - 9
     - vdda
     - supply
     - amplifiers and bias, 1.62 to 1.98 V
   * - 10
     - vddlo
     - supply
     - LO drivers, kept apart from vdda so that switching current stays out of the bias
   * - 11
     - vss
     - ground
     - one ground and substrate

Both supplies are tied to one supply in every testbench.

3 Electrical characteristics
============================

3.1 Conditions and sources
--------------------------

The figures hold over a supply of 1.62 to 1.98 V and -40 to 105 C from a 100 ohm
differential source, with the output loaded by 10 kohm and 2 pF. The three corners
of the sign-off run are listed below. The crossed corners of ``doc/records.rst``
section 3 add seven more.

.. list-table::
   :header-rows: 1

   * - corner
     - devices
     - supply (V)
     - temperature (C)
     - resistors and capacitors
   * - tt
     - typical
     - 1.8
     - 27
     - typical
   * - ss_cold
     - ss
     - 1.62
     - -40
     - high
   * - ff_hot
     - ff
     - 1.98
     - 105
     - low

Every figure names the run that made it. The runs are listed below. The CI run at
33bc8a3 simulates the transistor chain with the three drawn blocks (mixer_core,
if2_pre and ppf_if2) from their extracted netlists (capacitance only, parallel
fingers merged) and every other block from its schematic. Every other run below
was made before if2_pre and the IF2 filter were drawn, with only the mixer core
extracted, on the circuit its row names.

.. list-table::
   :header-rows: 1

   * - run
     - command
     - design state
   * - CI 33bc8a3
     - ``.ci/run`` on a clean clone, which runs ``signoff run`` on
       ``signoff/wurquadmix.toml``, ``if2_pre.toml``, ``mixer_core.toml`` and
       ``ppf_if2.toml``, the model bench included
     - commit 33bc8a3
   * - crossings
     - ``make crossings`` (``doc/records.rst`` section 3)
     - commit fe33b48, circuit as at edc461b
   * - edges
     - ``make edges`` (LO edge bench and switch operating point, section 6)
     - commit 7b0970f, circuit before the if2_pre resize
   * - lo_quadrature
     - ``make lo_quadrature`` (chain_tone at tt with the LO quadrature error moved,
       section 6)
     - commit 7b0970f, circuit before the if2_pre resize
   * - spurs
     - ``make spurs`` on the qdeg = 91 run of ``make lo_quadrature`` (section 5)
     - commit 4ca36e0 on the run of 7b0970f, circuit before the if2_pre resize
   * - model_band
     - ``make model_band MODEL_CORNERS="ss_cold ff_hot"`` (the model bench at those
       corners)
     - commit b8b7327, circuit as at edc461b
   * - model_band, earlier
     - ``make model_band``, the model before its rebuild (the band curves of
       section 7)
     - commit 175b42e, circuit before the if2_pre resize
   * - mc100
     - ``make mc100 RECORD_JOBS=3`` (``doc/records.rst`` section 4)
     - commit fe33b48, circuit as at edc461b
   * - voltages
     - ``make voltages RECORD_PAIRS=2`` (section 6.4)
     - commit b8b7327, circuit as at edc461b
   * - band
     - ``make band`` (image rejection over 5 to 15 MHz, ``doc/records.rst`` section 9)
     - commit 8e3c4aa, circuit before the if2_pre resize
   * - model_noise
     - ``make model_noise`` (``doc/records.rst`` section 8)
     - commit 3328413, circuit before the if2_pre resize

3.2 Specification rows
----------------------

The table below gives every row of the specification and the project's own rows.
The limits are the specification's, from ``signoff/wurquadmix.limits.toml``, except
noise_ss_hot, noise_ff_cold, bias_settle and model_ir_edge
(``signoff/wurquadmix.toml``), gain_spread and core_sequence
(``signoff/mixer_core.toml``), pre_iq_layout and pre_iq_mc
(``signoff/if2_pre.toml``) and filter_layout (``signoff/ppf_if2.toml``). The typical
column is tt. Minimum and maximum are taken over tt, ss_cold and ff_hot. A row
with one corner shows it in its own column. The model column holds the Python
model's figure at tt. In every chain row the three drawn blocks (mixer_core,
if2_pre and ppf_if2) are simulated from their extractions and the other blocks from
their schematics; signoff's printout says "met on the schematic" for these rows
because the configuration still holds blocks that are not drawn.

.. list-table::
   :header-rows: 1
   :widths: 10 22 9 7 8 8 8 8 8 6 16

   * - row
     - parameter
     - limit
     - unit
     - typ (tt)
     - ss_cold
     - ff_hot
     - min
     - max
     - model
     - source
   * - ir_tt
     - image rejection at 10 MHz IF2, wanted 188 MHz and image 169 MHz at -30 dBm each
     - >= 50
     - dB
     - 71.6
     -
     -
     -
     -
     - 71.2
     - CI 33bc8a3, drawn blocks extracted
   * - ir_corners
     - the same at every corner, no mismatch
     - >= 40
     - dB
     - 71.6
     - 63.9
     - 70.6
     - 63.9
     - 71.6
     - 71.2
     - CI 33bc8a3, drawn blocks extracted
   * - ir_mc
     - the same, least of 8 fixed mismatch seeds, no trim
     - >= 40
     - dB
     - 64.8
     - 59.8
     - 63.1
     - 59.8
     - 64.8
     -
     - CI 33bc8a3, drawn blocks extracted
   * - gain
     - voltage gain, IF1 pins at 188 MHz to IF2 output at 10 MHz
     - >= 0
     - dB
     - 10.50
     - 8.82
     - 11.97
     - 8.82
     - 11.97
     - 10.44
     - CI 33bc8a3, drawn blocks extracted
   * - idd
     - supply current of vdda and vddlo, LO drivers included
     - <= 12 at tt
     - mA
     - 10.79
     - 7.89
     - 15.32
     - 7.89
     - 15.32
     -
     - CI 33bc8a3, drawn blocks extracted
   * - if1_gain
     - IF1 amplifier gain at 188 MHz, loaded by the chain, LO static
     - 6 to 10
     - dB
     - 9.25
     - 8.77
     - 9.55
     - 8.77
     - 9.55
     -
     - CI 33bc8a3, drawn blocks extracted
   * - noise
     - input-referred noise at 10 MHz, static-switch estimate
     - <= 20
     - nV/rtHz
     - 14.3
     - 13.7
     - 14.7
     - 13.7
     - 14.7
     -
     - CI 33bc8a3, drawn blocks extracted
   * - noise_ss_hot
     - the same at ss, 1.62 V, 105 C, passives high
     - <= 20
     - nV/rtHz
     -
     - 19.1
     -
     -
     -
     -
     - CI 33bc8a3, drawn blocks extracted
   * - noise_ff_cold
     - the same at ff, 1.98 V, -40 C, passives low
     - <= 20
     - nV/rtHz
     -
     -
     - 10.8
     -
     -
     -
     - CI 33bc8a3, drawn blocks extracted
   * - iip3
     - two-tone IIP3, 187 and 189 MHz, available power of the source
     - >= -10
     - dBm
     - -7.15
     -
     -
     -
     -
     -
     - CI 33bc8a3, drawn blocks extracted
   * - startup
     - reference current after a 1 ms supply ramp over its working value
     - 0.95 to 1.05
     -
     - 1.000
     - 1.000
     - 1.000
     - 1.000
     - 1.000
     -
     - CI 33bc8a3, schematic (bias_gm alone)
   * - bias_settle
     - overshoot of nbias after a 2 uA step into the bias loop, as a share of its
       final change
     - <= 10
     - %
     - 0.0007
     - 0.0003
     - 0.0015
     - 0.0003
     - 0.0015
     -
     - CI 33bc8a3, drawn blocks extracted
   * - gain_spread
     - largest less smallest 10 MHz gain of the four mixer core outputs
     - <= 0.15
     - dB
     - 0.0047
     - 0.0040
     - 0.0091
     - 0.0040
     - 0.0091
     -
     - CI 33bc8a3, extracted core alone
   * - core_sequence
     - image in the passing sequence at the four mixer core outputs, a pure sequence
       fed through the IF1 filter
     - <= -70
     - dBc
     - -84.3
     - -78.9
     - -81.3
     - -84.3
     - -78.9
     -
     - CI 33bc8a3, extracted core alone
   * - pre_iq_layout
     - complex I/Q error of if2_pre at 10 MHz, extracted against its schematic,
       stage-1 source and stage-2 load, no mismatch
     - <= 0.05
     - %
     - 0.0030
     - 0.0027
     - 0.0033
     - 0.0027
     - 0.0033
     -
     - CI 33bc8a3, extracted if2_pre alone
   * - pre_iq_mc
     - sigma of the I/Q gain error of if2_pre at 10 MHz over 8 mismatch seeds
       (not met, in signoff/pending)
     - <= 0.1
     - %
     - 0.136
     - 0.174
     - 0.103
     - 0.103
     - 0.174
     -
     - CI 33bc8a3, extracted if2_pre alone
   * - filter_layout
     - sequence rejection of IF2 stages 2 to 5 at 9 and 10 MHz, extracted against
       schematic, real source and load, larger difference
     - <= 1
     - dB
     - 0.43
     - 0.54
     - 0.28
     - 0.28
     - 0.54
     -
     - CI 33bc8a3, extracted ppf_if2 alone
   * - model_ir
     - model against transistors on image rejection at 188 and 169 MHz, tt, no
       mismatch
     - <= 3
     - dB
     - 0.06
     -
     -
     -
     -
     - 0.06
     - model bench in CI 33bc8a3
   * - model_ir_edge
     - the same at 192 and 163 MHz
     - <= 3
     - dB
     - 1.30
     -
     -
     -
     -
     - 1.30
     - model bench in CI 33bc8a3
   * - model_band
     - least image rejection over 5 to 15 MHz IF2, model, tt (stretch)
     - >= 55
     - dB
     - 63.6
     -
     -
     -
     -
     - 63.6
     - model bench in CI 33bc8a3

The model column holds the system model's figure at tt from the model bench of
the CI run at 33bc8a3: image rejection at the bench's own 188 and 169 MHz pair and
the conversion gain at 10 MHz. model_ir compares the model with the model bench's
own chain run at that pair, made at reltol 1e-4 to lower the solver's floor below
that of chain_tone's 3e-4. There the model read 71.21 dB and the transistors
71.27 dB at tt. model_ir_edge makes the same comparison at 192 and 163 MHz (+14 and
-15 MHz), where the image is rejected about 7 dB less, so the chain run at reltol
3e-4 stands clear of the floor. There the model read 64.09 dB and the transistors
65.39 dB. The model rows are judged at tt only, and the model bench was not run at
the other corners on this chain. On the chain with only the mixer core drawn
(``make model_band`` at b8b7327) the model's least rejection over 5 to 15 MHz was
64.0, 61.7 and 60.2 dB at the three corners.

The idd row holds at tt only, and the other two corners are given for reference.
noise_ss_hot is ss_cold taken to 105 C, and noise_ff_cold is ff_hot taken to
-40 C. bias_settle draws the step from the PMOS mirror gate of bias_gm with the
whole chain as its load and the LO held static. The overshoot it reads is under
50 nV on a step of about 3 mV in nbias, so the line settles without ringing.

In the mismatch row the eight seeds read 64.8 to 76.2 dB at tt, 59.8 to 72.5 dB at
ss_cold and 63.1 to 87.4 dB at ff_hot. The seeds above about 80 dB sit on the
simulator's floor (section 3.3) and say only that the image nearly cancelled in
that draw.

The 100-seed record (``make mc100`` at commit fe33b48, only the mixer core drawn,
``doc/records.rst`` section 4) reads a least of 62.9 and 61.2 dB, a mean of 71.8
and 70.7 dB and a sigma of 6.04 and 7.29 dB at tt and ff_hot. It was not rerun with
if2_pre and the filter drawn. Before the if2_pre resize the same record read a
least of 54.6 and 56.5 dB. ``make model_yield`` predicts the record from the
model's block runs (``doc/notes/model_yield.rst``): on the circuit of fe33b48 it
read a least, mean and sigma of 60.8, 70.9 and 4.98 dB at tt and 61.6, 68.6 and
4.42 dB at ff_hot. On the present chain, with the extracted resistor units' own
mismatch terms, it reads 58.1, 69.0 and 6.06 dB at tt and 59.4, 67.3 and 5.09 dB
at ff_hot (run at fa9bd43), so by the model the least of 100 seeds would sit near
59 dB; no transistor record of this chain exists yet.

3.3 Limits of the figures
-------------------------

The noise figure is an estimate. ngspice has no periodic noise analysis, and its
devices make no noise in a transient run, so chain_noise runs .noise with the
switches held static in each of the four states that have two adjacent LO phases
on, and refers the mean output noise power to the input through the conversion gain
of its own transient run. The estimate passes the IF1 side's 10 MHz noise at its
static gain and counts the IF1 pair's flicker noise at 10 MHz, which the switching
moves away, and it leaves out the IF1 side's noise near the LO and its odd
harmonics, which the switches fold down to 10 MHz. The system model estimates both
(run model_noise, ``doc/records.rst`` section 8, on the circuit before the if2_pre
resize). There, with the LO running, the IF1 side's 10 MHz share of the static
figure (3.75 nV/rtHz at tt) left the band, and 3.28 nV/rtHz folded in from 168 and
188 MHz and the 3rd to 7th harmonics, 0.56 of it from the harmonics. The model's
total was 14.1, 14.7 and 13.8 nV/rtHz at tt, ss_cold and ff_hot, 0.09 to
0.16 nV/rtHz under the static figure of the same runs, so the estimate over-counts
slightly at every corner. The model's figure is an estimate too: it takes the
switches as ideal on-times and refers the IF1 side to the pins.

Image rejection near 80 dB at the bench's tone pair sits on the simulator's
numerical floor, which is -70 to -85 dBc near 9 MHz. chain_tone runs at reltol
3e-4 to lower it, and figures above about 70 dB are good to a few dB only.

3.4 Other figures of the sign-off run
-------------------------------------

The CI run at 33bc8a3 also printed the figures below, which no row limits. The IIP3
shares are referred to the available power of the source and add as 1/P.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - level at the if2_pre inputs over the IF1 pins (dB)
     - -4.91
     - -5.78
     - -4.26
   * - image in the passing sequence at the mixer outputs (dBc)
     - -89.3
     - -79.9
     - -70.9
   * - the same at the IF2 filter output (dBc)
     - -82.4
     - -77.0
     - -69.4
   * - noise share of if2_amp, stages 2 to 5, if2_pre (nV/rtHz)
     - 8.4, 7.6, 6.9
     - 8.4, 7.1, 6.4
     - 8.1, 7.9, 7.4
   * - IIP3 share of if1_amp (dBm)
     - -2.20
     -
     -
   * - IIP3 share of ppf_if1 with mixer_core (dBm)
     - +10.7
     -
     -
   * - IIP3 share of if2_pre (dBm)
     - -0.61
     -
     -
   * - IIP3 share of ppf_if2 stages 2 to 5 with if2_amp (dBm)
     - -3.60
     -
     -

if2_pre's intercept share fell from +0.17 dBm with the degeneration at 67 ohm to
-0.61 dBm at 40 ohm, and the chain's IIP3 from -6.63 to -7.15 dBm
(``doc/notes/noise_drawn_blocks.rst``).

4 Supply current
================

The supply current is given below at the three corners and at the slow hot crossing. The total is the mean
current of both supplies over the chain_tone window, with both tones at -30 dBm.
The LO driver share is the mean vddlo current of the LO edge bench, which runs the
chain with the tones off. That run was made before the if2_pre resize, but the LO
drivers and switches have not changed since. The row limits the total at tt only.

.. list-table::
   :header-rows: 1

   * - corner
     - total, vdda and vddlo (mA)
     - LO drivers, vddlo (mA)
     - source
   * - tt
     - 10.79
     - 2.06
     - total CI 33bc8a3, drivers edges
   * - ss_cold
     - 7.89
     - 1.77
     - total CI 33bc8a3, drivers edges
   * - ff_hot
     - 15.32
     - 2.55
     - total CI 33bc8a3, drivers edges
   * - ss, 1.62 V, 105 C, passives high
     - 10.32
     - 1.90
     - total crossings, drivers edges, extracted core

The constant-gm reference sets every tail and follower current from one
res_high_po resistor, so the analog current moves with the resistor and the
transistor corner. The crossed corners give 7.71 to 13.72 mA (``doc/records.rst``
section 3). The two IF1 followers run at 1.84 mA each and the if2_pre tails at
0.75 mA at tt. The followers were trimmed from 2 mA with the if2_pre resize, whose
longer tails keep the current of the old ones at tt, and the total at tt fell from
11.17 to 10.79 mA, so that the mismatch seeds stay under the 12 mA of the row. The highest of the eight
seeds at tt drew 11.44 mA.

5 Output spurs
==============

The tones at the IF2 output are listed below in dBc against the wanted 10 MHz
output, from the standard chain_tone run at tt (run spurs, extracted core). The
wanted output was 91.5 mV peak, differential. The list holds the LO and its
harmonics, the sum products of the third LO harmonic with both input tones, the
image, and the eight strongest other bins of the 1 MHz grid from 3 MHz to 2 GHz.
Every product of the tones and the LO falls on that grid, so the larger of the two
bins half a megahertz either side gives the floor that a tone must stand above.

.. list-table::
   :header-rows: 1

   * - tone
     - frequency (MHz)
     - level (dBc)
     - bins beside it (dBc)
   * - LO
     - 178
     - -74.9
     - -103.6
   * - 2 x LO
     - 356
     - -113.7
     - -114.3
   * - 3 x LO
     - 534
     - -93.6
     - -119.4
   * - 4 x LO
     - 712
     - -125.0
     - -121.3
   * - 5 x LO
     - 890
     - -107.3
     - -123.5
   * - 6 x LO
     - 1068
     - -122.5
     - -124.2
   * - 3 x LO + image (169 MHz)
     - 703
     - -62.2
     - -120.6
   * - 3 x LO + wanted (188 MHz)
     - 722
     - -63.8
     - -121.5
   * - image
     - 9
     - -72.0
     - -82.3
   * - 2 x 188 - LO - 169
     - 29
     - -62.8
     - -93.3
   * - 3 x 188 - 3 x LO (third harmonic of the output)
     - 30
     - -62.8
     - -97.1
   * - 5 x LO - 169
     - 721
     - -71.3
     - -121.6
   * - 5 x LO - 188
     - 702
     - -74.9
     - -120.6
   * - LO + 169
     - 347
     - -77.2
     - -114.5
   * - no product
     - 4
     - -77.9
     - -74.5
   * - 3 x LO - 188
     - 346
     - -78.1
     - -115.4
   * - no product
     - 5
     - -78.7
     - -78.6

The 703 and 722 MHz products read -62.2 and -63.8 dBc. The first chain (schematic)
read them at -34 dBc. The mixer core has since gained a 10 pF capacitor on each
switch node, which makes a pole near 64 MHz with the two isolation resistors that
are on at any instant (``doc/notes/if2_common_mode.rst``), and the pre-amplifier
was added. The even LO harmonics do not stand above the bins beside them, so they
lie under about -114 dBc. The 4 and 5 MHz bins match no product of the tones and
the LO up to the orders searched (LO to 8, tones to 3 in all) and read the same as
the bins beside them, so they are not tones. They, and the largest bin off the grid
(-60.0 dBc at 0.5 MHz), come from the slow settling of the output's DC level over
the window, which is also why the bins under 3 MHz are left out.

The tones are read by ``model/spurs.py`` from the 2 us window of the run, sampled
at 0.1 ns, in which every product of the tones and the LO completes whole cycles.
Like the image, levels under about -80 dBc lie near the simulator's numerical floor
(section 3.3) and say only that the tone is small.

6 LO requirements
=================

6.1 LO inputs
-------------

The LO requirements are listed below. The bench values are those of the chain
testbenches (``benches/fixture.spice``).

.. list-table::
   :header-rows: 1

   * - item
     - requirement
     - bench
   * - frequency
     - 178 MHz
     - 178 MHz
   * - phases
     - four, on lo_ip, lo_qp, lo_in and lo_qn, with LO_Q lagging LO_I by 90 degrees
     - LO_Q delayed by 91 degrees at the sources
   * - levels
     - CMOS, 0 V to vddlo
     - 0 V to vdd
   * - duty
     - 50%
     - 50%
   * - edges at the pins
     - the chain's figures were taken with the edges in the bench column
     - 100 ps trapezoid edges through 50 ohm, 80 ps from 10 to 90% at the pins
   * - load of each pin
     - the first inverter of lo_drv, P 6 um and N 2 um at L 0.15 um, near 10 fF
     - 50 ohm source
   * - quadrature error
     - up to 21 degrees with image rejection above the typical row at tt without
       mismatch (section 6.3)
     - 1 degree
   * - start state
     - two adjacent phases high at start, as in operation
     - LO_I- and LO_Q- high at t = 0

The LO drivers draw 2.06 mA from vddlo at tt (section 4). When the LO stops, the
mixer side has no DC path and discharges over milliseconds. After a restart the
output is within 1 dB of its final amplitude after 0.25 us at tt and 0.29 us at ss,
1.62 V, 105 C (``doc/records.rst`` section 2).

6.2 Edges at the switch gates
-----------------------------

The table below gives the LO at the switch gates (nets ``g_ip``, ``g_qp``, ``g_in``
and ``g_qn`` of the top cell), from the LO edge bench with the tones off (run edges,
extracted core). Rise and fall are 10 to 90% of the LO supply. The worst is the
slowest edge of the four phases over eight LO periods, and the mean is the mean of
the four phases' means. Duty is read at half the supply, and quadrature error is
the lag of the Q phases' switching fundamental behind the I phases', less 90
degrees, for the differential pairs.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
     - ss, 1.62 V, 105 C, passives high
   * - rise, worst (ps)
     - 57.0
     - 70.1
     - 56.5
     - 75.4
   * - rise, mean (ps)
     - 56.9
     - 69.9
     - 56.4
     - 75.3
   * - fall, worst (ps)
     - 48.8
     - 54.4
     - 50.6
     - 67.7
   * - fall, mean (ps)
     - 48.6
     - 54.3
     - 50.4
     - 67.5
   * - duty, every phase
     - 0.4986
     - 0.4985
     - 0.4989
     - 0.4972
   * - quadrature error at the gates (degrees)
     - 1.003
     - 1.004
     - 1.003
     - 1.004
   * - quadrature error at the pins (degrees)
     - 1.000
     - 1.000
     - 1.000
     - 1.000
   * - pin to gate delay, mean (ps)
     - 231
     - 306
     - 196
     - 304
   * - vddlo current (mA)
     - 2.06
     - 1.77
     - 2.55
     - 1.90

The sources delay LO_Q by 91 degrees, so 1 degree of the gate error is the bench's
own. Without mismatch the drivers add 0.003 to 0.004 degrees, which says only that
their loads match, and duty is the same on the four phases to the four digits
printed.

With mismatch the drivers add more. The same bench at tt with signoff's eight fixed
mismatch seeds (``make edges_mismatch``, extracted core) gave the spread below.

.. list-table::
   :header-rows: 1

   * - figure
     - least
     - greatest
   * - quadrature error at the gates, differential (degrees)
     - 0.964
     - 1.042
   * - added by the drivers, differential (degrees)
     - -0.036
     - +0.042
   * - quadrature error of the + and of the - phases (degrees)
     - 0.912
     - 1.065
   * - duty, any phase
     - 0.4980
     - 0.4993
   * - rise, worst (ps)
     - 56.9
     - 57.7
   * - fall, worst (ps)
     - 48.7
     - 49.2

The drivers' own quadrature error is under 0.1 degree in every seed, far inside the
21 degrees of section 6.3.

6.3 Quadrature error tolerated
------------------------------

In a double-quadrature mixer an LO quadrature error reaches the image only through
its product with the IF1 filter's own I/Q error, so a large LO error costs little.
The table below gives chain_tone at tt with the lag of LO_Q at the sources moved
(run lo_quadrature, extracted core, no mismatch). The gates add 0.003 degrees to the
source error (section 6.2).

.. list-table::
   :header-rows: 1

   * - LO_Q lag at the sources, qdeg (degrees)
     - 91
     - 96
     - 101
     - 111
   * - LO quadrature error (degrees)
     - 1
     - 6
     - 11
     - 21
   * - image rejection, ir_db (dB)
     - 72.0
     - 69.1
     - 63.4
     - 57.0
   * - wanted gain, gain_db (dB)
     - 10.22
     - 10.21
     - 10.18
     - 10.09
   * - image in the passing sequence at the mixer outputs (dBc)
     - -86.1
     - -69.1
     - -62.8
     - -56.7
   * - the same at the IF2 filter output (dBc)
     - -82.0
     - -69.3
     - -62.9
     - -56.6

From 6 to 21 degrees the image at the mixer outputs rises by about 6 dB for each
doubling of the error, as a product of the two errors would. At 1 degree the
figure sits on the simulator's floor. With 21 degrees of LO error the rejection
still meets the typical row by 7 dB. These runs are at tt without mismatch, so the
21 degrees hold for the nominal chain only; with a mismatch seed the mixer-side
error adds to the LO term, and no seeded run was made at a raised LO error. Errors
beyond 21 degrees were not run.

6.4 Peak device voltages
------------------------

The PDK gives its 1.8 V devices a range of 0 to 1.95 V for VGS and VDS ("1.8V NMOS
FET" and "1.8V PMOS FET" pages of the SKY130 device details, section "Operating
Voltages where SPICE models are valid"). The table below gives the largest
magnitudes over the sixteen switches and the four last LO-driver stages, from the
peak-voltage bench with both tones and the LO running (run voltages, extracted core,
commit b8b7327, ``doc/records.rst`` section 13).

.. list-table::
   :header-rows: 1

   * - largest magnitude (V)
     - tt
     - ss_cold
     - ff_hot
     - ss, 1.62 V, 105 C
   * - supply
     - 1.80
     - 1.62
     - 1.98
     - 1.62
   * - switch VGS and VGD
     - 1.28
     - 1.22
     - 1.39
     - 1.29
   * - switch VDS
     - 0.10
     - 0.08
     - 0.10
     - 0.09
   * - last driver stage, NMOS VDS (switch gate peak)
     - 1.870
     - 1.705
     - 2.035
     - 1.687
   * - last driver stage, NMOS VGS and VGD
     - 1.862
     - 1.700
     - 2.030
     - 1.679
   * - last driver stage, PMOS VDS
     - 1.833
     - 1.679
     - 2.002
     - 1.654

The switches stay well inside the range. The last driver stage exceeds 1.95 V at
ff_hot only, by 85 mV at most. Of that, 30 mV is the specification's 1.98 V supply,
which every full-swing device of the chain carries at that corner, and up to 55 mV
is a kick past the rail through the stage's gate-drain capacitance. A last stage
driven at half strength lowered the peak by only 8 mV and slowed the gate edges by
15 ps, so the drive is kept. A vddlo of 1.89 V or less keeps the last stage inside
the range, and the gates go 59 mV below ground at ss_cold.

7 Typical curves
================

The figures below are produced from the runs named in their captions.

.. figure:: ir_band.png

   Image rejection against IF2 frequency over 5 to 15 MHz at tt, ss_cold and
   ff_hot with no mismatch. Markers are the transistor chain with the extracted
   mixer core (run band, ``doc/records.rst`` section 9), lines the system model
   (run model_band, the tt curve repeated at e795335 with the same model). Generated
   by ``make plots PLOTS=band``.

.. figure:: mc100_hist.png

   Image rejection of the 100 mismatch seeds of ``make mc100`` at tt and ff_hot,
   transistor chain with the extracted mixer core, at commit fe33b48, the circuit
   of the CI run at edc461b (``doc/records.rst`` section 4). Generated by
   ``make plots PLOTS=mc100``.

.. figure:: noise_blocks.png

   Input-referred noise at 10 MHz by block at tt, ss_cold and ff_hot, from
   ``make noise_blocks`` (chain_noise at commit 1a8324d, circuit as at 49ff787,
   extracted mixer core). This is the static-switch estimate of section 3.3.
   Generated by ``make plots PLOTS=noise``.

.. figure:: mixer_core_layout.png

   mixer_core as drawn by ``layout/mixer_core.tcl``, generated from the GDS by
   ``make picture``. Floorplan and matching are described in
   ``doc/notes/mixer_core_layout.rst``.

.. figure:: if2_pre_layout.png

   if2_pre as drawn by ``layout/if2_pre.tcl``, generated from the GDS by
   ``make picture``. Floorplan and matching are described in
   ``doc/notes/if2_pre_layout.rst``.

.. figure:: ppf_if2_layout.png

   IF2 stages 2 to 5 as drawn by ``layout/ppf_if2.tcl``, stage 2 at the top,
   generated from the GDS by ``make picture``. Floorplan and matching are
   described in ``doc/notes/ppf_if2_layout.rst``.

8 Verification status
=====================

8.1 Continuous integration
--------------------------

CI runs ``.ci/run`` on every landing. It installs pytest, numpy and matplotlib where
they are missing and calls ``make test``, which runs the pytest tests of the
measurement code and the model and then ``signoff run`` on each configuration in
``signoff/``. ``signoff/wurquadmix.toml`` is of kind models and judges the
transistor chain on the specification's rows at tt, ss_cold and ff_hot, with eight
fixed mismatch seeds at each corner for ir_mc, the two crossed-corner noise rows,
the bias loop's step response (bias_settle), and the model rows model_ir and
model_ir_edge through the command bench ``model``. Its chain benches simulate the
extractions of mixer_core, if2_pre and ppf_if2. ``signoff/mixer_core.toml``,
``if2_pre.toml`` and ``ppf_if2.toml`` are of kind analog: each runs DRC and LVS on
its drawn block and its own rows on the block's extracted netlist (gain_spread and
core_sequence; pre_iq_layout and pre_iq_mc; filter_layout). Six planted faults are
built: startup_removed (circuit), which the startup row catches,
ppf_if2_cap_decade (circuit, the drawn capacitors of IF2 stage 3 a decade low in
script and schematic), which ir_tt catches and which moves the model's figures with
it, m5_gate_wrong_phase and ppf_if2_unit_missing (layout), which LVS catches,
track_order_fixed (layout, every bus track of the core in one order), which
core_sequence catches, and if2_pre_long_route (layout, one if2_pre output routed the
long way round), which pre_iq_layout catches.

The last CI run, at commit 33bc8a3 on a clean clone with an empty HOME and nothing
beside it, passed its pytest tests, and the configurations wurquadmix, mixer_core
and ppf_if2 ended in SIGNOFF PASS. if2_pre ended in SIGNOFF OPEN, because pre_iq_mc
(0.136 to 0.174% against 0.1%) stands in ``signoff/pending`` (section 8.3). Every
fault was caught: ppf_if2_cap_decade read 44.3 dB at tt, track_order_fixed -62.5 to
-60.7 dBc against -70 dBc, and if2_pre_long_route 0.137 to 0.144% against 0.05%.
The run took 42.1 min of wall time and 182 min of CPU time on 8 cores and exited 0.
The run at 4be3a13, with only the mixer core drawn, took 22 min of wall time and
101 min of CPU time.

8.2 Records
-----------

The records kept outside CI are listed below with the commit of their design
state. Each is a make target, and ``doc/records.rst`` or the note named gives its
command and result. The if2_pre resize and the IF1 follower trim came in at commit
3ff128a, so a record at an earlier commit is on the circuit before them. if2_pre
and the IF2 filter were drawn at commit 33bc8a3, with 40 ohm of if2_pre
degeneration and 14.5 pF of if2_amp coupling, and every record below except the
second model_yield run is on the chain before that, with only the mixer core
extracted.

.. list-table::
   :header-rows: 1

   * - record
     - target
     - commit
     - mixer core
   * - LO restart
     - ``make restart``
     - 9a6337b, before the resize
     - schematic, repeated on the extracted core
   * - crossed corners
     - ``make crossings``
     - fe33b48
     - extracted
   * - headroom
     - ``make headroom``
     - 9a6337b, before the resize
     - schematic
   * - 100 mismatch seeds at tt and ff_hot
     - ``make mc100``
     - fe33b48
     - extracted
   * - image leak by mismatch class, tt and ff_hot
     - ``make classes`` (doc/notes/mismatch_classes.rst)
     - fe33b48, and 756ab9b before the resize
     - extracted
   * - peak device voltages
     - ``make voltages``
     - b8b7327, and 756ab9b before the resize
     - extracted
   * - LO edges and switch operating point
     - ``make edges``
     - 7b0970f, before the resize
     - extracted
   * - LO edges with mismatch, 8 seeds at tt
     - ``make edges_mismatch``
     - the target of 373d2ba on the circuit of 49ff787
     - extracted
   * - LO quadrature tolerance
     - ``make lo_quadrature``
     - 7b0970f, before the resize
     - extracted
   * - output spurs
     - ``make spurs``
     - 4ca36e0, on the lo_quadrature run of 7b0970f
     - extracted
   * - image rejection over 5 to 15 MHz, transistors
     - ``make band``
     - 8e3c4aa, before the resize
     - extracted
   * - noise by block
     - ``make noise_blocks``
     - 1a8324d, before the resize
     - extracted
   * - noise folded by the LO harmonics, model
     - ``make model_noise``
     - 3328413, before the resize and the model's rebuild
     - extracted
   * - model against one isolation resistor 2% high
     - ``make model_isolation`` (doc/notes/model_isolation_resistor.rst)
     - 757cdb2, before the resize
     - extracted
   * - model bench at ss_cold and ff_hot
     - ``make model_band``
     - b8b7327
     - extracted
   * - model bench with 8 mismatch seeds at tt
     - ``make model_mc``
     - bb31f52, before the resize and the model's rebuild
     - extracted
   * - model's mismatch yield at tt and ff_hot beside the 100-seed record
     - ``make model_yield`` (doc/notes/model_yield.rst)
     - 601629c, the circuit of fe33b48, and fa9bd43, the present chain
     - extracted

8.3 Open items
--------------

One item stands in ``signoff/pending``. The I/Q gain error of the drawn if2_pre
over the 8 seeds of pre_iq_mc reads 0.103 to 0.174% against its 0.1%, because
the degeneration was lightened from 67 to 40 ohm to hold noise_ss_hot once the
IF2 blocks were drawn (``doc/notes/noise_drawn_blocks.rst``). No row of the
specification is out of reach. The records of section 8.2, the 100-seed record
among them, were made before if2_pre and the IF2 filter were drawn and were not
rerun on the present chain. On the present chain the model predicts a least of
about 59 dB over 100 seeds at tt and ff_hot, mostly from the drawn core's isolation
and stage-1 units (section 3.2). The figures that are estimates are said to be so
where they are given: the noise of a clocked circuit from .noise with the
switches static (section 3.3), and the model's folded noise.

9 Porting note
==============

The design is a 1.8 V port of the 3.3 V, 0.6 um receiver in F. Behbahani et al.,
"A 2.4-GHz Low-IF Receiver for Wideband WLAN in 0.6-um CMOS: Architecture and
Front-End", IEEE Journal of Solid-State Circuits, 2000 (Sections IV-C to IV-E),
here called the original. The architecture is kept: a double-quadrature passive
mixer padded by polyphase and isolation resistors, a five-stage IF2 filter, and a
second amplifier after the first IF2 stage. What changed, and why, is given below.

9.1 Supply and headroom
-----------------------

The supply fell from 3.3 V to 1.62 to 1.98 V, and every bias level was set again.
The original's source followers shift the IF1 signal to the 1.3 V that its
switches need, and its inverters swing the switch gates to 3.3 V, which leaves
2.0 V of gate-source voltage. Here the followers put the switch sources and drains
at 0.40 to 0.65 V, and the LO drivers swing the gates to vddlo. The table below
gives the levels from the LO edge bench and the threshold, overdrive and
on-resistance of one switch (nfet_01v8, W 150 um, L 0.15 um) at that level from
benches/switch_op.sp, both in run edges. The overdrive uses the threshold that the
kit's model reports at that source level, body effect included.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
     - ss, 1.62 V, 105 C
   * - switch source and drain level (V)
     - 0.592
     - 0.494
     - 0.649
     - 0.400
   * - gate-source voltage (V)
     - 1.21
     - 1.13
     - 1.33
     - 1.22
   * - threshold (V)
     - 0.818
     - 0.873
     - 0.757
     - 0.754
   * - overdrive (V)
     - 0.390
     - 0.253
     - 0.574
     - 0.466
   * - on-resistance at Vds = 0 (ohm)
     - 10.8
     - 13.3
     - 10.1
     - 13.4

The follower level is a compromise. A higher level would cost switch overdrive at
ss_cold, where it is already the least, and a lower one would starve the IF1
followers' current sinks. The switch width of 150 um keeps the on-resistance at 1.4%
or less of the 1 kohm padding at every corner, against 1.1% in the original (70 ohm
against 1 kohm and 5.6 kohm).

The IF1 amplifier keeps the original's grounded-source cascode pair and NMOS
followers (its Section IV-C), but the cascode leaves less room at 1.62 V. The foot
resistor of the cascode bias line ncas was raised from 6.1 to 9.1 kohm, so that the
input devices keep 126 mV of Vds - Vdsat at ss_cold with two -20 dBm tones
(``doc/notes/headroom.rst``). The followers run at
1.84 mA into a 400 ohm IF1 filter, twice the first chain's impedance, because their
signal current into the filter sets the chain's intercept.

The original's IF2 amplifier is a 10 dB stage that drains 9.5 mA for its four
differential amplifiers (its Section IV-E). Here the pre-amplifier after stage 1
is a pair on a 0.75 mA shared tail (L 3 um, for the I/Q match) with 40 ohm of
res_high_po degeneration a side,
one for the I phases and one for the Q phases in one drawn cell, and it gives
about 3 dB into stage 2.
Every IF2 pair has a shared tail, because common mode at the gates of a
grounded-source pair modulated its differential gain and limited the first chain's
rejection (``doc/notes/if2_common_mode.rst``). The least margins of Vds -
Vdsat, from ``make headroom`` on the schematic, are 152 mV for the if2_pre pair at
ff, 1.62 V, 105 C, 176 mV for its tail at ss_cold and 204 mV for the output
follower sinks at ss, 1.62 V, 105 C, against 100 mV asked. Those runs predate the
resize; the L 3 um tails keep 122 mV at ss_cold (operating point of the resized
chain, schematic, doc/notes/headroom.rst).

9.2 Inverter edge rate
----------------------

The original's switch drivers are CMOS inverters with 0.3 ns edges (its Section
IV-D). Here each LO phase drives its switch gates through four tapered inverters
(P/N of 6/2, 20/8, 90/24 and 260/75 um at L 0.15 um) into about 1.2 pF of gates and
wiring. The edges at the switch gates are given in section 6.2 (run edges). The
slowest are 57 ps at tt, 70 ps at ss_cold, 56 ps at ff_hot and 75 ps at ss,
1.62 V, 105 C, all rising edges. The falling edges take 49 to 68 ps. The edges are
therefore four to six times faster than the original's.

9.3 LO ceiling
--------------

The original argues that padding protects the mixer gain from switch mismatch only
while a switch is fully on. Through each LO edge the switch resistance climbs past
the padding resistance, and for that time the path gain follows the switch itself.
The shorter the edges are against the LO period, the better the padding works. With
0.3 ns edges the original puts the limit for 60 dB of image rejection at a few
hundred megahertz of LO, which is why its second conversion sits at 188 MHz.

The argument is made quantitative here under these assumptions:

- The gate moves linearly at the measured 10 to 90% slope up to the rail, so its
  overdrive rises from zero to the full overdrive Vov in te = t(10-90) x Vov /
  (0.8 x vddlo).
- In triode the switch resistance is Ron x Vov / (Vgs - Vt), so it exceeds the
  padding only near the threshold.
- Each path conducts through a padding resistance Rpad in series with its switch,
  and its gain follows the mean conductance over the period. Rpad is 1 kohm here
  (isolation and stage-1 resistors) and 6.6 kohm in the original.
- A switch differs from its partners by a fixed fraction d of its resistance.

While the switch is fully on, for close to half the period, the path gain then
moves by d x rho, with rho = Ron / Rpad. Integrating the same sensitivity through
one edge gives as much as a further te x (ln(1/rho) - 1) of on-time. There are two
edges a period, so the gain error is d x rho x (1 + f / fc) at an LO of f, with
fc = 1 / (4 te (ln(1/rho) - 1)). At fc the edges double the gain error from a given
switch mismatch, and half as much switch mismatch is tolerated. fc is taken as the
LO ceiling. The original
asks the mixer gains to match to 0.1% for 60 dB (its Section IV-D), so the switch
mismatch tolerated at an LO of f is 0.1% / (rho (1 + f / fc)).

The figures of both designs are given below, from the edges and the switch
operating point of run edges and from the original's Section IV-D. The original
does not give its switch threshold, so its overdrive is taken as 1 V (3.3 V gate,
1.3 V source, about 1 V of threshold with body effect).

.. list-table::
   :header-rows: 1

   * - figure
     - original
     - tt
     - ss_cold
     - ff_hot
     - ss, 1.62 V, 105 C
   * - slowest edge, 10 to 90% (ps)
     - 300
     - 57
     - 70
     - 56
     - 75
   * - overdrive Vov (V)
     - 1.0, taken
     - 0.39
     - 0.25
     - 0.57
     - 0.47
   * - te (ps)
     - 114
     - 15
     - 14
     - 20
     - 27
   * - rho = Ron / Rpad (%)
     - 1.06
     - 1.08
     - 1.33
     - 1.01
     - 1.34
   * - LO ceiling fc (GHz)
     - 0.62
     - 4.6
     - 5.5
     - 3.4
     - 2.8
   * - switch mismatch tolerated for 0.1%, at 178 MHz (%)
     - 7.3
     - 8.9
     - 7.3
     - 9.4
     - 7.0

For the original the estimate gives 0.62 GHz, which agrees with its "a few hundred
megahertz", and its 7.3% at 178 MHz agrees with its statement that the switches may
mismatch by up to 8%. Here the ceiling is 2.8 GHz or more at every corner. The
faster edges and the smaller overdrive both shorten the time in which a switch is
not padded, so at 178 MHz the edges cost 3 to 6% of the tolerated mismatch against
29% in the original. The LO could move well above 178 MHz before the edges limit
the matching. The tolerated mismatch at ss_cold and at the slow hot corner is set
by the higher on-resistance, not by the edges.

Two effects lie outside the estimate. A threshold mismatch changes the resistance of
a switch by a larger fraction near turn-on than when it is fully on, which makes
the edges count for more than the fixed fraction d assumes. A timing mismatch of the
edges moves the phase of the switching fundamental, which acts as LO quadrature
error, and section 6.3 shows that the double-quadrature mixer tolerates that.

9.4 Resistor matching
---------------------

The original pads its 70 ohm switches with 1 kohm isolation resistors and a 5.6 kohm
polyphase resistor after the mixer, and asks the mixer gains and the I and Q
amplifiers to match to 0.1% for 60 dB (its Sections IV-D and IV-E). It tapers the
IF2 polyphase resistors upward toward the output and places its amplifiers in a
common-centroid array with dummies. Those sections give no mismatch figure for its
resistors.

Here every resistor is res_high_po, drawn as parallel units of the widths that the
kit's generators draw. Its mismatch is 2.06%/sqrt(W L) (W and L in um) on the body
and 6.3%/sqrt(W) on the head, where the head is 58.8 ohm of each 5.73 um unit. A
resistor of N units has the unit's sigma divided by sqrt(N), and a matched pair
differs by sqrt(2) times the sigma of one resistor. The units of the signal path
and the sigma of a matched pair, by these generic terms, are given below. The
drawn blocks are extracted as the kit's 5.73 um subcircuit, whose own terms are
3.7%/sqrt(W L) on the body and 1% on its 68 ohm of contacts, so a drawn unit of
34.025 um has a sigma of 0.258% rather than 0.163% in the mismatch runs
(``doc/notes/noise_drawn_blocks.rst`` section 5).

.. list-table::
   :header-rows: 1

   * - resistor
     - value (ohm)
     - unit, W x L (um)
     - units
     - sigma of a unit (%)
     - sigma of a matched pair (%)
   * - isolation and IF2 stage 1 (mixer_core)
     - 500
     - 5.73 x 34.025, 2 kohm
     - 4
     - 0.163
     - 0.115
   * - IF1 filter, both stages (ppf_if1)
     - 400
     - 5.73 x 69.33, 4 kohm
     - 10
     - 0.109
     - 0.049
   * - IF2 stage 2
     - 700
     - 5.73 x 48.15, 2.8 kohm
     - 4
     - 0.133
     - 0.094
   * - IF2 stage 3
     - 1000
     - 5.73 x 34.02, 2 kohm
     - 2
     - 0.163
     - 0.163
   * - IF2 stage 4
     - 1400
     - 5.73 x 48.15, 2.8 kohm
     - 2
     - 0.134
     - 0.134
   * - IF2 stage 5
     - 2000
     - 5.73 x 69.33, 4 kohm
     - 2
     - 0.109
     - 0.109
   * - if2_pre load
     - 1800
     - 5.73 x 62.27, 3.6 kohm
     - 2
     - 0.117
     - 0.117
   * - if2_pre degeneration
     - 67
     - 5.73 x 12.85, 800 ohm
     - 12
     - 0.308
     - 0.126
   * - if2_amp and if2_term load
     - 2000
     - 5.73 x 34.02
     - 1
     - 0.163
     - 0.230

The padding pair here differs by 0.115% (0.182% with the extracted units' own
terms), about the 0.1% that the original asks of a whole path, but each path gain is a ratio of several resistors and capacitors, so
one pair's mismatch reaches it only in part. The mixer core's 48 padding units sit
in interdigitated rows with dummy ends, and the drawn core's four outputs agree
within 0.0091 dB (0.1%) at every corner with no mismatch (gain_spread). The
mismatch row reads 59.8 dB or more over its 24 seeds in the CI run at 33bc8a3, with
the three blocks drawn, and the 100-seed record, made with only the mixer core
drawn, 61.2 dB or more over 200 (``doc/records.rst`` section 4).

The pre-amplifier loads are two units of 357 um2 each, so their share of the I/Q
gain error of the two pre-amplifiers is about 0.12% rms. At that d the estimate
9 dB + 20 log(2/d) of the README allows about 74 dB of rejection. Before the resize
the matching that set the spread of the mismatch row lay behind the mixer, in the
tails of the two pre-amplifiers, as in the original's own placing of its second
amplifier. The tails now run at L 3 um, and the largest remaining terms are the
mixer core's isolation and stage-1 resistors (``doc/notes/mismatch_classes.rst``).
