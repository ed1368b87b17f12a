=============================
wurquadmix records outside CI
=============================

1 Records
=========

Four records are kept beside the specification's rows: the LO restart, the
crossed corners, 100 mismatch seeds and the noise folded by the LO harmonics. Each
takes too long for CI or needs corners and benches that CI does not run, so each is
a make target, and its result is kept here with the command that made it. The extra
corners, the LO restart bench and the folded-noise bench are defined in
``benches/records.toml``. make appends them to the cells and
benches of ``signoff/wurquadmix.toml`` (without its faults) and the locked limits in
the scratch configuration ``build/crossings.toml``, so no configuration under
``signoff/`` carries them.

The targets are listed in the table below. RECORD_JOBS sets how many simulations
run at once (6 by default, and for mc100 at each corner). SIM_FLAGS is passed to
every signoff sim of a record.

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
   * - ``make model_noise``
     - model_noise at tt, ss_cold and ff_hot, each in its own run folder
     - NOISE_CORNERS (``tt ss_cold ff_hot``), NOISE_JOBS (2)
     - ``build/model_noise/``, ``build/model_noise.md``

A missed row is a result of a record, not an error, so the targets carry on past
it and print the rows of every run. A run that gives no value fails the target,
because the table readers in ``model/records.py`` refuse a missing run, corner,
row or sample.

The records of the chain with the IF2 pre-amplifier were run at three states of
the design, given below. The LO restart and the 100 seeds were run on the
schematic mixer core, with ``SIM_FLAGS=--schematic``, because they hold hundreds
of microseconds of chain transient. The crossed corners were run on the extracted
mixer core. The extracted core is also judged by the sign-off run (README section
2).

.. list-table::
   :header-rows: 1

   * - commit
     - design state
     - records
   * - 023d8dc
     - IF2 gate bias branch at 15 uA, if2_pre degeneration 100 ohm a side
     - 100 seeds; the first crossed corners, on the schematic core
   * - 9a6337b
     - IF2 gate bias branch scaled to 90 uA at the same voltage (the operating
       point moved by 0.5 mV or less)
     - LO restart; headroom
   * - f2ab7cf
     - if2_pre degeneration 67 ohm a side (doc/notes/noise_crossing.rst), about
       1.2 dB more gain
     - crossed corners, on the extracted core
   * - 3328413
     - as f2ab7cf, with the folded-noise bench added
     - folded noise, on the extracted core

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

The table below gives the figures of ``make restart SIM_FLAGS=--schematic`` at
commit 9a6337b, on the schematic. The gate common mode read is that of the I-phase
if2_pre (``xdut.xpre_i.gate_p`` and ``gate_n``), which takes the restart step.

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
     - tt
     - ss, 1.62 V, 105 C
   * - settle_us
     - time for the 10 MHz output to come within 1 dB of its final amplitude (us)
     - 0.25
     - 0.29
   * - level_peak_db
     - window level farthest from the final amplitude (dB)
     - +0.28
     - -1.26
   * - final_mv
     - final 10 MHz amplitude at if2_p - if2_n (mV peak)
     - 85.8
     - 71.2
   * - gcm_step_mv
     - largest departure of the if2_pre gate common mode from its final value (mV)
     - +446
     - +300
   * - gcm_settle_us
     - time for the 0.5 us mean of the gate common mode to stay within 10 mV of its final value (us)
     - 2.60
     - 2.85
   * - gcm_drift_mv
     - gate common-mode drift over the last 2 us (mV)
     - -0.36
     - -0.72
   * - mix_start_mv, mix_final_mv
     - stage-1 output ``m_ip`` at t = 0 and over the last 2 us (mV)
     - 0, 592
     - 0, 400

The output comes within 1 dB of its final amplitude 0.25 us after the LO starts at
tt, which is the resolution of the method, and 0.29 us at ss, 1.62 V, 105 C. The
if2_pre gates step by 0.45 V when the mixer side charges, and the shared tail of
the pair holds the output while the step decays.

The coupling network of if2_pre has a time constant of 145 ns, but the common mode
decays more slowly, because the charge of the eight coupling capacitors flows into
the gate bias line ``ngate``. With the first 15 uA branch on that line the gate
common mode was still 10 mV or more off its final value 6 us after the start, at
both corners, and the post-processing refused the run. The branch now carries
90 uA, and the gates come within 10 mV in 2.6 and 2.85 us.

``make restart`` on the extracted mixer core at the same design state gave the
same times: the output within 1 dB after 0.25 and 0.29 us, and the gates within
10 mV after 2.6 and 2.85 us, with final amplitudes of 80.0 and 66.2 mV.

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

The table below gives ``make crossings RECORD_JOBS=3`` at commit f2ab7cf, with the
extracted mixer core. Noise is the static-switch estimate. Supply current is given
for reference, because its row holds at tt only.

