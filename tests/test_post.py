# ==============================================================================
#  test_post.py  --  chain bench figures and failures of model.post
# ==============================================================================

import cmath
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import post


ROOT    = Path(__file__).resolve().parents[1]
CASES   = Path(__file__).parent / "cases"

STEP_S  = 0.25e-9
STOP_S  = 3e-6
TIME    = np.arange(int(round(STOP_S / STEP_S)) + 1) * STEP_S

CHAIN_TONE_FIGURES  = ["ir_db", "gain_db", "wanted_gain_db", "image_gain_db",
                       "pre_in_gain_db", "idd_ma", "q_lag_deg", "gcm_drift_mv", "pre_i_gcm_drift_mv",
                       "pre_q_gcm_drift_mv", "ncas_ripple_mv", "mix_image_dbc", "filter_image_dbc"]
CHAIN_2TONE_FIGURES = ["pin_dbm", "iip3_dbm", "im3_low_dbc", "im3_high_dbc", "if1_iip3_dbm",
                       "mix_iip3_dbm", "pre_iip3_dbm"]
CHAIN_NOISE_FIGURES = ["vn_in_nv", "conv_gain_db"] + [f"{block}_share_nv" for block in
                       ("if1", "ppf1", "mix", "pre", "ppf2", "if2", "term", "bias", "lo",
                        "source", "load")] + ["passive_vn_nv"]


# ---- synthetic runs ----------------------------------------------------------

def cosine(peak, f, phase=0.0):
    return peak * np.cos(2 * np.pi * f * TIME + phase)


def write_wrdata(path, columns):
    names = ["time"] + list(columns)
    table = np.column_stack([TIME] + list(columns.values()))
    with open(path, "w") as handle:
        handle.write(" " + "".join(f"{name:<16}" for name in names) + "\n")
        np.savetxt(handle, table, fmt="% .8e", delimiter=" ")


def four_phase(f, passing, rejected):
    """Differential I and Q of a tone made of a passing part (Q lagging I by 90
    degrees) and a rejected part (Q leading), each given as a complex I phasor."""
    i = (abs(passing) * np.cos(2 * np.pi * f * TIME + np.angle(passing))
         + abs(rejected) * np.cos(2 * np.pi * f * TIME + np.angle(rejected)))
    q = (abs(passing) * np.cos(2 * np.pi * f * TIME + np.angle(passing) - np.pi / 2)
         + abs(rejected) * np.cos(2 * np.pi * f * TIME + np.angle(rejected) + np.pi / 2))
    return i, q


def sequence_columns(place, wanted, image_dbc, image_rejected):
    """Wanted tone at 10 MHz, image at 9 MHz whose passing part sits image_dbc
    under the wanted once both are referred to their inputs (0.01 and 0.02 V)."""
    image_passing = wanted * 2.0 * 10 ** (image_dbc / 20)
    wanted_i, wanted_q = four_phase(10e6, wanted * cmath.exp(0.7j), 0.02 * wanted)
    image_i, image_q   = four_phase(9e6, image_passing * cmath.exp(-1.2j), image_rejected)
    return {f"{place}_i": wanted_i + image_i, f"{place}_q": wanted_q + image_q}


def chain_tone_columns(image_rejection_db=55.0, q_lag_deg=90.0, idd_a=4.5e-3,
                       gcm_slope=1e3, mix_dbc=-40.0, filter_dbc=-60.0):
    wanted_in, image_in = 0.01, 0.02
    wanted_gain = 2.0
    image_gain  = wanted_gain * 10 ** (-image_rejection_db / 20)
    gate_phase  = 0.3
    return {
        "vin":  cosine(wanted_in, 188e6, 0.4) + cosine(image_in, 169e6, -1.0),
        "vout": (cosine(wanted_gain * wanted_in, 10e6, 1.1)
                 + cosine(image_gain * image_in, 9e6, 2.5)
                 + cosine(0.05, 178e6) + cosine(0.01, 188e6)),
        "idd":  idd_a + cosine(1e-3, 178e6) + cosine(2e-4, 10e6),
        "gi":   cosine(0.1, 10e6, gate_phase) + cosine(1e-3, 9e6),
        "gq":   cosine(0.1, 10e6, gate_phase - math.radians(q_lag_deg)) + cosine(1e-3, 9e6, 1.0),
        "gcm":  0.8 + gcm_slope * TIME + cosine(2e-3, 10e6),
        "pcm_i": 1.0 - 500.0 * TIME + cosine(1e-3, 19e6),
        "pcm_q": 1.0 + 2e3 * TIME,
        "ncas":  1.2 + cosine(0.5e-3, 19e6, 0.3) + cosine(0.2e-3, 10e6),
        **sequence_columns("mix", 0.1, mix_dbc, 0.05 * cmath.exp(2.0j)),
        **sequence_columns("filter", 0.2, filter_dbc, 0.01 * cmath.exp(-0.4j)),
    }


