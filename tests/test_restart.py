# ==============================================================================
#  test_restart.py  --  settling figures of the LO restart run
# ==============================================================================

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from model import post
from model.measure import MeasureError, settle_time, sliding_amplitude


CASES    = Path(__file__).parent / "cases"

STEP_S   = 0.5e-9
STOP_S   = 8e-6
TIME     = np.arange(int(round(STOP_S / STEP_S)) + 1) * STEP_S

FIGURES  = ["settle_us", "level_peak_db", "final_mv", "gcm_step_mv", "gcm_settle_us", "gcm_drift_mv",
            "mix_start_mv", "mix_final_mv"]

FINAL_V  = 0.02
GCM_V    = 0.8
GCM_STEP = 0.4
GCM_TAU  = 150e-9
MIX_V    = 0.5


# ---- synthetic runs ----------------------------------------------------------

def ramp_envelope(ramp_s):
    return FINAL_V * np.minimum(TIME / ramp_s, 1.0)


def restart_columns(envelope, gcm_sign=-1.0, gcm_slope=0.0, mix_start=0.0):
    """A 10 MHz output under the given envelope with LO and tone residue, a gate
    common mode that recovers exponentially from a step, and a mixer side that
    charges from mix_start."""
    vout = (envelope * np.cos(2 * np.pi * 10e6 * TIME + 0.7)
            + 0.01 * np.cos(2 * np.pi * 178e6 * TIME) + 0.002 * np.cos(2 * np.pi * 188e6 * TIME))
    gcm  = (GCM_V + gcm_sign * GCM_STEP * np.exp(-TIME / GCM_TAU) + gcm_slope * (TIME - 7e-6)
            + 5e-4 * np.sin(2 * np.pi * 10e6 * TIME))
    mix  = MIX_V + (mix_start - MIX_V) * np.exp(-TIME / 50e-9)
    return {"vout": vout, "gcm": gcm, "vmix": mix}


def write_run(folder, columns, keep=None):
    keep  = np.ones(TIME.size, dtype=bool) if keep is None else keep
    names = ["time"] + list(columns)
    table = np.column_stack([TIME[keep]] + [values[keep] for values in columns.values()])
    with open(folder / "lo_restart.dat", "w") as handle:
        handle.write(" " + "".join(f"{name:<16}" for name in names) + "\n")
        np.savetxt(handle, table, fmt="% .8e", delimiter=" ")


def figures_of(capsys, folder):
    code = post.main(["lo_restart", str(folder)])
    captured = capsys.readouterr()
    assert code == 0, captured.err
    figures = {}
    for line in captured.out.splitlines():
        name, equals, value = line.split(" ")
        assert equals == "="
        figures[name] = float(value)
    return figures


def assert_refused(capsys, folder, message):
    code = post.main(["lo_restart", str(folder)])
    captured = capsys.readouterr()
    assert code != 0
    assert captured.out == ""
    assert message in captured.err


@pytest.fixture(scope="module")
def ramp_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lo_restart")
    write_run(folder, restart_columns(ramp_envelope(4e-6)))
    return folder


# ---- settle_time -------------------------------------------------------------

def test_settle_time_after_last_excursion():
    times = np.arange(7) * 1.0
    assert settle_time(times, [5, 3, 0.5, 2, 0.2, 0.1, 0.0], 0.0, 1.0, 5.0) == 4.0
    assert settle_time(times, [-5, -3, 0.5, -2, 0.2, 0.1, 0.0], 0.0, 1.0, 5.0) == 4.0


def test_settle_time_already_settled():
    assert settle_time([0.0, 1.0, 2.0], [0.1, -0.1, 0.0], 0.0, 1.0, 1.0) == 0.0


@pytest.mark.parametrize("values", [[0.0, 0.0, 0.0, 3.0], [3.0, 3.0, 3.0, 0.0]])
def test_settle_time_refuses_late_or_no_settling(values):
    with pytest.raises(MeasureError, match="never settles"):
        settle_time([0.0, 1.0, 2.0, 3.0], values, 0.0, 1.0, 2.0)


@pytest.mark.parametrize("values, final, tolerance", [
    ([0.0, math.nan, 0.0], 0.0, 1.0),
    ([0.0, 0.0, 0.0],      math.inf, 1.0),
    ([0.0, 0.0, 0.0],      0.0, 0.0),
    ([0.0, 0.0],           0.0, 1.0),
])
def test_settle_time_refuses_bad_input(values, final, tolerance):
    with pytest.raises(MeasureError):
        settle_time([0.0, 1.0, 2.0], values, final, tolerance, 2.0)


# ---- sliding_amplitude -------------------------------------------------------

def test_sliding_amplitude_follows_linear_envelope():
    centres, amplitudes = sliding_amplitude(TIME, ramp_envelope(4e-6) * np.cos(2 * np.pi * 10e6 * TIME),
                                            10e6, 0.5e-6, 10e-9, 0.0, STOP_S)
    assert centres[0] == pytest.approx(0.25e-6)
    assert centres[-1] == pytest.approx(7.75e-6)
    inside = centres <= 3.75e-6
    expected = FINAL_V * centres[inside] / 4e-6
    assert np.allclose(amplitudes[inside], expected, rtol=1e-3, atol=1e-6)
    assert np.allclose(amplitudes[centres >= 4.25e-6], FINAL_V, rtol=1e-6)


def test_sliding_amplitude_refuses_part_cycles():
    with pytest.raises(MeasureError, match="not a whole number"):
        sliding_amplitude(TIME, np.cos(2 * np.pi * 10e6 * TIME), 10e6, 0.45e-6, 10e-9, 0.0, STOP_S)


