=============================
wurquadmix records outside CI
=============================

1 Records
=========

Three records are kept beside the specification's rows: the LO restart, the
crossed corners and 100 mismatch seeds. Each takes too long for CI or needs
corners and benches that CI does not run, so each is a make target, and its result
is kept here with the command that made it. The extra corners and the LO restart
bench are defined in ``benches/records.toml``. make appends them to the cells and
benches of ``signoff/wurquadmix.toml`` (without its faults) and the locked limits in
the scratch configuration ``build/crossings.toml``, so no configuration under
``signoff/`` carries them.

The targets are listed in the table below. RECORD_JOBS sets how many simulations
run at once (6 by default).

.. list-table::
   :header-rows: 1

   * - target
     - runs
     - variables (default)
     - writes
   * - ``make restart``
     - lo_restart at tt and ss_1v62_105c_high
     - RESTART_CORNERS (``tt,ss_1v62_105c_high``)
     - ``build/restart/``
   * - ``make crossings``
     - if1_gain, bias_startup, chain_tone and chain_noise at the seven crossings,
       each in its own run folder
     - CROSS_CORNERS (all seven), CROSS_BENCHES (all four), RECORD_JOBS
     - ``build/crossings/``, ``build/crossings.md``
   * - ``make mc100``
     - chain_tone with 100 mismatch samples at tt and at ff_hot
     - SAMPLES (100), MC_CORNERS (``tt ff_hot``), RECORD_JOBS
     - ``build/mc100/``, ``build/mc100.md``

A missed row is a result of a record, not an error, so the targets carry on past
it and print the rows of every run. A run that gives no value fails the target,
because the table readers in ``model/records.py`` refuse a missing run, corner,
row or sample.

Every figure in this document comes from a short test run of the targets on the
schematic of the present chain, in which IF2 stage 1 drives stages 2 to 5 with no
IF2 pre-amplifier. These runs check the targets. The records of the final design
are still to be run.

2 LO restart
============

2.1 Bench
---------

When the LO stops, the mixer side has no DC path and leaks to near 0 V over
milliseconds. When the LO starts again, the switches step it to the IF1 follower
level, about 0.5 V of common mode, which the coupling capacitors behind it must
absorb. ``benches/lo_restart.sp`` starts the switch outputs (``xdut.xmix.mixer_*``)
and the stage-1 outputs (``xdut.m_*``) at 0 V by .ic, and solves the operating point
with them held. The IF2 filter stages behind them therefore also start at 0 V, while
the IF1 side starts at its operating point. The wanted tone alone is applied at
-30 dBm, and the LO runs for 8 us from t = 0. The nodes held at 0 V and the gates
whose common mode is read are named in that deck only.

``python3 -m model.post lo_restart`` reads the 10 MHz output in Hann-tapered windows
of 0.5 us, every 10 ns, against the final amplitude from the last 2 us. The settling
time is the centre of the first window after which every window stays within 1 dB.
The output must have settled before the final 2 us start, or the run fails. The
earliest time it can report is 0.25 us, the centre of the first window. A run whose
mixer side did not start below a tenth of its settled level is refused, because
such a run would show no restart.

2.2 Results
-----------

The table below gives the figures of ``make restart RESTART_CORNERS=tt`` (schematic,
present chain, tt). The ss_1v62_105c_high run was not made.

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
     - tt
   * - settle_us
     - time for the 10 MHz output to come within 1 dB of its final amplitude (us)
     - 0.25
   * - level_peak_db
     - window level farthest from the final amplitude (dB)
     - +0.45
   * - final_mv
     - final 10 MHz amplitude at if2_p - if2_n (mV peak)
     - 45.1
   * - gcm_step_mv
     - largest departure of the IF2 gate common mode from its final value (mV)
     - +441
   * - gcm_settle_us
     - time for the 0.5 us mean of the gate common mode to stay within 10 mV of its final value (us)
     - 1.66
   * - gcm_drift_mv
     - gate common-mode drift over the last 2 us (mV)
     - 0.006
   * - mix_start_mv, mix_final_mv
     - stage-1 output ``m_ip`` at t = 0 and over the last 2 us (mV)
     - 0, 570