def write_chain_tone(folder, **options):
    write_wrdata(folder / "chain_tone.dat", chain_tone_columns(**options))


def two_tone_column(f_low, f_high, im3_dbc, fund=0.06):
    return (cosine(fund, f_low, 0.5) + cosine(fund, f_high, -0.3)
            + cosine(fund * 10 ** (im3_dbc / 20), 2 * f_low - f_high, 1.7)
            + cosine(fund * 10 ** (im3_dbc / 20), 2 * f_high - f_low, -0.8))


def write_chain_2tone(folder, low_dbc, high_dbc, vpk=math.sqrt(8e-4), if1_dbc=None,
                      mix_dbc=-70.0, pre_dbc=-60.0):
    fund_low, fund_high = 0.05, 0.04
    vout = (cosine(fund_low, 9e6, 0.2) + cosine(fund_high, 11e6, -0.7)
            + cosine(fund_low * 10 ** (low_dbc / 20), 7e6, 1.3)
            + cosine(fund_high * 10 ** (high_dbc / 20), 13e6, -2.1))
    vin  = cosine(0.014, 187e6) + cosine(0.014, 189e6, 0.5)
    vemf = cosine(vpk, 187e6, 0.1) + cosine(vpk, 189e6, 0.6)

    # IF1 amplifier output: 30 dB under the tones on the high side, 36 on the low
    vif1 = (cosine(0.08, 187e6, 0.3) + cosine(0.08, 189e6, -0.2)
            + cosine(0.08 * 10 ** (-36 / 20), 185e6, 0.9) + cosine(0.08 * 10 ** (-30 / 20), 191e6))
    if if1_dbc is not None:
        vif1 = two_tone_column(187e6, 189e6, if1_dbc)
    vmix = two_tone_column(9e6, 11e6, mix_dbc, fund=0.02)
    vpre = two_tone_column(9e6, 11e6, pre_dbc, fund=0.04)
    write_wrdata(folder / "chain_2tone.dat", {"vin": vin, "vout": vout, "vemf": vemf,
                                               "vif1": vif1, "vmix": vmix, "vpre": vpre})


NOISE_STATE_NAMES = ("ip_qp", "qp_in", "in_qn", "qn_ip")
NOISE_TOTAL_NV    = [30.0, 36.0, 42.0, 45.0]
NOISE_IF1_NV      = [20.0, 24.0, 28.0, 30.0]


def noise_printout(total_nv, if1_nv):
    """What 'print all > FILE' writes after .noise with a summary, named as
    ngspice names them: the IF1 part split over a MOSFET and a resistor, the
    rest on an IF2 filter resistor, each device followed by its parts."""
    first, second = if1_nv * 0.6, if1_nv * 0.8
    rest = math.sqrt(total_nv ** 2 - if1_nv ** 2)
    devices = {"onoise.m.xdut.xif1.xm1.msky130_fd_pr__nfet_01v8": (first, "."),
               "onoise_r.xdut.xif1.xr2.rbody":                    (second, "_"),
               "onoise_r.xdut.xppf2.x5.xr1.rbody":                (rest, "_")}
    lines = ["frequency = 1.000000e+07", f"inoise_spectrum = {total_nv * 3e-9:.6e}"]
    for name, (value, joint) in devices.items():
        lines += [f"{name} = {value * 1e-9:.6e}",
                  f"{name}{joint}thermal = {value * 1e-9:.6e}",
                  f"{name}{joint}1overf = {0.0:.6e}"]
    lines.append(f"onoise_spectrum = {total_nv * 1e-9:.6e}")
    return "\n".join(lines) + "\n"


def write_chain_noise(folder, totals=NOISE_TOTAL_NV, if1_parts=NOISE_IF1_NV):
    """The IF2 filter output carries half the output's signal and a quarter of
    its noise, all of it made in the filter."""
    columns = {"vin":     cosine(0.01, 188e6, 0.4),
               "vout":    cosine(0.03, 10e6, -0.9) + cosine(0.02, 178e6),
               "vfilter": cosine(0.015, 10e6, -0.2)}
    write_wrdata(folder / "chain_noise.dat", columns)
    for name, total, if1 in zip(NOISE_STATE_NAMES, totals, if1_parts):
        (folder / f"noise_{name}").write_text(noise_printout(total, if1))
        (folder / f"filter_{name}").write_text(noise_printout(total / 4, 0.0))


