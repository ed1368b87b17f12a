=============================
wurquadmix records outside CI
=============================

1 Records
=========

Twelve records are kept beside the specification's rows: the LO restart, the
crossed corners, 100 mismatch seeds, the LO edges at the switch gates (without and
with mismatch), the LO quadrature tolerance, the output spurs, the noise folded by
the LO harmonics, image rejection over the band on transistors, the noise by
block, the peak device voltages, the image leak by mismatch class and the model
against one perturbed isolation resistor, with the system model's own runs beside
them. Each takes too long for CI or
needs corners and benches that CI does not run, so each is a make target, and its
result is kept here with the command that made it. The extra corners, the LO
restart bench, the folded-noise bench and the band bench are defined in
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
   * - ``make edges``
     - lo_edges at tt, ss_cold, ff_hot and ss_1v62_105c_high, two at a time, then
       switch_op at each at the switch level that lo_edges printed
     - EDGE_CORNERS, RECORD_PAIRS (2)
     - ``build/edges/``, ``build/edges.md``, ``build/switch.md``
   * - ``make voltages``
     - device_voltages at tt, ss_cold, ff_hot and ss_1v62_105c_high, two at a time
     - EDGE_CORNERS, RECORD_PAIRS (2)
     - ``build/voltages/``, ``build/voltages.md``
   * - ``make edges_mismatch``
     - lo_edges at tt with EDGE_SAMPLES fixed mismatch seeds, RECORD_PAIRS at a time
     - EDGE_SAMPLES (8), RECORD_PAIRS (2)
     - ``build/edges_mismatch/``, ``build/edges_mismatch.md``
   * - ``make lo_quadrature``
     - chain_tone at tt with qdeg = 91, 96, 101 and 111, two at a time
     - QDEG_VALUES (``91 96 101 111``), RECORD_PAIRS (2)
     - ``build/lo_quadrature/``, ``build/lo_quadrature.md``
   * - ``make spurs``
     - no simulation; reads the chain_tone.dat of the qdeg = 91 run of
       ``make lo_quadrature``
     - SPUR_RUN
     - ``build/spurs.md``
   * - ``make model_noise``
     - model_noise at tt, ss_cold and ff_hot, each in its own run folder
     - NOISE_CORNERS (``tt ss_cold ff_hot``), NOISE_JOBS (2)
     - ``build/model_noise/``, ``build/model_noise.md``
   * - ``make band``
     - chain_band, 11 tone pairs at each of tt, ss_cold and ff_hot, each in its
       own run folder
     - BAND_CORNERS (``tt ss_cold ff_hot``), BAND_PAIRS (all 11), RECORD_JOBS
     - ``build/band/``, ``build/band.csv``, ``build/band.md``
   * - ``make noise_blocks``
     - chain_noise at tt, ss_cold and ff_hot
     - NOISE_CORNERS (``tt ss_cold ff_hot``), NOISE_JOBS (2)
     - ``build/noise/``
   * - ``make plots``
     - no simulation; draws the datasheet plots from the runs above (section 11)
     - PLOTS (``band mc100 noise``)
     - ``doc/ir_band.png``, ``doc/mc100_hist.png``, ``doc/noise_blocks.png``
   * - ``make model_band``
     - the model bench at tt, ss_cold and ff_hot, each in its own run folder
     - MODEL_CORNERS (``tt ss_cold ff_hot``), RECORD_JOBS
     - ``build/model/``
   * - ``make model_mc``
     - the model bench at tt with MODEL_SAMPLES fixed mismatch seeds
     - MODEL_SAMPLES (8), RECORD_PAIRS (2)
     - ``build/model_mc/``, ``build/model_mc.md``
   * - ``make classes``
     - chain_tone once nominal and once for each perturbed element, each in a
       scratch copy of the project, and two switch_op runs
       (``doc/notes/mismatch_classes.rst``)
     - CLASS_CORNER (tt), CLASS_RUNS (all), CLASS_JOBS (2), SWITCH_LEVEL, CLASS_SEEDS,
       CLASS_RECORD
     - ``build/classes/CORNER/``, ``build/classes/CORNER.md``
   * - ``make model_isolation``
     - the model bench and chain_tone on a copy with one isolation resistor 2% high
       (``doc/notes/model_isolation_resistor.rst``)
     - none
     - ``build/isolation/``

A missed row is a result of a record, not an error, so the targets carry on past
it and print the rows of every run. A run that gives no value fails the target,
because the table readers in ``model/records.py`` refuse a missing run, corner,
row or sample. The edges, voltages and lo_quadrature targets print each run's
figures again with ``python3 -m model.post`` into a file named after the run, and
``python3 -m model.records figures`` tabulates those files, so a run that printed
nothing fails the target too.

The records of the chain with the IF2 pre-amplifier were run at the commits given
below. The circuit has not changed since f2ab7cf, so the later commits add benches,
the model and records only. The LO restart was run on the schematic mixer core
with ``SIM_FLAGS=--schematic`` and repeated on the extracted core. Every later record
was run on the extracted mixer core, which the sign-off run also judges (README
section 2).

