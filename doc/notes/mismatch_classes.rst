=============================
Image leak by mismatch class
=============================

1 Method
========

The image leak L is the image over the wanted tone at the IF2 output, each referred
to its own input tone, as one complex ratio:
L = (Vout(9 MHz) / Vin(169 MHz)) / (Vout(10 MHz) / Vin(188 MHz)). It is read at the
exact bins of ``chain_tone.dat`` by ``model/classes.py`` with the bin reader of
``model/post.py``, and its magnitude is 10^(-ir_db/20). ``make classes`` runs
chain_tone at one corner (CLASS_CORNER, tt unless given) once for the nominal circuit
and once for each perturbation, each in its own scratch copy of the project under
``build/classes/CORNER``, so the product is never edited. The sensitivity of a class is S = (L_pert - L_nom) / e for a step e of one
element, which removes the nominal leak, and its rms share is sqrt(N) abs(S) sigma for
N independent elements of sigma each.

One element stands for each class, and the other elements of the class are taken
as its images under the symmetry of the circuit. The images were not run. An
element of if2_pre has its images on the other side of the pair and in the other
pre-amplifier, and they move the leak by +S or -S, so such a class spreads the leak
along a line. The images of a four-phase element turn with the phases and spread it
on a circle.

The edits are listed below.

.. list-table::
   :header-rows: 1

   * - element
     - edit in the scratch copy
   * - resistor
     - every unit lengthened so that the resistance moves by exactly e at 27 C, by the
       kit's head and body equations
   * - capacitor
     - both sides of every unit grown so that the capacitance moves by exactly e
   * - threshold in a schematic cell
     - a DC source of -e in series with the gate, which acts as the kit's delvto
   * - mixer switch
     - width halved in the schematic and the extracted netlist
   * - element of mixer_core
     - edited in ``build/xschem/mixer_core.spice`` and in each of its units in
       ``build/extracted_own/mixer_core.spice``
   * - element of if2_pre, ppf_rc or if2_term
     - edited in a renamed copy of the cell that replaces one instance alone
       (``xpre_i``, one stage of ``ppf_if1`` or ``ppf_if2``, ``xterm``)

The extracted core must hold kit devices, resistors and capacitors only, so a
switch threshold is entered through its width. Halving the width doubles the
on-resistance, and the slope of ln(Ron) against gate drive turns that into a
threshold. switch_op at level = 0.592 V (switch_level_v at tt, ``doc/records.rst``
section 5) read 10.811 ohm with the gate at 1.8 V and 11.024 ohm at 1.79 V, which
gives 1.95 per volt. The width step also changes the load of one LO driver, which is
left in the figure.

The sigma of one element follows the kit's mismatch terms at tt
(``models_global.spice`` and the device subcircuits). The terms taken are listed
below. The nfet_01v8 oxide term is commented out in the kit, and no other term of
these devices varies with mismatch.

.. list-table::
   :header-rows: 1

   * - device
     - term
   * - res_high_po body
     - 2.06e-2 / sqrt(W L mult), weighted by the body's share of the resistance
       (324.5 ohm/sq at 27 C)
   * - res_high_po head
     - 6.3e-2 / sqrt(W mult), weighted by the head's share (345.8 ohm um over W + 0.155 um)
   * - cap_mim_m3_1
     - 4.7e-3 / sqrt((W + 0.15) (L + 0.15) mult)
   * - nfet_01v8 threshold
     - 3.356e-3 V um / sqrt(W L mult), times the kit's size factor on delvto (1.02 at
       W 200 / L 1, 1.08 at W 205 / L 0.5, 1.48 for a 7.5 / 0.15 um switch finger)

The sigmas are those that the mismatch run draws. The extracted core draws each unit
apart, so an isolation resistor of four units has half a unit's sigma. A MIM array
written with MF and m in a schematic cell draws one unit's sigma for the whole array,
which is pessimistic by the square root of its unit count.

Each step was chosen from the expected sensitivity to move the leak by ten times the
solver's floor of about 1e-4 at the bench's reltol of 3e-4, or more. Thirteen classes
stayed under that, and their shares are bounded by the change plus the floor. The tail class was run at two steps as a
check of linearity, and it read 1.259 per volt at -81.1 degrees with 5 mV and 1.242
per volt at -81.4 degrees with 1 mV.