@pytest.fixture(scope="module")
def tone_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("chain_tone")
    write_chain_tone(folder)
    return folder


def run_post(capsys, bench, folder):
    code = post.main([bench, str(folder)])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def parse_figures(out):
    figures = {}
    for line in out.splitlines():
        name, equals, value = line.split(" ")
        assert equals == "="
        assert value == f"{float(value):.6g}"
        figures[name] = float(value)
    return figures


def assert_refused(capsys, bench, folder, message):
    code, out, err = run_post(capsys, bench, folder)
    assert code != 0
    assert out == ""
    assert message in err


# ---- frequency plan ----------------------------------------------------------

def test_frequency_plan():
    assert post.WANTED_OUT_HZ    == 10e6
    assert post.IMAGE_OUT_HZ     == 9e6
    assert post.TONE_LOW_OUT_HZ  == 9e6
    assert post.TONE_HIGH_OUT_HZ == 11e6
    assert post.IM3_LOW_OUT_HZ   == 7e6
    assert post.IM3_HIGH_OUT_HZ  == 13e6


# ---- chain_tone --------------------------------------------------------------

def test_chain_tone_known_figures(capsys, tone_run):
    code, out, err = run_post(capsys, "chain_tone", tone_run)
    assert code == 0, err

    figures = parse_figures(out)

    assert list(figures) == CHAIN_TONE_FIGURES
    assert figures["ir_db"]          == pytest.approx(55.0, abs=0.01)
    assert figures["gain_db"]        == pytest.approx(20 * math.log10(2.0), abs=0.01)
    assert figures["wanted_gain_db"] == figures["gain_db"]
    assert figures["image_gain_db"]  == pytest.approx(20 * math.log10(2.0) - 55.0, abs=0.01)
    # I at the mixer outputs: 0.1 V passing at 0.7 rad plus 2 mV rejected, over 10 mV in
    assert figures["pre_in_gain_db"] == pytest.approx(
        20 * math.log10(abs(0.1 * cmath.exp(0.7j) + 0.002) / 0.01), abs=0.01)
    assert figures["idd_ma"]         == pytest.approx(4.5, abs=1e-3)
    assert figures["q_lag_deg"]      == pytest.approx(90.0, abs=0.01)
    assert figures["gcm_drift_mv"]   == pytest.approx(1.8, abs=1e-3)
    assert figures["pre_i_gcm_drift_mv"] == pytest.approx(-0.9, abs=1e-3)
    assert figures["pre_q_gcm_drift_mv"] == pytest.approx(3.6, abs=1e-3)
    assert figures["ncas_ripple_mv"]     == pytest.approx(1.4, abs=0.02)
    assert figures["mix_image_dbc"]      == pytest.approx(-40.0, abs=0.01)
    assert figures["filter_image_dbc"]   == pytest.approx(-60.0, abs=0.01)


@pytest.mark.parametrize("mix_dbc, filter_dbc", [(-70.0, -35.0), (-35.0, -70.0)])
def test_chain_tone_sequence_content_in_both_orders(capsys, tmp_path, mix_dbc, filter_dbc):
    write_chain_tone(tmp_path, mix_dbc=mix_dbc, filter_dbc=filter_dbc)
    code, out, err = run_post(capsys, "chain_tone", tmp_path)
    assert code == 0, err

    figures = parse_figures(out)

    assert figures["mix_image_dbc"]    == pytest.approx(mix_dbc, abs=0.01)
    assert figures["filter_image_dbc"] == pytest.approx(filter_dbc, abs=0.01)


def test_chain_tone_sequence_ignores_rejected_image(capsys, tmp_path):
    """A rejected image 8 dB over the wanted must not show in the passing part."""
    columns = chain_tone_columns()
    columns.update(sequence_columns("mix", 0.1, -50.0, 0.5))
    write_wrdata(tmp_path / "chain_tone.dat", columns)
    code, out, err = run_post(capsys, "chain_tone", tmp_path)
    assert code == 0, err
    assert parse_figures(out)["mix_image_dbc"] == pytest.approx(-50.0, abs=0.01)


@pytest.mark.parametrize("column", ["pcm_q", "mix_i", "filter_q", "ncas"])
def test_chain_tone_refuses_missing_tap(capsys, tmp_path, column):
    columns = chain_tone_columns()
    del columns[column]
    write_wrdata(tmp_path / "chain_tone.dat", columns)
    assert_refused(capsys, "chain_tone", tmp_path, f"no column {column}")


@pytest.mark.parametrize("rejection", [40.0, 62.5])
def test_chain_tone_other_rejection(capsys, tmp_path, rejection):
    write_chain_tone(tmp_path, image_rejection_db=rejection)
    code, out, err = run_post(capsys, "chain_tone", tmp_path)
    assert code == 0, err
    assert parse_figures(out)["ir_db"] == pytest.approx(rejection, abs=0.01)


