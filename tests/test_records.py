# ==============================================================================
#  test_records.py  --  crossed-corner and mismatch tables of model.records
# ==============================================================================

import shutil
import statistics

import pytest

from model import records
from model.measure import MeasureError


HEADER      = "row,where,value,unit,netlist\n"
DEFINITIONS = """
[[corner]]
name    = "ss_1v62_105c_high"
process = "ss"
vdd     = 1.62
temp    = 105
res     = "high"
cap     = "high"

[[corner]]
name    = "ff_1v98_m40c_low"
process = "ff"
vdd     = 1.98
temp    = -40
res     = "low"
cap     = "low"
"""

# Per corner: if1_gain, iref_ratio, ir_db, gain_db, idd_ma, vn_in_nv
FIGURES = {"ss_1v62_105c_high": (7.85, 1.0, 61.234, 2.691, 8.2, 19.71),
           "ff_1v98_m40c_low":  (9.61, 0.998, 55.06, 5.126, 14.96, 14.93)}


# ---- synthetic runs ----------------------------------------------------------

def write_run(folder, corner, bench, text):
    path = folder / corner / bench / "spec" / "values.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def write_crossings(folder, corners=FIGURES):
    for corner, (if1, ratio, ir, gain, idd, noise) in corners.items():
        write_run(folder, corner, "if1_gain", HEADER + f"if1_gain,{corner},{if1},dB,schematic\n")
        write_run(folder, corner, "bias_startup", HEADER + f"startup,{corner},{ratio},,schematic\n")
        write_run(folder, corner, "chain_tone", HEADER
                  + f"ir_tt,{corner},{ir},dB,schematic\n"
                  + f"ir_corners,{corner},{ir},dB,schematic\n"
                  + f"gain,{corner},{gain},dB,schematic\n"
                  + f"idd,{corner},{idd},mA,schematic\n")
        write_run(folder, corner, "chain_noise", HEADER + f"noise,{corner},{noise},nV/rtHz,schematic\n")


@pytest.fixture
def definitions(tmp_path):
    path = tmp_path / "corners.toml"
    path.write_text(DEFINITIONS)
    return records.read_corners(path)


ALL_BENCHES = ["if1_gain", "bias_startup", "chain_tone", "chain_noise"]
CORNERS     = list(FIGURES)


# ---- crossed corners ---------------------------------------------------------

def test_crossing_table_known_answer(tmp_path, definitions):
    write_crossings(tmp_path)
    table = records.crossing_table(tmp_path, CORNERS, ALL_BENCHES, definitions)
    assert table.splitlines() == [
        "| corner | conditions | if1_gain.gain_db (dB) | bias_startup.iref_ratio | chain_tone.ir_db (dB) "
        "| chain_tone.gain_db (dB) | chain_tone.idd_ma (mA) | chain_noise.vn_in_nv (nV/rtHz) |",
        "|---|---|---|---|---|---|---|---|",
        "| ss_1v62_105c_high | ss, 1.62 V, 105 C, R high, C high | 7.85 | 1.000 | 61.2 | 2.69 | 8.20 | 19.7 |",
        "| ff_1v98_m40c_low | ff, 1.98 V, -40 C, R low, C low | 9.61 | 0.998 | 55.1 | 5.13 | 14.96 | 14.9 |",
    ]


def test_crossing_table_some_benches(tmp_path, definitions):
    write_crossings(tmp_path)
    table = records.crossing_table(tmp_path, CORNERS[::-1], ["bias_startup", "if1_gain"], definitions)
    assert table.splitlines()[0] == "| corner | conditions | if1_gain.gain_db (dB) | bias_startup.iref_ratio |"
    assert table.splitlines()[2] == "| ff_1v98_m40c_low | ff, 1.98 V, -40 C, R low, C low | 9.61 | 0.998 |"


