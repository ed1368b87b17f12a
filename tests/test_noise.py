# ==============================================================================
#  test_noise.py  --  known answers of the folded noise estimate
# ==============================================================================

import math

import numpy as np
import pytest

from model import blocks, noise, noise_bench, post, system
from model.measure import NO_SIGNAL_FLOOR, MeasureError
from test_system import IDEAL_FRONT, LO_HZ, ideal_blocks


FIRST = (2 / math.pi) ** 2


# ---- ideal switches and front ends ---------------------------------------------

def ideal_coefficients(harmonics):
    """c_n of four 50% switches, each a quarter period behind the one before."""
    coefficients = {}
    for n in harmonics:
        if n == 0:
            coefficients[0] = np.full(4, 0.5, dtype=complex)
            continue
        first = math.sin(math.pi * n / 2) / (math.pi * n) * np.exp(-1j * math.pi * n / 2)
        coefficients[n] = first * np.exp(-2j * math.pi * n * np.arange(4) / 4)
    return coefficients


def flat(harmonics, cutoff_hz=math.inf, drive=IDEAL_FRONT):
    """Band frequencies, a front end that gives drive at every frequency up to
    cutoff_hz and nothing above, and a density of 1 V^2/Hz. The default drive
    is an ideal four-phase filter output, in quadrature at every frequency."""
    hz = noise.band_frequencies(LO_HZ, harmonics)
    front = np.array([drive if f < cutoff_hz else np.zeros(4) for f in hz])
    return hz, front, np.ones(hz.size)


def power_of(rows, harmonic, side):
    matches = [row[4] for row in rows if row[0] == harmonic and row[1] == side]
    assert len(matches) == 1
    return matches[0]


# ---- folding -------------------------------------------------------------------

def test_ideal_coefficients_match_the_system_tests():
    from test_system import ideal_lo
    assert np.allclose(ideal_coefficients((1,))[1], ideal_lo())


def test_bands_of_the_first_harmonics():
    assert noise.bands(178e6, (0, 1, 3)) == [(0, "at", 10e6), (1, "below", 168e6), (1, "above", 188e6),
                                              (3, "below", 524e6), (3, "above", 544e6)]


def test_white_noise_folds_with_odd_harmonic_weights():
    # A front end with no quadrature (the I1 pair alone) passes both signs of
    # frequency, so every odd harmonic passes one sideband with |c_n|^2 =
    # 1 / (n pi)^2, and harmonics 3 and up add pi^2 / 8 - 1 of the fundamental.
    harmonics = (0,) + tuple(range(1, 402, 2))
    hz, front, density = flat(harmonics, drive=noise.I1_PAIR)
    rows = noise.fold(ideal_blocks(sequence_filter=True), ideal_coefficients(harmonics), hz, front,
                      density, harmonics)
    fundamental = sum(row[4] for row in rows if row[0] == 1)
    higher = sum(row[4] for row in rows if row[0] > 1)
    assert fundamental == pytest.approx(1 / math.pi ** 2, rel=1e-9)
    assert higher / fundamental == pytest.approx(sum(1 / n ** 2 for n in harmonics[2:]), rel=1e-9)
    assert higher / fundamental == pytest.approx(math.pi ** 2 / 8 - 1, abs=2e-3)
    assert power_of(rows, 0, "at") < 1e-30


def test_harmonics_alternate_their_passing_sideband():
    # the 3rd and 7th harmonics turn the other way, so the band below them passes
    harmonics = (1, 3, 5, 7)
    hz, front, density = flat(harmonics, drive=noise.I1_PAIR)
    rows = noise.fold(ideal_blocks(sequence_filter=True), ideal_coefficients(harmonics), hz, front,
                      density, harmonics)
    for n, passing, rejected in ((1, "above", "below"), (3, "below", "above"),
                                 (5, "above", "below"), (7, "below", "above")):
        assert power_of(rows, n, passing) == pytest.approx(1 / (n * math.pi) ** 2, rel=1e-9)
        assert power_of(rows, n, rejected) < 1e-12 / n ** 2