2 Results
=========

The class runs were made twice. The first circuit is the chain as signed off, with
the MIM bottom plates added (commit 756ab9b), at tt, in two batches with
``CLASS_RUNS``; its nominal read 72.33 dB (abs(L0) = 2.42e-4). The resized circuit is
the one that section 4 arrived at, run whole with ``make classes CLASS_CORNER=tt
SWITCH_LEVEL=0.600`` and ``make classes CLASS_CORNER=ff_hot SWITCH_LEVEL=0.648`` at
commit fe33b48. Its nominals read 73.20 dB at tt (abs(L0) = 2.19e-4) and 71.10 dB at
ff_hot (2.78e-4). All runs are on the extracted mixer core (capacitance only) with
the other blocks as schematics. The step of a resistor or capacitor is a fraction
of its value, and S is per unit of that fraction or per volt of threshold. The
steps were those of the first batch: +2% for the core's resistors and capacitors,
a width halved for the switch, +5 mV for the tail (+1 mV as well for linearity),
+10 mV for the pair, +5% for the if2_pre loads and degeneration and the IF2 stages,
+10% for the gate-bias resistors and coupling capacitors, and +20% for the IF1
filter.

.. list-table::
   :header-rows: 1

   * - class
     - N
     - sigma of one element, first / resized
     - abs(S) at tt, resized
     - rms share at tt, first
     - rms share at tt, resized
     - rms share at ff_hot, resized
   * - mixer_core isolation resistor
     - 8
     - 0.0814%
     - 0.0803
     - 1.84e-4
     - 1.85e-4
     - 1.76e-4
   * - IF2 stage 1 resistor
     - 4
     - 0.0814%
     - 0.0785
     - 1.29e-4
     - 1.28e-4
     - 1.22e-4
   * - IF2 stage 1 capacitor
     - 4
     - 0.0052%
     - 0.121
     - 1.27e-5
     - 1.26e-5
     - 1.18e-5
   * - mixer switch threshold
     - 16
     - 1.050 mV
     - 0.000655 per V
     - 3.18e-6 *
     - 2.75e-6 *
     - 8.22e-6 *
   * - if2_pre tail device, I against Q
     - 2
     - 0.359 mV / 0.083 mV
     - 0.958 per V
     - 6.38e-4
     - 1.12e-4
     - 1.05e-4
   * - if2_pre input device
     - 4
     - 0.242 mV
     - 0.0236 per V
     - 1.36e-5 *
     - 1.14e-5 *
     - 9.71e-6 *
   * - if2_pre load resistor
     - 4
     - 0.1735% / 0.0817%
     - 0.0239
     - 8.26e-5
     - 3.91e-5
     - 5.42e-5
   * - if2_pre degeneration, one side
     - 4
     - 0.2011% / 0.0851%
     - 0.0283
     - 1.14e-4
     - 4.82e-5
     - 5.72e-5
   * - if2_pre gate-bias resistor
     - 4
     - 0.6144% / 0.0664%
     - 0.0124
     - 1.52e-4
     - 1.65e-5
     - 2.59e-5
   * - if2_pre coupling capacitor
     - 4
     - 0.0156%
     - 0.0109
     - 3.28e-6
     - 3.39e-6
     - 5.57e-6
   * - IF2 stage 2 resistor
     - 4
     - 0.0912%
     - 0.0264
     - 4.77e-5
     - 4.82e-5
     - 5.36e-5
   * - IF2 stage 2 capacitor
     - 4
     - 0.0159%
     - 0.0504
     - 1.59e-5
     - 1.60e-5
     - 2.02e-5
   * - IF2 stage 3 resistor
     - 4
     - 0.1151%
     - 0.00692
     - 1.68e-5 *
     - 1.59e-5 *
     - 3.28e-5 *
   * - IF2 stage 3 capacitor
     - 4
     - 0.0161%
     - 0.0071
     - 2.20e-6 *
     - 2.29e-6 *
     - 3.93e-6 *
   * - IF2 stage 4 resistor
     - 4
     - 0.0943%
     - 0.000327
     - 9.11e-7 *
     - 6.16e-7 *
     - 2.42e-6 *
   * - IF2 stage 4 capacitor
     - 4
     - 0.0160%
     - 0.000225
     - 6.16e-8 *
     - 7.21e-8 *
     - 2.71e-7 *
   * - IF2 stage 5 resistor
     - 4
     - 0.0770%
     - 0.000447
     - 5.40e-7 *
     - 6.88e-7 *
     - 1.18e-6 *
   * - IF2 stage 5 capacitor
     - 4
     - 0.0157%
     - 0.000486
     - 8.96e-8 *
     - 1.53e-7 *
     - 2.90e-7 *
   * - IF1 stage 1 resistor
     - 4
     - 0.0344%
     - 9.11e-05
     - 7.48e-8 *
     - 6.28e-8 *
     - 1.82e-7 *
   * - IF1 stage 1 capacitor
     - 4
     - 0.0258%
     - 2.87e-05
     - 8.13e-8 *
     - 1.48e-8 *
     - 7.36e-8 *
   * - IF1 stage 2 resistor
     - 4
     - 0.0344%
     - 0.000517
     - 3.76e-7 *
     - 3.56e-7 *
     - 1.79e-7 *
   * - IF1 stage 2 capacitor
     - 4
     - 0.0238%
     - 0.000931
     - 4.60e-7 *
     - 4.43e-7 *
     - 4.08e-7 *
   * - if2_term input against if2_amp input
     - 4
     - 0.0156%
     - 0.000239
     - 3.10e-8 *
     - 7.46e-8 *
     - 1.77e-7 *

