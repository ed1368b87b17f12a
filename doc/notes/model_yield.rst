====================================
Mismatch yield from the system model
====================================

1 Method
========

The spread of image rejection under mismatch is predicted from the system model
instead of from a transistor Monte Carlo run. The image leak L is the image over the
wanted tone at the IF2 output, each per volt of its own tone at the IF1 pins, at the
bench pair (188 MHz wanted, 169 MHz image, landing at 10 and 9 MHz). The model gives
it as the ratio of its two output phasors (``model_leak`` in ``model/spread.py``),
and its magnitude is 10^(-IR/20).

The elements are those of ``CLASSES`` in ``model/classes.py``, which names for each
class its level file, instance and device, its count N, its step and whether its
images spread the leak on a line or a circle. The nominal circuit and each run of
``python3 -m model.classes runs`` (one element of each class moved by the class's
step, and the if2_pre tail at a second step) are copied into a scratch project under
``build/model_yield/CORNER``, and the model bench's block runs are made there
without its two chain runs. The model evaluated on those runs gives L, and the
sensitivity of a class is S = (L_pert - L_nom) / e, complex, for a step e. The
switch class is entered as a width step, which the on-resistance slope of two
switch_op runs turns into a threshold, as in ``make classes``. Those runs take the
switch level and the supply of the nominal block runs at that corner.

Every element is then written out with its images. The element run and its images
move the leak by S, -S, S, -S and so on for a class on a line, and by S, jS, -S, -jS
and so on for a class on a circle. The sigma of each element comes from
``class_sigma`` of ``model/classes.py`` (the kit's mismatch coefficients and the
drawn unit sizes, the extracted units for the core). A draw is

   L = L_nom + sum over every element of S_k sigma_k z_k

with each z_k standard normal, and IR = -20 log10 abs(L). One hundred draws with the
fixed seed 1 give the least, the mean and the sigma (divided by N - 1). A thousand
further records of 100 draws each give the 5% and 95% points of each of the three
figures, which is the scatter that a 100-sample record has by itself.

The inputs and where they come from are listed below.

.. list-table::
   :header-rows: 1

   * - input
     - source
   * - nominal leak L_nom
     - the model on the nominal block runs at that corner
   * - sensitivity S of a class
     - the model on the block runs with one element moved by the class's step
   * - sigma of one element
     - ``classes.class_sigma``, from the schematic netlists and the extracted core
   * - switch threshold per width step
     - switch_op at the switch level and supply printed by the nominal block runs,
       and at the supply lowered by 10 mV
   * - images of an element
     - line or circle, from ``CLASSES``

The block runs go through a command bench, ``model_blocks`` (``python3 -m
model.spread simulate``), which the scratch project's own configuration
``build/model_yield.toml`` holds: the main configuration without its faults, with
that bench added under the model bench's cells. It prints leak_re, leak_im, ir_db,
switch_level_v, supply_v and cpu_s, and the table refuses a run whose figures are
missing, repeated, not numbers, or whose leak does not give its own ir_db.

2 Running
=========

The record is made by the command below, from the project's root.

::

   make model_yield MODEL_YIELD_CORNERS="tt ff_hot" MODEL_YIELD_JOBS=2

Its variables are listed below.

.. list-table::
   :header-rows: 1

   * - variable
     - default
     - meaning
   * - MODEL_YIELD_CORNERS
     - tt ff_hot
     - corners of the block runs
   * - MODEL_YIELD_JOBS
     - 2
     - block runs at a time, one ngspice each
   * - MODEL_YIELD_RUNS
     - every run of ``model.classes runs``
     - runs to make again, the others being read from the earlier ones
   * - MODEL_YIELD_RECORD
     - tt:62.9,71.8,6.04 ff_hot:61.2,70.7,7.29
     - least, mean and sigma of the transistor record at each corner (dB)
   * - SWITCH_STEP
     - 0.01
     - gate drive step of the switch_op pair (V), shared with ``make classes``
   * - SIM_FLAGS
     - empty
     - ``--schematic`` runs the block runs on the schematic cells

The table goes to ``build/model_yield.md`` and is printed. It gives the prediction
beside the record, the nominal leak, the scatter of 100-draw records, whether the
mean and the sigma fall within 2 dB of the record, the CPU time of the block runs and
of the prediction, the linearity of the tail, and the rms share sqrt(N) abs(S) sigma
of every class at each corner, in the layout of ``make classes``. The table alone can
be remade from the runs with ``python3 -m model.spread table build/model_yield
--corners tt,ff_hot --gate-step 0.01 --record tt:62.9,71.8,6.04 --record
ff_hot:61.2,70.7,7.29``. Moving a class to another instance or device is an edit of
``CLASSES``, which moves ``make classes`` with it.

3 Results
=========

The run was ``make model_yield MODEL_YIELD_JOBS=2`` in a private copy of commit
601629c (``git archive``) with ``model/spread.py`` and the Makefile block added.
The block runs simulate the extracted mixer core (capacitance only) and the other
blocks as schematics. The schematics and levels of 601629c are those of fe33b48, and
its extracted core differs from that of fe33b48 in its header comment only. The
transistor record is ``make mc100`` at fe33b48 (``doc/records.rst`` section 4), 100
seeds of chain_tone on the extracted core.

