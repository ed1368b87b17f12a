=====================================================
Noise at ss, 1.62 V, 105 C with the drawn IF2 blocks
=====================================================

1 Failure
=========

With if2_pre and the IF2 filter (stages 2 to 5) drawn and their extractions
in the chain, chain_noise read 21.6 nV/rtHz at ss, 1.62 V, 105 C with the
passives high, against the 20 of the row noise_ss_hot (19.2 on the chain with
only mixer_core drawn). The run was ``signoff sim signoff/wurquadmix.toml
chain_noise --corner ss_cold --at temp=105 --samples 0`` on commit 601629c
with both blocks added as first drawn (67 ohm of if2_pre degeneration,
7.3 pF if2_amp coupling). The other corners read 16.1, 15.6 and 16.5 nV/rtHz at
tt, ss_cold and ff_hot, so only the crossing failed.

2 Cause
=======

The extractions cost 1.4 dB of chain gain at tt (9.94 to 8.56 dB in chain_tone).
Each internal node of the drawn filter carries about 540 fF to ground against
the 123 to 143 fF estimated for the schematic (MIM bottom plates and a 150 um
route), and it alone took 0.9 dB. The drawn if2_pre took the rest, mostly
through 220 fF to ground and 3 x 149 fF to the other gates on each gate node,
in series with its 14.5 pF coupling capacitor. The loss lies ahead of the
blocks that dominate the noise, so their shares grew by the same factor.

The listing by block at the crossing (input-referred, nV/rtHz) was if2_amp
14.5, stages 2 to 5 11.5, if2_pre 9.0, mixer_core 4.7 and if1_amp 3.8. By
device, the input pair of if2_amp alone gave 37% of the output noise power.

3 Runs
======

Each change below was made in a scratch copy of the project (netlists edited in
build/, schematic and extraction alike where a drawn cell was changed) and run
with the command of section 1. The degeneration steps changed the length of the
twelve units of each resistor and kept their count.

.. list-table::
   :header-rows: 1

   * - Change
     - Noise at the crossing (nV/rtHz)
   * - none (as first drawn)
     - 21.59
   * - if2_amp and if2_term input pairs W 800 um (from 400)
     - 21.84
   * - their tails 20% wider (0.1 mA more each)
     - 21.08
   * - both of the above
     - 21.24
   * - if2_amp and if2_term coupling 14.5 pF (8 units, from 4)
     - 20.88
   * - the same and the tails 20% wider
     - 20.41
   * - coupling 21.8 pF (12 units)
     - 20.69
   * - coupling 21.8 pF and the tails 20% wider
     - 20.22
   * - if2_pre degeneration 50 ohm (from 67)
     - 20.40
   * - degeneration 40 ohm
     - 19.69
   * - degeneration 33 ohm
     - 19.22
   * - degeneration 40 ohm and the if2_amp tails 20% wider
     - 19.25
   * - degeneration 50 ohm and coupling 14.5 pF
     - 19.75
   * - degeneration 40 ohm and coupling 14.5 pF
     - 19.08

A larger if2_amp input pair loads the last filter stage and gained nothing. The
coupling capacitor of if2_amp was small against its Miller-multiplied gate, so
doubling it recovered about 0.6 dB of the signal at the gates for no current.
Only more if2_pre gain, ahead of the filter, brings the filter's own share
down as well.

4 Fix
=====

The if2_pre degeneration went from 67 to 40 ohm (twelve units of 5.73 x 7.19 um,
480 ohm each, drawn in layout/if2_pre.tcl), and the if2_amp and if2_term coupling
capacitors from 4 to 8 units of 30 x 30 um (14.5 pF, 1.45 us with the 100 kohm
gate bias). The 89 fF of their bottom plates moved into the wire load at f in
the top cell. The figures of the CI run on this change are in the README.

5 Cost in if2_pre matching
==========================

Less degeneration lets the tail mirrors' current mismatch reach the gain of
each half. The I/Q gain error of the extracted if2_pre (pre_iq bench, ss_cold,
32 seeds, ``signoff sim signoff/if2_pre.toml pre_iq --corner ss_cold --samples
32``) had a sigma of 0.091% at 67 ohm, 0.098% at 50 ohm and 0.113% at 40 ohm,
against the 0.1% of the row pre_iq_mc. The schematic at 40 ohm read 0.088%. The
eight seeds of the row read 0.080% at ss_cold on the first drawing and up to
0.174% on the redrawn one, because the extraction's device order decides which
draw falls on which device, and eight seeds estimate a sigma only to about 25%.
The row stays in signoff/pending.

Perturbations of the schematic at ss_cold and 40 ohm (one element moved, bench
pre_iq, no mismatch) gave these I/Q gain errors: 0.089% for one load 1% high,
0.107% for one degeneration resistor 1% high, 0.685% for one tail threshold
1 mV high and 0.008% for one input threshold 1 mV high. With the kit's
threshold sigma of the W 525 / L 3 um tail (85 uV) the tails alone give 0.080%
rms, so the tail area sets the figure. The extracted resistor units are the
kit's 5.73 um subcircuit, whose body mismatch is 3.7% um against the 2.06% um of
the generic res_high_po in the schematics, which accounts for part of the gap
between schematic and extraction. model/classes.py now takes the subcircuit's
own terms for extracted units (the isolation and stage-1 units of mixer_core
included, whose unit sigma rises from 0.163% to 0.258%); the class table of
the README was made with the generic terms and was not rerun.

The three attempts at one design point that holds both rows are the 67, 50 and
40 ohm runs above. By the perturbation figures, four times the tail area
(W 1050 / L 6 um) would halve the tail term and leave about 0.09% on the
extracted cell, still at the limit (an estimate, not run), so the filter's
wiring loss must come down as well before the degeneration can return.
