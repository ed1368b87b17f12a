# ==============================================================================
#  records.py  --  crossed-corner and mismatch tables from signoff values
# ==============================================================================

import argparse
import csv
import re
import statistics
import sys
import tomllib
from pathlib import Path

from model.cli import print_table
from model.measure import MeasureError, read_text, to_number
from model.post import read_printout


# ---- figures of the crossed corners -------------------------------------------

# values.csv is written by row, so each figure is found under a row of the
# limits file that judges it at every corner.
CROSSING_FIGURES = (
    # bench          figure        row           unit       format
    ("if1_gain",     "gain_db",    "if1_gain",   "dB",      "{:.2f}"),
    ("bias_startup", "iref_ratio", "startup",    "",        "{:.3f}"),
    ("chain_tone",   "ir_db",      "ir_corners", "dB",      "{:.1f}"),
    ("chain_tone",   "gain_db",    "gain",       "dB",      "{:.2f}"),
    ("chain_tone",   "idd_ma",     "idd",        "mA",      "{:.2f}"),
    ("chain_noise",  "vn_in_nv",   "noise",      "nV/rtHz", "{:.1f}"),
)

MISMATCH_ROW  = "ir_mc"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
SAMPLE_WHERE  = re.compile(r"(\S+) sample (\d+)")


# ---- values.csv ----------------------------------------------------------------

def read_values(path):
    """The rows of a signoff values.csv as {(row, where): value}."""
    path = Path(path)
    lines = list(csv.reader(read_text(path).splitlines()))
    if not lines:
        raise MeasureError(f"{path}: empty file")
    if lines[0] != VALUES_HEADER:
        raise MeasureError(f"{path}: header must be {','.join(VALUES_HEADER)}, found {','.join(lines[0])!r}")

    values = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(VALUES_HEADER):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields where the header has {len(VALUES_HEADER)}")
        row, where, text = fields[:3]
        value = to_number(text, path, number)
        if (row, where) in values:
            raise MeasureError(f"{path}:{number}: {row} at {where} given twice")
        values[(row, where)] = value
    if not values:
        raise MeasureError(f"{path}: no values")
    return values


def value_at(values, path, row, where):
    if (row, where) not in values:
        raise MeasureError(f"{path}: no value of row {row} at {where}")
    return values[(row, where)]


# ---- crossed corners ---------------------------------------------------------

def read_corners(path):
    """Corner entries of a configuration file, by name."""
    try:
        entries = tomllib.loads(read_text(path)).get("corner", [])
    except tomllib.TOMLDecodeError as error:
        raise MeasureError(f"{path}: {error}") from None
    return {entry["name"]: entry for entry in entries}


def describe(corner):
    if not {"process", "vdd", "temp"} <= corner.keys():
        raise MeasureError(f"corner {corner.get('name')} needs process, vdd and temp")
    words = [corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} C"]
    if corner.get("res") or corner.get("cap"):
        words.append(f"R {corner.get('res', 'typ')}, C {corner.get('cap', 'typ')}")
    return ", ".join(words)


def crossing_table(folder, corners, benches, definitions):
    """Markdown table, one line a corner, of the figures of the given benches.
    Each run is read from FOLDER/CORNER/BENCH/spec/values.csv."""
    columns = [figure for figure in CROSSING_FIGURES if figure[0] in benches]
    unknown = [name for name in benches if name not in {figure[0] for figure in CROSSING_FIGURES}]
    if unknown or not columns:
        raise MeasureError(f"no crossing figure of bench {', '.join(unknown or benches) or '(none)'}")
    if not corners:
        raise MeasureError("no corner given")

    heads = ["corner", "conditions"] + [f"{bench}.{figure}" + f" ({unit})" * bool(unit)
                                        for bench, figure, _, unit, _ in columns]
    lines = ["| " + " | ".join(heads) + " |", "|---" * len(heads) + "|"]
    for corner in corners:
        if corner not in definitions:
            raise MeasureError(f"corner {corner} is not defined")
        cells = [corner, describe(definitions[corner])]
        runs = {}
        for bench, figure, row, unit, style in columns:
            path = Path(folder) / corner / bench / "spec" / "values.csv"
            if bench not in runs:
                runs[bench] = read_values(path)
            cells.append(style.format(value_at(runs[bench], path, row, corner)))
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


# ---- mismatch samples --------------------------------------------------------