# ---- lo_restart bench --------------------------------------------------------

def test_lo_restart_known_figures(capsys, ramp_run):
    figures = figures_of(capsys, ramp_run)
    assert list(figures) == FIGURES

    # 1 dB under the final amplitude on a linear ramp to 4 us
    assert figures["settle_us"]     == pytest.approx(4.0 * 10 ** (-1 / 20), abs=0.01)
    assert figures["level_peak_db"] == pytest.approx(20 * math.log10(0.25 / 4.0), abs=0.02)
    assert figures["final_mv"]      == pytest.approx(1e3 * FINAL_V, rel=1e-4)

    # The 0.5 us mean of the exponential is sinh(x)/x larger than its centre value.
    half = 0.25e-6 / GCM_TAU
    gcm_settle = GCM_TAU * math.log(GCM_STEP / 10e-3 * math.sinh(half) / half)
    assert figures["gcm_step_mv"]   == pytest.approx(-1e3 * GCM_STEP, abs=1.0)
    assert figures["gcm_settle_us"] == pytest.approx(1e6 * gcm_settle, abs=0.01)
    assert figures["gcm_drift_mv"]  == pytest.approx(0.0, abs=0.05)
    assert figures["mix_start_mv"]  == pytest.approx(0.0, abs=1e-6)
    assert figures["mix_final_mv"]  == pytest.approx(1e3 * MIX_V, rel=1e-6)


def test_lo_restart_shorter_ramp(capsys, tmp_path):
    write_run(tmp_path, restart_columns(ramp_envelope(2e-6)))
    assert figures_of(capsys, tmp_path)["settle_us"] == pytest.approx(2.0 * 10 ** (-1 / 20), abs=0.01)


def test_lo_restart_exponential_settling(capsys, tmp_path):
    tau = 1e-6
    write_run(tmp_path, restart_columns(FINAL_V * (1 - np.exp(-TIME / tau))))
    expected = tau * math.log(1 / (1 - 10 ** (-1 / 20)))
    assert figures_of(capsys, tmp_path)["settle_us"] == pytest.approx(1e6 * expected, abs=0.02)


def test_lo_restart_overshoot_from_above(capsys, tmp_path):
    envelope = FINAL_V * (1 + 1.5 * np.exp(-TIME / 0.5e-6))
    write_run(tmp_path, restart_columns(envelope))
    expected = 0.5e-6 * math.log(1.5 / (10 ** (1 / 20) - 1))
    figures = figures_of(capsys, tmp_path)
    assert figures["settle_us"]     == pytest.approx(1e6 * expected, abs=0.03)
    assert figures["level_peak_db"] == pytest.approx(20 * math.log10(1 + 1.5 * math.exp(-0.5)), abs=0.3)


def test_lo_restart_settled_from_the_first_window(capsys, tmp_path):
    write_run(tmp_path, restart_columns(FINAL_V * (1 + 0.05 * np.exp(-TIME / 1e-6))))
    figures = figures_of(capsys, tmp_path)
    assert figures["settle_us"]     == pytest.approx(0.25, abs=1e-6)
    assert 0.3 < figures["level_peak_db"] < 20 * math.log10(1.05)


def test_lo_restart_step_and_drift_signs(capsys, tmp_path):
    write_run(tmp_path, restart_columns(ramp_envelope(4e-6), gcm_sign=1.0, gcm_slope=1e3))
    figures = figures_of(capsys, tmp_path)
    assert figures["gcm_step_mv"]  == pytest.approx(1e3 * GCM_STEP - 7.0, abs=1.0)
    assert figures["gcm_drift_mv"] == pytest.approx(1.8, abs=0.05)


@pytest.mark.parametrize("envelope", [
    FINAL_V * TIME / STOP_S,
    FINAL_V * (1 + 0.5 * np.sin(2 * np.pi * 0.25e6 * TIME)),
], ids=["ramp_to_the_end", "beating"])
def test_lo_restart_refuses_unsettled_tone(capsys, tmp_path, envelope):
    write_run(tmp_path, restart_columns(envelope))
    assert_refused(capsys, tmp_path, "never settles")


def test_lo_restart_refuses_missing_tone(capsys, tmp_path):
    write_run(tmp_path, restart_columns(np.zeros(TIME.size)))
    assert_refused(capsys, tmp_path, "no 10 MHz output")


def test_lo_restart_refuses_charged_start(capsys, tmp_path):
    write_run(tmp_path, restart_columns(ramp_envelope(4e-6), mix_start=MIX_V))
    assert_refused(capsys, tmp_path, "was not discharged")


def test_lo_restart_refuses_short_run(capsys, tmp_path):
    write_run(tmp_path, restart_columns(ramp_envelope(4e-6)), keep=TIME <= 7e-6)
    assert_refused(capsys, tmp_path, "not inside the data")


def test_lo_restart_refuses_missing_column(capsys, tmp_path):
    columns = restart_columns(ramp_envelope(4e-6))
    del columns["gcm"]
    write_run(tmp_path, columns)
    assert_refused(capsys, tmp_path, "no column gcm")


@pytest.mark.parametrize("case", ["empty.dat", "garbled.dat", "truncated.dat", "no_header.dat"])
def test_lo_restart_refuses_bad_file(capsys, tmp_path, case):
    shutil.copy(CASES / case, tmp_path / "lo_restart.dat")
    assert_refused(capsys, tmp_path, "lo_restart.dat")


def test_lo_restart_refuses_missing_file(capsys, tmp_path):
    assert_refused(capsys, tmp_path, "lo_restart.dat: no such file")