.. list-table::
   :header-rows: 1

   * - commit
     - design state
     - records
   * - 023d8dc
     - IF2 gate bias branch at 15 uA, if2_pre degeneration 100 ohm a side
     - the first 100 seeds and crossed corners, on the schematic core
   * - 9a6337b
     - IF2 gate bias branch scaled to 90 uA at the same voltage (the operating
       point moved by 0.5 mV or less)
     - LO restart; headroom
   * - f2ab7cf
     - if2_pre degeneration 67 ohm a side (doc/notes/noise_crossing.rst), about
       1.2 dB more gain
     - crossed corners, on the extracted core
   * - 49ff787
     - the circuit of f2ab7cf
     - 100 seeds, on the extracted core
   * - 7b0970f
     - the circuit of f2ab7cf, with the LO edge and switch benches added
     - LO edges and LO quadrature tolerance, on the extracted core; the output
       spurs of that run, tabulated at 4ca36e0
   * - 3328413
     - as f2ab7cf, with the folded-noise bench added
     - folded noise, on the extracted core
   * - 756ab9b
     - MIM bottom plates in the wire loads and the coupling capacitors turned
     - peak device voltages, on the extracted core (the bench was added after
       this commit)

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

The table below gives ``make crossings RECORD_JOBS=2`` on the circuit of commit
fe33b48 (the chain of the CI run at edc461b), with the extracted mixer core. Noise
is the static-switch estimate. Supply current is given for reference, because its
row holds at tt only.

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
     - 8.99
     - 1.000
     - 65.5
     - 8.17
     - 10.32
     - 19.2
   * - ff_1v62_105c_low
     - 8.89
     - 1.000
     - 70.5
     - 9.36
     - 13.72
     - 16.4
   * - ff_1v98_m40c_low
     - 9.56
     - 1.000
     - 70.9
     - 11.61
     - 11.51
     - 11.1
   * - ss_1v62_m40c_low
     - 8.71
     - 1.000
     - 70.9
     - 9.79
     - 10.41
     - 12.3
   * - ff_1v98_105c_high
     - 9.82
     - 1.000
     - 65.9
     - 10.10
     - 11.49
     - 16.7
   * - sf_1v62_m40c_high
     - 8.71
     - 1.000
     - 66.1
     - 7.95
     - 7.71
     - 14.4
   * - fs_1v62_m40c_high
     - 8.82
     - 1.000
     - 65.5
     - 8.49
     - 7.94
     - 13.9

Every figure meets the limit of its row. The least margins are noise at ss,
1.62 V, 105 C (19.2 against 20), the IF1 gain at ff, 1.98 V, 105 C with the
passives high (9.82 against 10) and image rejection at ss, 1.62 V, 105 C and at
fs, 1.62 V, -40 C (65.5 dB against 40). Against the run at f2ab7cf below, the noise
at ss, 1.62 V, 105 C rose from 18.5 to 19.2 nV/rtHz, because the IF1 followers were
trimmed to 1.84 mA and the longer if2_pre tails carry less current than before at
that corner, and the least image rejection rose from 62.4 to 65.5 dB.

The run at commit f2ab7cf (``make crossings RECORD_JOBS=3``, extracted core, before
the if2_pre resize) read an IF1 gain of 8.79 to 9.91 dB, image rejection of 62.4 to
70.9 dB, a gain of 7.49 to 11.56 dB and noise of 11.1 to 18.5 nV/rtHz.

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

The table below gives ``make mc100 RECORD_JOBS=3`` at commit fe33b48, the circuit
of the CI run at edc461b, on the extracted mixer core, with 100 samples at each
corner. The histogram is ``doc/mc100_hist.png`` (``make plots PLOTS=mc100``).

.. list-table::
   :header-rows: 1

   * - corner
     - samples
     - least ir_db (dB)
     - mean ir_db (dB)
     - sigma (dB)
     - greatest ir_db (dB)
   * - tt
     - 100
     - 62.9
     - 71.8
     - 6.04
     - 97.2
   * - ff_hot
     - 100
     - 61.2
     - 70.7
     - 7.29
     - 99.9

Every sample meets 60 dB, the least being seed 76 at tt and seed 30 at ff_hot, and
every sample meets the 40 dB of the mismatch row with 21 dB to spare. Figures above
about 80 dB sit on the simulator's numerical floor and say only that the image
nearly cancelled in that draw. The first eight seeds are those of the sign-off run's
ir_mc, and they read the same here. The random leak beyond the nominal one is
2.83e-4 rms at tt and 3.18e-4 at ff_hot; ``doc/notes/mismatch_classes.rst`` holds it
against the leak by mismatch class. The run took about 105 min of wall time on a
host shared with the CI run and other records.

