# ==============================================================================
#  test_spread.py  --  mismatch yield of model.spread
# ==============================================================================

import cmath
import math
from pathlib import Path

import numpy as np
import pytest

from model import classes, spread, system
from model.measure import MeasureError


DB_PER_NEPER = 20 / math.log(10)
EULER_GAMMA  = 0.5772156649015329
MANY_DRAWS   = 200000

NOMINAL      = 2.2e-4 * cmath.exp(1.0j)
SLOPE        = 1.95


# ---- synthetic runs ----------------------------------------------------------

def command_log(leak, level=0.6, supply=1.8, cpu=240.0, ir_db=None):
    ir_db = -20 * math.log10(abs(leak)) if ir_db is None else ir_db
    return ("Circuit: model ac ip_qp\n"
            f"leak_re = {leak.real:.6g}\nleak_im = {leak.imag:.6g}\nir_db = {ir_db:.6g}\n"
            f"switch_level_v = {level:g}\nsupply_v = {supply:g}\ncpu_s = {cpu:g}\n")


def write_run(folder, text, corner="tt"):
    log = Path(folder) / "spec" / spread.BENCH / corner / "command.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(text)
    return Path(folder)


def write_ron(folder, ohms):
    log = Path(folder) / "spec" / "switch_op" / "tt_level_0.6" / "run.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(f"vth_v = 8.18e-01\nron_ohm = {ohms!r}\n")


# ---- images --------------------------------------------------------------------

def test_images_of_a_line_and_a_circle():
    value = 3e-5 * cmath.exp(0.4j)
    line = classes.MismatchClass("line", 4, "line", "resistor", "a.spice:x1", "XR1", (0.05,), "")
    circle = classes.MismatchClass("circle", 8, "circle", "resistor", "mixer_core", "XR1", (0.02,), "")

    assert spread.images(line, value) == pytest.approx([value, -value, value, -value])
    assert spread.images(circle, value) == pytest.approx([value, 1j * value, -value, -1j * value] * 2)


@pytest.mark.parametrize("count, spread_name", [(3, "line"), (6, "circle"), (4, "plane")])
def test_images_refuse_a_count_or_spread_off_the_symmetry(count, spread_name):
    mismatch_class = classes.MismatchClass("odd", count, spread_name, "resistor", "mixer_core", "XR1", (0.02,), "")
    with pytest.raises(MeasureError):
        spread.images(mismatch_class, 1e-5)


# ---- known answers -------------------------------------------------------------

def test_one_element_on_a_line_about_no_nominal_leak():
    # |leak| = |a| |z| is half-normal: the rejection averages -20 log10 |a| plus
    # (10 / ln 10)(gamma + ln 2), and its sigma is (20 / ln 10) pi / sqrt(8).
    coefficient = 1e-3 * cmath.exp(0.4j)
    values = spread.rejection_db(spread.draw_leaks(0.0, [coefficient], MANY_DRAWS, 3))

    assert float(np.mean(values)) == pytest.approx(60 + DB_PER_NEPER * (EULER_GAMMA + math.log(2)) / 2, abs=0.08)
    assert float(np.std(values, ddof=1)) == pytest.approx(DB_PER_NEPER * math.pi / math.sqrt(8), abs=0.1)


def test_four_elements_on_a_circle_about_no_nominal_leak():
    # A circular leak of rms s averages -20 log10 s + (10 / ln 10) gamma, with a
    # sigma of (10 / ln 10) pi / sqrt(6).
    mismatch_class = classes.MismatchClass("ring", 4, "circle", "resistor", "mixer_core", "XR1", (0.02,), "")
    terms = spread.images(mismatch_class, 0.5e-3)
    values = spread.rejection_db(spread.draw_leaks(0.0, terms, MANY_DRAWS, 4))

    assert float(np.mean(values)) == pytest.approx(60 + DB_PER_NEPER / 2 * EULER_GAMMA, abs=0.05)
    assert float(np.std(values, ddof=1)) == pytest.approx(DB_PER_NEPER / 2 * math.pi / math.sqrt(6), abs=0.05)


@pytest.mark.parametrize("angle_deg", [0.0, 60.0, 120.0, 180.0])
def test_small_spread_about_a_large_nominal_leak(angle_deg):
    # IR is nearly normal about -20 log10 |L0| with sigma (20 / ln 10) |a| / |L0| |cos angle|.
    nominal = 1e-3 * cmath.exp(0.3j)
    coefficient = 1e-5 * cmath.exp(0.3j + 1j * math.radians(angle_deg))
    values = spread.rejection_db(spread.draw_leaks(nominal, [coefficient], MANY_DRAWS, 5))

    expected = DB_PER_NEPER * 1e-5 / 1e-3 * abs(math.cos(math.radians(angle_deg)))
    assert float(np.mean(values)) == pytest.approx(60.0, abs=2e-3)
    assert float(np.std(values, ddof=1)) == pytest.approx(expected, rel=0.02)


