# ==============================================================================
#  test_system.py  --  known answers of the system model
# ==============================================================================

import math

import numpy as np
import pytest

from model import system
from model.measure import NO_SIGNAL_FLOOR, MeasureError


RF_HZ  = np.arange(163, 194) * 1e6
IF_HZ  = np.arange(5, 16) * 1e6
LO_HZ  = 178e6
IDEAL_FRONT = np.array([1, -1j, -1, 1j]) / 2


# ---- ideal blocks ------------------------------------------------------------

def ideal_lo(q_lag_deg=90.0):
    """Fundamentals of four 50% switches, LO_Q lagging LO_I."""
    lo_i = -1j / math.pi
    lo_q = lo_i * np.exp(-1j * math.radians(q_lag_deg))
    return np.array([lo_i, lo_q, -lo_i, -lo_q])


def rc_stage(pole_hz, f):
    """(2, 2) transfer of an ideal RC polyphase stage from its sequence
    responses (1 +- f / pole) / (1 + j f / pole)."""
    passing  = (1 + f / pole_hz) / (1 + 1j * f / pole_hz)
    rejected = (1 - f / pole_hz) / (1 + 1j * f / pole_hz)
    return passing * system.PASSING + rejected * system.REJECTED


def stages(poles_hz, f):
    matrix = np.eye(2, dtype=complex)
    for pole in poles_hz:
        matrix = rc_stage(pole, f) @ matrix
    return matrix


def ideal_blocks(stage1=(), pre=(1.0, 1.0), filter_poles=(), lo=None, path_gain=None,
                 sequence_filter=False):
    """An ideal chain: exact quadrature, switches padded to a gain of one half,
    stage 1 in the mixer matrices as on the chip, if2_pre as given (I, Q)."""
    lo = ideal_lo() if lo is None else lo
    routing = dict(system.ROUTING)
    if path_gain is not None:
        phase, row, column, gain = path_gain
        routing[phase] = routing[phase].copy()
        routing[phase][row, column] *= gain
    mixer = np.array([[stages(stage1, f) @ (0.5 * (routing[a] + routing[b])) for f in IF_HZ]
                      for a, b in system.STATES])
    if sequence_filter:
        filt = np.array([system.PASSING for _ in IF_HZ])
    else:
        filt = np.array([stages(filter_poles, f) for f in IF_HZ])
    return system.Blocks(rf_hz=RF_HZ, front=np.tile(IDEAL_FRONT, (RF_HZ.size, 1)), lo=lo,
                         duty=np.full(4, 0.5), if_hz=IF_HZ, mixer=mixer,
                         pre=np.array([np.diag(pre) for _ in IF_HZ]), filter=filt,
                         amp=np.tile([1.0, 0.0], (IF_HZ.size, 1)), lo_hz=LO_HZ)


def stage_ratio_db(poles_hz, wanted_hz, image_hz):
    """Passing gain at the wanted over rejected gain at the image, in dB."""
    passing  = np.prod([abs((1 + wanted_hz / p) / (1 + 1j * wanted_hz / p)) for p in poles_hz])
    rejected = np.prod([abs((1 - image_hz / p) / (1 + 1j * image_hz / p)) for p in poles_hz])
    return 20 * math.log10(passing / rejected)


# ---- known answers -----------------------------------------------------------

POLES = (19.5e6, 13e6, 8.5e6, 5.5e6, 3.7e6)


def test_ideal_chain_gives_the_filter_rejection():
    model = ideal_blocks(filter_poles=POLES)
    figures = system.pair_figures(model, 188e6, 169e6)
    assert figures["ir_db"] == pytest.approx(stage_ratio_db(POLES, 10e6, 9e6), abs=0.01)


def test_ideal_chain_gain():
    # two paths of gain 1/2 on each switch node and four LO phases of
    # |c1| = 1/pi give (2 / pi) on the I output per volt of I1
    model = ideal_blocks()
    assert system.pair_figures(model, 188e6, 169e6)["wanted_gain_db"] == pytest.approx(
        20 * math.log10(2 / math.pi), abs=1e-6)


def test_image_is_read_at_its_own_frequency():
    # a notch at 9.2 MHz rejects the 9 MHz image far more than a 10 MHz one
    poles = (9.2e6, 4e6)
    model = ideal_blocks(filter_poles=poles)
    at_9  = stage_ratio_db(poles, 10e6, 9e6)
    at_10 = stage_ratio_db(poles, 10e6, 10e6)
    assert at_9 - at_10 > 7
    assert system.pair_figures(model, 188e6, 169e6)["ir_db"] == pytest.approx(at_9, abs=0.01)