def test_chain_tone_q_leading_reads_negative(capsys, tmp_path):
    write_chain_tone(tmp_path, q_lag_deg=-90.0, gcm_slope=-2e3)
    code, out, err = run_post(capsys, "chain_tone", tmp_path)
    assert code == 0, err

    figures = parse_figures(out)

    assert figures["q_lag_deg"]    == pytest.approx(-90.0, abs=0.01)
    assert figures["gcm_drift_mv"] == pytest.approx(-3.6, abs=1e-3)


def test_chain_tone_refuses_negative_supply_current(capsys, tmp_path):
    write_chain_tone(tmp_path, idd_a=-4.5e-3)
    assert_refused(capsys, "chain_tone", tmp_path, "is not positive")


def test_chain_tone_refuses_missing_column(capsys, tmp_path):
    columns = chain_tone_columns()
    del columns["gq"]
    write_wrdata(tmp_path / "chain_tone.dat", columns)
    assert_refused(capsys, "chain_tone", tmp_path, "no column gq")


def test_chain_tone_refuses_short_run(capsys, tmp_path):
    columns = chain_tone_columns()
    keep    = TIME <= 2.5e-6
    path    = tmp_path / "chain_tone.dat"
    names   = ["time"] + list(columns)
    table   = np.column_stack([TIME[keep]] + [values[keep] for values in columns.values()])
    with open(path, "w") as handle:
        handle.write(" " + "  ".join(names) + "\n")
        np.savetxt(handle, table, fmt="% .8e")
    assert_refused(capsys, "chain_tone", tmp_path, "not inside the data")


@pytest.mark.parametrize("case", ["empty.dat", "garbled.dat", "truncated.dat", "ragged.dat",
                                  "time_backwards.dat", "no_header.dat"])
def test_chain_tone_refuses_bad_file(capsys, tmp_path, case):
    shutil.copy(CASES / case, tmp_path / "chain_tone.dat")
    assert_refused(capsys, "chain_tone", tmp_path, "chain_tone.dat")


def test_chain_tone_refuses_missing_file(capsys, tmp_path):
    assert_refused(capsys, "chain_tone", tmp_path, "chain_tone.dat: no such file")


# ---- chain_2tone -------------------------------------------------------------

@pytest.mark.parametrize("low_dbc, high_dbc", [(-50.0, -44.0), (-44.0, -50.0)])
def test_chain_2tone_picks_worse_side(capsys, tmp_path, low_dbc, high_dbc):
    write_chain_2tone(tmp_path, low_dbc, high_dbc)
    code, out, err = run_post(capsys, "chain_2tone", tmp_path)
    assert code == 0, err

    figures = parse_figures(out)

    # At -30 dBm per tone the worse product, 44 dB down, puts IIP3 at -8 dBm.
    assert list(figures)[:7] == CHAIN_2TONE_FIGURES
    assert figures["pin_dbm"]      == pytest.approx(-30.0, abs=1e-4)
    assert figures["iip3_dbm"]     == pytest.approx(-8.0, abs=0.01)
    assert figures["im3_low_dbc"]  == pytest.approx(low_dbc, abs=0.01)
    assert figures["im3_high_dbc"] == pytest.approx(high_dbc, abs=0.01)
    assert figures["if1_iip3_dbm"] == pytest.approx(-15.0, abs=0.01)


def test_chain_2tone_block_shares(capsys, tmp_path):
    """Taps at 0, -2, -5 and -8 dBm: shares of 1, 0.585, 1.577 and 3.148 per mW."""
    write_chain_2tone(tmp_path, -44.0, -50.0, if1_dbc=-60.0, mix_dbc=-56.0, pre_dbc=-50.0)
    code, out, err = run_post(capsys, "chain_2tone", tmp_path)
    assert code == 0, err

    figures = parse_figures(out)

    inverse = [10 ** (-level / 10) for level in (0.0, -2.0, -5.0, -8.0)]
    shares  = [inverse[0]] + [b - a for a, b in zip(inverse, inverse[1:])]
    assert figures["if1_iip3_dbm"] == pytest.approx(0.0, abs=0.01)
    assert figures["mix_iip3_dbm"] == pytest.approx(-2.0, abs=0.01)
    assert figures["pre_iip3_dbm"] == pytest.approx(-5.0, abs=0.01)
    assert figures["iip3_dbm"]     == pytest.approx(-8.0, abs=0.01)
    for block, share in zip(("if1", "passive", "pre", "rest"), shares):
        assert figures[f"{block}_iip3_share_dbm"] == pytest.approx(-10 * math.log10(share), abs=0.01)
        assert figures[f"{block}_iip3_fraction"]  == pytest.approx(share / inverse[3], abs=1e-4)
    assert figures["pre_iip3_share_dbm"] == pytest.approx(-1.98, abs=0.01)