The run at commit 49ff787 (``make mc100 RECORD_JOBS=2``, extracted core, before the
if2_pre resize) read a least of 54.6 and 56.5 dB, a mean of 66.5 and 65.0 dB, a
sigma of 6.65 and 5.47 dB and a greatest of 83.7 and 79.9 dB at tt and ff_hot.

An earlier run of the same target, ``make mc100 SIM_FLAGS=--schematic
RECORD_JOBS=3`` at commit 023d8dc on the schematic core, before the ngate line and
the lighter if2_pre degeneration, read a least of 53.6 and 53.3 dB, a mean of 66.0
and 65.9 dB and a sigma of 7.11 and 6.41 dB at tt and ff_hot.

5 LO edges at the switch gates
==============================

5.1 Bench
---------

``benches/lo_edges.sp`` runs the whole chain from ``benches/fixture.spice`` with
both IF1 tones at zero and the LO running, for 62 ns at a 1 ps step, and saves the
four switch gates (``xdut.g_ip``, ``g_qp``, ``g_in``, ``g_qn``), the four LO pins,
the vddlo supply and its current, and the IF1 filter output ``xdut.i1_p``, whose DC
level is that of the switch sources and drains. ``python3 -m model.post lo_edges``
reads the last eight LO periods (16.9 to 61.8 ns). It prints the 10 to 90% rise and
fall times of the gates and pins, worst and mean, the duty of each gate at half
the supply, the quadrature error at the gates and at the pins (the lag of the Q
phases' switching fundamental behind the I phases', less 90 degrees), what the
drivers add to it, the mean pin-to-gate delay, the vddlo current and the switch
level. The edge times come from ``edge_times`` in ``model/measure.py``, which
refuses a waveform that never passes both levels and any crossing out of turn,
such as a runt pulse or ringing through a level.

``benches/switch_op.sp`` holds one switch drawn as in mixer_core (nfet_01v8,
W 150 um, L 0.15 um, nf 20) with its gate at the supply and its source and drain at
``level``. It prints the threshold that the kit's model reports, the overdrive and
the on-resistance at Vds = 0. ``make edges`` runs it at each corner with
``--at level=`` set to the switch level that lo_edges printed there, and with
``--schematic``, because it reads the device's own threshold.

5.2 Results
-----------

The table below gives ``make edges`` at commit 7b0970f, on the extracted mixer
core.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
     - ss_1v62_105c_high
   * - gate_rise_worst_ps, gate_rise_mean_ps
     - 57.0, 56.9
     - 70.1, 69.9
     - 56.5, 56.4
     - 75.4, 75.3
   * - gate_fall_worst_ps, gate_fall_mean_ps
     - 48.8, 48.6
     - 54.4, 54.3
     - 50.6, 50.4
     - 67.7, 67.5
   * - gate_duty_min, gate_duty_max
     - 0.4986, 0.4986
     - 0.4985, 0.4985
     - 0.4989, 0.4989
     - 0.4972, 0.4972
   * - gate_q_error_deg (plus, minus)
     - 1.003 (1.003, 1.004)
     - 1.004 (1.004, 1.004)
     - 1.003 (1.003, 1.003)
     - 1.004 (1.004, 1.005)
   * - pin_q_error_deg
     - 1.000
     - 1.000
     - 1.000
     - 1.000
   * - driver_q_error_deg
     - 0.0033
     - 0.0042
     - 0.0030
     - 0.0043
   * - pin_rise_mean_ps, pin_fall_mean_ps
     - 79.9, 80.1
     - 79.9, 80.1
     - 79.9, 80.0
     - 79.9, 80.1
   * - driver_delay_mean_ps
     - 231
     - 306
     - 196
     - 304
   * - lo_idd_ma
     - 2.06
     - 1.77
     - 2.55
     - 1.90
   * - switch_level_v
     - 0.592
     - 0.494
     - 0.649
     - 0.400
   * - switch_op vth_v, vov_v
     - 0.818, 0.390
     - 0.873, 0.253
     - 0.757, 0.574
     - 0.754, 0.466
   * - switch_op ron_ohm
     - 10.8
     - 13.3
     - 10.1
     - 13.4

The slowest edge at every corner is a rising one, and the slowest corner is ss,
1.62 V, 105 C. The LO drivers are identical schematics with no mismatch in these
runs, so the 0.003 to 0.004 degrees that they add says only that their loads
match.

5.3 Mismatch
------------

``make edges_mismatch`` runs lo_edges at tt with signoff's eight fixed mismatch
seeds (EDGE_SAMPLES) and tabulates the figures of each seed in
``build/edges_mismatch.md``. The table below gives the run with the target of
commit 373d2ba, on the circuit of 49ff787 with the extracted mixer core.