A share marked * moved the leak by less than ten times the solver's floor of about
1e-4, so only its bound (the change plus the floor) is known. Every such bound is
under 4e-5. The tail's linearity check read 0.958 per volt at -80.0 degrees with
5 mV and 0.934 per volt at -80.8 degrees with 1 mV on the resized circuit at tt.

The root-sum-square of the shares is given below.

.. list-table::
   :header-rows: 1

   * - circuit and corner
     - nominal abs(L0)
     - root-sum-square of the shares
     - largest share
   * - first, tt
     - 2.42e-4
     - 7.1e-4
     - if2_pre tail, 6.4e-4
   * - resized, tt
     - 2.19e-4
     - 2.65e-4
     - isolation resistors, 1.85e-4
   * - resized, ff_hot
     - 2.78e-4
     - 2.62e-4
     - isolation resistors, 1.76e-4

3 Against the mismatch record
=============================

The 100-seed record on the resized chain (``make mc100 RECORD_JOBS=3`` at commit
fe33b48, ``doc/records.rst`` section 4) keeps every seed's figure, so the random leak
beyond the nominal one is taken directly as sqrt(mean(abs(L)^2) - abs(L0)^2) over
the 100 seeds. The table maker was rerun on the class runs with those seeds
(``python3 -m model.classes table build/classes/CORNER ... --seeds`` with the 100
figures), and the figures are given below.

.. list-table::
   :header-rows: 1

   * - corner
     - random leak of the 100 seeds (rms)
     - root-sum-square of the shares
     - classes' share of the leak power
     - shares drawn as a record: mean, sigma, 1% quantile (dB)
     - 100 seeds: mean, sigma, least (dB)
   * - tt
     - 2.83e-4
     - 2.65e-4
     - 88%
     - 71.7, 5.52, 62.8
     - 71.8, 6.04, 62.9
   * - ff_hot
     - 3.18e-4
     - 2.62e-4
     - 68%
     - 70.5, 5.20, 62.3
     - 70.7, 7.29, 61.2

The drawn record puts the if2_pre classes on their own lines and the others on one
circle, 200,000 draws about the nominal leak. At tt the classes account for the
record within its scatter. At ff_hot they explain two thirds of the leak power and
read the sigma 2.1 dB low and the least 1.1 dB high, so about a third of the spread
there comes from elements that were not perturbed or from images that do not
follow the assumed symmetry.

