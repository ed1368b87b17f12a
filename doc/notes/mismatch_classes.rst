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
chain_tone at tt once for the nominal circuit and once for each perturbation, each in
its own scratch copy of the project under ``build/classes``, so the product is never
edited. The sensitivity of a class is S = (L_pert - L_nom) / e for a step e of one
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

The figures below come from ``make classes`` on the circuit of commit 756ab9b, at tt,
with the extracted mixer core (capacitance only) and the other blocks as schematics.
The runs were made in two batches with ``CLASS_RUNS``, the four classes of the
largest expected shares first, then the nominal run, the second tail step and the
rest. The nominal run read 72.33 dB (abs(L0) = 2.42e-4). The step of a resistor or
capacitor is a fraction of its value, and S is per unit of that fraction or per volt
of threshold. The phase of S is referred to the bench's own tone phases, so only the
differences between classes carry meaning.

.. list-table::
   :header-rows: 1

   * - class
     - N
     - element perturbed
     - step
     - sigma of one element
     - abs(S)
     - phase of S (degrees)
     - abs(dL) over the floor
     - rms share
   * - mixer_core isolation resistor
     - 8
     - mixer_core XR1
     - +2%
     - 0.0814%
     - 0.0801
     - -73
     - 16.0
     - 1.84e-4
   * - IF2 stage 1 resistor
     - 4
     - mixer_core XR9
     - +2%
     - 0.0814%
     - 0.0794
     - -57
     - 15.9
     - 1.29e-4
   * - IF2 stage 1 capacitor
     - 4
     - mixer_core XC1
     - +2%
     - 0.0052%
     - 0.122
     - -106
     - 24.3
     - 1.27e-5
   * - mixer switch threshold
     - 16
     - mixer_core XM1
     - width x 0.5
     - 1.050 mV
     - 0.000757 per V
     - +20
     - 3.9
     - 3.18e-6
   * - if2_pre tail device, I against Q
     - 2
     - wurquadmix xpre_i.XM3
     - +5 mV
     - 0.359 mV
     - 1.26 per V
     - -81
     - 62.9
     - 6.38e-4
   * - if2_pre input device
     - 4
     - wurquadmix xpre_i.XM1
     - +10 mV
     - 0.242 mV
     - 0.0282 per V
     - -85
     - 2.8
     - 1.36e-5
   * - if2_pre load resistor
     - 4
     - wurquadmix xpre_i.XR3
     - +5%
     - 0.1735%
     - 0.0238
     - +62
     - 11.9
     - 8.26e-5
   * - if2_pre degeneration, one side
     - 4
     - wurquadmix xpre_i.XR5
     - +5%
     - 0.2011%
     - 0.0284
     - -83
     - 14.2
     - 1.14e-4
   * - if2_pre gate-bias resistor
     - 4
     - wurquadmix xpre_i.XR1
     - +10%
     - 0.6144%
     - 0.0123
     - +25
     - 12.3
     - 1.52e-4
   * - if2_pre coupling capacitor
     - 4
     - wurquadmix xpre_i.XC1
     - +10%
     - 0.0156%
     - 0.0105
     - +39
     - 10.5
     - 3.28e-6
   * - IF2 stage 2 resistor
     - 4
     - ppf_if2 x2.XR1
     - +5%
     - 0.0912%
     - 0.0261
     - -1
     - 13.1
     - 4.77e-5
   * - IF2 stage 2 capacitor
     - 4
     - ppf_if2 x2.XC1
     - +5%
     - 0.0159%
     - 0.05
     - -147
     - 25.0
     - 1.59e-5
   * - IF2 stage 3 resistor
     - 4
     - ppf_if2 x3.XR1
     - +5%
     - 0.1151%
     - 0.00732
     - -48
     - 3.7
     - 1.68e-5
   * - IF2 stage 3 capacitor
     - 4
     - ppf_if2 x3.XC1
     - +5%
     - 0.0161%
     - 0.00683
     - -125
     - 3.4
     - 2.20e-6
   * - IF2 stage 4 resistor
     - 4
     - ppf_if2 x4.XR1
     - +5%
     - 0.0943%
     - 0.000483
     - -176
     - 0.2
     - 9.11e-7
   * - IF2 stage 4 capacitor
     - 4
     - ppf_if2 x4.XC1
     - +5%
     - 0.0160%
     - 0.000192
     - -110
     - 0.1
     - 6.16e-8
   * - IF2 stage 5 resistor
     - 4
     - ppf_if2 x5.XR1
     - +5%
     - 0.0770%
     - 0.00035
     - -95
     - 0.2
     - 5.40e-7
   * - IF2 stage 5 capacitor
     - 4
     - ppf_if2 x5.XC1
     - +5%
     - 0.0157%
     - 0.000285
     - +18
     - 0.1
     - 8.96e-8
   * - IF1 stage 1 resistor
     - 4
     - ppf_if1 x1.XR1
     - +20%
     - 0.0344%
     - 0.000109
     - -49
     - 0.2
     - 7.48e-8
   * - IF1 stage 1 capacitor
     - 4
     - ppf_if1 x1.XC1
     - +20%
     - 0.0258%
     - 0.000158
     - -114
     - 0.3
     - 8.13e-8
   * - IF1 stage 2 resistor
     - 4
     - ppf_if1 x2.XR1
     - +20%
     - 0.0344%
     - 0.000546
     - -53
     - 1.1
     - 3.76e-7
   * - IF1 stage 2 capacitor
     - 4
     - ppf_if1 x2.XC1
     - +20%
     - 0.0238%
     - 0.000967
     - -124
     - 1.9
     - 4.60e-7
   * - if2_term input against if2_amp input
     - 4
     - wurquadmix xterm.XC1
     - +10%
     - 0.0156%
     - 9.94e-5
     - -66
     - 0.1
     - 3.10e-8