.. list-table::
   :header-rows: 1

   * - figure
     - seed 1
     - seed 2
     - seed 3
     - seed 4
     - seed 5
     - seed 6
     - seed 7
     - seed 8
   * - gate_q_error_deg
     - 0.996
     - 1.023
     - 0.964
     - 1.042
     - 1.001
     - 1.035
     - 1.002
     - 0.991
   * - gate_q_error_plus_deg
     - 1.014
     - 0.992
     - 0.912
     - 1.040
     - 0.937
     - 1.033
     - 0.952
     - 0.973
   * - gate_q_error_minus_deg
     - 0.978
     - 1.055
     - 1.016
     - 1.044
     - 1.065
     - 1.036
     - 1.052
     - 1.009
   * - driver_q_error_deg
     - -0.004
     - 0.024
     - -0.036
     - 0.042
     - 0.001
     - 0.035
     - 0.002
     - -0.009
   * - gate_duty_min
     - 0.4985
     - 0.4981
     - 0.4982
     - 0.4980
     - 0.4983
     - 0.4984
     - 0.4982
     - 0.4984
   * - gate_duty_max
     - 0.4990
     - 0.4993
     - 0.4986
     - 0.4989
     - 0.4987
     - 0.4991
     - 0.4988
     - 0.4986
   * - gate_rise_worst_ps
     - 57.7
     - 57.4
     - 57.0
     - 57.0
     - 57.1
     - 57.0
     - 56.9
     - 57.3
   * - gate_fall_worst_ps
     - 49.2
     - 49.1
     - 48.7
     - 48.8
     - 48.9
     - 48.7
     - 48.7
     - 49.0

The drivers' mismatch moves the quadrature error of the differential pairs by
0.042 degrees at most and that of single phases by 0.09 degrees, against the
21 degrees that left 57 dB of rejection in section 6.

6 LO quadrature tolerance
=========================

``make lo_quadrature`` runs chain_tone at tt without mismatch samples and with
``--at qdeg=`` set to 91, 96, 101 and 111, so the LO quadrature error at the
sources is 1, 6, 11 and 21 degrees. The qdeg = 91 run is the standard bench. The
table below gives the run at commit 7b0970f, on the extracted mixer core.

.. list-table::
   :header-rows: 1

   * - figure
     - qdeg 91
     - qdeg 96
     - qdeg 101
     - qdeg 111
   * - ir_db (dB)
     - 72.0
     - 69.1
     - 63.4
     - 57.0
   * - gain_db (dB)
     - 10.22
     - 10.21
     - 10.18
     - 10.09
   * - image_gain_db (dB)
     - -61.8
     - -58.9
     - -53.2
     - -46.9
   * - q_lag_deg at the IF2 gates
     - 90.0
     - 90.0
     - 90.0
     - 90.0
   * - mix_image_dbc
     - -86.1
     - -69.1
     - -62.8
     - -56.7
   * - filter_image_dbc
     - -82.0
     - -69.3
     - -62.9
     - -56.6

Every run meets the specification's 50 dB at typical. The image at the mixer
outputs rises by about 6 dB for each doubling of the LO error from 6 to 21
degrees, as the product of the LO error with the IF1 filter's own I/Q error in a
double-quadrature mixer would. The qdeg = 91 figures repeat those of the CI run
at 49ff787 (72.0 dB, 10.22 dB).

7 Output spurs
==============

``make spurs`` reads the chain_tone.dat of the qdeg = 91 run above with
``python3 -m model.spurs`` and writes ``build/spurs.md``. It reads the output
``vout`` over the 2 us window at 0.1 ns by a rectangular-window DFT, in which every
product of the tones and the LO lands on one bin of the 1 MHz grid, and gives each
level in dBc against the wanted 10 MHz output. It lists the LO and its harmonics to
6 x LO, the products 3 x LO + 169 MHz (703 MHz) and 3 x LO + 188 MHz (722 MHz), the
9 MHz image, the eight strongest other bins of the grid from 3 MHz to 2 GHz, each
named by the lowest-order product that lands on it (LO to 8, tones to 3 in all),
and the largest bin off the grid. Beside each level it gives the larger of the two
off-grid bins next to it, which no product reaches, so a tone that does not stand
above them is not resolved. The results of ``make spurs`` at commit 4ca36e0, on
the qdeg = 91 run of ``make lo_quadrature`` at 7b0970f, are given in
``doc/datasheet.rst`` section 5. The 703 and 722 MHz products read -62.2 and
-63.8 dBc. The largest bin off the grid read -60.0 dBc at 0.5 MHz, which is the
slow settling of the output's DC level and not a tone, and which is why the bins
under 3 MHz are left out of the list. The same settling fills the 4 and 5 MHz bins
of the list, which read the same as the bins beside them.

8 Folded noise
==============

8.1 Bench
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
pins as the density ``P_I1 / |H_I1|^2``, averaged over the states. Each band reaches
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

8.2 Results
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

9 Image rejection over the band
===============================

9.1 Bench
---------

chain_band is the deck ``benches/chain_tone.sp`` with its two tones moved by
``signoff sim --at``. ft1 is the wanted tone above the 178 MHz LO and ft2 the
image below it, both on the 1 MHz grid and at -30 dBm each, as in chain_tone. Each
``--at`` carries one parameter, because signoff reads a comma as a sweep of that
parameter, so a run is given as ``--at ft1=192e6 --at ft2=163e6``.

