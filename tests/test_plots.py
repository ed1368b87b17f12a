# ==============================================================================
#  test_plots.py  --  readers and drawing of model.plots
# ==============================================================================

import shutil
from pathlib import Path

import pytest

from model import plots
from model.measure import MeasureError


CASES   = Path(__file__).parent / "cases"
CORNERS = ["tt", "ss_cold", "ff_hot"]
BLOCKS  = ["if1", "ppf1", "mix", "pre", "ppf2", "if2", "term", "bias", "lo", "source", "load"]



# ---- recorded runs laid out as make leaves them --------------------------------

def copy_case(case, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(CASES / case, path)
    return path


def edit_case(case, path, old, new):
    text = (CASES / case).read_text()
    assert old in text
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text.replace(old, new, 1))
    return path


def write_model_runs(folder, corners=CORNERS):
    for corner in corners:
        copy_case("model_band.csv", plots.model_band_path(folder, corner))


def write_cells(folder, bench, where, case="cells_extracted.spice"):
    return copy_case(case, Path(folder) / "spec" / bench / where / "cells.spice")


def write_band_runs(folder, corners=CORNERS, case="cells_extracted.spice"):
    for corner in corners:
        write_cells(folder / corner, "chain_band", f"{corner}_ft1_183000000.0_ft2_172000000.0", case)


def write_band_pair_runs(folder, corners=CORNERS):
    """The layout of make band: one folder a tone pair under each corner."""
    for corner in corners:
        write_cells(folder / corner / "w5_i6", "chain_band", f"{corner}_ft1_183000000.0_ft2_172000000.0",
                    "cells_extracted.spice")


def write_mismatch_runs(folder):
    for corner in ("tt", "ff_hot"):
        copy_case(f"mc_values_{corner}.csv", folder / corner / "spec" / "values.csv")
        for sample in range(1, 6):
            write_cells(folder / corner, "chain_tone", f"{corner}_sample_{sample}")


def write_noise_runs(folder, corners=CORNERS):
    for corner in corners:
        copy_case("chain_noise_post.log", folder / corner / "spec" / "chain_noise" / corner / "post.log")
        write_cells(folder / corner, "chain_noise", corner)


# ---- band table ----------------------------------------------------------------

def test_read_band_csv_known_answer():
    curves = plots.read_band_csv(CASES / "band.csv", CORNERS)
    assert list(curves) == CORNERS
    assert all(len(curve) == 11 for curve in curves.values())
    assert curves["tt"][0] == 60.0
    assert curves["tt"][10] == pytest.approx(72.0)
    assert curves["ss_cold"][10] == pytest.approx(69.0)
    assert curves["ff_hot"][4] == pytest.approx(60.0)
    assert curves["ff_hot"][3] == pytest.approx(63.0)


def test_read_band_csv_takes_corners_in_any_order():
    curves = plots.read_band_csv(CASES / "band.csv", ["ff_hot", "tt"])
    assert list(curves) == ["ff_hot", "tt"]
    assert curves["tt"][1] == pytest.approx(61.2)


@pytest.mark.parametrize("old, new, message", [
    ("ir_db\n",                  "ir\n",                    "no column ir_db"),
    ("tt,7,8.520,-53.880,62.400", "tt,7,8.520,-53.880,62.4OO", "is not a number"),
    ("tt,7,8.520,-53.880,62.400", "tt,7,8.520,-53.88O,62.400", "is not a number"),
    ("tt,7,8.520,-53.880,62.400", "tt,7.5,8.520,-53.880,62.400", "not on the 1 MHz grid"),
    ("tt,7,8.520,-53.880,62.400", "tt,6,8.520,-53.880,62.400", "tt at 6 MHz given twice"),
    ("tt,7,8.520,-53.880,62.400", "tt,16,8.520,-53.880,62.400", "tt has no value at \\[7\\] MHz"),
    ("tt,7,8.520,-53.880,62.400", "tt,7,8.520,-53.880",        "4 fields"),
    ("tt,7,8.520,-53.880,62.400", "tt,7,8.520,-53.880,inf",    "is not finite"),
])
def test_read_band_csv_refuses_bad_file(tmp_path, old, new, message):
    path = edit_case("band.csv", tmp_path / "band.csv", old, new)
    with pytest.raises(MeasureError, match=message):
        plots.read_band_csv(path, CORNERS)


def test_read_band_csv_refuses_outside_band(tmp_path):
    path = tmp_path / "band.csv"
    path.write_text((CASES / "band.csv").read_text() + "tt,16,8.2,-60.0,68.2\n")
    with pytest.raises(MeasureError, match="outside the band at \\[16\\]"):
        plots.read_band_csv(path, CORNERS)


def test_read_band_csv_refuses_missing_corner():
    with pytest.raises(MeasureError, match="no rows of corner ff_1v62_105c_low"):
        plots.read_band_csv(CASES / "band.csv", ["tt", "ff_1v62_105c_low"])


def test_read_band_csv_refuses_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="band.csv: no such file"):
        plots.read_band_csv(tmp_path / "band.csv", CORNERS)


# ---- model curves --------------------------------------------------------------