def test_chain_2tone_negative_share_has_fraction_only(capsys, tmp_path):
    """The pre-amplifier tap at -10 dBm is worse than the chain output at -8 dBm."""
    write_chain_2tone(tmp_path, -44.0, -50.0, if1_dbc=-60.0, mix_dbc=-56.0, pre_dbc=-40.0)
    code, out, err = run_post(capsys, "chain_2tone", tmp_path)
    assert code == 0, err

    figures = parse_figures(out)

    assert "rest_iip3_share_dbm" not in figures
    assert figures["rest_iip3_fraction"] == pytest.approx((10 ** 0.8 - 10) / 10 ** 0.8, abs=1e-4)
    assert figures["pre_iip3_share_dbm"] == pytest.approx(-10 * math.log10(10 - 10 ** 0.2), abs=0.01)
    assert sum(value for name, value in figures.items()
               if name.endswith("_fraction")) == pytest.approx(1.0, abs=1e-4)


def test_chain_2tone_follows_source_level(capsys, tmp_path):
    write_chain_2tone(tmp_path, -50.0, -44.0, vpk=2 * math.sqrt(8e-4))
    code, out, err = run_post(capsys, "chain_2tone", tmp_path)
    assert code == 0, err

    figures = parse_figures(out)

    assert figures["pin_dbm"]  == pytest.approx(-30.0 + 20 * math.log10(2), abs=1e-4)
    assert figures["iip3_dbm"] == pytest.approx(-8.0 + 20 * math.log10(2), abs=0.01)


def test_chain_2tone_refuses_missing_source(capsys, tmp_path):
    write_chain_2tone(tmp_path, -50.0, -44.0)
    columns = {"vin": cosine(0.014, 187e6), "vout": cosine(0.05, 9e6)}
    write_wrdata(tmp_path / "chain_2tone.dat", columns)
    assert_refused(capsys, "chain_2tone", tmp_path, "no column vemf")


@pytest.mark.parametrize("column", ["vmix", "vpre"])
def test_chain_2tone_refuses_missing_tap(capsys, tmp_path, column):
    write_chain_2tone(tmp_path, -50.0, -44.0)
    path = tmp_path / "chain_2tone.dat"
    columns = {"vin": cosine(0.014, 187e6), "vout": cosine(0.05, 9e6),
               "vemf": cosine(0.028, 187e6), "vif1": cosine(0.08, 187e6),
               "vmix": cosine(0.02, 9e6), "vpre": cosine(0.04, 9e6)}
    del columns[column]
    write_wrdata(path, columns)
    assert_refused(capsys, "chain_2tone", tmp_path, f"no column {column}")


def test_chain_2tone_refuses_silent_source(capsys, tmp_path):
    write_chain_2tone(tmp_path, -50.0, -44.0, vpk=0.0)
    assert_refused(capsys, "chain_2tone", tmp_path, "must be finite and positive")


def test_chain_2tone_refuses_missing_product(capsys, tmp_path):
    write_chain_2tone(tmp_path, -50.0, -44.0)
    columns = {"vin":  cosine(0.014, 187e6),
               "vout": cosine(0.05, 9e6) + cosine(0.04, 11e6),
               "vemf": cosine(0.028, 187e6) + cosine(0.028, 189e6),
               "vif1": cosine(0.08, 187e6) + cosine(0.08, 189e6)
                       + cosine(1e-4, 185e6) + cosine(1e-4, 191e6),
               "vmix": two_tone_column(9e6, 11e6, -70.0),
               "vpre": two_tone_column(9e6, 11e6, -60.0)}
    write_wrdata(tmp_path / "chain_2tone.dat", columns)
    assert_refused(capsys, "chain_2tone", tmp_path, "IM3 at 7 MHz")


def test_chain_2tone_accepts_low_product(capsys, tmp_path):
    write_chain_2tone(tmp_path, -100.0, -110.0)
    code, out, err = run_post(capsys, "chain_2tone", tmp_path)
    assert code == 0, err
    assert parse_figures(out)["iip3_dbm"] == pytest.approx(20.0, abs=0.01)


# ---- chain_noise -------------------------------------------------------------