``python3 -m model.post chain_band`` takes the tone frequencies from SIGNOFF_FT1
and SIGNOFF_FT2 and prints the wanted and image conversion gains (wanted_gain_db,
image_gain_db) with the two IF2 frequencies in MHz (wanted_if2_mhz, and
image_if2_mhz as a negative frequency). It refuses a run in which either parameter
is missing, not a number or off the grid, and one in which either tone is absent
from the IF1 pins, because a tone left at the deck's own frequency would still give
a gain read off an empty bin.

The two tones of one run must fall on different IF2 bins, so a run cannot give the
wanted and image gains at the same frequency. ``make band`` runs the 11 pairs given
below at each corner, so that every IF2 frequency from 5 to 15 MHz is read once as
a wanted tone and once as an image. Each run has its own folder
``build/band/CORNER/wW_iI``.

.. list-table::
   :header-rows: 1

   * - run folder
     - wanted tone in (MHz)
     - wanted at IF2 (MHz)
     - image tone in (MHz)
     - image at IF2 (MHz)
   * - ``wF_iF+1``, F = 5 to 14
     - 178 + F
     - +F
     - 177 - F
     - -(F + 1)
   * - ``w15_i5``
     - 193
     - +15
     - 173
     - -5

The image rejection at F is the wanted gain at +F less the image gain at -F, taken
from two runs. ``python3 -m model.records band`` writes it with both gains to
``build/band.csv`` (columns corner, f_mhz, wanted_gain_db, image_gain_db, ir_db) and
as a table to ``build/band.md``. chain_band has no row, so signoff's
``spec/values.csv`` holds none of its figures, and the reader takes them from the
post's printout in each run folder (``spec/chain_band/*/post.log``). It refuses a
missing run, a printout with a missing or garbled figure, and a run whose IF2
frequencies do not match its folder.

9.2 Results
-----------

The table below gives ``make band RECORD_JOBS=2``, started at commit 8e3c4aa, on
the extracted mixer core, with no mismatch. Its table step ran with
``model/records.py`` as of commit d3c9f61. The design files are those of commit
f2ab7cf. The wanted gain is that of the +F run.

.. list-table::
   :header-rows: 1

   * - IF2 (MHz)
     - IR tt (dB)
     - IR ss_cold (dB)
     - IR ff_hot (dB)
     - gain tt (dB)
     - gain ss_cold (dB)
     - gain ff_hot (dB)
   * - 5
     - 63.8
     - 64.3
     - 60.3
     - 13.65
     - 11.22
     - 15.49
   * - 6
     - 68.2
     - 65.5
     - 59.5
     - 12.82
     - 10.36
     - 14.70
   * - 7
     - 64.6
     - 81.9
     - 72.1
     - 12.08
     - 9.59
     - 13.98
   * - 8
     - 71.2
     - 69.1
     - 71.0
     - 11.40
     - 8.90
     - 13.33
   * - 9
     - 77.8
     - 67.0
     - 70.3
     - 10.79
     - 8.27
     - 12.73
   * - 10
     - 67.6
     - 70.8
     - 79.6
     - 10.22
     - 7.70
     - 12.18
   * - 11
     - 66.1
     - 72.7
     - 71.0
     - 9.70
     - 7.17
     - 11.67
   * - 12
     - 68.8
     - 66.6
     - 64.9
     - 9.21
     - 6.68
     - 11.19
   * - 13
     - 76.6
     - 63.9
     - 62.4
     - 8.76
     - 6.23
     - 10.74
   * - 14
     - 70.9
     - 66.3
     - 62.1
     - 8.34
     - 5.81
     - 10.32
   * - 15
     - 65.7
     - 78.5
     - 63.5
     - 7.93
     - 5.40
     - 9.92
   * - least
     - 63.8
     - 63.9
     - 59.5
     -
     -
     -

Every figure is above 55 dB, the stretch figure of the row model_band, which
judges the model and not these runs. The least is 59.5 dB at ff_hot and 6 MHz,
against 63.8 dB at tt (5 MHz) and 63.9 dB at ss_cold (13 MHz). The wanted
gain falls by about 5.7 dB from 5 to 15 MHz at every corner.

chain_tone runs at reltol 3e-4, whose numerical floor is near -72 to -85 dBc, so
figures above about 70 dB are good to a few dB only. The steps of 10 dB or more
between neighbouring frequencies (tt at 9 and 13 MHz, ss_cold at 7 and 15 MHz,
ff_hot at 10 MHz) are image gains on that floor. At the bench's own pair (wanted
+10 MHz, image -9 MHz) this record gives 77.2, 66.4 and 69.7 dB at tt, ss_cold and
ff_hot from two runs each, where chain_tone, with both tones in one run, read 72.0,
64.3 and 70.6 dB in the sign-off run at commit f2ab7cf (README section 2).

10 Noise by block
=================

