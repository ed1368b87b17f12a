========================================
wurquadmix design review of the architecture
========================================

1 Findings
==========

The plan was reviewed before any circuit was designed, against the requirements
alone, by working concrete cases through it and recomputing its budgets by hand
calculation. No circuit was simulated in the review. Each finding below was fixed
in the plan, and each names the run or test that covers it. The results were taken
from the schematic (transistor level) at the corners named. Where a run has not
been done yet, the table says so.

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
     - The model and its bench are not built yet. Open.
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
       planted fault that removes the start-up devices is not built yet. On a
       scratch copy without them the ratio read 0 at tt and ss_cold but 1.0 at
       ff_hot, where leakage starts the core by itself at about 0.8 V of supply,
       so that fault can be caught at two corners only.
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

2 Runs of the LO checks
=======================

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