def test_quadrature_front_end_removes_harmonics_3_and_7():
    # in quadrature at every frequency, the front end gives no band of the
    # sign that harmonics 3 and 7 need, and the 5th passes as the 1st does
    harmonics = (1, 3, 5, 7)
    hz, front, density = flat(harmonics)
    rows = noise.fold(ideal_blocks(sequence_filter=True), ideal_coefficients(harmonics), hz, front,
                      density, harmonics)
    assert power_of(rows, 1, "above") == pytest.approx(FIRST, rel=1e-9)
    assert power_of(rows, 5, "above") == pytest.approx(FIRST / 25, rel=1e-9)
    assert sum(row[4] for row in rows if row[0] in (3, 7)) < 1e-12 * FIRST


def test_front_end_dead_above_300_mhz_gives_the_fundamental_alone():
    harmonics = (0, 1, 3, 5, 7)
    hz, front, density = flat(harmonics, cutoff_hz=300e6, drive=noise.I1_PAIR)
    rows = noise.fold(ideal_blocks(sequence_filter=True), ideal_coefficients(harmonics), hz, front,
                      density, harmonics)
    assert sum(row[4] for row in rows) == pytest.approx(1 / math.pi ** 2, rel=1e-9)
    assert sum(row[4] for row in rows if row[0] != 1) < 1e-30


def test_each_sideband_is_used_once():
    # with no sequence filter the I output takes both sidebands at 2 / pi, here
    # with 1 V^2/Hz below the LO and 2 V^2/Hz above it
    harmonics = (1,)
    hz, front, _ = flat(harmonics)
    density = np.array([1.0 if f < LO_HZ else 2.0 for f in hz])
    rows = noise.fold(ideal_blocks(), ideal_coefficients(harmonics), hz, front, density, harmonics)
    assert power_of(rows, 1, "below") == pytest.approx(FIRST * 1.0, rel=1e-9)
    assert power_of(rows, 1, "above") == pytest.approx(FIRST * 2.0, rel=1e-9)
    assert sum(row[4] for row in rows) == pytest.approx(3 * FIRST, rel=1e-9)


def test_fold_refuses_a_missing_harmonic_or_band():
    hz, front, density = flat((1,))
    with pytest.raises(MeasureError, match="harmonic 3"):
        noise.fold(ideal_blocks(), ideal_coefficients((1,)), hz, front, density, (1, 3))
    with pytest.raises(MeasureError, match="no point at 524"):
        noise.fold(ideal_blocks(), ideal_coefficients((1, 3)), hz, front, density, (1, 3))


# ---- density at the pins -------------------------------------------------------

def test_pin_density_divides_by_the_i1_gain():
    power = np.array([[4e-18, 9e-18]])
    gain  = np.array([[2.0, 3j]])
    assert np.allclose(noise.pin_density(power, gain), [1e-18, 1e-18], rtol=1e-12)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_pin_density_is_the_mean_over_states(order):
    states = [np.array([1e-18, 4e-18]), np.array([3e-18, 8e-18])]
    power = np.array([states[index] for index in order])
    gain  = np.ones((2, 2))
    assert np.allclose(noise.pin_density(power, gain), [2e-18, 6e-18], rtol=1e-12)


@pytest.mark.parametrize("power, gain, message", [
    ([[1e-18]], [[0.0]], "no signal"),
    ([[-1e-18]], [[1.0]], "negative"),
    ([[np.nan]], [[1.0]], "not finite"),
    ([[1e-18, 1e-18]], [[1.0]], "alike"),
])
def test_pin_density_refuses_bad_input(power, gain, message):
    with pytest.raises(MeasureError, match=message):
        noise.pin_density(power, gain)


# ---- ppf_if1 bound -------------------------------------------------------------

def test_ppf1_bound_adds_amplitudes():
    # each pair reaches the passing output at 1 / pi, so the bound is
    # (1 / pi + 2 / pi)^2 for powers of 1 and 4 at the I1 and Q1 pairs
    hz, _, _ = flat((1,))
    bound = noise.ppf1_bound(ideal_blocks(sequence_filter=True), ideal_coefficients((1,)),
                             np.ones(hz.size), np.full(hz.size, 4.0), hz, (1,))
    assert bound == pytest.approx(9 / math.pi ** 2, rel=1e-9)


# ---- whole estimate ------------------------------------------------------------