def test_band_pair_reads_14_and_15_mhz():
    model = ideal_blocks(filter_poles=POLES)
    figures = system.pair_figures(model, 192e6, 163e6)
    assert figures["ir_db"] == pytest.approx(stage_ratio_db(POLES, 14e6, 15e6), abs=0.01)


@pytest.mark.parametrize("q_gain", [1.01, 0.99])
def test_pre_gain_error_of_one_percent(q_gain):
    # stage 1 alone before if2_pre rejects the 9 MHz image by about 9 dB, and a
    # gain error d turns d/2 of it into the passing sequence
    model = ideal_blocks(stage1=(19.5e6,), pre=(1.0, q_gain), sequence_filter=True)
    ir = system.pair_figures(model, 188e6, 169e6)["ir_db"]
    assert ir == pytest.approx(9 + 20 * math.log10(2 / 0.01), abs=0.5)
    assert ir == pytest.approx(stage_ratio_db((19.5e6,), 10e6, 9e6) + 20 * math.log10(2 / 0.01), abs=0.1)


def test_no_image_at_all_gives_no_figure():
    model = ideal_blocks(stage1=(19.5e6,), sequence_filter=True)
    with pytest.raises(MeasureError, match="no signal"):
        system.pair_figures(model, 188e6, 169e6)


def pre_error_for_image(share):
    """Q gain error of if2_pre that leaves the image at share of the wanted
    at the output, behind stage 1 and a pure sequence filter."""
    stage1 = 10 ** (stage_ratio_db((19.5e6,), 10e6, 9e6) / 20)
    return 2 * share * stage1


def test_image_just_over_the_floor_gives_a_figure():
    share = 2 * NO_SIGNAL_FLOOR
    model = ideal_blocks(stage1=(19.5e6,), pre=(1.0, 1 + pre_error_for_image(share)), sequence_filter=True)
    figures = system.pair_figures(model, 188e6, 169e6)
    assert figures["ir_db"] == pytest.approx(-20 * math.log10(share), abs=0.01)
    assert figures["image_gain_db"] == pytest.approx(figures["wanted_gain_db"] - figures["ir_db"], abs=1e-9)


def test_image_under_the_floor_gives_no_figure():
    share = 0.5 * NO_SIGNAL_FLOOR
    model = ideal_blocks(stage1=(19.5e6,), pre=(1.0, 1 + pre_error_for_image(share)), sequence_filter=True)
    with pytest.raises(MeasureError, match="no signal"):
        system.pair_figures(model, 188e6, 169e6)


def test_wanted_is_read_against_the_input_volt():
    # the ideal chain gives 2 / pi per volt, scaled here to half and twice the floor
    model = ideal_blocks()
    model.amp[:] *= 0.5 * NO_SIGNAL_FLOOR / (2 / math.pi)
    with pytest.raises(MeasureError, match="no signal"):
        system.pair_figures(model, 188e6, 169e6)
    model.amp[:] *= 4
    assert system.pair_figures(model, 188e6, 169e6)["wanted_gain_db"] == pytest.approx(
        20 * math.log10(2 * NO_SIGNAL_FLOOR), abs=0.01)


@pytest.mark.parametrize("share, refused", [(2 * NO_SIGNAL_FLOOR, False), (0.5 * NO_SIGNAL_FLOOR, True)])
def test_image_in_passing_on_both_sides_of_the_floor(share, refused):
    wanted = np.array([1, -1j]) * 0.3
    image  = np.array([1, -1j]) * 0.3 * share
    if refused:
        with pytest.raises(MeasureError, match="no signal"):
            system.image_in_passing_dbc(wanted, image)
    else:
        assert system.image_in_passing_dbc(wanted, image) == pytest.approx(20 * math.log10(share), abs=1e-6)


@pytest.mark.parametrize("share, refused", [(2 * NO_SIGNAL_FLOOR, False), (0.5 * NO_SIGNAL_FLOOR, True)])
def test_sequence_rejection_on_both_sides_of_the_floor(share, refused):
    matrix = system.PASSING + share * system.REJECTED
    if refused:
        with pytest.raises(MeasureError, match="no signal"):
            system.sequence_rejection_db(matrix)
    else:
        assert system.sequence_rejection_db(matrix) == pytest.approx(-20 * math.log10(share), abs=1e-6)


