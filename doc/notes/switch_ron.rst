======================================
Mixer switch on-resistance at ss_cold
======================================

1 Failure
=========

The mixer switches (nfet_01v8, W = 150 um, L = 0.15 um) were sized for about 12 ohm
at ss_cold with the source and drain at 0.55 V. A .op of mixer_core at ss, 1.62 V and
-40 C gave 16.9 ohm (9.9 ohm at tt, 9.1 ohm at ff and 105 C). The finger split did not
move it: one finger gave 16.7 ohm and 30 fingers 17.1 ohm.

2 Cause and decision
====================

At 1.62 V and -40 C the gate overdrive is about 0.4 V lower than at tt, and the
figure scales with width alone. A width of 216 um gives 11.7 ohm, with drivers 1.4
times larger (about 2.7 mA for all four at tt).

The width stays at 150 um for now. The on-resistance enters the conversion gain
only through Ron/Rpad, 3.4% at ss_cold against 500 ohm of padding, and its mismatch
is divided by the same ratio. The mismatch runs of ir_mc at ss_cold read 66.1 dB or
more on the schematic. The wider switch is the fix to take if the extracted mixer
core loses that margin.