.. list-table::
   :header-rows: 1

   * - corner
     - if1_gain (dB)
     - startup ratio
     - ir_db (dB)
     - gain_db (dB)
     - idd_ma (mA)
     - noise (nV/rtHz)
   * - ss_1v62_105c_high
     - 9.08
     - 1.000
     - 65.2
     - 8.61
     - 10.75
     - 18.5
   * - ff_1v62_105c_low
     - 8.95
     - 1.000
     - 69.9
     - 9.98
     - 14.52
     - 15.5
   * - ff_1v98_m40c_low
     - 9.63
     - 1.000
     - 69.1
     - 11.56
     - 11.80
     - 11.1
   * - ss_1v62_m40c_low
     - 8.79
     - 1.000
     - 70.9
     - 9.57
     - 10.60
     - 12.4
   * - ff_1v98_105c_high
     - 9.91
     - 1.000
     - 65.2
     - 10.73
     - 12.01
     - 15.9
   * - sf_1v62_m40c_high
     - 8.82
     - 1.000
     - 62.4
     - 7.49
     - 7.77
     - 15.0
   * - fs_1v62_m40c_high
     - 8.93
     - 1.000
     - 63.9
     - 7.81
     - 7.93
     - 14.6

Every figure meets the limit of its row. The least margins are noise at ss,
1.62 V, 105 C (18.5 against 20), the IF1 gain at ff, 1.98 V, 105 C with the
passives high (9.91 against 10) and image rejection at sf, 1.62 V, -40 C
(62.4 dB against 40).

Two cases failed on the way, and each is kept as a row of the project's own in
``signoff/wurquadmix.toml``.

- chain_noise at ff_1v98_m40c_low gave no figure in the first run (commit 023d8dc,
  schematic core), because the kit's nfet_01v8 model printed nan for the
  drain-noise part of the fully-on output devices of the LO drivers, whose device
  totals stayed finite, and the post-processing refused every non-finite value. It
  now takes a non-finite part of a device whose total is finite, and refuses any
  other (pytest cases ``test_chain_noise_takes_a_nan_part`` and
  ``test_chain_noise_refuses_a_nan_total``). The row ``noise_ff_cold`` holds this
  crossing as ff_hot taken to -40 C.
- chain_noise at ss_1v62_105c_high read 20.4 nV/rtHz on the extracted core at
  commit 098782a (19.1 on the schematic core at 023d8dc). The if2_pre degeneration
  was lightened (doc/notes/noise_crossing.rst), and the row ``noise_ss_hot`` holds
  this crossing as ss_cold taken to 105 C.

The first run of the crossings, on the schematic core at commit 023d8dc, met every
other row, with image rejection of 64.9 to 67.7 dB and noise of 11.3 to 19.1
nV/rtHz.

4 Mismatch
==========

``make mc100`` runs chain_tone with 100 mismatch samples at tt and at ff_hot, both
corners at once, from the main configuration. The samples use signoff's fixed
seeds, so a rerun draws the same devices. ``python3 -m model.records mismatch``
prints the count, least, mean and sigma of ir_db at each corner from the ir_mc
values, and refuses a run with fewer or more samples than SAMPLES. Sigma is the
sample standard deviation (divided by N - 1). The plain run at each corner that
the other chain_tone rows add is not counted.

The table below gives ``make mc100 SIM_FLAGS=--schematic RECORD_JOBS=3`` at commit
023d8dc, on the schematic, with 100 samples at each corner.

.. list-table::
   :header-rows: 1

   * - corner
     - samples
     - least ir_db (dB)
     - mean ir_db (dB)
     - sigma (dB)
   * - tt
     - 100
     - 53.6
     - 66.0
     - 7.11
   * - ff_hot
     - 100
     - 53.3
     - 65.9
     - 6.41

Every sample meets the 40 dB of the mismatch row, with 13 dB to spare at the
least one. The highest sample read 99.5 dB at tt. Figures above about 70 dB sit on
the simulator's numerical floor, so that one says only that the image nearly
cancelled in that draw. The sign-off run's ir_mc draws its eight seeds on the
extracted mixer core, whose devices differ from the schematic's, so its samples do
not repeat these (README section 2.2).

5 Folded noise
==============

5.1 Bench
---------

The noise row's figure holds the LO switches static, so it passes the IF1 side's
own 10 MHz noise (the 100 ohm source, if1_amp with its input pair's flicker noise,
ppf_if1) at the switches' static gain. In operation the switches move that noise
to 168 and 188 MHz, and they fold the IF1 side's noise at n x 178 +- 10 MHz down
to 10 MHz, which the static figure leaves out. The command bench ``model_noise``
estimates both with the system model.