def test_swapped_lo_q_selects_the_sum():
    # with LO_Q+ and LO_Q- swapped the two products of each output cancel at
    # the difference frequency, leaving only what the I/Q error of the IF1
    # filter (2% here) lets through, and that in the rejected sequence
    normal = ideal_blocks(filter_poles=POLES)
    swapped = ideal_blocks(filter_poles=POLES, lo=ideal_lo()[[0, 3, 2, 1]])
    for model in (normal, swapped):
        model.front[:] = np.array([1, -1.02j, -1, 1.02j]) / 2
    kept = system.chain_output(normal, 188e6)["mixer"]
    left = system.chain_output(swapped, 188e6)["mixer"]
    assert np.allclose(np.abs(left) / np.abs(kept), 0.02 / 2.02)
    assert np.linalg.norm(system.PASSING @ left) < 1e-12
    fall = (system.pair_figures(normal, 188e6, 169e6)["wanted_gain_db"]
            - system.pair_figures(swapped, 188e6, 169e6)["wanted_gain_db"])
    assert fall > 40


def test_lo_quadrature_error_barely_moves_rejection():
    # both quadrature errors must be present before the image reaches the
    # passing sequence, so an LO error alone leaves the mixer output clean
    model = ideal_blocks(filter_poles=POLES, lo=ideal_lo(q_lag_deg=95))
    assert system.lo_quadrature_error_deg(model) == pytest.approx(5, abs=1e-9)
    ir = system.pair_figures(model, 188e6, 169e6)["ir_db"]
    assert ir == pytest.approx(stage_ratio_db(POLES, 10e6, 9e6), abs=0.1)


def test_single_path_error_is_carried():
    # one switch path 2% low: the I1 x LOI product into the I output
    model = ideal_blocks(sequence_filter=False, filter_poles=(9e6,),
                         path_gain=("ip", 0, 0, 0.98))
    wanted = system.chain_output(model, 188e6)["mixer"]
    image  = system.chain_output(model, 169e6)["mixer"]
    dbc = system.image_in_passing_dbc(wanted, image)
    # a 2% error on one of the eight products of the I output leaves about
    # 0.02 / 8 / 2 of the image in the passing sequence
    assert dbc == pytest.approx(20 * math.log10(0.02 / 8 / 2), abs=1.0)


# ---- pieces ------------------------------------------------------------------

def test_paths_per_phase_recovers_each_phase():
    rng = np.random.default_rng(3)
    per_phase = rng.normal(size=(4, 3, 2, 4)) + 1j * rng.normal(size=(4, 3, 2, 4))
    per_phase[3] = per_phase[0] - per_phase[1] + per_phase[2]
    states = np.array([per_phase[system.PHASES.index(a)] + per_phase[system.PHASES.index(b)]
                       for a, b in system.STATES])
    assert np.allclose(system.paths_per_phase(states), per_phase)


def test_sequence_rejection_of_one_stage():
    matrix = rc_stage(9e6, 10e6)
    assert system.sequence_rejection_db(matrix) == pytest.approx(stage_ratio_db((9e6,), 10e6, 10e6), abs=1e-9)


def test_front_iq_error_signs():
    model = ideal_blocks()
    model.front[:] = np.array([1, -1j * 1.1 * np.exp(-0.02j), -1, 1j * 1.1 * np.exp(-0.02j)]) / 2
    gain, phase = system.front_iq_error(model, 188e6)
    assert gain == pytest.approx(20 * math.log10(1.1), abs=1e-9)
    assert phase == pytest.approx(math.degrees(0.02), abs=1e-9)


# ---- refusals ----------------------------------------------------------------

def test_blocks_refuse_a_wrong_shape():
    model = ideal_blocks()
    with pytest.raises(MeasureError, match="shape"):
        system.Blocks(rf_hz=RF_HZ, front=model.front[:, :3], lo=model.lo, duty=model.duty,
                      if_hz=IF_HZ, mixer=model.mixer, pre=model.pre, filter=model.filter,
                      amp=model.amp)


def test_blocks_refuse_a_non_finite_value():
    model = ideal_blocks()
    pre = model.pre.copy()
    pre[4, 1, 1] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        system.Blocks(rf_hz=RF_HZ, front=model.front, lo=model.lo, duty=model.duty,
                      if_hz=IF_HZ, mixer=model.mixer, pre=pre, filter=model.filter, amp=model.amp)


def test_pair_outside_the_grid_fails():
    model = ideal_blocks(filter_poles=POLES)
    with pytest.raises(MeasureError, match="no point at"):
        system.pair_figures(model, 198e6, 169e6)


def test_pair_on_one_side_fails():
    model = ideal_blocks(filter_poles=POLES)
    with pytest.raises(MeasureError, match="straddle"):
        system.pair_figures(model, 169e6, 188e6)


def test_pre_gain_error_needs_if2_pre_on_its_own():
    # the loaded transfer carries the IF2 filter's load, so it is never read instead
    model = ideal_blocks(pre=(1.0, 1.02))
    with pytest.raises(MeasureError, match="no run of if2_pre on its own"):
        system.pre_iq_gain_error(model, 10e6)