On the first circuit the root-sum-square of the shares was 7.1e-4 against about
5.7e-4 from the ir_mc seeds of the CI run at 8dfd12e and 5.8e-4 from the mean of the
100-seed record at 49ff787 under a circular model, and the shares drawn as a record
gave a mean of 65.9 dB, a sigma of 6.34 dB and a 1% quantile of 54.7 dB against that
record's 66.5 dB, 6.65 dB and least of 54.6 dB. The overshoot of the plain sum came
from the shape: 89% of its power lay in the if2_pre classes, which spread on lines.

4 Findings and the resize
=========================

On the first circuit the threshold of the if2_pre tail device (W 205 / L 0.5 um,
one in each pre-amplifier) gave 6.4e-4 of the 7.1e-4, or 81% of the power. A
threshold step moves the tail current of one pre-amplifier and so its gain against
the other's. At a fixed current the current mismatch of a device in strong
inversion falls as one over its length, so the tails went to L 3 um at the same
0.75 mA at tt (W 525 um), which cut the share to 1.1e-4. The next classes were the
if2_pre gate-bias resistors (1.5e-4, a 0.69 um wide unit whose contact heads
dominate), the degeneration (1.1e-4, six short units, heads again) and the loads
(0.8e-4). They became one 10 kohm unit of W 5.73 um, twelve 800 ohm units and two
3.6 kohm units a side, for shares of 0.2e-4, 0.5e-4 and 0.4e-4 at tt. The resistors
keep their values. The longer tails keep 0.75 mA at tt but follow the L 0.5 um
reference of bias_gm less closely, so the if2_pre current rises from 0.51 to 0.63 mA
at ss_cold and falls from 1.14 to 0.96 mA at ff_hot (operating point, schematic).

The resize went in steps, each checked with chain_tone and signoff's eight fixed
mismatch seeds (``signoff sim signoff/wurquadmix.toml chain_tone --samples 8``, the
draws of the ir_mc row), so that each seed can be followed from step to step. The
steps and their figures are given below. The random leak is sqrt(mean(abs(L)^2) -
abs(L0)^2) over the eight seeds. At ss_cold the nominal leak (about 5.5e-4) is
larger than the seeds' spread and partly cancels in them, so no random leak is
given there.

.. list-table::
   :header-rows: 1

   * - step
     - nominal ir_db at tt, ss_cold, ff_hot (dB)
     - least of 8 seeds at tt, ss_cold, ff_hot (dB)
     - random leak at tt, ff_hot
   * - first circuit (756ab9b)
     - 72.3, not run, not run
     - 57.9, not run, not run
     - 5.7e-4, not run
   * - tails at W 345 / L 1.5 um, scratch copy, not kept
     - 73.5, not run, not run
     - 64.8, not run, not run
     - 3.2e-4, not run
   * - tails at W 525 / L 3 um, IF1 followers at 1.84 mA, scratch copy
     - 73.3, 64.9, 70.7
     - 64.9, 61.4, 61.7
     - 2.9e-4, 3.8e-4
   * - the same with the loads, gate-bias resistors and degeneration resized
       (3ff128a)
     - 73.2, 65.8, 71.1
     - 67.1, 61.8, 62.6
     - 2.2e-4, 2.6e-4

The seeds that read 62 to 66 dB on the first circuit moved least, because the
core's resistors set them. At ff_hot the bench's 1 degree of LO quadrature error
partly cancels the nominal leak: the resized chain read 67.1 dB with LO_Q at
exactly 90 degrees against 70.7 dB at the bench's 91 (``--at qdeg=90``, tails at
L 3 um before the resistor changes).

What is left is set by the isolation and stage-1 resistors of the drawn core (1.85e-4
and 1.28e-4 at tt, together 82% of the power), then the tail, the degeneration and
the stage-2 resistors. The core's resistors are four 2 kohm units of W 5.73 um each,
the widest the kit's generator draws, so their sigma falls only with more area in
the layout, which was not changed here. The shares at ff_hot are within 10% of
those at tt.

5 Limits
========

The images of each element were not run, and the share of a class rests on its
symmetry. The hold capacitors of mixer_core (C5 to C8), the input devices, gate-bias
resistors and loads of if2_amp and if2_term, the IF1 amplifier, the bias reference
and the LO drivers were not perturbed. The if2_term coupling capacitor stands for the
last stage's loads. ss_cold was not run.