The bench runs the model's block simulations and, in each of the four static LO
states, a .noise of the chain output at 10 MHz with its device listing, and a
.noise of the I1 and Q1 pairs of the IF1 filter and an .ac at 10 MHz and at each
band of the 1st, 3rd, 5th and 7th LO harmonics. The IF1 side is referred to the
pins as the density P_I1 / |H_I1|^2, averaged over the states. Each band reaches
10 MHz through the n-th Fourier coefficient of the switch on-times, read at the
switch gates with the LO running, and through the model's mixer paths and IF2
blocks. The blocks behind the switches are taken from the static listing. One
transient of the chain, with 188 and 522 MHz tones at -30 dBm, gives the
conversion gain that every figure is referred through, as in chain_noise. Its
522 MHz tone lands at 12 MHz through the 3rd harmonic and checks the model's
harmonic path against the transistors. The assumptions are given in the docstring
of ``model.noise.estimate``. ppf_if1's own resistors do not feed the mixer as a
signal at the pins does, so their folded noise is also given at the bound of any
correlation between its I1 and Q1 parts.

``make model_noise`` runs ``signoff sim build/crossings.toml model_noise --corner
CORNER --samples 0 -j 1 --out build/model_noise/CORNER`` at the three corners, two
at a time, and ``python3 -m model.records noise`` writes ``build/model_noise.md``
from the printed figures. One run takes about 4 minutes of one ngspice thread.

5.2 Results
-----------

The table below gives the runs of ``make model_noise`` at commit 3328413. Every
figure comes from the model with block runs on the schematic blocks and the
extracted mixer core, is referred to the IF1 pins through the transient
conversion gain and is an estimate (nV/rtHz).

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - static estimate, the method of chain_noise
     - 14.24
     - 14.80
     - 13.95
   * - IF1 side in the static estimate
     - 3.75
     - 3.43
     - 4.06
   * - IF1 side at 10 MHz with the LO running
     - < 0.0001
     - < 0.0001
     - < 0.0001
   * - IF1 side folded at 168 and 188 MHz
     - 3.23
     - 2.99
     - 3.41
   * - IF1 side folded by the 3rd to 7th harmonics
     - 0.56
     - 0.50
     - 0.62
   * - IF1 side, all bands
     - 3.28
     - 3.03
     - 3.47
   * - blocks behind the switches, static listing
     - 13.73
     - 14.40
     - 13.34
   * - model total
     - 14.12
     - 14.71
     - 13.79
   * - model total, ppf_if1 at its bound
     - 14.13
     - 14.72
     - 13.79

The static states pass the IF1 side's 10 MHz noise at 0.87 of the conversion gain
at every corner. With the LO running, the model leaves less than 0.0001 nV/rtHz
of it at 10 MHz, and the band at 188 MHz takes its place. Its density at the pins is lower (3.33
against 4.29 nV/rtHz at tt), because the flicker noise of the if1_amp pair is gone
at 188 MHz, and the band at 168 MHz lands in the rejected sequence. The static
estimate therefore over-counts the IF1 side by 0.51, 0.45 and 0.65 nV/rtHz at tt,
ss_cold and ff_hot against the fundamental's fold.

The harmonics add 3.0%, 2.8% and 3.4% of the fundamental's power. The band above
the 5th harmonic (900 MHz) gives the most, 0.49, 0.39 and 0.58 nV/rtHz. The 3rd
and 7th harmonics turn the other way round, so they pass only the part of the
IF1 filter output in the rejected sequence, which its I/Q imbalance far above its
poles leaves, and their bands below the harmonic give 0.13 to 0.28 nV/rtHz.
Harmonics above the 7th are left out.

The model's total is 0.09 to 0.16 nV/rtHz under the static estimate at every
corner and leaves 5.3 nV/rtHz or more to the specification's 20 nV/rtHz. The
blocks behind the switches make almost all of it. ppf_if1 reads 1.17 to 1.29
nV/rtHz folded as if at the pins, about its static share (1.14 to 1.30), and at
most 1.37 at its bound, which moves the total by 0.01 nV/rtHz or less.

The gains that check the model are given below, from the same runs.

.. list-table::
   :header-rows: 1

   * - figure (dB)
     - tt
     - ss_cold
     - ff_hot
   * - conversion gain, 188 MHz to 10 MHz, transient
     - 10.16
     - 7.64
     - 12.21
   * - the same, model
     - 9.90
     - 7.59
     - 11.63
   * - 522 MHz to 12 MHz through the 3rd harmonic, transient
     - -13.49
     - -14.21
     - -14.71
   * - the same, model
     - -13.56
     - -13.85
     - -15.39

The model follows the transistors through the 3rd harmonic to 0.7 dB. Its
fundamental reads 0.59 dB under the transient at ff_hot, so its fold at 188 MHz is
6.5% low there. Taking the transient gain for that band as well would raise the
total by 0.06 nV/rtHz at ff_hot and by 0.02 or less at the other corners.