The output was within 1 dB from the first window on, so 0.25 us is the resolution
of the method, not a measured delay. The IF2 amplifier gates rose by 0.44 V when the
mixer side charged in about 50 ns, and the shared tail of the IF2 pair held the
output to within +0.45 dB while that step decayed. In this chain the gate common mode
read is that of if2_amp (``xdut.xif2.gate_p`` and ``gate_n``).

3 Crossed corners
=================

3.1 Corners
-----------

The seven crossings below cross temperature, supply and the passives against the
transistors. They are defined in ``benches/records.toml``.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - vdd (V)
     - temp (C)
     - res and cap
   * - ss_1v62_105c_high
     - ss
     - 1.62
     - 105
     - high
   * - ff_1v62_105c_low
     - ff
     - 1.62
     - 105
     - low
   * - ff_1v98_m40c_low
     - ff
     - 1.98
     - -40
     - low
   * - ss_1v62_m40c_low
     - ss
     - 1.62
     - -40
     - low
   * - ff_1v98_105c_high
     - ff
     - 1.98
     - 105
     - high
   * - sf_1v62_m40c_high
     - sf
     - 1.62
     - -40
     - high
   * - fs_1v62_m40c_high
     - fs
     - 1.62
     - -40
     - high

``make crossings`` runs each bench at each crossing with no mismatch samples and
writes one line a corner to ``build/crossings.md``: if1_gain.gain_db,
bias_startup.iref_ratio, and chain_tone.ir_db, gain_db and idd_ma, and
chain_noise.vn_in_nv. The values are read from each run's ``spec/values.csv``,
where signoff files each figure under the row that judges it (ir_corners for
ir_db). chain_noise.vn_in_nv is an estimate from .noise with the switches held
static.

3.2 Results
-----------

The table below gives ``make crossings CROSS_BENCHES="if1_gain bias_startup"``
(schematic, present chain). Every value met its row.

.. list-table::
   :header-rows: 1

   * - corner
     - if1_gain.gain_db (dB)
     - bias_startup.iref_ratio
   * - ss_1v62_105c_high
     - 7.96
     - 1.000
   * - ff_1v62_105c_low
     - 8.17
     - 1.000
   * - ff_1v98_m40c_low
     - 9.04
     - 1.000
   * - ss_1v62_m40c_low
     - 8.08
     - 1.000
   * - ff_1v98_105c_high
     - 8.92
     - 1.000
   * - sf_1v62_m40c_high
     - 7.80
     - 1.000
   * - fs_1v62_m40c_high
     - 7.91
     - 1.000

``make crossings CROSS_BENCHES=chain_tone CROSS_CORNERS=ss_1v62_105c_high``
(schematic, present chain) gave 67.2 dB of image rejection, 2.08 dB of gain and
9.85 mA. Image rejection near 70 dB lies close to the simulator's numerical floor
at the default tolerances, so it is good to a few dB only. chain_tone at the other
six crossings and chain_noise at any crossing were not run.

4 Mismatch
==========

``make mc100`` runs chain_tone with 100 mismatch samples at tt and at ff_hot, one
corner after the other, from the main configuration. The samples use signoff's fixed
seeds, so a rerun draws the same devices. ``python3 -m model.records mismatch``
prints the count, least, mean and sigma of ir_db at each corner from the ir_mc
values, and refuses a run with fewer or more samples than SAMPLES. Sigma is the
sample standard deviation (divided by N - 1). The plain run at each corner that
the other chain_tone rows add is not counted.

The table below gives ``make mc100 SAMPLES=3 MC_CORNERS=tt RECORD_JOBS=1``
(schematic, present chain). Three samples show that the target works and say
nothing of the spread. The ff_hot run and the 100-sample runs were not made.

.. list-table::
   :header-rows: 1

   * - corner
     - samples
     - least ir_db (dB)
     - mean ir_db (dB)
     - sigma (dB)
   * - tt
     - 3
     - 67.6
     - 73.0
     - 4.98

The three samples read 74.1, 77.3 and 67.6 dB, against 81.0 dB for the plain run at
tt. Values near 80 dB sit on the simulator's numerical floor, so they are good to a
few dB only.