def listing(parts):
    blocks = dict.fromkeys(post.NOISE_BLOCKS, 0.0)
    blocks.update(parts)
    return math.sqrt(sum(blocks.values())), blocks


def ideal_runs(pin_nv=1.0, harmonics=noise.HARMONICS):
    """Runs of the ideal chain: a flat front end with pin_nv at every band,
    static listings of unequal states, and the chain's gain of 2 / pi."""
    hz, front, _ = flat(harmonics)
    states = len(system.STATES)
    power = np.full((states, hz.size), (pin_nv * 1e-9) ** 2)
    static = [listing({"if1": 9e-18, "ppf1": 1e-18, "if2": 16e-18}),
              listing({"if1": 9e-18, "ppf1": 1e-18, "if2": 36e-18}),
              listing({"if1": 9e-18, "ppf1": 1e-18, "if2": 16e-18}),
              listing({"if1": 9e-18, "ppf1": 1e-18, "if2": 36e-18})]
    return noise.Runs(front_hz=hz, static=static,
                      i1_power={"if1_side": power, "ppf1": power / 4},
                      q1_ppf1=power / 4, i1_gain=np.ones((states, hz.size)),
                      front=front, gain=2 / math.pi)


def test_estimate_of_the_ideal_chain():
    gain = 2 / math.pi
    figures = dict(noise.estimate(ideal_blocks(sequence_filter=True),
                                  ideal_coefficients(noise.HARMONICS), ideal_runs()))
    weights = 1 + 1 / 25
    back_end = math.sqrt((16 + 36) / 2) / gain
    assert figures["fold_h1_above_nv"] == pytest.approx(1.0, rel=1e-9)
    assert figures["fold_h5_above_nv"] == pytest.approx(1 / 5, rel=1e-9)
    for name in ("fold_h0", "fold_h1_below", "fold_h3_below", "fold_h3_above", "fold_h7_below"):
        assert figures[f"{name}_nv"] < 1e-6
    assert figures["fold_nv"] == pytest.approx(math.sqrt(weights), rel=1e-9)
    assert figures["fold_harmonics_nv"] == pytest.approx(math.sqrt(weights - 1), rel=1e-9)
    assert figures["static_if1_side_nv"] == pytest.approx(math.sqrt(10) / gain, rel=1e-9)
    assert figures["ppf1_static_nv"] == pytest.approx(1 / gain, rel=1e-9)
    assert figures["back_end_nv"] == pytest.approx(back_end, rel=1e-9)
    assert figures["static_nv"] == pytest.approx(math.sqrt(10 + 26) / gain, rel=1e-9)
    assert figures["model_nv"] == pytest.approx(math.sqrt(weights + back_end ** 2), rel=1e-9)
    assert figures["ppf1_fold_nv"] == pytest.approx(math.sqrt(weights) / 2, rel=1e-9)
    # the bound lets the resistors' noise take either sequence, which harmonics 3 and 7 pass
    assert figures["ppf1_bound_nv"] == pytest.approx(math.sqrt(1 + 1 / 9 + 1 / 25 + 1 / 49) / 2, rel=1e-9)
    assert figures["pins_188mhz_nv"] == pytest.approx(1.0, rel=1e-9)
    assert figures["if1_static_gain_ratio"] == pytest.approx(math.sqrt(10) / gain, rel=1e-9)
    assert figures["conv_gain_db"] == pytest.approx(20 * math.log10(gain), abs=1e-9)
    assert figures["model_gain_db"] == pytest.approx(20 * math.log10(gain), abs=1e-9)


@pytest.mark.parametrize("gain", [0.0, 1.39e-17])
def test_estimate_refuses_no_gain(gain):
    runs = ideal_runs()
    runs.gain = gain
    with pytest.raises(MeasureError, match="conversion gain"):
        noise.estimate(ideal_blocks(sequence_filter=True), ideal_coefficients(noise.HARMONICS), runs)


# ---- noise printouts -------------------------------------------------------------

