================================
Noise of the IF2 amplifier input
================================

1 Circuit
=========

This is the third recorded attempt at the noise row. It starts from the chain with
the IF2 pre-amplifier (``noise_preamp.rst``), where the IF2 amplifier's input pair
and its gate bias resistors made the largest parts. The pair of ``if2_amp`` and
``if2_term`` was widened from W 200 um to W 400 um at L 0.5 um on the same 0.51 mA
tail, which lowers both its thermal and its flicker noise, and the gate bias
resistors went from 54 kohm to 100 kohm with the 7.3 pF coupling capacitors kept
(0.73 us). The IF2 amplifier may take the longer time constant, because stages 2 to
5 sit at the pre-amplifier output level, which does not move when the LO starts.
``if2_term`` changed with ``if2_amp``, so the last stage still sees equal loads.

2 Result
========

chain_noise at tt on the schematic went from 15.3 to 13.9 nV/rtHz, and chain_2tone
at tt from -6.99 to -6.56 dBm. The IF1 load resistors were then trimmed from 396
to 380 ohm, because the raised cascode bias (``headroom.rst``) had lifted the IF1
gain to 9.97 dB at ff_hot, and the IF2 gate resistors moved from ``ncas`` to their
own line ``ngate``. The final chain's noise, from chain_noise on the schematic, is
given below. The two hot 1.62 V corners come from a scratch
configuration that adds them to the specification's corners (ss and ff, 105 C,
resistors and capacitors high and low respectively).

.. list-table::
   :header-rows: 1

   * - corner
     - vn_in_nv
     - conv_gain_db
   * - tt
     - 14.6
     - 9.66
   * - ss_cold
     - 15.3
     - 7.12
   * - ff_hot
     - 14.4
     - 11.62
   * - ss, 1.62 V, 105 C
     - 19.1
     - 8.04
   * - ff, 1.62 V, 105 C
     - 15.8
     - 9.62

The listing by block at tt and at ss, 1.62 V, 105 C is given below, referred to the
IF1 pins.

.. list-table::
   :header-rows: 1

   * - block
     - tt
     - ss, 1.62 V, 105 C
   * - if2_amp
     - 9.1
     - 12.5
   * - ppf_if2, stages 2 to 5
     - 7.9
     - 10.3
   * - if2_pre, I and Q
     - 6.4
     - 8.1
   * - mixer_core
     - 3.7
     - 4.4
   * - if1_amp
     - 3.2
     - 3.7
   * - ppf_if1
     - 1.2
     - 1.4
   * - 100 ohm source
     - 1.1
     - 1.2

The figures are the static-switch estimate described in the README. The row is met
at every corner of the specification, and the slow hot corner at 1.62 V keeps
about 1 nV/rtHz of margin.

3 Stage 5 at 1.4 kohm
=====================

Lowering the last IF2 stage from 2 kohm to 1.4 kohm (30.7 pF, pole kept) on top of
the wider pair was also tried. chain_noise at tt read 14.9 nV/rtHz against 13.9,
because the heavier last stage cost 1.2 dB of conversion gain, and the stage stayed
at 2 kohm.