def test_model_band_path():
    assert plots.model_band_path("build/model", "ss_cold") == Path(
        "build/model/ss_cold/spec/model/ss_cold/model_band.csv")


def test_read_model_band_known_answer():
    curve = plots.read_model_band(CASES / "model_band.csv")
    assert len(curve) == 11
    assert curve[0] == 57.0
    assert curve[5] == 62.5
    assert curve[10] == 64.0


@pytest.mark.parametrize("old, new, message", [
    ("f_mhz,ir_db,", "f_mhz,ir,",      "no column ir_db"),
    ("62.50",        "62.5O",          "is not a number"),
    ("10,62.50",     "10,nan",         "is not finite"),
    ("10,62.50",     "9,62.50",        "9 MHz given twice"),
    ("10,62.50",     "17,62.50",       "no value at \\[10\\] MHz"),
    ("10,62.50,",    "10,62.50,8.1,",  "5 fields"),
])
def test_read_model_band_refuses_bad_file(tmp_path, old, new, message):
    path = edit_case("model_band.csv", tmp_path / "model_band.csv", old, new)
    with pytest.raises(MeasureError, match=message):
        plots.read_model_band(path)


def test_read_model_band_refuses_short_curve(tmp_path):
    lines = (CASES / "model_band.csv").read_text().splitlines()
    path = tmp_path / "model_band.csv"
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(MeasureError, match="no value at \\[15\\] MHz"):
        plots.read_model_band(path)


def test_read_model_band_refuses_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="model_band.csv: no such file"):
        plots.read_model_band(plots.model_band_path(tmp_path, "tt"))


# ---- mismatch samples ------------------------------------------------------------

def test_mismatch_samples_known_answer():
    assert plots.mismatch_samples(CASES / "mc_values_tt.csv", "tt", 5) == [66.2, 58.9, 71.4, 63.0, 55.7]
    assert plots.mismatch_samples(CASES / "mc_values_ff_hot.csv", "ff_hot", 5) == [61.8, 69.3, 54.1, 64.4, 59.0]


def test_mismatch_samples_keep_to_their_corner():
    with pytest.raises(MeasureError, match="0 samples of ir_mc at ff_hot, not 5"):
        plots.mismatch_samples(CASES / "mc_values_tt.csv", "ff_hot", 5)


@pytest.mark.parametrize("samples", [4, 6, 100])
def test_mismatch_samples_refuse_wrong_count(samples):
    with pytest.raises(MeasureError, match=f"5 samples of ir_mc at tt, not {samples}"):
        plots.mismatch_samples(CASES / "mc_values_tt.csv", "tt", samples)


@pytest.mark.parametrize("old, new, message", [
    ("tt sample 3,71.4", "tt sample 3,71.A", "is not a number"),
    ("tt sample 3,71.4", "tt sample 2,71.4", "given twice"),
    ("row,where,",       "row,place,",       "header must be"),
])
def test_mismatch_samples_refuse_bad_file(tmp_path, old, new, message):
    path = edit_case("mc_values_tt.csv", tmp_path / "values.csv", old, new)
    with pytest.raises(MeasureError, match=message):
        plots.mismatch_samples(path, "tt", 5)


def test_mismatch_samples_refuse_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="values.csv: no such file"):
        plots.mismatch_samples(tmp_path / "values.csv", "tt", 5)


# ---- noise by block ------------------------------------------------------------

def test_noise_shares_known_answer(tmp_path):
    write_noise_runs(tmp_path, ["tt"])
    total, shares = plots.noise_shares(tmp_path / "tt")
    assert total == 9.05624
    assert len(shares) == len(BLOCKS)
    assert dict(zip(BLOCKS, shares)) == {"if1": 3.21, "ppf1": 1.18, "mix": 3.62, "pre": 4.47,
                                         "ppf2": 2.95, "if2": 5.06, "term": 1.12, "bias": 0.84,
                                         "lo": 0.37, "source": 0.91, "load": 0.05}


def test_noise_blocks_follow_the_post():
    assert list(plots.NOISE_BLOCKS) == BLOCKS


@pytest.mark.parametrize("old, new, message", [
    ("mix_share_nv = 3.62\n",  "",                      "no mix_share_nv"),
    ("vn_in_nv = 9.05624\n",   "",                      "no vn_in_nv"),
    ("pre_share_nv = 4.47",    "pre_share_nv = 4.4T",   "is not a number"),
    ("pre_share_nv = 4.47",    "pre_share_nv = -4.47",  "pre_share_nv below zero"),
    ("pre_share_nv = 4.47",    "post chain_noise: no onoise_spectrum", "expected 'name = value'"),
])
def test_noise_shares_refuse_bad_printout(tmp_path, old, new, message):
    write_noise_runs(tmp_path, ["tt"])
    edit_case("chain_noise_post.log", tmp_path / "tt" / "spec" / "chain_noise" / "tt" / "post.log", old, new)
    with pytest.raises(MeasureError, match=message):
        plots.noise_shares(tmp_path / "tt")


def test_noise_shares_refuse_missing_run(tmp_path):
    with pytest.raises(MeasureError, match="0 chain_noise runs"):
        plots.noise_shares(tmp_path / "tt")