def test_crossing_table_refuses_missing_corner(tmp_path, definitions):
    write_crossings(tmp_path, {CORNERS[0]: FIGURES[CORNERS[0]]})
    with pytest.raises(MeasureError, match="values.csv: no such file"):
        records.crossing_table(tmp_path, CORNERS, ALL_BENCHES, definitions)


def test_crossing_table_refuses_corner_missing_from_run(tmp_path, definitions):
    write_crossings(tmp_path)
    write_run(tmp_path, CORNERS[1], "chain_noise", HEADER + f"noise,{CORNERS[0]},14.9,nV/rtHz,schematic\n")
    with pytest.raises(MeasureError, match=f"no value of row noise at {CORNERS[1]}"):
        records.crossing_table(tmp_path, CORNERS, ALL_BENCHES, definitions)


def test_crossing_table_refuses_missing_row(tmp_path, definitions):
    write_crossings(tmp_path)
    write_run(tmp_path, CORNERS[0], "chain_tone", HEADER + f"ir_tt,{CORNERS[0]},61.2,dB,schematic\n")
    with pytest.raises(MeasureError, match="no value of row ir_corners"):
        records.crossing_table(tmp_path, CORNERS, ["chain_tone"], definitions)


def test_crossing_table_refuses_undefined_corner(tmp_path, definitions):
    write_crossings(tmp_path)
    with pytest.raises(MeasureError, match="corner tt is not defined"):
        records.crossing_table(tmp_path, ["tt"], ["if1_gain"], definitions)


def test_crossing_table_refuses_unknown_bench(tmp_path, definitions):
    write_crossings(tmp_path)
    with pytest.raises(MeasureError, match="chain_2tone"):
        records.crossing_table(tmp_path, CORNERS, ["if1_gain", "chain_2tone"], definitions)