def test_spread_across_a_large_nominal_leak_is_second_order():
    values = spread.rejection_db(spread.draw_leaks(1e-3, [1e-5j], MANY_DRAWS, 6))

    assert float(np.std(values, ddof=1)) < 0.002
    assert float(np.max(values)) <= 60.0 + 1e-9


def test_prediction_is_fixed_by_its_seed():
    terms = [2e-4, 1e-4j, -0.5e-4]
    first = spread.predict(NOMINAL, terms)
    again = spread.predict(NOMINAL, terms)
    other = spread.predict(NOMINAL, terms, seed=spread.PREDICTION_SEED + 7)

    assert first == again
    assert first != other
    least, mean, sigma = first
    assert least < mean and sigma > 0


def test_scatter_brackets_the_sigma_of_a_large_nominal_leak():
    sigma = DB_PER_NEPER * 1e-5 / 1e-3
    least, mean, spread_sigma = spread.scatter(1e-3, [1e-5], sets=400)

    assert spread_sigma[0] < sigma < spread_sigma[2]
    assert mean[0] < 60.0 < mean[2]
    # The mean of 100 draws scatters by sigma / 10.
    assert mean[2] - mean[0] == pytest.approx(2 * 1.645 * sigma / 10, rel=0.2)
    assert least[1] < mean[0]


@pytest.mark.parametrize("values", [[60.0, 70.0], [70.0, 60.0]])
def test_record_figures_in_both_orders(values):
    least, mean, sigma = spread.record_figures(values)

    assert least == 60.0
    assert mean == pytest.approx(65.0)
    assert sigma == pytest.approx(math.sqrt(50.0))


@pytest.mark.parametrize("values", [[60.0], [60.0, float("nan")], [[60.0, 61.0]]])
def test_record_figures_refuse_bad_records(values):
    with pytest.raises(MeasureError):
        spread.record_figures(values)


@pytest.mark.parametrize("nominal, terms, draws", [(1e-4, [], 100), (1e-4, [0.0, 0.0], 100),
                                                   (float("nan"), [1e-5], 100), (1e-4, [1e-5], 1)])
def test_draws_refuse_bad_input(nominal, terms, draws):
    with pytest.raises(MeasureError):
        spread.draw_leaks(nominal, terms, draws, 1)


def test_rejection_refuses_a_leak_under_the_floor():
    with pytest.raises(MeasureError, match="under"):
        spread.rejection_db([1e-4, 1e-12])


# ---- model leak ----------------------------------------------------------------

def test_model_leak_is_image_over_wanted(monkeypatch):
    outputs = {188e6: 2.0 * cmath.exp(0.5j), 169e6: 2e-4 * cmath.exp(-1.0j)}
    monkeypatch.setattr(system, "chain_output", lambda blocks, rf_hz: {"output": outputs[rf_hz]})
    model = type("Model", (), {"lo_hz": 178e6})()

    value = spread.model_leak(model, 188e6, 169e6)

    assert value == pytest.approx(1e-4 * cmath.exp(-1.5j))


# ---- reading the runs ----------------------------------------------------------

def test_read_run_known_answer(tmp_path):
    values = spread.read_run(write_run(tmp_path, command_log(NOMINAL)))

    assert values["leak"] == pytest.approx(NOMINAL, rel=1e-5)
    assert values["switch_level_v"] == pytest.approx(0.6)
    assert values["cpu_s"] == pytest.approx(240.0)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("leak_im", "leak_imag"), "no leak_im"),
    (lambda text: text.replace("e-05", "O-05", 1), "not a number"),
    (lambda text: text.replace("cpu_s = 240", "cpu_s = nan"), "not a number"),
    (lambda text: text + "leak_re = 1e-4\n", "twice"),
    (lambda text: "", "no leak_re"),
])
def test_read_run_refuses_garbled_output(tmp_path, edit, message):
    text = command_log(2.2e-5 * cmath.exp(1.0j))
    with pytest.raises(MeasureError, match=message):
        spread.read_run(write_run(tmp_path, edit(text)))


def test_read_run_refuses_a_leak_that_disagrees_with_its_rejection(tmp_path):
    with pytest.raises(MeasureError, match="not its ir_db"):
        spread.read_run(write_run(tmp_path, command_log(NOMINAL, ir_db=75.0)))


def test_read_run_refuses_missing_and_doubled_runs(tmp_path):
    with pytest.raises(MeasureError, match="0 model_blocks command logs"):
        spread.read_run(tmp_path)
    write_run(tmp_path, command_log(NOMINAL), "tt")
    write_run(tmp_path, command_log(NOMINAL), "tt_sample_1")
    with pytest.raises(MeasureError, match="2 model_blocks command logs"):
        spread.read_run(tmp_path)


