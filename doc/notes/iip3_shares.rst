===========================
Two-tone intercept by block
===========================

1 Method
========

chain_2tone saves the IF1 amplifier output (``a_p``, ``a_n``), the I mixer outputs
(``m_ip``, ``m_in``), the I pre-amplifier outputs (``p_ip``, ``p_in``) and the chain
output. The intercept up to each of these points is referred to the available
power of the 100 ohm source, from the worse of the two IM3 products. A block's
share is the rise of 1/P from the point before it to the point after it, so the
shares add as 1/P with the third-order products in phase. A share at or under zero
has no intercept of its own, and only its fraction of the total is printed.

2 Result
========

The final chain at tt on the schematic read an IIP3 of -6.06 dBm in chain_2tone,
against the specification's -10 dBm. The shares are given below.

.. list-table::
   :header-rows: 1

   * - block
     - share (dBm)
     - fraction of 1/P
   * - if1_amp, into its filter
     - -1.3
     - 0.33
   * - ppf_if1, mixer_core with stage 1
     - +11.0
     - 0.02
   * - if2_pre
     - +0.7
     - 0.21
   * - ppf_if2 stages 2 to 5, if2_amp
     - -2.5
     - 0.44

The IF2 amplifier, not the pre-amplifier, now sets the largest share. Its pair
sees the pre-amplifier's gain ahead of it and has no degeneration. The earlier
build with the W 200 um IF2 pair and the 396 ohm IF1 load read -6.95 dBm, with a
share of -3.8 dBm behind the pre-amplifier.

3 After the degeneration change
===============================

The if2_pre degeneration was later lightened from 100 to 67 ohm a side to hold the
noise at ss, 1.62 V, 105 C (noise_crossing.rst). chain_2tone at tt on the extracted
mixer core (commit f2ab7cf) then read -6.53 dBm, with shares of -1.29 dBm for
if1_amp, +11.8 for ppf_if1 and mixer_core, +0.04 for if2_pre and -3.22 for stages 2 to 5 with
if2_amp.
