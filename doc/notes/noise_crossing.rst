============================================
Noise at ss, 1.62 V, 105 C on the drawn core
============================================

1 Failure
=========

``make crossings`` on the extracted mixer core at commit 098782a read 20.4 nV/rtHz
in chain_noise at ss, 1.62 V, 105 C with the passives high, against the
specification's 20. The same crossing read 19.1 on the schematic core. The drawn
core adds about 1 nV/rtHz at every corner and reads 0.6 dB less gain.

2 Cause
=======

The listing by block at that crossing (input-referred, nV/rtHz, extracted core)
was if2_amp 13.4, IF2 stages 2 to 5 11.1, if2_pre 8.7, mixer_core 4.6 and if1_amp
3.8. The two largest shares sit behind the pre-amplifier, whose gain is lowest at
this corner (slow devices, hot, low supply), so they were divided by too little.

3 Fix
=====

The degeneration of if2_pre was lightened from four to six 400 ohm units a side
(100 to 67 ohm), which raises the chain gain by about 1.2 dB at every corner. The
runs below were made at commit f2ab7cf on the extracted core with ``signoff sim
build/crossings.toml BENCH --corner CORNER --samples 0``.

.. list-table::
   :header-rows: 1

   * - figure
     - before
     - after
   * - noise at ss, 1.62 V, 105 C (nV/rtHz)
     - 20.4
     - 18.5
   * - noise at tt (nV/rtHz)
     - 15.6
     - 14.2
   * - chain gain at tt (dB)
     - 9.07
     - 10.22
   * - IIP3 at tt (dBm)
     - -5.64
     - -6.53
   * - image rejection at ff_hot (dB)
     - 70.3
     - 70.6

The IIP3 share of if2_pre fell from +1.09 to +0.04 dBm, and the chain keeps
3.5 dB over the specification's -10 dBm. The crossing is kept as the row
``noise_ss_hot`` of ``signoff/wurquadmix.toml``.