def test_switch_drive_from_the_nominal_run(tmp_path):
    write_run(tmp_path, command_log(NOMINAL, level=0.648, supply=1.98))

    assert spread.switch_drive(tmp_path, 0.01) == pytest.approx((0.648, 1.98, 1.97))
    with pytest.raises(MeasureError, match="positive"):
        spread.switch_drive(tmp_path, 0.0)


def test_switch_drive_refuses_a_level_outside_the_supply(tmp_path):
    write_run(tmp_path, command_log(NOMINAL, level=2.1, supply=1.8))
    with pytest.raises(MeasureError, match="inside the supply"):
        spread.switch_drive(tmp_path, 0.01)


# ---- records -------------------------------------------------------------------

def test_parse_record():
    assert spread.parse_record("ff_hot:61.2,70.7,7.29") == ("ff_hot", (61.2, 70.7, 7.29))


@pytest.mark.parametrize("text", ["tt:62.9,71.8", "62.9,71.8,6.04", "tt:72.9,71.8,6.04", "tt:62.9,71.8,0",
                                  "tt:62.9,71.8,6.O4"])
def test_parse_record_refuses_bad_text(text):
    with pytest.raises(MeasureError):
        spread.parse_record(text)


# ---- scratch configuration -----------------------------------------------------

CONFIG = """include = "signoff/wurquadmix.limits.toml"

[library]
cells = ["if2_pre", "mixer_core"]

[[bench]]
name    = "model"
command = "python3 -m model.bench"
cell    = ["if2_pre", "mixer_core"]

[[fault]]
name  = "startup_removed"
patch = "tests/faults/startup_removed.patch"

[[bench]]
name = "if1_gain"
deck = "benches/if1_gain.sp"
"""


def test_bench_config_drops_the_faults_and_adds_the_bench(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "wurquadmix.toml").write_text(CONFIG)

    text = spread.bench_config(tmp_path)

    assert text.count("include =") == 1
    assert "[[fault]]" not in text and "startup_removed" not in text
    assert 'name = "if1_gain"' in text
    assert text.endswith('[[bench]]\nname    = "model_blocks"\ncommand = "python3 -m model.spread simulate"\n'
                         'cell    = ["if2_pre", "mixer_core"]\nminutes = 40\n')


def test_bench_config_refuses_a_configuration_without_the_model_bench(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "wurquadmix.toml").write_text(CONFIG.replace('"model"', '"other"'))
    with pytest.raises(MeasureError, match="no model bench"):
        spread.bench_config(tmp_path)


# ---- corner and table ----------------------------------------------------------

TWO_CLASSES = (
    classes.MismatchClass("ring", 8, "circle", "resistor", "mixer_core", "XR1", (0.02,), "ring resistor"),
    classes.MismatchClass("pair", 2, "line", "threshold", "a.spice:x1", "XM3", (5e-3, 1e-3), "pair threshold"),
)
SIGMAS = {"ring": 8e-4, "pair": 0.1e-3}
RING_S = 0.08 * cmath.exp(2.0j)
PAIR_S = 0.9 * cmath.exp(-1.4j)


def write_corner(folder, nominal=NOMINAL, ring=RING_S, pair=PAIR_S):
    leaks = {classes.NOMINAL_RUN: nominal, "ring": nominal + 0.02 * ring,
             "pair": nominal + 5e-3 * pair, "pair_step2": nominal + 1e-3 * pair}
    for name, leak in leaks.items():
        write_run(folder / name / "run", command_log(leak))
    write_ron(folder / "ron_nominal", 10.0)
    write_ron(folder / "ron_lowered", 10.0 * math.exp(0.01 * SLOPE))


@pytest.fixture
def two_classes(monkeypatch):
    monkeypatch.setattr(classes, "CLASSES", TWO_CLASSES)
    monkeypatch.setattr(classes, "class_sigma", lambda root, mismatch_class: SIGMAS[mismatch_class.name])


def test_corner_sensitivities_known_answer(tmp_path, two_classes):
    write_corner(tmp_path)
    nominal, slope, rows = spread.corner_sensitivities(
        tmp_path, tmp_path, [tmp_path / "ron_nominal", tmp_path / "ron_lowered"], 0.01)

    assert nominal == pytest.approx(NOMINAL, rel=1e-5)
    assert slope == pytest.approx(SLOPE, rel=1e-4)
    ring, pair = rows
    assert ring["value"] == pytest.approx(RING_S, rel=1e-3)
    assert pair["value"] == pytest.approx(PAIR_S, rel=1e-3)
    assert ring["share"] == pytest.approx(math.sqrt(8) * 0.08 * 8e-4, rel=1e-3)
    assert pair["share"] == pytest.approx(math.sqrt(2) * 0.9 * 0.1e-3, rel=1e-3)

    terms = spread.coefficients(rows)
    assert len(terms) == 10
    assert terms[1] == pytest.approx(1j * RING_S * 8e-4, rel=1e-3)
    assert terms[9] == pytest.approx(-PAIR_S * 0.1e-3, rel=1e-3)