@pytest.mark.parametrize("text, message", [
    ("",                                                           "empty file"),
    (HEADER,                                                       "no values"),
    ("row;where;value;unit;netlist\n",                             "header must be"),
    (HEADER + "if1_gain,ss_1v62_105c_high,7.85,dB\n",              "4 fields"),
    (HEADER + "if1_gain,ss_1v62_105c_high,7.8O,dB,schematic\n",    "is not a number"),
    (HEADER + "if1_gain,ss_1v62_105c_high,nan,dB,schematic\n",     "is not finite"),
    (HEADER + "if1_gain,ss_1v62_105c_high,7.85,dB,schematic\n" * 2, "given twice"),
])
def test_read_values_refuses_bad_file(tmp_path, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        records.read_values(path)


def test_read_values_refuses_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        records.read_values(tmp_path / "values.csv")


# ---- mismatch samples --------------------------------------------------------

def write_samples(folder, numbers, corner="tt", plain=70.0):
    lines = [f"ir_tt,{corner},{plain},dB,schematic", f"ir_corners,{corner},{plain},dB,schematic"]
    lines += [f"ir_mc,{corner} sample {index},{value},dB,schematic" for index, value in enumerate(numbers, start=1)]
    path = folder / corner / "spec" / "values.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(HEADER + "\n".join(lines) + "\n")
    return folder / corner


@pytest.mark.parametrize("numbers", [[64.0, 58.5, 71.0], [71.0, 64.0, 58.5]])
def test_mismatch_summary_known_answer(tmp_path, numbers):
    folder = write_samples(tmp_path, numbers)
    count, least, mean, sigma = records.mismatch_summary(folder / "spec" / "values.csv", "tt", 3)
    assert count == 3
    assert least == 58.5
    assert mean  == pytest.approx(64.5)
    assert sigma == pytest.approx(statistics.stdev([64.0, 58.5, 71.0]))
    assert sigma == pytest.approx(6.2650, abs=1e-4)


def test_mismatch_table(tmp_path):
    tt     = write_samples(tmp_path, [64.0, 58.5, 71.0])
    ff_hot = write_samples(tmp_path, [55.0, 57.0], corner="ff_hot")
    assert records.mismatch_table([tt], 3).splitlines()[2] == "| tt | 3 | 58.5 | 64.5 | 6.26 |"
    assert records.mismatch_table([ff_hot], 2).splitlines()[2] == "| ff_hot | 2 | 55.0 | 56.0 | 1.41 |"


def test_mismatch_ignores_plain_run_and_other_corner(tmp_path):
    folder = write_samples(tmp_path, [64.0, 58.5, 71.0], plain=10.0)
    path = folder / "spec" / "values.csv"
    path.write_text(path.read_text() + "ir_mc,ff_hot sample 1,1.0,dB,schematic\n")
    assert records.mismatch_summary(path, "tt", 3)[1] == 58.5


@pytest.mark.parametrize("samples", [2, 4])
def test_mismatch_refuses_wrong_count(tmp_path, samples):
    folder = write_samples(tmp_path, [64.0, 58.5, 71.0])
    with pytest.raises(MeasureError, match=f"3 samples of ir_mc at tt, not {samples}"):
        records.mismatch_summary(folder / "spec" / "values.csv", "tt", samples)


def test_mismatch_refuses_missing_run(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        records.mismatch_table([tmp_path / "tt"], 3)


# ---- command line ------------------------------------------------------------

def test_main_writes_crossing_table(tmp_path, capsys):
    write_crossings(tmp_path)
    (tmp_path / "corners.toml").write_text(DEFINITIONS)
    out = tmp_path / "crossings.md"
    code = records.main(["crossings", str(tmp_path), "--corners", ",".join(CORNERS),
                         "--benches", "if1_gain", "--definitions", str(tmp_path / "corners.toml"),
                         "--out", str(out)])
    captured = capsys.readouterr()
    assert code == 0, captured.err
    assert captured.out == out.read_text()
    assert len(out.read_text().splitlines()) == 4


def test_main_fails_on_missing_corner(tmp_path, capsys):
    write_crossings(tmp_path)
    (tmp_path / "corners.toml").write_text(DEFINITIONS)
    out = tmp_path / "crossings.md"
    code = records.main(["crossings", str(tmp_path), "--corners", ",".join(CORNERS) + ",ss_1v62_m40c_low",
                         "--benches", "if1_gain", "--definitions", str(tmp_path / "corners.toml"),
                         "--out", str(out)])
    captured = capsys.readouterr()
    assert code != 0
    assert captured.out == ""
    assert "corner ss_1v62_m40c_low is not defined" in captured.err
    assert not out.exists()


def test_main_prints_mismatch_table(tmp_path, capsys):
    folder = write_samples(tmp_path, [64.0, 58.5, 71.0])
    code = records.main(["mismatch", "--samples", "3", str(folder)])
    captured = capsys.readouterr()
    assert code == 0, captured.err
    assert "| tt | 3 | 58.5 | 64.5 | 6.26 |" in captured.out


def test_main_fails_on_short_mismatch_run(tmp_path, capsys):
    folder = write_samples(tmp_path, [64.0, 58.5])
    code = records.main(["mismatch", "--samples", "3", str(folder)])
    captured = capsys.readouterr()
    assert code != 0
    assert captured.out == ""
    assert "2 samples of ir_mc at tt, not 3" in captured.err


# ---- printed figures ---------------------------------------------------------

def write_figures(folder, name, text):
    path = folder / f"{name}.txt"
    path.write_text(text)
    return path


def test_figure_table_known_answer(tmp_path):
    first  = write_figures(tmp_path, "qdeg_91", "ir_db = 72.04\ngain_db = 10.2213\nidd_ma = 11.17\n")
    second = write_figures(tmp_path, "qdeg_111", "ir_db = 61.5\ngain_db = 10.1\nidd_ma = 11.2\n")
    table = records.figure_table([first, second], ["gain_db", "ir_db"])
    assert table.splitlines() == ["| figure | qdeg_91 | qdeg_111 |", "|---|---|---|",
                                  "| gain_db | 10.22 | 10.1 |", "| ir_db | 72.04 | 61.5 |"]


def test_figure_table_refuses_missing_figure(tmp_path):
    first  = write_figures(tmp_path, "tt", "rise_ps = 40\n")
    second = write_figures(tmp_path, "ff_hot", "fall_ps = 40\n")
    with pytest.raises(MeasureError, match="ff_hot.txt: no figure rise_ps"):
        records.figure_table([first, second], ["rise_ps"])


@pytest.mark.parametrize("text", ["", "rise_ps 40\n", "rise_ps = forty\n", "rise_ps = 1\nrise_ps = 2\n"])
def test_figure_table_refuses_bad_file(tmp_path, text):
    path = write_figures(tmp_path, "tt", text)
    with pytest.raises(MeasureError):
        records.figure_table([path], ["rise_ps"])


def test_figure_table_refuses_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        records.figure_table([tmp_path / "tt.txt"], ["rise_ps"])


def test_main_writes_figure_table(tmp_path, capsys):
    path = write_figures(tmp_path, "tt", "rise_ps = 40.04\n")
    out = tmp_path / "table.md"
    assert records.main(["figures", str(path), "--names", "rise_ps", "--out", str(out)]) == 0
    assert "| rise_ps | 40.04 |" in out.read_text()
# ---- folded noise --------------------------------------------------------------

def write_noise_run(folder, corner, offset=0.0, drop=None):
    names = [name for name, _, _ in records.NOISE_FIGURES] + list(records.NOISE_BANDS)
    lines = [f"{name} = {index + offset:.6g}" for index, name in enumerate(names) if name != drop]
    path = folder / corner / "spec" / "model_noise" / corner / "command.log"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return folder / corner


def test_noise_table_known_answer(tmp_path):
    folders = [write_noise_run(tmp_path, "tt"), write_noise_run(tmp_path, "ff_hot", offset=0.5)]
    lines = records.noise_table(folders).splitlines()
    assert lines[0] == "| figure | tt | ff_hot |"
    assert lines[2] == "| static estimate, as chain_noise (nV/rtHz) | 0.00 | 0.50 |"
    assert lines[9] == "| model total (nV/rtHz) | 7.00 | 7.50 |"
    assert lines[-8] == "| IF1 side folded at 168 MHz, harmonic 1 (nV/rtHz) | 19.000 | 19.500 |"
    assert lines[-5] == "| IF1 side folded at 544 MHz, harmonic 3 (nV/rtHz) | 22.000 | 22.500 |"
    assert len(lines) == 2 + len(records.NOISE_FIGURES) + len(records.NOISE_BANDS)


def test_noise_table_refuses_missing_figure(tmp_path):
    folder = write_noise_run(tmp_path, "tt", drop="fold_h5_above_nv")
    with pytest.raises(MeasureError, match="no fold_h5_above_nv"):
        records.noise_table([folder])


def test_noise_table_refuses_missing_run(tmp_path):
    with pytest.raises(MeasureError, match="command.log: no such file"):
        records.noise_table([tmp_path / "ss_cold"])


def test_noise_table_refuses_garbled_log(tmp_path):
    folder = write_noise_run(tmp_path, "tt")
    log = folder / "spec" / "model_noise" / "tt" / "command.log"
    log.write_text(log.read_text().replace("model_nv = 7", "model_nv: 7"))
    with pytest.raises(MeasureError, match="expected 'name = value'"):
        records.noise_table([folder])


def test_main_writes_noise_table(tmp_path, capsys):
    folders = [str(write_noise_run(tmp_path, corner)) for corner in ("tt", "ss_cold", "ff_hot")]
    out = tmp_path / "model_noise.md"
    code = records.main(["noise", *folders, "--out", str(out)])
    captured = capsys.readouterr()
    assert code == 0, captured.err
    assert captured.out == out.read_text()
    assert captured.out.splitlines()[0] == "| figure | tt | ss_cold | ff_hot |"


def test_main_fails_on_missing_noise_run(tmp_path, capsys):
    out = tmp_path / "model_noise.md"
    code = records.main(["noise", str(write_noise_run(tmp_path, "tt")), str(tmp_path / "ff_hot"),
                         "--out", str(out)])
    captured = capsys.readouterr()
    assert code != 0
    assert captured.out == ""
    assert "no such file" in captured.err
    assert not out.exists()


# ---- image rejection over the band --------------------------------------------

def band_gains(corner):
    """Wanted gain at +f and image gain at -f of a synthetic corner. At ss_cold
    the image at -9 MHz stands 20 dB higher, so its least rejection is at 9 MHz."""
    if corner == "tt":
        return (lambda f: 8.0 + 0.1 * f), (lambda f: -50.0 - f)
    return (lambda f: 6.5 + 0.1 * f), (lambda f: -47.0 - f + 20.0 * (f == 9))


def write_band_run(folder, corner, wanted, image, text=None, where=None):
    wanted_gain, image_gain = band_gains(corner)
    if text is None:
        text = (f"wanted_gain_db = {wanted_gain(wanted):.6g}\nimage_gain_db = {image_gain(image):.6g}\n"
                f"wanted_if2_mhz = {wanted}\nimage_if2_mhz = {-image}\n")
    where = where or f"{corner}_ft1_{(178 + wanted) * 1e6}_ft2_{(178 - image) * 1e6}"
    path = folder / corner / f"w{wanted}_i{image}" / "spec" / "chain_band" / where / "post.log"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def write_band(folder, corners=("tt", "ss_cold")):
    for corner in corners:
        for wanted, image in records.BAND_PAIRS:
            write_band_run(folder, corner, wanted, image)


def test_band_pairs_cover_each_side_once():
    assert len(records.BAND_PAIRS) == 11
    assert sorted(wanted for wanted, _ in records.BAND_PAIRS) == list(range(5, 16))
    assert sorted(image for _, image in records.BAND_PAIRS) == list(range(5, 16))
    assert all(wanted != image for wanted, image in records.BAND_PAIRS)


def test_band_known_answer(tmp_path):
    write_band(tmp_path)
    rows = records.band_rows(tmp_path, ["tt", "ss_cold"])
    lines = records.band_csv(rows).splitlines()
    assert lines[0] == "corner,f_mhz,wanted_gain_db,image_gain_db,ir_db"
    assert len(lines) == 1 + 2 * 11
    assert lines[1] == "tt,5,8.500,-55.000,63.500"
    assert lines[2] == "tt,6,8.600,-56.000,64.600"
    assert lines[11] == "tt,15,9.500,-65.000,74.500"
    assert lines[12] == "ss_cold,5,7.000,-52.000,59.000"
    assert lines[16] == "ss_cold,9,7.400,-36.000,43.400"

    table = records.band_table(rows).splitlines()
    assert table[0] == ("| f (MHz) | tt ir_db (dB) | ss_cold ir_db (dB) | tt wanted_gain_db (dB) "
                        "| ss_cold wanted_gain_db (dB) |")
    assert table[2] == "| 5 | 63.5 | 59.0 | 8.50 | 7.00 |"
    assert table[6] == "| 9 | 67.9 | 43.4 | 8.90 | 7.40 |"
    assert table[-1] == "| least | 63.5 | 43.4 | | |"


def test_band_corner_order_follows_request(tmp_path):
    write_band(tmp_path)
    table = records.band_table(records.band_rows(tmp_path, ["ss_cold", "tt"])).splitlines()
    assert table[2] == "| 5 | 59.0 | 63.5 | 7.00 | 8.50 |"
    assert table[-1] == "| least | 43.4 | 63.5 | | |"


def test_band_refuses_missing_run(tmp_path):
    write_band(tmp_path)
    shutil.rmtree(tmp_path / "ss_cold" / "w15_i5")
    with pytest.raises(MeasureError, match="w15_i5: 0 chain_band runs"):
        records.band_rows(tmp_path, ["tt", "ss_cold"])


def test_band_refuses_missing_corner(tmp_path):
    write_band(tmp_path, corners=("tt",))
    with pytest.raises(MeasureError, match="0 chain_band runs"):
        records.band_rows(tmp_path, ["tt", "ff_hot"])


def test_band_refuses_two_runs_in_one_folder(tmp_path):
    write_band(tmp_path)
    write_band_run(tmp_path, "tt", 9, 10, where="tt_ft1_187e6_ft2_168e6_again")
    with pytest.raises(MeasureError, match="w9_i10: 2 chain_band runs"):
        records.band_rows(tmp_path, ["tt"])


@pytest.mark.parametrize("text, message", [
    ("wanted_gain_db = 8.5\nwanted_if2_mhz = 5\nimage_if2_mhz = -6\n", "no image_gain_db"),
    ("post chain_band: SIGNOFF_FT2 is not set\n",                        "expected 'name = value'"),
    ("wanted_gain_db = 8.5x\nimage_gain_db = -56\nwanted_if2_mhz = 5\nimage_if2_mhz = -6\n",
     "is not a number"),
    ("wanted_gain_db = nan\nimage_gain_db = -56\nwanted_if2_mhz = 5\nimage_if2_mhz = -6\n",
     "is not finite"),
    ("wanted_gain_db = 8.5\nimage_gain_db = -56\nwanted_if2_mhz = 6\nimage_if2_mhz = -6\n",
     "not 5 and -6"),
    ("wanted_gain_db = 8.5\nimage_gain_db = -56\nwanted_if2_mhz = 5\nimage_if2_mhz = 6\n",
     "not 5 and -6"),
    ("", "empty file"),
])
def test_band_refuses_bad_run(tmp_path, text, message):
    write_band(tmp_path)
    for path in (tmp_path / "tt" / "w5_i6").rglob("post.log"):
        path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        records.band_rows(tmp_path, ["tt"])


def test_band_refuses_no_corner(tmp_path):
    with pytest.raises(MeasureError, match="no corner given"):
        records.band_rows(tmp_path, [])


def test_main_writes_band_files(tmp_path, capsys):
    write_band(tmp_path)
    csv_path, table_path = tmp_path / "band.csv", tmp_path / "band.md"
    code = records.main(["band", str(tmp_path), "--corners", "tt,ss_cold",
                         "--csv", str(csv_path), "--out", str(table_path)])
    captured = capsys.readouterr()
    assert code == 0, captured.err
    assert captured.out == table_path.read_text()
    assert csv_path.read_text().splitlines()[16] == "ss_cold,9,7.400,-36.000,43.400"


def test_main_band_fails_on_missing_run(tmp_path, capsys):
    write_band(tmp_path, corners=("tt",))
    csv_path, table_path = tmp_path / "band.csv", tmp_path / "band.md"
    code = records.main(["band", str(tmp_path), "--corners", "tt,ss_cold",
                         "--csv", str(csv_path), "--out", str(table_path)])
    captured = capsys.readouterr()
    assert code != 0
    assert captured.out == ""
    assert "0 chain_band runs" in captured.err
    assert not csv_path.exists() and not table_path.exists()


@pytest.mark.parametrize("wanted, image, least", [(15, 5, "54.5"), (5, 6, "43.5"), (14, 15, "53.4")])
def test_band_least_found_anywhere(tmp_path, wanted, image, least):
    write_band(tmp_path, corners=("tt",))
    # take 20 dB off one run's wanted gain, the first, the last or one between
    path = next((tmp_path / "tt" / f"w{wanted}_i{image}").rglob("post.log"))
    gain = 8.0 + 0.1 * wanted
    path.write_text(path.read_text().replace(f"wanted_gain_db = {gain:.6g}", f"wanted_gain_db = {gain - 20:.6g}"))
    table = records.band_table(records.band_rows(tmp_path, ["tt"])).splitlines()
    assert table[-1] == f"| least | {least} | |"