def mismatch_samples(path, corner, samples):
    """Every sample of the mismatch row at one corner of a signoff values.csv,
    in seed order."""
    found = {}
    for (row, where), value in read_values(path).items():
        match = SAMPLE_WHERE.fullmatch(where)
        if row == MISMATCH_ROW and match and match.group(1) == corner:
            found[int(match.group(2))] = value
    if len(found) != samples:
        raise MeasureError(f"{path}: {len(found)} samples of {MISMATCH_ROW} at {corner}, not {samples}")
    return [found[index] for index in sorted(found)]


def mismatch_summary(path, corner, samples):
    """Count, least, mean and sample sigma of the mismatch row at one corner."""
    numbers = mismatch_samples(path, corner, samples)
    if samples < 2:
        raise MeasureError(f"a sigma needs 2 samples or more, not {samples}")
    return len(numbers), min(numbers), statistics.fmean(numbers), statistics.stdev(numbers)


def mismatch_table(folders, samples):
    """Markdown table of the mismatch row, one line a run folder named after its corner."""
    lines = ["| corner | samples | least (dB) | mean (dB) | sigma (dB) |", "|---" * 5 + "|"]
    for folder in folders:
        corner = Path(folder).name
        count, least, mean, sigma = mismatch_summary(Path(folder) / "spec" / "values.csv", corner, samples)
        lines.append(f"| {corner} | {count} | {least:.1f} | {mean:.1f} | {sigma:.2f} |")
    return "\n".join(lines) + "\n"


# ---- printed figures ---------------------------------------------------------