The prediction of the model and the transistor record are given below, in dB.

.. list-table::
   :header-rows: 1

   * - figure
     - tt, model
     - tt, transistors
     - tt, model less transistors
     - ff_hot, model
     - ff_hot, transistors
     - ff_hot, model less transistors
   * - least of 100
     - 60.84
     - 62.9
     - -2.06
     - 61.63
     - 61.2
     - +0.43
   * - mean
     - 70.94
     - 71.8
     - -0.86
     - 68.55
     - 70.7
     - -2.15
   * - sigma
     - 4.98
     - 6.04
     - -1.06
     - 4.42
     - 7.29
     - -2.87

The scatter of the model's 100-draw records and the nominal figures are given
below. The transistor nominal is chain_tone's ir_db in the ``make classes`` runs at
fe33b48.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ff_hot
   * - least, 5% to 95% of 1000 records of 100 draws, model (dB)
     - 60.7 to 63.7
     - 59.8 to 62.5
   * - mean, the same (dB)
     - 70.1 to 71.9
     - 67.9 to 69.4
   * - sigma, the same (dB)
     - 4.41 to 6.18
     - 3.73 to 5.40
   * - nominal, model (dB)
     - 72.12 (abs(L) 2.48e-4)
     - 68.85 (abs(L) 3.61e-4)
   * - nominal, transistors (dB)
     - 73.20 (abs(L) 2.19e-4)
     - 71.10 (abs(L) 2.78e-4)
   * - random leak, model, root-sum-square of the shares (rms)
     - 2.65e-4
     - 2.63e-4
   * - random leak of the 100 seeds, transistors (rms)
     - 2.83e-4
     - 3.18e-4

The shares of the model are set against those of ``make classes`` at fe33b48
(``doc/notes/mismatch_classes.rst``) in the table below. Classes under 1e-5 at both
corners are left out of the table and kept in the sum.

.. list-table::
   :header-rows: 1

   * - class
     - N
     - tt, model
     - tt, transistors
     - ff_hot, model
     - ff_hot, transistors
   * - mixer_core isolation resistor
     - 8
     - 1.84e-4
     - 1.85e-4
     - 1.78e-4
     - 1.76e-4
   * - IF2 stage 1 resistor
     - 4
     - 1.29e-4
     - 1.28e-4
     - 1.23e-4
     - 1.22e-4
   * - if2_pre tail device, I against Q
     - 2
     - 1.12e-4
     - 1.12e-4
     - 1.04e-4
     - 1.05e-4
   * - if2_pre degeneration, one side
     - 4
     - 4.82e-5
     - 4.82e-5
     - 5.75e-5
     - 5.72e-5
   * - IF2 stage 2 resistor
     - 4
     - 4.81e-5
     - 4.82e-5
     - 5.17e-5
     - 5.36e-5
   * - if2_pre load resistor
     - 4
     - 3.98e-5
     - 3.91e-5
     - 5.40e-5
     - 5.42e-5
   * - IF2 stage 3 resistor
     - 4
     - 1.67e-5
     - 1.59e-5
     - 3.25e-5
     - 3.28e-5
   * - if2_pre gate-bias resistor
     - 4
     - 1.70e-5
     - 1.65e-5
     - 2.59e-5
     - 2.59e-5
   * - IF2 stage 2 capacitor
     - 4
     - 1.59e-5
     - 1.60e-5
     - 2.04e-5
     - 2.02e-5
   * - if2_pre input device
     - 4
     - 1.32e-5
     - 1.14e-5
     - 1.13e-5
     - 0.97e-5
   * - IF2 stage 1 capacitor
     - 4
     - 1.27e-5
     - 1.26e-5
     - 1.22e-5
     - 1.18e-5
   * - root-sum-square of all classes
     -
     - 2.65e-4
     - 2.65e-4
     - 2.63e-4
     - 2.62e-4

The tail read 0.954 per volt at a 5 mV step and 0.934 per volt at 1 mV at tt in the
model, against 0.958 and 0.934 in ``make classes``. The switch slope was 2.01 per
volt at tt (level 0.600 V, gate at 1.8 V) and 1.16 per volt at ff_hot (0.648 V, gate
at 1.98 V).

The block runs took 5862 s of CPU time at tt and 5384 s at ff_hot, 25 runs of 183
to 266 s each, and the whole record 101 min of wall time with two runs at a time. In
a block run the LO transient takes about 90 s, the core's port runs about 130 s, the
four static-state .ac runs about 8 s and the model itself about 12 s (file times of
the nominal run at tt). Remaking the
table from the runs, both corners read and drawn, took 2.7 s of CPU time, of which
the 100 draws of one corner take under 0.1 s.

4 Agreement
===========

At tt the model reads the mean 0.86 dB and the sigma 1.06 dB under the record, both
within the 2 dB aimed at, and the least 2.06 dB under it. Each of the three figures of
the record lies inside the 5% to 95% scatter of the model's own 100-draw records, so
at tt the model and the transistors agree within what one record of 100 can tell.
The shares agree with ``make classes`` within 5% for every class above 2e-5, so
the model's block runs and the chain transients see the same sensitivities.