``make noise_blocks`` runs chain_noise with no mismatch samples at tt, ss_cold and
ff_hot, two at a time, each into ``build/noise/CORNER``. It uses the scratch
configuration ``build/noise.toml``, a copy of ``signoff/wurquadmix.toml`` without
its faults and its own rows, so that the crossed-corner noise rows do not add runs
at other temperatures. The locked noise row still judges vn_in_nv at each corner.
The block shares are the ``*_share_nv`` figures that ``python3 -m model.post
chain_noise`` prints. They are not rows, so they are read from the post's printout in
each run folder. Every figure is the static-switch estimate: .noise in each of the
four static LO states, referred to the IF1 pins through the bench's own transient
conversion gain. The shares add up in power to vn_in_nv.

The table below gives ``make noise_blocks`` at commit 1a8324d, on the extracted
mixer core (design files of commit f2ab7cf), in nV/rtHz referred to the IF1 pins.
Shares under 0.01 nV/rtHz are given as 0.00.

.. list-table::
   :header-rows: 1

   * - block
     - tt
     - ss_cold
     - ff_hot
   * - if1 (if1_amp)
     - 3.34
     - 3.06
     - 3.62
   * - ppf1 (ppf_if1)
     - 1.22
     - 1.13
     - 1.29
   * - mix (mixer_core)
     - 3.82
     - 3.60
     - 4.07
   * - pre (if2_pre, I and Q)
     - 6.67
     - 6.44
     - 6.96
   * - ppf2 (ppf_if2, stages 2 to 5)
     - 7.38
     - 7.71
     - 7.06
   * - if2 (if2_amp)
     - 8.57
     - 9.49
     - 7.89
   * - term (if2_term)
     - 0.00
     - 0.00
     - 0.00
   * - bias (bias_gm)
     - 0.00
     - 0.00
     - 0.00
   * - lo (lo_drv and the LO source resistors)
     - 0.00
     - 0.00
     - 0.00
   * - source (100 ohm IF1 source)
     - 1.13
     - 0.99
     - 1.27
   * - load (10 kohm IF2 load)
     - 0.25
     - 0.34
     - 0.18
   * - vn_in_nv, in all
     - 14.18
     - 14.68
     - 13.92

