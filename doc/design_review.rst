============================================
wurquadmix design review of the architecture
============================================

1 Findings
==========

The plan was reviewed before any circuit was designed, against the requirements
alone, by working concrete cases through it and recomputing its budgets by hand
calculation. No circuit was simulated in the review. Each finding below was fixed
in the plan, and each names the run or test that covers it. The results were taken
from the schematic of the first chain, before revision 2, at the corners named.
Where a run has not been done yet, the table says so.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - failing case
     - severity
     - fix
     - covered by, and result
   * - 1
     - The passive network between the IF1 followers and the IF2 amplifier makes
       4kT Re(Z) of noise at the IF2 amplifier input, referred to the input through
       only about 6 dB of gain. At the first plan's impedances it alone gave 22 to
       35 nV/rtHz against 20.
     - high
     - Noise sets the impedance level: isolation resistors of 500 ohm, IF2 stages
       of 0.5 to 2 kohm rising toward the output, an IF1 filter of 200 ohm from
       low-impedance followers.
     - chain_noise at all corners, with its listing by block. Run: the row is not
       met, 30.9 nV/rtHz at tt and 32.9 at ff_hot. The IF2 filter resistors give
       16.1 (16.7 at ff_hot) and the IF2 amplifier 25.9, both input-referred.
       chain_noise also runs .noise at the I output of the IF2 filter in each
       state and prints ``passive_vn_nv``, the noise of the IF1 filter, mixer
       core and IF2 filter there, referred through the transient gain to that
       point: 17.1 nV/rtHz at ff_hot (16.4 at tt, 15.9 at ss_cold).
       After revision 2 (section 2, finding 11) the row is met: 14.2, 14.7 and
       13.9 nV/rtHz at tt, ss_cold and ff_hot on the extracted mixer core.
   * - 2
     - The static-switch estimate passes the IF1 side's 10 MHz noise at its static
       gain and counts the IF1 pair's 10 MHz flicker noise, which switching moves
       away in operation.
     - high
     - IF1 input devices with L = 0.5 um, a 10 pF input coupling capacitor with a
       large bias resistor, and the IF1 share printed by chain_noise.
     - chain_noise prints ``if1_share_nv``. Run: 4.1 nV/rtHz at tt, 4.4 at
       ff_hot. A .noise of if1_amp alone gave 3.8 nV/rtHz at 10 MHz at tt. How
       much of it switching would remove was not computed.
   * - 3
     - The mixer loss ignored the padding divider. With two isolation resistors on
       at every instant it is (2/pi) Zin/(Zin + Riso/2), and the chain gain came
       out below 0 dB.
     - medium
     - The mixer is budgeted with the divider, and the IF2 amplifier gain was
       raised to about 17 dB to cover the measured loss.
     - chain_tone gain at ss_cold. Run: 2.69 dB (3.99 at tt, 4.77 at ff_hot).
   * - 4
     - A 1 mA IF1 follower cuts off on the two-tone peaks into the filter, which
       limits IIP3 to about -8 to -12 dBm.
     - medium
     - Followers at 2 mA each.
     - chain_2tone at tt. Run: -7.57 dBm (IM3 at -44.9 and -45.2 dBc at
       -30 dBm per tone). The same run measures the IF1 amplifier at its outputs,
       loaded by the filter and the chain, and prints ``if1_iip3_dbm``: -7.28 dBm,
       so the IF1 amplifier sets the chain's intercept. The followers alone were
       not separated from the input stage.
   * - 5
     - The model compared +10 MHz against -10 MHz while the bench measures the
       image at -9 MHz. The ideal filter alone differs by 7.5 dB between the two.
     - medium
     - The model is evaluated at the bench's own tone pair.
     - The model bench (``signoff sim signoff/wurquadmix.toml model --corner tt``)
       evaluates the model at exactly the tone pair of its own chain run, wanted
       192 MHz (+14 MHz) and image 163 MHz (-15 MHz). Run at commit 019817a, extracted
       core: model 64.9 dB, transistors 66.1 dB, difference 1.2 dB against 3.
       ``tests/test_system.py::test_image_is_read_at_its_own_frequency`` builds a
       filter whose rejection at -9 MHz exceeds that at -10 MHz by more than 7 dB,
       and the model must give the -9 MHz figure. Closed.
   * - 6
     - The planned sign check was wrong: swapping LO_Q+ and LO_Q- makes the mixer
       select the sum frequency, so wanted and image both fall and IR reads about
       0 dB, not a large negative number.
     - medium
     - Two checks: at 10 MHz the Q-side gates lag the I-side gates by 90 degrees,
       and with LO_Q swapped the 10 MHz output falls by 30 dB or more.
     - chain_tone at tt prints ``q_lag_deg``: 90.0 degrees. With LO_Q swapped
       the 10 MHz output falls by 40.7 dB (section 2).
   * - 7
     - The gain figure divided by an input voltage that the bench did not save,
       and a fallback on one source's amplitude overstates gain by 6 dB.
     - medium
     - chain_tone and chain_noise save if1_p and if1_n and take the input from
       them.
     - pytest: ``test_gain_db_is_out_over_in`` (a 2:1 case reads 6.02 dB) and
       ``test_chain_tone_refuses_missing_column`` (no input trace fails). Both pass.
   * - 8
     - The start-up figure could pass while stuck at zero, and a fast ramp can kick
       a reference with no start-up into conduction.
     - medium
     - The denominator comes from a second run started by .ic at the working point,
       the ratio is 0 below a fixed floor of 160 uA, and the supply ramps in 1 ms.
     - bias_startup at all corners. Run: 1.000 at tt, ss_cold and ff_hot. The
       planted fault ``startup_removed`` removes the start-up devices, and reads
       0 at all three corners in the CI run of revision 2 (section 2).
   * - 9
     - With all four LO phases low at t = 0 every switch is open, the IF2 filter
       floats, and the start of the LO steps the IF2 gates, so the measured
       rejection drifts through the window.
     - medium
     - The bench LO starts with two adjacent phases high, the IF2 coupling time
       constants are 150 ns or less, and chain_tone prints the drift of the IF2
       gate common mode.
     - chain_tone at tt prints ``gcm_drift_mv``: 0.08 mV. The two start states
       read 81.0 and 84.0 dB, and longer settling does not raise the figure
       (section 2).

