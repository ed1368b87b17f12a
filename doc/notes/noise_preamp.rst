=========================================
Noise with the IF2 pre-amplifier inserted
=========================================

1 Circuit
=========

This is the second recorded attempt at the noise row. An IF2 pre-amplifier
(``if2_pre``) was placed after IF2 polyphase stage 1, one instance on the I phases
and one on the Q phases, so that stages 2 to 5 and the IF2 amplifier are divided by
its gain. In the same change the IF1 polyphase filter went to 400 ohm (4 kohm units,
capacitors halved, poles kept) and the IF1 load resistors to 396 ohm, the IF2
amplifier was rebuilt behind the pre-amplifier, and ``if2_term`` became an exact
copy of ``if2_amp`` with a copy of the output load, so that the last filter stage
sees equal loads, Miller capacitance included.

The sizes of this attempt are given below.

.. list-table::
   :header-rows: 1

   * - cell
     - device
     - size
   * - if2_pre
     - input pair
     - W 200 um, L 1 um, 0.4 mA a side from a shared tail
   * - if2_pre
     - degeneration
     - 100 ohm a side (four 400 ohm res_high_po units)
   * - if2_pre
     - loads
     - 1.8 kohm, one res_high_po unit of 175 um2
   * - if2_pre
     - coupling
     - 14.5 pF and 10 kohm from ``ncas`` (145 ns), later from ``ngate``
   * - if2_amp, if2_term
     - input pair
     - W 200 um, L 0.5 um on a 0.51 mA tail
   * - if2_amp, if2_term
     - loads, followers
     - 2 kohm, 0.14 mA followers
   * - if2_amp, if2_term
     - coupling
     - 7.3 pF and 54 kohm from ``ncas`` (0.39 us), later from ``ngate``

2 Result
========

chain_noise at tt on the schematic read 15.3 nV/rtHz, against
30.9 for the first chain. The listing by block, referred to the IF1 pins, is given
below.

.. list-table::
   :header-rows: 1

   * - block
     - nV/rtHz
   * - if2_amp
     - 10.3
   * - ppf_if2, stages 2 to 5
     - 7.9
   * - if2_pre, I and Q
     - 6.4
   * - mixer_core
     - 3.6
   * - if1_amp
     - 3.2
   * - ppf_if1
     - 1.2
   * - 100 ohm source
     - 1.1

The IF2 amplifier's input pair made the largest single part (19.7 nV/rtHz at the
output per device, 11.6 of it flicker noise at 10 MHz), followed by the stage 5
resistors and the gate bias resistors of the IF2 amplifier. The same build read
68.7 dB of image rejection, 9.87 dB of gain and 10.85 mA at tt in chain_tone, and
an IIP3 of -6.99 dBm at tt in chain_2tone (IF1 amplifier share -2.5 dBm). The
figure met the specification's 20 nV/rtHz at tt but left too little room for the
hot 1.62 V corners, which read about 1.3 times tt, so the IF2 input stage was
reworked (``noise_if2_input.rst``).
