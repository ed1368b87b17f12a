=====================================
LO restart and the IF2 gate bias line
=====================================

1 Failure
=========

The LO restart record (``make restart SIM_FLAGS=--schematic``, doc/records.rst)
starts the mixer side at 0 V and the LO at t = 0. On the schematic at commit
023d8dc the 10 MHz output came within 1 dB at once, but the common mode of the
if2_pre gates stepped by 0.44 V and was still 60 mV above its final value 6 us
later, at tt and at ss, 1.62 V, 105 C. The post-processing refused both runs,
because the gates had not settled before the final 2 us.

2 Cause
=======

The coupling network of if2_pre (14.5 pF and 10 kohm) has a time constant of
145 ns, but its resistors return to ``ngate``, which was a diode branch of 15 uA
with 14.5 pF of decoupling. The eight coupling capacitors of the two pre-amplifiers
hold about 50 pC of common-mode charge after the step, and that charge must leave
through ``ngate``. A 15 uA diode presents several kohm and needs microseconds to
sink it, so the line itself rose and fell slowly and carried the gates with it.

3 Fix
=====

The ``ngate`` branch of bias_gm was scaled by six at the same current density (PMOS
mirror W 30 to 180 um, diode W 5 to 30 um, foot resistor as six parallel 25 kohm
units), so it carries 90 uA at the same voltage. headroom_if2 read ``ngate`` at
1.1409 V at tt before and after, and 1.1811 and 1.1806 V at ss, 1.62 V, 105 C.
The supply current rises by about 0.08 mA.

The record after the fix (commit 9a6337b, schematic) is given below.

.. list-table::
   :header-rows: 1

   * - corner
     - output within 1 dB (us)
     - gate step (mV)
     - gates within 10 mV (us)
   * - tt
     - 0.25
     - 446
     - 2.60
   * - ss, 1.62 V, 105 C
     - 0.29
     - 300
     - 2.85

The gates still take longer than the coupling time constant alone, because the
charge passes through the diode's own resistance. The output is not affected,
because the shared tail of each pair takes the common-mode step.