def test_noise_shares_refuse_missing_printout(tmp_path):
    write_cells(tmp_path / "tt", "chain_noise", "tt")
    with pytest.raises(MeasureError, match="post.log: no such file"):
        plots.noise_shares(tmp_path / "tt")


def test_noise_shares_refuse_two_runs(tmp_path):
    write_noise_runs(tmp_path, ["tt"])
    copy_case("chain_noise_post.log", tmp_path / "tt" / "spec" / "chain_noise" / "tt_temp_-40" / "post.log")
    with pytest.raises(MeasureError, match="2 chain_noise runs"):
        plots.noise_shares(tmp_path / "tt")


# ---- mixer core of the runs ----------------------------------------------------

def test_source_extracted(tmp_path):
    write_band_runs(tmp_path)
    assert plots.mixer_core_source([tmp_path / corner for corner in CORNERS]) == "extracted mixer core"


def test_source_schematic(tmp_path):
    write_band_runs(tmp_path, case="cells_schematic.spice")
    assert plots.mixer_core_source([tmp_path / corner for corner in CORNERS]) == "schematic mixer core"


def test_source_refuses_mixed_runs(tmp_path):
    write_band_runs(tmp_path)
    write_cells(tmp_path / "tt", "chain_band", "tt_other", "cells_schematic.spice")
    with pytest.raises(MeasureError, match="extracted mixer core and schematic mixer core"):
        plots.mixer_core_source([tmp_path / corner for corner in CORNERS])


def test_source_refuses_missing_run(tmp_path):
    write_band_runs(tmp_path, corners=["tt"])
    with pytest.raises(MeasureError, match="ss_cold: no run with a cells.spice"):
        plots.mixer_core_source([tmp_path / corner for corner in CORNERS])


# ---- command line ------------------------------------------------------------

def band_arguments(folder):
    return ["band", str(CASES / "band.csv"), "--runs", str(folder / "band"), "--model",
            str(folder / "model"), "--corners", ",".join(CORNERS), "--out", str(folder / "ir_band.png")]


def test_main_band_names_missing_model_file(tmp_path, capsys):
    write_band_pair_runs(tmp_path / "band")
    write_model_runs(tmp_path / "model", ["tt", "ss_cold"])
    assert plots.main(band_arguments(tmp_path)) != 0
    captured = capsys.readouterr()
    assert "model/ff_hot/spec/model/ff_hot/model_band.csv: no such file" in captured.err
    assert not (tmp_path / "ir_band.png").exists()


def test_main_mc100_names_missing_run(tmp_path, capsys):
    code = plots.main(["mc100", str(tmp_path / "mc100"), "--corners", "tt,ff_hot", "--samples", "100",
                       "--out", str(tmp_path / "mc100_hist.png")])
    assert code != 0
    assert "mc100/tt/spec/values.csv: no such file" in capsys.readouterr().err


def test_main_band_refuses_runs_without_pair_folders(tmp_path, capsys):
    write_band_runs(tmp_path / "band")
    write_model_runs(tmp_path / "model")
    assert plots.main(band_arguments(tmp_path)) != 0
    assert "no chain_band run folder" in capsys.readouterr().err


def test_main_refuses_no_corner(tmp_path, capsys):
    code = plots.main(["noise", str(tmp_path), "--corners", ",", "--out", str(tmp_path / "noise.png")])
    assert code != 0
    assert "no corner given" in capsys.readouterr().err


# ---- drawing -----------------------------------------------------------------

def assert_png(path, words):
    from PIL import Image

    assert path.stat().st_size > 0
    assert path.stat().st_size < 100_000
    with Image.open(path) as image:
        assert image.size == (800, 500)
        description = image.info["Description"]
    assert description.startswith("Generated by model/plots.py from ")
    for word in words:
        assert word in description


def test_draw_band(tmp_path, capsys):
    write_band_pair_runs(tmp_path / "band")
    write_model_runs(tmp_path / "model")
    assert plots.main(band_arguments(tmp_path)) == 0, capsys.readouterr().err
    assert_png(tmp_path / "ir_band.png", ["tt, ss_cold, ff_hot", "extracted mixer core", "model"])


def test_draw_mismatch(tmp_path, capsys):
    write_mismatch_runs(tmp_path / "mc100")
    code = plots.main(["mc100", str(tmp_path / "mc100"), "--corners", "tt,ff_hot", "--samples", "5",
                       "--out", str(tmp_path / "mc100_hist.png")])
    assert code == 0, capsys.readouterr().err
    assert_png(tmp_path / "mc100_hist.png", ["5 mismatch seeds at tt, ff_hot", "extracted mixer core"])


def test_draw_noise(tmp_path, capsys):
    write_noise_runs(tmp_path / "noise")
    code = plots.main(["noise", str(tmp_path / "noise"), "--corners", ",".join(CORNERS),
                       "--out", str(tmp_path / "noise_blocks.png")])
    assert code == 0, capsys.readouterr().err
    assert_png(tmp_path / "noise_blocks.png", ["chain_noise at tt, ss_cold, ff_hot", "estimate"])