The IF2 output amplifier, IF2 stages 2 to 5 and the pre-amplifier give most of the
noise at every corner, and ss_cold reads the most in all (14.68 nV/rtHz against the
specification's 20). if2_term, bias_gm and the LO drivers with their source resistors each give
less than 0.01 nV/rtHz.

11 Datasheet plots
==================

``make plots`` draws the plots below with ``model/plots.py`` from recorded runs
only, and runs no simulation. It installs matplotlib with pip when it is missing.
CI does not install matplotlib, so the three drawing tests in
``tests/test_plots.py`` are skipped there, while the readers of the recorded files
are tested in full. Each plot fails when a file it reads is missing, and names it.
``make plots PLOTS=band`` (or ``mc100``, ``noise``) draws one of them. Each PNG
carries a footer line and a PNG Description that give the generator, the runs, the
corners and the mixer core, which is read from the ``cells.spice`` that signoff
writes into every run folder.

.. list-table::
   :header-rows: 1

   * - file
     - shows
     - drawn from
   * - ``doc/ir_band.png``
     - image rejection from 5 to 15 MHz at tt, ss_cold and ff_hot, the transistors
       as markers and the model as a line per corner, with the 55 dB stretch figure
     - ``build/band.csv`` (``make band``) and
       ``build/model/CORNER/spec/model/CORNER/model_band.csv`` (``make model_band``)
   * - ``doc/mc100_hist.png``
     - histogram of chain_tone ir_db over the 100 mismatch seeds at tt and ff_hot,
       with the 40 dB limit of the mismatch row
     - ``build/mc100/CORNER/spec/values.csv`` (``make mc100``)
   * - ``doc/noise_blocks.png``
     - input-referred noise by block at tt, ss_cold and ff_hot, the static-switch
       estimate
     - ``build/noise/CORNER`` (``make noise_blocks``)

``doc/noise_blocks.png`` was drawn from the runs of section 10. The other two need
the model curves and the 100-seed runs in ``build/``, and ``make plots`` stops
at the first of them that is missing.

12 System model
===============

12.1 Three corners
------------------

``make model_band`` runs the model bench (``python3 -m model.bench``, the command
bench ``model`` of ``signoff/wurquadmix.toml``) at tt, ss_cold and ff_hot, each
with its block runs, its band curve (``model_band.csv``) and its own chain run at
192 and 163 MHz. The table below gives the run at commit 175b42e for ss_cold and
ff_hot and the tt run repeated at e795335 with the same model and circuit. The
block runs are on the schematic blocks and the extracted mixer core, and the chain
figures are transistor figures.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - image rejection at 192 / 163 MHz, model (dB)
     - 64.9
     - 77.9
     - 65.4
   * - the same, the bench's own chain run (dB)
     - 66.1
     - 78.9
     - 63.9
   * - difference, model_ir (dB)
     - 1.20
     - 1.01
     - 1.47
   * - image rejection at 188 / 169 MHz, model (dB)
     - 75.2
     - 66.4
     - 70.4
   * - least image rejection over 5 to 15 MHz, model (dB)
     - 64.5
     - 62.3
     - 61.1
   * - wanted gain at 192 MHz, model / chain (dB)
     - 8.08 / 8.34
     - 5.73 / 5.81
     - 9.88 / 10.32
   * - conversion gain at 188 MHz, model (dB)
     - 9.90
     - 7.59
     - 11.63
   * - IF1 filter I/Q error at 188 MHz, gain (dB) and phase (degrees)
     - -0.002, +0.19
     - -0.002, -1.40
     - -0.002, -1.16
   * - LO quadrature error at the switch gates (degrees)
     - 1.003
     - 1.004
     - 1.003
   * - image in the passing sequence at the stage-1 outputs, model (dBc)
     - -86.2
     - -88.6
     - -74.2
   * - IF2 stages 2 to 5, passing over rejected sequence at 9 MHz (dB)
     - 65.7
     - 55.1
     - 59.6

The model follows the transistors within 1.5 dB at the band-edge pair at every
corner. At ss_cold that pair sits near 78 dB, where the solver's floor starts to
count, so the row is judged at tt only, as the specification asks. At the bench's
own 10 and 9 MHz pair, which sits on that floor, the model reads 75.2, 66.4 and
70.4 dB against chain_tone's 72.0, 64.3 and 70.6 dB. The band curves are drawn with
the transistor points of section 9 in ``doc/ir_band.png``. One run of the bench
takes 201 s of CPU time at tt (``/usr/bin/time``), about 60 s of it in the block
runs.

12.2 Mismatch
-------------

``make model_mc`` runs the model bench at tt with signoff's eight fixed mismatch
seeds. Within one sample the block runs and the bench's own chain run carry the
same mismatch, so the model is compared with the transistors draw by draw. The
table below gives the run at commit bb31f52, extracted mixer core.

.. list-table::
   :header-rows: 1

   * - seed
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
   * - image rejection at 192 / 163 MHz, model (dB)
     - 62.7
     - 63.4
     - 64.4
     - 60.1
     - 76.3
     - 63.2
     - 68.2
     - 67.4
   * - the same, the bench's own chain run (dB)
     - 63.2
     - 62.5
     - 63.4
     - 60.2
     - 75.6
     - 65.1
     - 69.8
     - 71.5
   * - difference (dB)
     - 0.50
     - 0.93
     - 1.01
     - 0.12
     - 0.74
     - 1.93
     - 1.54
     - 4.13
   * - image rejection at 188 / 169 MHz, model (dB)
     - 66.0
     - 82.9
     - 73.6
     - 63.3
     - 58.2
     - 66.6
     - 65.3
     - 69.1
   * - chain_tone at 188 / 169 MHz, the same seed in CI 8dfd12e (ir_mc, dB)
     - 65.1
     - 83.7
     - 79.7
     - 62.5
     - 58.1
     - 66.4
     - 63.9
     - 73.1
   * - if2_pre Q-path gain over I-path gain, less one (%)
     - -0.33
     - +0.03
     - +0.06
     - -0.29
     - +0.48
     - -0.34
     - +0.05
     - -0.24

The sign-off run's ir_mc row draws the same eight seeds in chain_tone, and the
model's figure at the bench's own pair follows it seed by seed: within 1.4 dB in six
draws, and 4.0 and 6.1 dB apart in the two draws where chain_tone reads 73 and
80 dB, on the solver's floor. At the band-edge pair seven of the eight draws agree
within 2 dB. In the eighth the chain reads 71.5 dB,
above the 70 dB where the solver's floor leaves a figure good to a few dB only, and
the model 67.4 dB. The pre-amplifier's I/Q gain error is the largest per-path
error in these draws, within the 0.5% rms that the budget sets for it. The
model_ir row itself is judged without mismatch.


13 Peak device voltages
=======================

13.1 Bench
----------

``benches/device_voltages.sp`` runs the whole chain from ``benches/fixture.spice``
with the two tones of chain_tone and the LO running, for 62 ns at a 1 ps step. It
saves the supply, the four switch gates, the input of the last stage of each LO
driver (``xdut.xlo_*.stage3``, the gates of MN4 and MP4 in lo_drv), and the eight
drains and four sources of the switches (``xdut.xmix.*``).
``python3 -m model.post device_voltages`` takes the raw samples of the last eight
LO periods (16.9 to 61.8 ns) and prints the largest and the smallest value of each
terminal voltage over the sixteen switches and over the four last driver stages.
``make voltages`` runs it at tt, ss_cold, ff_hot and ss_1v62_105c_high and
tabulates the figures in ``build/voltages.md``.

The PDK documentation gives the range of its 1.8 V devices on the pages "1.8V
NMOS FET" (sky130_fd_pr__nfet_01v8) and "1.8V PMOS FET" (sky130_fd_pr__pfet_01v8)
of the SKY130 device details, under "Operating Voltages where SPICE models are
valid". These pages are not installed with the kit on this machine. They give VDS
and VGS from 0 to 1.95 V (0 to -1.95 V for the PMOS), and VBS from +0.3 to
-1.95 V for the NMOS and from -0.1 to +1.95 V for the PMOS. They name no
gate-drain figure and no absolute maximum, so every magnitude below is held to
1.95 V, the gate-drain voltage included because it lies across the same oxide.

13.2 Results
------------

The table below gives ``make voltages`` on the circuit of 756ab9b, on the
extracted mixer core. Each cell gives the largest and the smallest value in volts.
The switch source is its mixer node and its drain the node at its isolation
resistor. The last driver stage takes stage3 on both gates and drives the switch
gate, so its VGD is the same for both devices.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
     - ss_1v62_105c_high
   * - supply (V)
     - 1.80
     - 1.62
     - 1.98
     - 1.62
   * - switch gate
     - 1.870, -0.033
     - 1.705, -0.059
     - 2.035, -0.022
     - 1.687, -0.034
   * - switch VGS
     - 1.291, -0.636
     - 1.222, -0.561
     - 1.401, -0.685
     - 1.296, -0.442
   * - switch VGD
     - 1.290, -0.634
     - 1.221, -0.557
     - 1.401, -0.686
     - 1.295, -0.437
   * - switch VDS
     - 0.032, -0.097
     - 0.024, -0.082
     - 0.041, -0.104
     - 0.030, -0.087
   * - switch level (mean of the drains)
     - 0.590
     - 0.492
     - 0.648
     - 0.399
   * - driver MN4 VGS
     - 1.862, -0.028
     - 1.700, -0.042
     - 2.030, -0.019
     - 1.679, -0.027
   * - driver MN4 VDS
     - 1.870, -0.033
     - 1.705, -0.059
     - 2.035, -0.022
     - 1.687, -0.034
   * - driver MP4 VGS
     - 0.062, -1.828
     - 0.080, -1.662
     - 0.050, -1.999
     - 0.059, -1.647
   * - driver MP4 VDS
     - 0.070, -1.833
     - 0.085, -1.679
     - 0.055, -2.002
     - 0.067, -1.654
   * - driver VGD
     - 1.861, -1.827
     - 1.699, -1.660
     - 2.028, -1.998
     - 1.679, -1.646
   * - switch level (mean of the drains)
     - 0.590
     - 0.492
     - 0.648
     - 0.399

The IF1 followers were then trimmed from 2 to 1.84 mA and if2_pre resized for the
image (commit 3ff128a), which moved only the switch level. ``make voltages
RECORD_PAIRS=2`` on that circuit (commit b8b7327, 159 s of wall time) read every
driver figure above to the last digit, the switch level at 0.598, 0.498, 0.658 and
0.407 V, and the largest switch VGS at 1.283, 1.216, 1.391 and 1.287 V. The
core_sequence sources take those levels (signoff/mixer_core.toml).

The switches stay far inside the range at every corner. Their gates swing over
the whole supply, but the channel sits at the switch level, so the largest VGS
and VGD are 1.40 V at ff_hot and the channel carries 0.10 V at most. The body
voltages were not recorded.

The last driver stage exceeds 1.95 V at ff_hot only. MN4 reaches 2.035 V drain to
source (85 mV over), 2.030 V gate to source (80 mV) and 2.028 V gate to drain
(78 mV), and MP4 reaches 2.002 V drain to source (52 mV) and 1.999 V gate to
source (49 mV). Of each excess, 30 mV is the 1.98 V supply itself, which puts
1.98 V across every full-swing device of the chain at that corner. The rest is a
kick beyond the rails. The switch gate rises from 1.980 to 2.035 V as stage3
starts to rise, before MN4 pulls it down, so the charge comes through the
gate-drain capacitance of the last stage. Stage3 kicks past its own rails in the
same way, by up to 80 mV above the supply and 42 mV below ground, both at
ss_cold. At tt the largest magnitude is 1.870 V, 80 mV inside the range.

The kick is the share of the input step that the gate-drain capacitance of MN4
and MP4 puts on the switch gates before MN4 conducts, so it follows the size of
the last stage against its load more than the speed of its input. A scratch copy
with stage 3 at half width (MP3 W 45 um, MN3 W 12 um), run once at ff_hot and not
kept, read a gate peak of 2.027 V against 2.035 V, with the worst gate rise and
fall slowed from 56.5 and 50.6 ps to 71.8 and 59.2 ps. No change of the drive
alone therefore brings ff_hot inside 1.95 V. The supply corner of the
specification lies 30 mV above it by itself, and only a narrower last stage, with
slower gate edges, would take a useful part of the kick out. The LO drivers are
left as they are. vddlo is a port of its own, and a vddlo of at most 1.89 V would
keep the last stage inside the range with the present kick.