At ff_hot the model reads the mean 2.15 dB and the sigma 2.87 dB under the record,
and both miss the aim. Two causes were found with a scratch script on the same runs,
which is not kept.

- The model's nominal leak at ff_hot is 3.61e-4 against the chain's 2.78e-4, the
  gap of about 1.9 dB that the model bench shows at this corner. With the nominal
  leak scaled to the chain's magnitude at the model's phase, 100,000 draws averaged
  70.4 dB, within 0.3 dB of the record, with a sigma of 5.1 dB.
- The classes give 2.63e-4 rms of random leak against 3.18e-4 from the 100 seeds,
  that is 68% of the power, as ``make classes`` found. With the coefficients scaled
  to the seeds' rms as well, the draws gave 69.8 dB and 5.3 dB.

The sigma thus stays about 2 dB under the record's 7.29 dB whatever the nominal and
the rms, so the spread at ff_hot is shaped by elements that the classes do not hold.
A leak that moves along one line widens the spread more than a circle of the same
rms, and an LO quadrature error from the drivers moves it in that way. At ff_hot the
bench's 1 degree of LO quadrature error partly cancels the nominal leak
(``doc/notes/mismatch_classes.rst`` section 4), so this corner is the most exposed
to it. The LO drivers were not perturbed, so this explanation is not verified.

5 Limits
========

- ss_cold was not run, because no 100-seed record exists there.
- The images of each element were not run, and the share of a class rests on its
  symmetry. The classes not perturbed are those listed in section 5 of
  ``doc/notes/mismatch_classes.rst``.
- The leak of each run is printed to six significant figures, so a change under
  about 1e-9 reads as none. The if2_term coupling class reads 2e-11 in this way.
- The block runs are linear about the operating point of each run, and the model
  has no numerical floor. The transistor record's seeds above about 80 dB sit on
  chain_tone's floor, which the model does not reproduce.
- The run was made on the chain with two if2_pre instances and the hand-written
  ppf_if2 level. ``CLASSES`` now names the drawn if2_pre and ppf_if2: their
  resistors and capacitors are perturbed in the schematic and the extraction
  alike, as those of mixer_core are, and the two if2_pre thresholds go into a
  schematic copy of the whole cell placed at xpre, whose I/Q error differs from
  the extraction's by under 0.004% (pre_iq_layout). The record was not rerun on
  that chain.
- The sigmas of this run took the generic res_high_po terms for the extracted
  units of mixer_core. The extraction writes the kit's 5.73 um subcircuit, whose
  own body term is 3.7% um against 2.06% um, and model/classes.py now takes it
  (doc/notes/noise_drawn_blocks.rst section 5). The isolation and stage-1 units
  then have a sigma 1.58 times higher, which raises those two classes' shares by
  the same factor and would widen the predicted spread at tt. Not rerun.

6 Present chain
===============

``make model_yield MODEL_YIELD_JOBS=6`` was run again at commit fa9bd43, on the
chain with mixer_core, if2_pre and ppf_if2 drawn and extracted (40 ohm of if2_pre
degeneration), with the extracted units' own resistor terms, the drawn if2_pre and
ppf_if2 elements perturbed in schematic and extraction alike, and the two if2_pre
thresholds in a schematic copy of the cell. Its prediction is given below. No
100-seed record of this chain exists yet, so the record column is that of
fe33b48, a different circuit, and the differences say only how the chain moved.

.. list-table::
   :header-rows: 1

   * - figure (dB)
     - tt, model
     - ff_hot, model
     - tt, record of fe33b48
     - ff_hot, record of fe33b48
   * - least of 100
     - 58.14
     - 59.36
     - 62.9
     - 61.2
   * - mean
     - 68.99
     - 67.30
     - 71.8
     - 70.7
   * - sigma
     - 6.06
     - 5.09
     - 6.04
     - 7.29

Over 1000 records of 100 draws the least fell between 57.8 and 61.0 dB at tt
(median 59.5) and between 57.3 and 60.2 dB at ff_hot (median 59.0), in 5% to 95%
of them. The random leak is 4.0e-4 rms at both corners, against 2.65e-4 in the
first run. The drawn core's isolation and stage-1 units give 2.96e-4 and 2.08e-4
of it at tt, 1.58 times their earlier shares, because the extracted 5.73 um units
carry the kit subcircuit's own body term of 3.7% um. The if2_pre tails give
1.26e-4 (1.12e-4 at 67 ohm), its loads 0.65e-4 and its degeneration 0.58e-4. The
transistor record of fe33b48 simulated the same extracted core units, so its sigma
of 6.04 dB at tt already held their real mismatch; the first run's smaller model
sigma (4.98 dB) came from the generic terms. By the model, the least of 100 seeds
on the present chain would sit near 59 dB, under the 60 dB aimed at, unless the
isolation and stage-1 units are drawn larger. The block runs took 5882 s of CPU
time at tt and 5838 s at ff_hot, and the prediction 0.05 s.
