===========================================
IF2 amplifier common mode limited rejection
===========================================

1 Failure
=========

The first chain at tt read 46.7 dB of image rejection in chain_tone, against the
specification's 50 dB. The five-stage IF2 filter itself rejected the image by about
70 dB: at the IF2 amplifier gates the 9 MHz image was 5.6 uV against 6.6 mV of wanted
signal. The 9 MHz product at the output was about five times larger than the gate
signal and the amplifier gain could account for, so it was made inside the IF2
amplifier.

2 Cause
=======

The IF2 input stage was a pseudo-differential pair with grounded sources. Its
differential gain is proportional to the gate-source voltage, so any common-mode
signal on its gates modulates the gain of the differential signal. Two common-mode
signals reach the gates, because the RC polyphase stages have no capacitance to
ground and pass common mode freely:

- Switching products at 4 x LO (712 MHz and its harmonics, about 3 mV) together
  with the wanted and image sidebands around them (702, 703, 721 and 722 MHz,
  about 1.7 mV differential). Mixing 712 MHz with 703 and 721 MHz lands on 9 MHz.
- The second-order product of the wanted and image tones in the IF1 amplifier
  (188 - 169 = 19 MHz, 0.6 mV common mode at the gates), which the DC path of
  the passive network carries down to the IF2 amplifier. Mixing it with the
  10 MHz wanted signal lands on 9 MHz.

3 Fix
=====

Two changes were made. The capacitors were first tried as ideal ones on a scratch
copy of the tt netlist, and the other rows come from chain_tone runs of the cells.

.. list-table::
   :header-rows: 1

   * - circuit
     - ir_db at tt
   * - first chain
     - 46.7
   * - 10 pF from each mixer switch node to vss (ideal capacitors)
     - 54.9
   * - IF2 pair with a shared tail current source (if2_amp and if2_term)
     - 56.9
   * - both
     - 81.0

The IF2 input pair now shares a tail transistor mirrored from ``nbias``, so common
mode no longer modulates its differential gain, and its gates are biased from
``ncas`` to leave headroom for the tail. Both IF2 cells gained the port ``ncas``.
The mixer core carries a 10 pF MIM capacitor from each switch node to vss. With
the two 500 ohm isolation resistors that are on at any instant it makes a 64 MHz
pole, which cuts the 4 x LO products before the IF2 filter. The capacitors cost
0.4 dB of gain at 10 MHz. With both changes, ``signoff run`` gave 81.0, 73.9 and
63.7 dB at tt, ss_cold and ff_hot on the schematic.