def test_corner_sensitivities_follow_the_sign_of_the_change(tmp_path, two_classes):
    write_corner(tmp_path, ring=-RING_S)
    _, _, rows = spread.corner_sensitivities(
        tmp_path, tmp_path, [tmp_path / "ron_nominal", tmp_path / "ron_lowered"], 0.01)

    assert rows[0]["value"] == pytest.approx(-RING_S, rel=1e-3)


def table_text(tmp_path, record_tt, record_ff):
    for corner in ("tt", "ff_hot"):
        write_corner(tmp_path / corner)
    return spread.yield_table(tmp_path, tmp_path, ["tt", "ff_hot"], {"tt": record_tt, "ff_hot": record_ff}, 0.01)


def test_table_known_prediction(tmp_path, two_classes):
    text = table_text(tmp_path, (50.0, 60.0, 3.0), (50.0, 60.0, 3.0))

    ring_share = math.sqrt(8) * 0.08 * 8e-4
    pair_share = math.sqrt(2) * 0.9 * 0.1e-3
    terms = ([RING_S * 8e-4 * 1j ** k for k in range(8)] + [PAIR_S * 0.1e-3 * (-1) ** k for k in range(2)])
    least, mean, sigma = spread.predict(NOMINAL, terms)
    assert f"| least | {least:.2f} | 50.00 | {least - 50:+.2f} |" in text
    assert f"| mean | {mean:.2f} | 60.00 | {mean - 60:+.2f} |" in text
    assert f"| sigma | {sigma:.2f} | 3.00 | {sigma - 3:+.2f} |" in text
    assert f"| {ring_share:.3g} |" in text and f"| {pair_share:.3g} |" in text
    assert f"| root-sum-square | | |  |  | {math.hypot(ring_share, pair_share):.3g} |" in text
    assert f"random leak {math.hypot(ring_share, pair_share):.3g} rms" in text
    assert "tt: linearity of pair: step 0.005: |S| 0.9" in text
    assert "tt: CPU time of the block runs 960 s" in text


@pytest.mark.parametrize("offset", [+1.5, -1.5, +2.5, -2.5])
def test_table_miss_in_both_directions(tmp_path, two_classes, offset):
    terms = ([RING_S * 8e-4 * 1j ** k for k in range(8)] + [PAIR_S * 0.1e-3 * (-1) ** k for k in range(2)])
    least, mean, sigma = spread.predict(NOMINAL, terms)
    text = table_text(tmp_path, (least, mean - offset, sigma), (least, mean, sigma + offset))

    within = "yes" if abs(offset) <= spread.AGREEMENT_DB else "no"
    assert f"| mean | {mean:.2f} | {mean - offset:.2f} | {offset:+.2f} | {mean:.2f} | {mean:.2f} | +0.00 |" in text
    assert f"| sigma | {sigma:.2f} | {sigma:.2f} | +0.00 | {sigma:.2f} | {sigma + offset:.2f} | {-offset:+.2f} |" in text
    assert f"tt: within 2 dB of the record: mean {within}, sigma yes" in text
    assert f"ff_hot: within 2 dB of the record: mean yes, sigma {within}" in text


def test_table_fails_on_a_missing_run(tmp_path, two_classes):
    write_corner(tmp_path / "tt")
    (tmp_path / "tt" / "pair_step2" / "run" / "spec" / spread.BENCH / "tt" / "command.log").unlink()

    with pytest.raises(MeasureError, match="0 model_blocks command logs"):
        spread.yield_table(tmp_path, tmp_path, ["tt"], {"tt": (50.0, 60.0, 3.0)}, 0.01)


def test_table_fails_without_a_record(tmp_path, two_classes):
    write_corner(tmp_path / "tt")
    with pytest.raises(MeasureError, match="no transistor record at ff_hot"):
        spread.yield_table(tmp_path, tmp_path, ["tt", "ff_hot"], {"tt": (50.0, 60.0, 3.0)}, 0.01)


def test_command_line_fails_on_a_missing_folder(tmp_path, capsys):
    status = spread.main(["table", str(tmp_path / "none"), "--corners", "tt", "--gate-step", "0.01",
                          "--record", "tt:62.9,71.8,6.04"])

    assert status == 1
    assert "model_blocks command logs" in capsys.readouterr().err


def test_run_names_are_those_of_the_classes(capsys):
    assert spread.main(["runs"]) == 0
    assert capsys.readouterr().out.split() == classes.run_names()