def printout(hz=10e6, total=3e-9):
    """A .noise printout as 'print all' writes it, one resistor of if1_amp and
    the bench's source resistor, each half of the power."""
    part = total / math.sqrt(2)
    return "\n".join([f"frequency = {hz:.10e}", f"inoise_spectrum = {total * 2:.10e}",
                      f"onoise_r.xdut.xif1.xr1.rbody = {part:.10e}",
                      f"onoise_r.xdut.xif1.xr1.rbody_thermal = {part:.10e}",
                      f"onoise_rsp = {part:.10e}",
                      f"onoise_spectrum = {total:.10e}", ""])


def test_read_noise_known_printout(tmp_path):
    (tmp_path / "run").write_text(printout(524e6))
    total, parts = noise.read_noise(tmp_path / "run", 524e6)
    assert total == pytest.approx(3e-9)
    assert parts["if1"] == pytest.approx(4.5e-18)
    assert parts["source"] == pytest.approx(4.5e-18)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("frequency = 1.0000000000e+07\n", ""), "no frequency"),
    (lambda text: text.replace("frequency = 1.0000000000e+07", "frequency = 1.6800000000e+08"), "not 1e"),
    (lambda text: text.replace("onoise_rsp = ", "onoise_rsp : "), "expected 'name = value'"),
    (lambda text: text.replace("onoise_spectrum", "onoise_total"), "no onoise_spectrum"),
    (lambda text: text[:len(text) // 2], "expected 'name = value'|add up to"),
    (lambda text: "", "empty"),
])
def test_read_noise_refuses_garbled_printout(tmp_path, edit, message):
    (tmp_path / "run").write_text(edit(printout()))
    with pytest.raises(MeasureError, match=message):
        noise.read_noise(tmp_path / "run", 10e6)


def test_read_noise_refuses_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        noise.read_noise(tmp_path / "i1_ip_qp_188", 188e6)


# ---- bench runs ----------------------------------------------------------------

def test_fold_deck_lists_every_band(tmp_path):
    deck = noise_bench.fold_deck("header.spice", "cells.spice", blocks.chain_parameters({}), ("ip", "qp"))
    assert "noise v(if2_p, if2_n) vt1p lin 1 1e+07 1e+07 1" in deck
    assert ".param on_ip = 1  on_qp = 1  on_in = 0  on_qn = 0" in deck
    for hz in noise.band_frequencies(LO_HZ):
        assert f"noise v(xdut.i1_p, xdut.i1_n) vt1p lin 1 {hz:g} {hz:g} 1" in deck
        assert f"noise v(xdut.q1_p, xdut.q1_n) vt1p lin 1 {hz:g} {hz:g} 1" in deck
        assert f"wrdata fold_ip_qp_{hz / 1e6:g}.dat" in deck


def test_read_runs_refuses_a_missing_run(tmp_path):
    name = "_".join(system.STATES[0])
    (tmp_path / f"static_{name}").write_text(printout())
    with pytest.raises(MeasureError, match="no such file"):
        noise_bench.read_runs(tmp_path, 3.0)


def test_bench_fails_without_its_environment(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert noise_bench.main() == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "SIGNOFF_DIR" in captured.err


def test_chain_gains_read_their_own_bins(tmp_path):
    t = np.arange(30001) * 0.1e-9
    vin  = np.cos(2 * np.pi * 188e6 * t) + 2 * np.cos(2 * np.pi * 522e6 * t + 0.4)
    vout = 3 * np.cos(2 * np.pi * 10e6 * t) + 0.2 * np.cos(2 * np.pi * 12e6 * t - 1.0)
    with open(tmp_path / "chain_pair.dat", "w") as handle:
        handle.write("time vin vout\n")
        np.savetxt(handle, np.column_stack([t, vin, vout]), fmt="%.12e")
    gain, check = noise_bench.chain_gains(tmp_path)
    assert gain == pytest.approx(3.0, rel=1e-6)
    assert check == pytest.approx(20 * math.log10(0.1), abs=1e-6)


def test_estimate_takes_a_gain_just_over_the_floor():
    runs = ideal_runs()
    runs.gain = 2 * NO_SIGNAL_FLOOR
    figures = dict(noise.estimate(ideal_blocks(sequence_filter=True), ideal_coefficients(noise.HARMONICS), runs))
    assert figures["conv_gain_db"] == pytest.approx(20 * math.log10(2 * NO_SIGNAL_FLOOR), abs=1e-9)
