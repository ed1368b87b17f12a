=====================================
Input-referred noise above its limit
=====================================

1 Failure
=========

chain_noise reads 30.9 nV/rtHz at tt, 29.7 at ss_cold and 32.9 at ff_hot on the
schematic, against the specification's 20 nV/rtHz. The figure is the static-switch
estimate described in the README. The row stays open in ``signoff/pending``. This is
the first recorded attempt.

2 Cause
=======

chain_noise lists the noise by block, referred to the IF1 pins through the
transient conversion gain. The listing at tt is given below.

.. list-table::
   :header-rows: 1

   * - block
     - nV/rtHz
   * - if2_amp, its input pair and gate bias resistors
     - 25.9
   * - ppf_if2, mostly stages 4 and 5
     - 16.1
   * - if1_amp
     - 4.1
   * - mixer_core
     - 3.0
   * - 100 ohm source
     - 1.4
   * - ppf_if1
     - 1.0

Read at the IF2 filter output, the passive network alone gives 16.4 nV/rtHz at tt
(``passive_vn_nv``), most of the 20 nV/rtHz budget before the IF2 amplifier adds its
share. The passive network loses about 21 dB from the IF1 follower outputs to the IF2
amplifier gates, against 8.5 dB of IF1 gain in front of it. So the IF2
amplifier's own input noise of about 6 nV/rtHz and the 4kT Re(Z) of the last filter
stages reach the input multiplied by four to five. The IF2 bias resistor alone has a
floor near 2.7 nV/rtHz per side: with a coupling time constant of 150 ns its noise
current flows through the coupling capacitor and the filter's 2 kohm output
impedance, and no choice of resistor lowers that product much.

3 Next steps
============

The row cannot be met by sizing the present cells. These changes would move it:

- Lower the impedance of IF2 stages 3 to 5, which needs more MIM area.
- Move the IF2 amplifier ahead of the later filter stages, as the 3.3 V original
  does (its Section IV-E places it after the first IF2 stage), so that only the
  first stage's loss precedes it.
- Lower the IF1 amplifier's loss into the filter, which is limited by the follower
  output resistance of about 37 ohm.

4 Outcome
=========

The second of the changes above was taken. An IF2 pre-amplifier now follows IF2
stage 1 (``noise_preamp.rst``), and the IF2 amplifier's input pair was widened
behind it (``noise_if2_input.rst``). The table below gives the final chain's noise
from chain_noise on the schematic, an estimate as before.

.. list-table::
   :header-rows: 1

   * - corner
     - vn_in_nv
   * - tt
     - 14.6
   * - ss_cold
     - 15.3
   * - ff_hot
     - 14.4
   * - ss, 1.62 V, 105 C
     - 19.1
   * - ff, 1.62 V, 105 C
     - 15.8

The row is met at the specification's three corners. The two hot 1.62 V corners
come from a scratch configuration and are not part of the sign-off run.

On the extracted mixer core the crossing at ss, 1.62 V, 105 C later read 20.4 nV/rtHz,
and the if2_pre degeneration was lightened to hold it (noise_crossing.rst). The CI
run at commit f2ab7cf then read 14.2, 14.7 and 13.9 nV/rtHz at tt, ss_cold and
ff_hot, and 18.5 at that crossing, all on the extracted core.