Under ten times the floor, the bounds are 4.0e-6 for the switches, 1.8e-5 for the
if2_pre input devices, 2.1e-5 and 2.8e-6 for stage 3, and under 5e-6 for stages 4 and 5,
the IF1 filter and the last stage's loads.

3 Against the mismatch record
=============================

The root-sum-square of the shares is 7.1e-4. The leak that the mismatch records hold
beyond the nominal one is estimated in two ways in the table below.

.. list-table::
   :header-rows: 1

   * - record
     - estimate
     - random leak (rms)
     - classes' share of its power
   * - ir_mc at tt, CI run at 8dfd12e, eight seeds (``doc/records.rst`` section 12.2), nominal 72.0 dB
     - sqrt(mean(abs(L)^2) - abs(L0)^2)
     - 5.7e-4
     - 154%
   * - ``make mc100`` at 49ff787, 100 seeds at tt, mean 66.5 dB, nominal 72.0 dB
     - circular Gaussian leak of that mean
     - 5.8e-4
     - 151%

Neither estimate is firm. Eight seeds give the leak power to about 35% (one over the
square root of eight). The 100-seed record is kept as least, mean and sigma only, and
a circular leak is the wrong shape here, because 89% of the summed power lies in the
if2_pre classes, which spread on lines, and a leak on a line needs twice the power for
the same mean rejection (3.0 dB) where the nominal leak is small. The table maker
also draws the shares as they spread (the if2_pre classes on their own lines, the
others on one circle, 200,000 draws about the nominal leak of this run), and they
give a mean of 65.9 dB, a sigma of 6.34 dB and a 1% quantile of 54.7 dB. The 100-seed record read a mean of 66.5 dB, a sigma of 6.65 dB and a least of
54.6 dB, so the classes account for the record.

4 Findings
==========

The threshold of the if2_pre tail device (W 205 / L 0.5 um, one in each
pre-amplifier) gives 6.4e-4 of the 7.1e-4, or 81% of the power. Its threshold sigma
is 0.359 mV, and a threshold step moves the tail current of one pre-amplifier and so
its gain against the other's. The share scales with that sigma, and so with one over
the square root of the tail's gate area. All the other classes together give 3.1e-4.
The largest of them are the isolation resistors (1.8e-4), the if2_pre gate-bias
resistors (1.5e-4), the stage-1 resistors (1.3e-4), the if2_pre degeneration
(1.1e-4) and the if2_pre loads (0.8e-4). The stage-2 resistors give 0.5e-4, and
every other class about 2e-5 or less. Stages 4 and 5, the IF1 filter and the last
stage's loads moved the leak by less than the floor even at steps of 5 to 20%, as
expected where the image is already small at the stage or, for the IF1 filter,
where its errors act through the double-quadrature mixer.

5 Limits
========

The figures are at tt only. The images of each element were not run, and the share
of a class rests on its symmetry. The records were made at earlier commits whose
nominal read 72.0 dB, against 72.33 dB here. The hold capacitors of mixer_core
(C5 to C8), the input devices, gate-bias resistors and loads of if2_amp and if2_term,
the IF1 amplifier, the bias reference and the LO drivers were not perturbed. The
if2_term coupling capacitor stands for the last stage's loads.