def test_chain_noise_known_figures(capsys, tmp_path):
    write_chain_noise(tmp_path)
    code, out, err = run_post(capsys, "chain_noise", tmp_path)
    assert code == 0, err

    figures = parse_figures(out)

    total_rms = math.sqrt(sum(value ** 2 for value in NOISE_TOTAL_NV) / 4)
    if1_rms   = math.sqrt(sum(value ** 2 for value in NOISE_IF1_NV) / 4)
    rest_rms  = math.sqrt(total_rms ** 2 - if1_rms ** 2)
    assert list(figures) == CHAIN_NOISE_FIGURES
    assert figures["conv_gain_db"]  == pytest.approx(20 * math.log10(3.0), abs=1e-4)
    assert figures["vn_in_nv"]      == pytest.approx(total_rms / 3.0, rel=1e-5)
    assert figures["if1_share_nv"]  == pytest.approx(if1_rms / 3.0, rel=1e-5)
    assert figures["ppf2_share_nv"] == pytest.approx(rest_rms / 3.0, rel=1e-5)
    assert figures["if2_share_nv"]  == 0.0
    assert figures["passive_vn_nv"] == pytest.approx(total_rms / 4 / 1.5, rel=1e-5)


def test_chain_noise_counts_only_whole_devices(capsys, tmp_path):
    write_chain_noise(tmp_path, [30.0] * 4, [20.0] * 4)
    code, out, err = run_post(capsys, "chain_noise", tmp_path)
    assert code == 0, err
    assert parse_figures(out)["if1_share_nv"] == pytest.approx(20.0 / 3.0, rel=1e-5)


def test_chain_noise_lists_bench_resistors(capsys, tmp_path):
    write_chain_noise(tmp_path)
    state = tmp_path / "noise_ip_qp"
    text = state.read_text().replace("onoise_r.xdut.xppf2.x5.xr1.rbody", "onoise_rsp")
    state.write_text(text)
    code, out, err = run_post(capsys, "chain_noise", tmp_path)
    assert code == 0, err
    assert parse_figures(out)["source_share_nv"] > 0


@pytest.mark.parametrize("edit, message", [
    (lambda text: "",                                            "empty file"),
    (lambda text: text.replace("onoise_spectrum", "onoise_sum"), "no onoise_spectrum"),
    (lambda text: "\n".join(line for line in text.splitlines()
                            if "xdut" not in line),              "no noise of any device"),
    (lambda text: text + "onoise_spectrum = 1e-9\n",             "given twice"),
    (lambda text: text.replace(" = ", " ", 1),                   "expected 'name = value'"),
    (lambda text: text.replace("e-08", "eO8", 1),                "is not a number"),
    (lambda text: text.replace("frequency = 1.000000e+07",
                               "frequency = inf"),               "is not finite"),
    (lambda text: text.replace("onoise_spectrum = 3.600000e-08",
                               "onoise_spectrum = 1.000000e-08"), "add up to"),
    (lambda text: text.replace("onoise_r.xdut.xppf2", "onoise_r.xdut.xnew"), "no known block"),
])
def test_chain_noise_refuses_bad_state(capsys, tmp_path, edit, message):
    write_chain_noise(tmp_path)
    state = tmp_path / "noise_qp_in"
    state.write_text(edit(state.read_text()))
    assert_refused(capsys, "chain_noise", tmp_path, message)


def test_chain_noise_takes_a_nan_part(capsys, tmp_path):
    write_chain_noise(tmp_path)
    code, out, err = run_post(capsys, "chain_noise", tmp_path)
    assert code == 0, err
    clean = parse_figures(out)

    state = tmp_path / "noise_ip_qp"
    part = "onoise.m.xdut.xif1.xm1.msky130_fd_pr__nfet_01v8.1overf = 0.000000e+00"
    assert part in state.read_text()
    state.write_text(state.read_text().replace(part, part.replace("0.000000e+00", "-nan")))
    code, out, err = run_post(capsys, "chain_noise", tmp_path)
    assert code == 0, err
    assert parse_figures(out) == clean


@pytest.mark.parametrize("name", ["onoise.m.xdut.xif1.xm1.msky130_fd_pr__nfet_01v8",
                                  "onoise_spectrum", "inoise_spectrum"])
def test_chain_noise_refuses_a_nan_total(capsys, tmp_path, name):
    write_chain_noise(tmp_path)
    state = tmp_path / "filter_qn_ip"
    lines = [f"{name} = -nan" if line.startswith(f"{name} = ") else line
             for line in state.read_text().splitlines()]
    assert f"{name} = -nan" in lines
    state.write_text("\n".join(lines) + "\n")
    assert_refused(capsys, "chain_noise", tmp_path, "is not finite")


