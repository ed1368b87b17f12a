========================================
Image rejection at ff_hot and the solver
========================================

1 Failure
=========

With the IF2 pre-amplifier in the chain, chain_tone at ff_hot on the schematic read
60.6 dB of image rejection, against 63.7 dB for the first
chain. The row's 40 dB was met, but the margin for mismatch was smaller than
planned. chain_tone prints the image in the passing sequence (Q lagging I) at the
mixer outputs (``m_*``) and at the IF2 filter output (``f_*``), relative to the
wanted tone in the same sequence. It read -60.9 dBc at the mixer outputs and
-60.6 dBc at the filter output, so the image was already in the passing sequence
before the filter, and no change behind the mixer could recover it.

2 Investigation
===============

Two single-tone runs of the same netlist at ff_hot (chain_tone with ``--at vt2=0``
and with ``--at vt1=0``) located the product. The table below gives the 9 MHz
passing-sequence level at the mixer outputs.

.. list-table::
   :header-rows: 1

   * - tones
     - 9 MHz, passing sequence (dBV)
   * - wanted and image
     - -95.0
   * - wanted alone
     - -107.3
   * - image alone
     - -116.1

The 9 MHz product needs both tones, and it moved by several dB with changes that
should not move it. The runs below were made at ff_hot on the schematic.

.. list-table::
   :header-rows: 1

   * - change
     - ir_db
     - mixer outputs (dBc)
   * - none (IF2 pair W 200)
     - 60.6
     - -60.9
   * - IF1 poles 10% lower
     - 60.9
     - -59.2
   * - IF1 poles 10% higher
     - 65.0
     - -61.1
   * - IF2 pair W 400
     - 62.6
     - -61.5
   * - IF2 pair W 400, IF1 poles 10% higher
     - 58.8
     - -57.2
   * - IF2 pair W 400, reltol 1e-4
     - 67.2
     - -74.3
   * - IF2 pair W 400, reltol 3e-4
     - 67.2
     - -73.8

At reltol 1e-4 and 3e-4 the product fell by 13 dB and both runs agreed within
0.05 dB, so the -61 dBc product was the solver's floor at the default tolerances,
not a circuit effect. The IF1 poles were left where they were.

3 Fix
=====

chain_tone now sets ``.options reltol=3e-4``. A chain_tone run of the final chain
took 119 to 129 s of CPU time at the three corners, against about 100 s before.
With the final chain, chain_tone at ff_hot read 67.3 dB of image rejection,
-74.3 dBc at the mixer outputs and -73.2 dBc at the filter output. Near 75 dB the
figure at tt is still within a few dB of the floor, so it is good to a few dB only.

4 Place of the pre-amplifier
============================

The pre-amplifier stays behind IF2 stage 1. The image in the passing sequence
reads about the same at the filter output as at the mixer outputs at every
corner, so the pre-amplifier, stages 2 to 5 and the two equal last-stage loads add
no asymmetry that the bench can resolve. The final chain's chain_tone figures on
the schematic are given below (dBc).

.. list-table::
   :header-rows: 1

   * - corner
     - ir_db
     - mixer outputs
     - filter output
   * - tt
     - 75.0
     - -81.9
     - -83.7
   * - ss_cold
     - 65.0
     - -85.6
     - -89.6
   * - ff_hot
     - 67.3
     - -74.3
     - -73.2

Moving it behind stage 2 would cost 1 to 2 nV/rtHz of stage 2 noise against a
noise margin of about 1 nV/rtHz at ss, 1.62 V and 105 C, so it was not tried.

5 Mismatch
==========

chain_tone with the eight fixed mismatch seeds of ir_mc (``signoff sim
signoff/wurquadmix.toml chain_tone --corner CORNER``) gave the figures below on the
schematic. The mixer core is still a schematic in these runs.

.. list-table::
   :header-rows: 1

   * - corner
     - least ir_db
     - greatest ir_db
   * - tt
     - 57.4
     - 99.5
   * - ss_cold
     - 58.7
     - 73.6
   * - ff_hot
     - 55.9
     - 71.0

In the least seed at tt the image in the passing sequence read -67.2 dBc at the
mixer outputs and -55.5 dBc at the filter output, and at ff_hot -72.2 and
-57.3 dBc. The spread is therefore set behind the mixer, by the I/Q gain match of
the two pre-amplifiers and of stages 2 to 5, and it stays 15 dB or more above the
specification's 40 dB.
