======================================
Headroom of the IF1 and IF2 amplifiers
======================================

1 Design
========

The bias cell ``bias_gm`` drives three lines. ``nbias`` sets every tail and
follower current, ``ncas`` biases the IF1 cascodes, and ``ngate`` biases the gates
of ``if2_pre``, ``if2_amp`` and ``if2_term`` through their resistors. Each line
carries 14.5 pF of MIM decoupling inside ``bias_gm``.

``ncas`` is a diode-connected copy of the IF1 cascode on a res_high_po foot
resistor, so the IF1 input devices sit at a drain voltage close to the foot
voltage. The foot resistor went from 6.1 kohm to 9.1 kohm, which moved the foot
from 0.22 V to 0.33 V at ss_cold. That also raised ``ncas`` by 0.17 V at tt, and
with the IF2 gate resistors still on ``ncas`` the if2_pre input pair kept only
36 mV of Vds - Vdsat at ff, 1.62 V, 105 C. The IF2 cells therefore got their own
line, ``ngate``, from a 15 uA branch with a diode at the density of the ``ncas``
diode on a 25 kohm foot, which sits 0.1 V under ``ncas``.

With its decoupling and with the IF2 gate resistors moved to ``ngate``, ``ncas``
rippled 0.15 mV peak to peak at -30 dBm per tone in chain_tone at tt, ss_cold and
ff_hot. It read 0.6 to 0.8 mV while the IF2 gate resistors still shared the line,
and 4 mV was recorded for the first chain without decoupling.

The IF2 output followers were rebuilt with the IF2 amplifier. Their 0.14 mA and
the 2 kohm drain loads leave far more room for the current sinks than the first
chain's 0.26 mA followers under 1.33 kohm loads.

2 Benches
=========

``benches/headroom_if1.sp`` drives two -20 dBm tones at 187 and 189 MHz and prints
the least Vds - Vdsat of the IF1 input devices over 1 us. ``benches/headroom_if2.sp``
takes the operating point and prints the least Vds - Vdsat of the IF2 follower
sinks (in ``if2_amp`` and ``if2_term``), and the margins of the if2_pre and if2_amp
input pairs and tails. The figures need the device probes, so the benches run with
``--schematic``. No locked row reads them, so they are listed in
``benches/records.toml`` with the crossed corners, and ``make headroom`` runs them
from the records' scratch configuration ``build/crossings.toml``::

    make headroom

which calls ``signoff sim build/crossings.toml headroom_if1 --schematic --corner
ss_cold`` and ``signoff sim build/crossings.toml headroom_if2 --schematic --corner
ss_1v62_105c_high,ff_1v62_105c_low -j 1``. These two corners are ss and ff at
1.62 V and 105 C, with resistors and capacitors high and low respectively.

3 Results
=========

The table below gives the schematic figures of the final chain from ``make
headroom``, with the first chain's for comparison. Each must be 100 mV or more.

.. list-table::
   :header-rows: 1

   * - figure
     - corner
     - first chain (mV)
     - final chain (mV)
   * - IF1 input devices, two -20 dBm tones
     - ss_cold
     - 21
     - 126
   * - IF2 follower sinks
     - ss, 1.62 V, 105 C
     - 11 to 13
     - 204
   * - IF2 follower sinks
     - ff, 1.62 V, 105 C
     - 11 to 13
     - 219

The pair and tail margins that ``headroom_if2`` prints at the operating point are
given below for the final chain (mV), from ``signoff sim build/crossings.toml
headroom_if2 --schematic --corner tt,ss_cold,ff_hot,ss_1v62_105c_high,ff_1v62_105c_low -j 1``.

.. list-table::
   :header-rows: 1

   * - corner
     - if2_pre pair
     - if2_pre tail
     - if2_amp pair
     - if2_amp tail
   * - tt
     - 638
     - 214
     - 815
     - 319
   * - ss_cold
     - 752
     - 176
     - 882
     - 252
   * - ff_hot
     - 412
     - 264
     - 657
     - 406
   * - ss, 1.62 V, 105 C
     - 260
     - 223
     - 472
     - 347
   * - ff, 1.62 V, 105 C
     - 152
     - 237
     - 380
     - 374

The if2_pre tails were later lengthened to L 3 um (W 525 um) for the I/Q gain
match at the same 0.75 mA at tt (commit 3ff128a). An operating point of the
resized chain (schematic, a scratch bench printing the tail's Vds - Vdsat, not kept)
read 170, 122 and 234 mV at tt, ss_cold and ff_hot, against 226, 185 and 281 mV
for the old tails in the same bench. ``make headroom`` was not rerun.

The first table and the two 1.62 V rows of the second come from ``make headroom``
after the IF2 gate bias branch was scaled to 90 uA (commit 9a6337b,
doc/notes/restart_gate_bias.rst). The tt, ss_cold and ff_hot rows were read before
that change, which moved the operating point by 0.5 mV or less.

The IF1 figure for the first chain comes from the same bench on the chain with the
6.1 kohm foot resistor and the pre-amplifier already in place. The first chain's
follower figures are those recorded before this work and were not rerun.