@pytest.mark.parametrize("name", ["noise_qn_ip", "filter_in_qn"])
def test_chain_noise_refuses_missing_state(capsys, tmp_path, name):
    write_chain_noise(tmp_path)
    (tmp_path / name).unlink()
    assert_refused(capsys, "chain_noise", tmp_path, f"{name}: no such file")


# ---- command line ------------------------------------------------------------

def run_module(arguments, environment):
    return subprocess.run([sys.executable, "-m", "model.post"] + arguments, cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=60)


def plain_environment():
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    return environment


def test_module_reads_signoff_dir(tone_run):
    environment = plain_environment()
    environment["SIGNOFF_DIR"] = str(tone_run)

    result = run_module(["chain_tone"], environment)

    assert result.returncode == 0, result.stderr
    assert list(parse_figures(result.stdout)) == CHAIN_TONE_FIGURES


def test_module_fails_without_folder():
    result = run_module(["chain_tone"], plain_environment())
    assert result.returncode != 0
    assert result.stdout == ""
    assert "give FOLDER or set SIGNOFF_DIR" in result.stderr


def test_module_fails_on_garbled_file(tmp_path):
    shutil.copy(CASES / "garbled.dat", tmp_path / "chain_tone.dat")
    result = run_module(["chain_tone", str(tmp_path)], plain_environment())
    assert result.returncode != 0
    assert result.stdout == ""
    assert "non-numeric field" in result.stderr


def test_main_refuses_missing_folder(capsys, tmp_path):
    assert_refused(capsys, "chain_noise", tmp_path / "absent", "no such run folder")


def test_main_refuses_unknown_bench(capsys, tmp_path):
    with pytest.raises(SystemExit) as caught:
        post.main(["chain_tones", str(tmp_path)])
    captured = capsys.readouterr()
    assert caught.value.code != 0
    assert captured.out == ""
    assert "invalid choice" in captured.err


# ---- tone pairs --------------------------------------------------------------

def band_edge_data(wanted_gain_db=8.0, image_gain_db=-55.0):
    """Wanted 192 MHz in, 14 MHz out; image 163 MHz in, 15 MHz out."""
    wanted_in, image_in = 0.014, 0.02
    columns = {"vin":  cosine(wanted_in, 192e6, 0.2) + cosine(image_in, 163e6, 1.3),
               "vout": (cosine(wanted_in * 10 ** (wanted_gain_db / 20), 14e6, -0.6)
                        + cosine(image_in * 10 ** (image_gain_db / 20), 15e6, 0.9)
                        + cosine(0.02, 178e6))}
    return {"time": TIME, **columns}


def test_tone_pair_known_figures():
    figures = post.tone_pair(band_edge_data(), 192e6, 163e6)
    assert figures["wanted_gain_db"] == pytest.approx(8.0, abs=0.01)
    assert figures["image_gain_db"] == pytest.approx(-55.0, abs=0.05)
    assert figures["ir_db"] == pytest.approx(63.0, abs=0.05)


def test_tone_pair_reads_the_image_bin_not_the_wanted_one():
    figures = post.tone_pair(band_edge_data(wanted_gain_db=-50.0, image_gain_db=6.0), 192e6, 163e6)
    assert figures["ir_db"] == pytest.approx(-56.0, abs=0.05)


def test_tone_pair_refuses_tones_on_one_side():
    with pytest.raises(post.MeasureError, match="straddle"):
        post.tone_pair(band_edge_data(), 163e6, 192e6)


def test_tone_pair_refuses_one_bin():
    with pytest.raises(post.MeasureError, match="both land"):
        post.tone_pair(band_edge_data(), 192e6, 164e6)


# ---- chain_band --------------------------------------------------------------

BAND_FIGURES = ["wanted_gain_db", "image_gain_db", "wanted_if2_mhz", "image_if2_mhz"]


def write_band(folder, **options):
    data = band_edge_data(**options)
    write_wrdata(folder / "chain_tone.dat", {name: data[name] for name in ("vin", "vout")})


@pytest.fixture
def band_tones(monkeypatch):
    monkeypatch.setenv("SIGNOFF_FT1", "192000000.0")
    monkeypatch.setenv("SIGNOFF_FT2", "163000000.0")
    return monkeypatch


def test_chain_band_known_figures(capsys, tmp_path, band_tones):
    write_band(tmp_path)
    code, out, err = run_post(capsys, "chain_band", tmp_path)
    assert code == 0, err
    figures = parse_figures(out)
    assert list(figures) == BAND_FIGURES
    assert figures["wanted_gain_db"] == pytest.approx(8.0, abs=0.01)
    assert figures["image_gain_db"] == pytest.approx(-55.0, abs=0.05)
    assert figures["wanted_if2_mhz"] == 14.0
    assert figures["image_if2_mhz"] == -15.0