2 Revision 2: the IF2 pre-amplifier
===================================

The first chain missed the noise row, so the architecture gained a matched I/Q
pre-amplifier (if2_pre) behind IF2 stage 1, an IF1 filter at 400 ohm and a rebuilt
IF2 side. That revision was reviewed against the requirements alone by working
cases through it with small calculations, and scratch chains on the PDK found two
more faults. The findings and the runs that cover them are given below. Unless a
row says otherwise, a run is the CI run of ``.ci/run`` at commit f2ab7cf, with the
extracted mixer core and the other blocks as schematics (README section 2).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - failing case
     - severity
     - fix
     - covered by, and result
   * - 10
     - if2_pre had no IIP3 budget. A plain pair at 0.4 mA a side left the chain
       near -9.7 dBm against -10.
     - high
     - An IIP3 share for every block, and if2_pre degenerated by res_high_po
       (67 ohm a side in the end, doc/notes/noise_crossing.rst).
     - chain_2tone at tt prints each block's share. Run: -6.53 dBm in all, with
       shares of -1.29 dBm (if1_amp), +11.8 (ppf_if1 and mixer_core), +0.04
       (if2_pre) and -3.22 (stages 2 to 5 with if2_amp). A two-tone run of
       if2_pre alone was not made; its share is taken in the loaded chain.
   * - 11
     - Stages 2 to 5 rising in impedance behind if2_pre, and a stage 2 of three
       times the load resistance, raise the noise to about 16 nV/rtHz at tt and
       19.5 at 1.62 V and 105 C.
     - medium
     - Stages 2 to 5 kept at the first chain's 0.7 to 2 kohm. Stage 2 was not
       resized for the 1.8 kohm if2_pre loads, because the noise closed
       without it.
     - chain_noise at every corner with each block's share. Run: 14.2, 14.7 and
       13.9 nV/rtHz at tt, ss_cold and ff_hot, stages 2 to 5 giving 7.4, 7.7 and
       7.1. At ss, 1.62 V, 105 C the extracted core first read 20.4, which the
       lighter if2_pre degeneration brought to 18.5 (own row noise_ss_hot). The
       crossed corners are in doc/records.rst.
   * - 12
     - The plan's levels mixed per-block and cumulative figures, and the level at
       the if2_pre gates was -2 to +3 dB, not -3.
     - medium
     - A cumulative level, printed by the bench.
     - chain_tone prints ``pre_in_gain_db``, the 10 MHz level at the if2_pre
       inputs over the 188 MHz level at the IF1 pins, from the transient run
       rather than the static-LO .ac the review named. Run: -4.62, -5.43 and
       -4.02 dB at tt, ss_cold and ff_hot, under the review's estimate of
       -2 to +3 dB.
   * - 13
     - The LO restart record could not fail, because it restarted from the
       working point, and a 1 us coupling time constant would need about 4 us to
       absorb the 0.5 V step.
     - medium
     - The restart record starts the mixer side at 0 V by .ic, and if2_pre keeps
       145 ns.
     - ``make restart SIM_FLAGS=--schematic`` at tt and at ss, 1.62 V, 105 C
       (doc/records.rst, schematic, commit 9a6337b). Run: the output is within
       1 dB of its final amplitude after 0.25 and 0.29 us. The record first
       failed on the gate bias line, which is described in
       doc/notes/restart_gate_bias.rst; after the fix the if2_pre gates come
       within 10 mV in 2.6 and 2.85 us.
   * - 14
     - Found by a scratch chain, not by the review: with if2_pre inserted the
       chain read -10.05 dBm, because the IF1 followers swing a large signal
       current into the 200 ohm IF1 filter.
     - high
     - IF1 filter at 400 ohm from 4 kohm units, with the IF1 load at 380 ohm to
       keep the IF1 gain under 10 dB at ff_hot.
     - chain_2tone at tt (-6.53 dBm, the IF1 amplifier's share -1.29 dBm),
       if1_gain at every corner (9.34, 8.87 and 9.61 dB) and at the crossed
       corners (8.79 to 9.91 dB, schematic).
   * - 15
     - Found by a scratch chain, not by the review: a 1 kohm mixer padding cut
       image rejection at ff_hot to 48.6 dB, and the image behind if2_pre is
       only 6 dB under the wanted tone, so unequal last-stage loads cost
       rejection.
     - high
     - mixer_core keeps its 500 ohm padding, if2_term is an exact copy of
       if2_amp with a copy of the load, and chain_tone prints the image's
       sequence content at the mixer outputs and the filter output.
     - chain_tone at ff_hot. Run: 70.6 dB of image rejection, with the image in
       the passing sequence at -71.0 dBc at the mixer outputs and -70.0 dBc at
       the filter output, so nothing behind the mixer adds to it. The equal-load
       case is the circuit itself, so no separate run with if2_term replaced was
       made. On the schematic, before chain_tone ran at reltol = 3e-4, ff_hot
       read 60.6 dB, which was the simulator's floor
       (doc/notes/rejection_ff_hot.rst).

Finding 8 asked that the planted start-up fault read below 0.95 at every corner.
The fault (``startup_removed``, tests/faults/startup_removed.patch) reads 0 at tt,
ss_cold and ff_hot in the CI runs at commits 69bbd23, 098782a and f2ab7cf, and
signoff reports it caught by the startup row. On a patched copy at commit 023d8dc
(``signoff sim signoff/wurquadmix.toml bias_startup``, schematic) it read 0 at tt
and ss_cold but 1.000 at ff_hot, where leakage started the reference by itself. The
only change to bias_gm between the two was the IF2 gate bias branch, scaled to 90 uA
(doc/notes/restart_gate_bias.rst).

3 Runs of the LO checks
=======================

``make review`` on the chain with the IF2 pre-amplifier and the extracted mixer
core at tt, before the if2_pre degeneration was lightened (design state of commit
098782a), gave the figures below. The two
LO start states differ by 0.5 dB, and with LO_Q swapped the 10 MHz output falls by
40.8 dB. The swapped run misses the image rejection rows, so ``make review`` ends
with signoff's exit status 1 on that run.

.. list-table::
   :header-rows: 1

   * - run
     - ir_db
     - gain_db
     - q_lag_deg
   * - LO_I- and LO_Q- high at t = 0 (CI run, commit 69bbd23)
     - 72.1
     - 9.07
     - 90.0
   * - LO_I+ and LO_Q+ high at t = 0 (``start=1``)
     - 72.6
     - 9.07
     - 90.0
   * - LO_Q+ and LO_Q- swapped (``qdeg=271``)
     - 24.9
     - -31.75
     - 90.2

The rest of this section records the same checks on the first chain, on the
schematic.

The LO checks of findings 6 and 9 were run with ``signoff sim
signoff/wurquadmix.toml chain_tone --corner tt --samples 0 --at NAME=VALUE`` on the
schematic, and ``make review`` repeats them. The results are given below.

.. list-table::
   :header-rows: 1

   * - run
     - ir_db
     - gain_db
     - q_lag_deg
   * - LO_I- and LO_Q- high at t = 0 (the bench as it stands)
     - 81.0
     - 3.99
     - 90.0
   * - LO_I+ and LO_Q+ high at t = 0 (``start=1``)
     - 84.0
     - 3.99
     - 90.0
   * - LO_Q+ and LO_Q- swapped (``qdeg=271``)
     - 29.1
     - -36.69
     - 90.1

With LO_Q swapped the 10 MHz output falls by 40.7 dB, more than the 30 dB the check
asks for. The two start states differ by 3.0 dB, more than the 0.5 dB the review
set, but both sit about 30 dB above the row. To see whether settling sets that
difference, both start states were run for 5 us and measured over 2 us windows
starting at 1, 1.5, 2, 2.5 and 3 us. They read 81.0, 77.4, 79.0, 76.1 and 78.0 dB
with the first start state and 84.0, 82.2, 83.0, 80.5 and 95.2 dB with the second.
The figure wanders by several dB from window to window without a trend, because at
about 80 dB the image output (near 1 uV at the IF2 amplifier gates) is as small as
the residues of the switching, so the 1 us of settling does not limit it.

Before the IF2 amplifier was given a tail source (see
``doc/notes/if2_common_mode.rst``), the same runs read 46.7 dB for both start
states, and the swapped LO_Q dropped the 10 MHz output by 42 dB. With that earlier
circuit, windows starting at 1, 2 and 3 us read 46.7, 46.8 and 47.0 dB.

4 Review of the signed-off chain
================================

The chain signed off at commit 837a746 was read whole (netlists, layout, model and
documents), with runs on scratch clones, and the faults below were found in its
implementation rather than its plan. Each was repaired, and the table names the
repair and the run or test that covers it. Unless a row says otherwise, a run is
the CI run of ``.ci/run`` at commit edc461b on a clean clone, with the extracted mixer
core and the other blocks as schematics (README section 2).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - failing case
     - severity
     - fix
     - covered by, and result
   * - 21
     - CI failed on one host: an ideal chain's image read 1.39e-17 rather than 0 with
       that host's BLAS rounding, so db() printed 335 dB where it had to refuse, and
       test_no_image_at_all_gives_no_figure failed (1 of 512).
     - high
     - Every refusal of a dead signal (model/system.py, measure.py, blocks.py,
       spurs.py, noise_bench.py) refuses a magnitude under 1e-10 of the signal it is
       read against, not only an exact zero.
     - pytest on both sides of the floor, the 1.39e-17 residue among them; the
       original test stays.
   * - 22
     - The model bench wrote ``qdeg = 91`` after signoff's header, so ``--at
       qdeg=96`` ran at 91 and was labelled 96.
     - high
     - The bench takes vt1, ft1, vt2, ft2, qdeg and start from signoff's
       environment and refuses a parameter it cannot take.
     - pytest; ``signoff sim ... model --at qdeg=96`` at tt read a quadrature
       error of 6.003 degrees against 1.003 at 91.
   * - 23
     - One isolation resistor 2% high: the chain read 59.0 and 55.0 dB at 192/163
       and 188/169 MHz, the model 61.4 and 57.7 dB.
     - high
     - The static LO states missed the stage-1 voltage chopped back onto the IF1
       filter outputs and the charge carried by each resistor node at every
       switching. model/commutation.py solves each resistor node over the LO period
       with the measured gate waveforms (doc/notes/model_isolation_resistor.rst).
     - ``make model_isolation`` at tt: chain 55.28 / 59.47 dB, model 55.23 /
       60.45 dB, within 0.05 and 0.98 dB.
   * - 24
     - mixer_core's own row passed a layout slip (every track order fixed) that
       cost 13 dB of chain image rejection.
     - high
     - Row core_sequence: the image in the passing sequence at the core's outputs,
       fed a pure sequence through the IF1 filter, at most -70 dBc at every corner;
       the slip is the planted fault track_order_fixed.
     - signoff/mixer_core.toml: core_sequence read -84.3 to -78.9 dBc (worst at
       ss_cold); the fault read -62.5 to -60.7 dBc and failed the row at every
       corner.
   * - 25
     - model.pre_iq_gain_pct booked stage 2's load as if2_pre gain (-0.30% with only
       a stage-2 resistor changed).
     - medium
     - The figure is read from copies of the top cell's if2_pre instances, biased
       by the chain and unloaded.
     - pytest of the attribution.
   * - 26
     - ``make`` ran nine chain transients on every core and said "met on the
       schematic" of an extracted run.
     - medium
     - ``make`` runs one nominal chain_tone at tt on one thread and ends with one
       line naming the netlists and the figures.
     - ``make main`` at b8b7327: 179 s of CPU time, 73.2 dB, 9.94 dB, 10.79 mA.
   * - 27
     - The stability of the bias loop was not shown.
     - medium
     - Bench bias_settle: a 2 uA step drawn from the PMOS mirror gate of bias_gm,
       with the whole chain as its load and the LO static; own row, overshoot of
       nbias at most 10% at every corner.
     - bias_settle read 0.0005, 0.0014 and 0.0001% at tt, ss_cold and ff_hot on
       nbias steps of 3.0, 3.3 and 2.8 mV, a monotonic response.
   * - 28
     - The switch gates reach 2.035 V on a 1.98 V supply at ff_hot and -59 mV at
       ss_cold.
     - low
     - Peak device voltages recorded against the kit's 1.95 V range (datasheet
       section 6.4). The switches stay inside it. The last driver stage exceeds it
       at ff_hot by up to 85 mV, 30 mV of it the specification's supply itself;
       halving the stage before it took off 8 mV only, so the drive is kept.
     - ``make voltages`` (doc/records.rst section 13).
   * - 29
     - The schematic blocks missed the MIM bottom-plate capacitance (132 fF per
       stage-5 capacitor).
     - low
     - The coupling capacitors of if1_amp, if2_pre, if2_amp and if2_term were
       turned to put the bottom plate on the driven input, and 12.4 aF/um2 of every
       bottom plate joined the wire loads of the levels.
     - chain_tone at tt before and after: 72.03 to 72.33 dB, 10.22 to 10.08 dB.
   * - 30
     - if2_pre's separate I and Q tails (W 205 / L 0.5) gave most of the image
       leak with mismatch.
     - medium
     - The leak was measured class by class (doc/notes/mismatch_classes.rst). The
       tails went to L 3 um at the same current, the loads to two 3.6 kohm units,
       the gate-bias resistors to one wide unit and the degeneration to twelve
       longer units.
     - ``make classes`` at tt and ff_hot: the root-sum-square of the shares fell
       from 7.1e-4 to 2.65e-4 at tt. ir_mc's least of 8 seeds: 67.1, 61.8 and
       62.6 dB at tt, ss_cold and ff_hot (56.2 dB at ss_cold before). ``make
       mc100`` at fe33b48: least 62.9 and 61.2 dB, mean 71.8 and 70.7 dB, sigma
       6.04 and 7.29 dB at tt and ff_hot. Nominal idd at tt 10.79 mA. Every
       crossed corner met its rows, noise at ss, 1.62 V, 105 C reading 19.2
       against 20 (doc/records.rst section 3).