def figure_table(paths, names):
    """Markdown table of the given figures, one column a file of 'name = value'
    lines as model.post prints them, headed by the file's name without suffix."""
    if not paths:
        raise MeasureError("no figure file given")
    if not names:
        raise MeasureError("no figure named")
    runs = {Path(path).stem: (path, read_printout(path)) for path in paths}
    if len(runs) != len(paths):
        raise MeasureError("two figure files have the same name")

    lines = ["| figure | " + " | ".join(runs) + " |", "|---" * (len(runs) + 1) + "|"]
    for name in names:
        cells = []
        for path, values in runs.values():
            if name not in values:
                raise MeasureError(f"{path}: no figure {name}")
            cells.append(f"{values[name]:.4g}")
        lines.append(f"| {name} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


# ---- folded noise --------------------------------------------------------------

# Figures of the model_noise bench in table order. Noise is input-referred at
# the IF1 pins, and the two pin densities are the IF1 side's own.
NOISE_FIGURES = (
    # name                    words                                                 format
    ("static_nv",             "static estimate, as chain_noise (nV/rtHz)",          "{:.2f}"),
    ("static_if1_side_nv",    "IF1 side in the static estimate (nV/rtHz)",          "{:.2f}"),
    ("fold_h0_nv",            "IF1 side at 10 MHz, LO running (nV/rtHz)",           "{:.2g}"),
    ("fold_fundamental_nv",   "IF1 side folded at 168 and 188 MHz (nV/rtHz)",       "{:.2f}"),
    ("fold_harmonics_nv",     "IF1 side folded by harmonics 3 to 7 (nV/rtHz)",      "{:.2f}"),
    ("fold_nv",               "IF1 side folded, all bands (nV/rtHz)",               "{:.2f}"),
    ("back_end_nv",           "back end, static listing (nV/rtHz)",                 "{:.2f}"),
    ("model_nv",              "model total (nV/rtHz)",                              "{:.2f}"),
    ("model_ppf1_bound_nv",   "model total, ppf_if1 at its bound (nV/rtHz)",        "{:.2f}"),
    ("ppf1_static_nv",        "ppf_if1 in the static estimate (nV/rtHz)",           "{:.2f}"),
    ("ppf1_fold_nv",          "ppf_if1 folded as if at the pins (nV/rtHz)",         "{:.2f}"),
    ("ppf1_bound_nv",         "ppf_if1 folded, any I/Q correlation (nV/rtHz)",      "{:.2f}"),
    ("pins_10mhz_nv",         "IF1 side at the pins, 10 MHz (nV/rtHz)",             "{:.2f}"),
    ("pins_188mhz_nv",        "IF1 side at the pins, 188 MHz (nV/rtHz)",            "{:.2f}"),
    ("if1_static_gain_ratio", "static gain of the IF1 side over the conversion gain", "{:.2f}"),
    ("conv_gain_db",          "conversion gain, transient (dB)",                    "{:.2f}"),
    ("model_gain_db",         "conversion gain, model (dB)",                        "{:.2f}"),
    ("h3_check_chain_db",     "522 MHz to 12 MHz, transient (dB)",                  "{:.2f}"),
    ("h3_check_model_db",     "522 MHz to 12 MHz, model (dB)",                      "{:.2f}"),
)
LO_MHZ        = 178
NOISE_IF2_MHZ = 10
NOISE_BANDS   = ("fold_h1_below_nv", "fold_h1_above_nv", "fold_h3_below_nv", "fold_h3_above_nv",
                 "fold_h5_below_nv", "fold_h5_above_nv", "fold_h7_below_nv", "fold_h7_above_nv")


def noise_figures(folder):
    """Printed figures of one model_noise run folder, named after its corner."""
    corner = Path(folder).name
    path = Path(folder) / "spec" / "model_noise" / corner / "command.log"
    values = read_printout(path)
    wanted = [name for name, _, _ in NOISE_FIGURES] + list(NOISE_BANDS)
    missing = [name for name in wanted if name not in values]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    return corner, values


def noise_table(folders):
    """Markdown table of the folded noise, one column a corner."""
    if not folders:
        raise MeasureError("no run folder given")
    runs = [noise_figures(folder) for folder in folders]
    lines = ["| figure | " + " | ".join(corner for corner, _ in runs) + " |",
             "|---" * (len(runs) + 1) + "|"]
    for name, words, style in NOISE_FIGURES:
        lines.append(f"| {words} | " + " | ".join(style.format(values[name]) for _, values in runs) + " |")
    for name in NOISE_BANDS:
        harmonic, side = name.split("_")[1:3]
        harmonic = int(harmonic[1:])
        band_mhz = harmonic * LO_MHZ + (NOISE_IF2_MHZ if side == "above" else -NOISE_IF2_MHZ)
        words = f"IF1 side folded at {band_mhz:g} MHz, harmonic {harmonic} (nV/rtHz)"
        lines.append(f"| {words} | " + " | ".join(f"{values[name]:.3f}" for _, values in runs) + " |")
    return "\n".join(lines) + "\n"


# ---- image rejection over the band --------------------------------------------

# Each chain_band run holds a wanted tone at +W MHz and an image at -I MHz.
# Every IF2 frequency of the band is covered once on each side.
BAND_MHZ     = range(5, 16)
BAND_PAIRS   = tuple((f, f + 1) for f in BAND_MHZ[:-1]) + ((BAND_MHZ[-1], BAND_MHZ[0]),)
BAND_FIGURES = ("wanted_gain_db", "image_gain_db", "wanted_if2_mhz", "image_if2_mhz")
BAND_COLUMNS = ("corner", "f_mhz", "wanted_gain_db", "image_gain_db", "ir_db")


def pair_folder(wanted, image):
    return f"w{wanted}_i{image}"


def read_band_run(folder, wanted, image):
    """Wanted and image gains of one chain_band run. chain_band has no row, so
    signoff's values.csv holds none of its figures, and they are read from the
    post's printout in the run folder."""
    runs = sorted((Path(folder) / "spec" / "chain_band").glob("*/post.log"))
    if len(runs) != 1:
        raise MeasureError(f"{folder}: {len(runs)} chain_band runs, where 1 is needed")
    path = runs[0]
    figures = read_printout(path)
    missing = [name for name in BAND_FIGURES if name not in figures]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    if (figures["wanted_if2_mhz"], figures["image_if2_mhz"]) != (wanted, -image):
        raise MeasureError(f"{path}: tones at {figures['wanted_if2_mhz']:g} and "
                           f"{figures['image_if2_mhz']:g} MHz, not {wanted} and {-image}")
    return figures["wanted_gain_db"], figures["image_gain_db"]


def band_rows(folder, corners):
    """IR(f) = wanted gain at +f less image gain at -f, for each corner and f.
    Each run is read from FOLDER/CORNER/wW_iI."""
    if not corners:
        raise MeasureError("no corner given")
    rows = []
    for corner in corners:
        wanted_db, image_db = {}, {}
        for wanted, image in BAND_PAIRS:
            wanted_db[wanted], image_db[image] = read_band_run(
                Path(folder) / corner / pair_folder(wanted, image), wanted, image)
        for f in BAND_MHZ:
            rows.append({"corner": corner, "f_mhz": f, "wanted_gain_db": wanted_db[f],
                         "image_gain_db": image_db[f], "ir_db": wanted_db[f] - image_db[f]})
    return rows


def band_csv(rows):
    lines = [",".join(BAND_COLUMNS)]
    for row in rows:
        lines.append(f"{row['corner']},{row['f_mhz']},{row['wanted_gain_db']:.3f},"
                     f"{row['image_gain_db']:.3f},{row['ir_db']:.3f}")
    return "\n".join(lines) + "\n"


def band_table(rows):
    """Markdown table, one line a frequency, image rejection and wanted gain
    at each corner, with the least rejection of each corner last."""
    corners = list(dict.fromkeys(row["corner"] for row in rows))
    by_place = {(row["corner"], row["f_mhz"]): row for row in rows}
    heads = (["f (MHz)"] + [f"{corner} ir_db (dB)" for corner in corners]
             + [f"{corner} wanted_gain_db (dB)" for corner in corners])
    lines = ["| " + " | ".join(heads) + " |", "|---" * len(heads) + "|"]
    for f in BAND_MHZ:
        cells = ([f"{f}"] + [f"{by_place[(corner, f)]['ir_db']:.1f}" for corner in corners]
                 + [f"{by_place[(corner, f)]['wanted_gain_db']:.2f}" for corner in corners])
        lines.append("| " + " | ".join(cells) + " |")
    least = [min(by_place[(corner, f)]["ir_db"] for f in BAND_MHZ) for corner in corners]
    lines.append("| least | " + " | ".join(f"{value:.1f}" for value in least)
                 + " |" * len(corners) + " |")
    return "\n".join(lines) + "\n"


# ---- command line ------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.records",
                                     description="Tables of the records kept outside CI.")
    commands = parser.add_subparsers(dest="command", required=True)

    crossings = commands.add_parser("crossings", help="crossed-corner table")
    crossings.add_argument("folder", help="folder of CORNER/BENCH run folders")
    crossings.add_argument("--corners", required=True, help="corner names, with commas between them")
    crossings.add_argument("--benches", required=True, help="bench names, with commas between them")
    crossings.add_argument("--definitions", required=True, help="file with the [[corner]] entries")
    crossings.add_argument("--out", help="write the table here as well")

    mismatch = commands.add_parser("mismatch", help="least, mean and sigma of the mismatch row")
    mismatch.add_argument("folders", nargs="+", help="run folders, each named after its corner")
    mismatch.add_argument("--samples", type=int, required=True)
    mismatch.add_argument("--out", help="write the table here as well")

    figures = commands.add_parser("figures", help="table of figures printed by model.post")
    figures.add_argument("files", nargs="+", help="files of 'name = value' lines, one a column")
    figures.add_argument("--names", required=True, help="figure names, with commas between them")
    figures.add_argument("--out", help="write the table here as well")

    band = commands.add_parser("band", help="image rejection over 5 to 15 MHz")
    band.add_argument("folder", help="folder of CORNER/wW_iI run folders")
    band.add_argument("--corners", required=True, help="corner names, with commas between them")
    band.add_argument("--csv", help="write the rows here as CSV")
    band.add_argument("--out", help="write the table here as well")

    folded = commands.add_parser("noise", help="table of the model_noise runs")
    folded.add_argument("folders", nargs="+", help="run folders, each named after its corner")
    folded.add_argument("--out", help="write the table here as well")
    arguments = parser.parse_args(argv)

    def compute():
        if arguments.command == "band":
            rows  = band_rows(arguments.folder, [name for name in arguments.corners.split(",") if name])
            if arguments.csv:
                Path(arguments.csv).write_text(band_csv(rows))
            return band_table(rows)
        elif arguments.command == "figures":
            return figure_table(arguments.files, [name for name in arguments.names.split(",") if name])
        elif arguments.command == "crossings":
            return crossing_table(arguments.folder, [name for name in arguments.corners.split(",") if name],
                                  [name for name in arguments.benches.split(",") if name],
                                  read_corners(arguments.definitions))
        elif arguments.command == "mismatch":
            return mismatch_table(arguments.folders, arguments.samples)
        else:
            return noise_table(arguments.folders)

    return print_table(f"records {arguments.command}", compute, arguments.out)


if __name__ == "__main__":
    sys.exit(main())