def test_chain_band_keeps_wanted_and_image_apart(capsys, tmp_path, band_tones):
    write_band(tmp_path, wanted_gain_db=-50.0, image_gain_db=6.0)
    code, out, err = run_post(capsys, "chain_band", tmp_path)
    assert code == 0, err
    figures = parse_figures(out)
    assert figures["wanted_gain_db"] == pytest.approx(-50.0, abs=0.05)
    assert figures["image_gain_db"] == pytest.approx(6.0, abs=0.01)


def test_chain_band_reads_other_pair(capsys, tmp_path, monkeypatch):
    # wanted +10 MHz, image -9 MHz: the tones of chain_tone itself
    write_chain_tone(tmp_path, image_rejection_db=61.0)
    monkeypatch.setenv("SIGNOFF_FT1", "188e6")
    monkeypatch.setenv("SIGNOFF_FT2", "169e6")
    code, out, err = run_post(capsys, "chain_band", tmp_path)
    assert code == 0, err
    figures = parse_figures(out)
    assert figures["wanted_gain_db"] == pytest.approx(20 * math.log10(2.0), abs=0.01)
    assert figures["wanted_gain_db"] - figures["image_gain_db"] == pytest.approx(61.0, abs=0.05)
    assert (figures["wanted_if2_mhz"], figures["image_if2_mhz"]) == (10.0, -9.0)


@pytest.mark.parametrize("name", ["SIGNOFF_FT1", "SIGNOFF_FT2"])
def test_chain_band_refuses_missing_tone(capsys, tmp_path, band_tones, name):
    write_band(tmp_path)
    band_tones.delenv(name)
    assert_refused(capsys, "chain_band", tmp_path, f"{name} is not set")


@pytest.mark.parametrize("text, message", [
    ("",           "is not set"),
    ("192 MHz",    "is not a number"),
    ("192meg",     "is not a number"),
    ("nan",        "is not a positive frequency"),
    ("-192e6",     "is not a positive frequency"),
    ("192.5e6",    "off the 1 MHz grid"),
])
@pytest.mark.parametrize("name", ["SIGNOFF_FT1", "SIGNOFF_FT2"])
def test_chain_band_refuses_garbled_tone(capsys, tmp_path, band_tones, name, text, message):
    write_band(tmp_path)
    band_tones.setenv(name, text)
    assert_refused(capsys, "chain_band", tmp_path, f"{name} ")
    assert_refused(capsys, "chain_band", tmp_path, message)


def test_chain_band_refuses_swapped_tones(capsys, tmp_path, band_tones):
    write_band(tmp_path)
    band_tones.setenv("SIGNOFF_FT1", "163e6")
    band_tones.setenv("SIGNOFF_FT2", "192e6")
    assert_refused(capsys, "chain_band", tmp_path, "do not straddle the LO")


def test_chain_band_refuses_missing_file(capsys, tmp_path, band_tones):
    assert_refused(capsys, "chain_band", tmp_path, "chain_tone.dat: no such file")


def test_chain_band_refuses_missing_column(capsys, tmp_path, band_tones):
    data = band_edge_data()
    write_wrdata(tmp_path / "chain_tone.dat", {"vin": data["vin"]})
    assert_refused(capsys, "chain_band", tmp_path, "no column vout")


@pytest.mark.parametrize("case", ["garbled.dat", "truncated.dat", "empty.dat"])
def test_chain_band_refuses_bad_file(capsys, tmp_path, band_tones, case):
    shutil.copy(CASES / case, tmp_path / "chain_tone.dat")
    code, out, err = run_post(capsys, "chain_band", tmp_path)
    assert code != 0
    assert out == ""
    assert "chain_tone.dat" in err


def test_module_band_reads_environment(tmp_path):
    write_band(tmp_path)
    environment = plain_environment()
    environment.update(SIGNOFF_DIR=str(tmp_path), SIGNOFF_FT1="192000000.0", SIGNOFF_FT2="163000000.0")
    result = run_module(["chain_band"], environment)
    assert result.returncode == 0, result.stderr
    assert parse_figures(result.stdout)["image_if2_mhz"] == -15.0

    del environment["SIGNOFF_FT2"]
    result = run_module(["chain_band"], environment)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "SIGNOFF_FT2 is not set" in result.stderr


def test_chain_band_refuses_tone_absent_from_input(capsys, tmp_path, band_tones):
    # the deck ran at its own 188 MHz, not at the 192 MHz asked for
    write_chain_tone(tmp_path)
    band_tones.setenv("SIGNOFF_FT2", "169e6")
    assert_refused(capsys, "chain_band", tmp_path, "no input tone at 192 MHz")
