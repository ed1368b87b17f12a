# ==============================================================================
#  plots.py  --  datasheet plots from the recorded runs
# ==============================================================================

import argparse
import csv
import math
import sys
from pathlib import Path

from model.measure import MeasureError, read_text, to_number
from model.post import NOISE_BLOCKS, read_printout
from model.records import BAND_MHZ, mismatch_samples


# ---- limits and layout -------------------------------------------------------

BAND_STRETCH_DB  = 55.0
MISMATCH_MIN_DB  = 40.0
FLOOR_DB         = 70.0

FIGURE_INCHES    = (8.0, 5.0)
FIGURE_DPI       = 100
FOOTER_POINTS    = 6.5
COLOURS          = {"tt": "tab:blue", "ss_cold": "tab:orange", "ff_hot": "tab:red"}
OTHER_COLOURS    = ("tab:green", "tab:purple", "tab:brown", "tab:gray")

BAND_HEADER      = ["corner", "f_mhz", "wanted_gain_db", "image_gain_db", "ir_db"]
MODEL_HEADER     = ["f_mhz", "ir_db", "wanted_gain_db", "image_gain_db"]
EXTRACTED_MARK   = "mixer_core, extracted"


# ---- CSV files -----------------------------------------------------------------

def read_table(path, header):
    """Rows of a CSV file whose first line must be HEADER, as lists of fields."""
    lines = list(csv.reader(read_text(path).splitlines()))
    while lines and not lines[-1]:
        lines.pop()
    if not lines:
        raise MeasureError(f"{path}: empty file")
    if lines[0] != header:
        missing = [name for name in header if name not in lines[0]]
        found = ",".join(lines[0])
        raise MeasureError(f"{path}: header must be {','.join(header)}, found {found!r}"
                           + (f" (no column {', '.join(missing)})" if missing else ""))
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields where the header has {len(header)}")
        rows.append((number, fields))
    if not rows:
        raise MeasureError(f"{path}: no rows")
    return rows


def frequency(text, path, number):
    value = to_number(text, path, number)
    if value != round(value):
        raise MeasureError(f"{path}:{number}: f_mhz {text!r} is not on the 1 MHz grid")
    return int(value)


def whole_band(curve, path, what):
    """Values of a curve at every MHz of the band, in order, or an error."""
    missing = [f for f in BAND_MHZ if f not in curve]
    extra = [f for f in curve if f not in BAND_MHZ]
    if missing or extra:
        raise MeasureError(f"{path}: {what} has no value at {missing} MHz" if missing
                           else f"{path}: {what} has values outside the band at {extra} MHz")
    return [curve[f] for f in BAND_MHZ]


def read_band_csv(path, corners):
    """Image rejection in dB over the band at each corner, from make band's CSV."""
    curves = {}
    for number, fields in read_table(path, BAND_HEADER):
        corner = fields[0]
        f = frequency(fields[1], path, number)
        for text in fields[2:]:
            to_number(text, path, number)
        curve = curves.setdefault(corner, {})
        if f in curve:
            raise MeasureError(f"{path}:{number}: {corner} at {f} MHz given twice")
        curve[f] = to_number(fields[4], path, number)
    missing = [corner for corner in corners if corner not in curves]
    if missing:
        raise MeasureError(f"{path}: no rows of corner {', '.join(missing)}")
    return {corner: whole_band(curves[corner], path, corner) for corner in corners}


def model_band_path(folder, corner):
    return Path(folder) / corner / "spec" / "model" / corner / "model_band.csv"


def read_model_band(path):
    """Image rejection in dB over the band of one model run."""
    curve = {}
    for number, fields in read_table(path, MODEL_HEADER):
        f = frequency(fields[0], path, number)
        if f in curve:
            raise MeasureError(f"{path}:{number}: {f} MHz given twice")
        values = [to_number(text, path, number) for text in fields[1:]]
        curve[f] = values[0]
    return whole_band(curve, path, "the model curve")


# ---- signoff runs --------------------------------------------------------------

def one_run(folder, bench):
    """The one run folder of BENCH under a signoff sim output folder."""
    runs = sorted(path for path in (Path(folder) / "spec" / bench).glob("*") if path.is_dir())
    if len(runs) != 1:
        raise MeasureError(f"{folder}: {len(runs)} {bench} runs, where 1 is needed")
    return runs[0]


def noise_shares(folder):
    """Input-referred noise of each block and the total, in nV/rtHz, from the
    printout of one chain_noise run. Only the row's figure reaches values.csv,
    so the shares are read from the post's own output."""
    path = one_run(folder, "chain_noise") / "post.log"
    figures = read_printout(path)
    names = ["vn_in_nv"] + [f"{block}_share_nv" for block in NOISE_BLOCKS]
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    negative = [name for name in names if figures[name] < 0]
    if negative:
        raise MeasureError(f"{path}: {', '.join(negative)} below zero")
    return figures["vn_in_nv"], [figures[f"{block}_share_nv"] for block in NOISE_BLOCKS]


def mixer_core_source(folders):
    """Which mixer core the runs simulated, from the cells.spice that signoff
    writes into every run folder. Runs that disagree are refused."""
    sources = set()
    for folder in folders:
        cells = sorted(Path(folder).glob("spec/*/*/cells.spice"))
        if not cells:
            raise MeasureError(f"{folder}: no run with a cells.spice")
        for path in cells:
            extracted = EXTRACTED_MARK in read_text(path)
            sources.add("extracted mixer core" if extracted else "schematic mixer core")
    if len(sources) != 1:
        raise MeasureError(f"the runs under {', '.join(map(str, folders))} mix "
                           f"{' and '.join(sorted(sources))}")
    return sources.pop()


# ---- drawing -----------------------------------------------------------------

def pyplot():
    try:
        import matplotlib
    except ImportError:
        raise MeasureError("matplotlib is not installed "
                           "(python3 -m pip install matplotlib)") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot
    return matplotlib.pyplot


def colour(corner, corners):
    if corner in COLOURS:
        return COLOURS[corner]
    others = [name for name in corners if name not in COLOURS]
    return OTHER_COLOURS[others.index(corner) % len(OTHER_COLOURS)]


def new_figure(plt):
    figure, axes = plt.subplots(figsize=FIGURE_INCHES, dpi=FIGURE_DPI)
    figure.subplots_adjust(left=0.09, right=0.98, top=0.92, bottom=0.17)
    return figure, axes


def save(plt, figure, description, out):
    """Footer line and PNG Description both say where the figure comes from."""
    text = f"Generated by model/plots.py from {description}"
    figure.text(0.01, 0.01, text, fontsize=FOOTER_POINTS, color="0.35", ha="left", va="bottom", wrap=True)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=FIGURE_DPI, metadata={"Description": text})
    plt.close(figure)


def plot_band(transistors, model, corners, description, out):
    plt = pyplot()
    figure, axes = new_figure(plt)
    band = list(BAND_MHZ)
    for corner in corners:
        axes.plot(band, transistors[corner], "o", color=colour(corner, corners),
                  label=f"{corner}, transistors")
        axes.plot(band, model[corner], "-", color=colour(corner, corners), label=f"{corner}, model")
    axes.axhline(BAND_STRETCH_DB, color="black", linestyle="--", linewidth=1)
    axes.text(band[-1], BAND_STRETCH_DB, f"{BAND_STRETCH_DB:g} dB stretch limit",
              ha="right", va="bottom", fontsize=8)
    curves = list(transistors.values()) + list(model.values())
    low  = min(min(min(values) for values in curves), BAND_STRETCH_DB) - 5
    high = max(max(max(values) for values in curves), FLOOR_DB) + 5
    axes.axhspan(FLOOR_DB, high, color="0.9", zorder=0)
    axes.text(band[0], high - 0.5, "transistors near the simulator's floor, good to a few dB",
              ha="left", va="top", fontsize=7, color="0.3")
    axes.set_ylim(low, high)
    axes.set_xticks(band)
    axes.set_xlabel("IF2 frequency (MHz)")
    axes.set_ylabel("image rejection (dB)")
    axes.set_title("Image rejection over the band, -30 dBm per tone", fontsize=10)
    axes.grid(True, linewidth=0.4, alpha=0.6)
    axes.legend(fontsize=7, ncol=len(corners), loc="lower left")
    save(plt, figure, description, out)


def plot_mismatch(samples, description, out):
    plt = pyplot()
    figure, axes = new_figure(plt)
    values = [value for numbers in samples.values() for value in numbers]
    low  = math.floor(min(min(values), MISMATCH_MIN_DB) / 2) * 2 - 2
    high = max(math.ceil(max(values) / 2) * 2 + 2, int(FLOOR_DB) + 14)
    bins = list(range(low, high + 1, 2))
    corners = list(samples)
    for corner, numbers in samples.items():
        axes.hist(numbers, bins=bins, histtype="stepfilled", alpha=0.45, color=colour(corner, corners),
                  edgecolor=colour(corner, corners),
                  label=f"{corner}: {len(numbers)} seeds, least {min(numbers):.1f} dB")
    axes.yaxis.set_major_locator(plt.MaxNLocator(integer=True))
    axes.axvline(MISMATCH_MIN_DB, color="black", linestyle="--", linewidth=1)
    axes.text(MISMATCH_MIN_DB - 0.3, 0.02, f"{MISMATCH_MIN_DB:g} dB limit", rotation=90,
              transform=axes.get_xaxis_transform(), ha="right", va="bottom", fontsize=8)
    axes.axvspan(FLOOR_DB, high, color="0.9", zorder=0)
    axes.text(FLOOR_DB + 0.5, 0.97, "near the simulator's floor,\ngood to a few dB",
              transform=axes.get_xaxis_transform(), ha="left", va="top", fontsize=7, color="0.3")
    axes.set_xlim(low, high)
    axes.set_xlabel("chain_tone ir_db (dB)")
    axes.set_ylabel("seeds per 2 dB bin")
    axes.set_title("Image rejection with mismatch, wanted 188 MHz, image 169 MHz", fontsize=10)
    axes.grid(True, linewidth=0.4, alpha=0.6)
    axes.legend(fontsize=7, loc="upper left", bbox_to_anchor=(0.08, 1.0))
    save(plt, figure, description, out)


def plot_noise(shares, totals, description, out):
    plt = pyplot()
    figure, axes = new_figure(plt)
    corners = list(shares)
    width = 0.8 / len(corners)
    for index, corner in enumerate(corners):
        places = [block + (index - (len(corners) - 1) / 2) * width for block in range(len(NOISE_BLOCKS))]
        axes.bar(places, shares[corner], width=width, color=colour(corner, corners),
                 label=f"{corner}: {totals[corner]:.1f} nV/rtHz in all")
    axes.set_xticks(range(len(NOISE_BLOCKS)))
    axes.set_xticklabels(NOISE_BLOCKS)
    axes.set_xlabel("block")
    axes.set_ylabel("input-referred noise (nV/rtHz)")
    axes.set_title("Input-referred noise at 10 MHz IF2 by block, "
                   "static-switch .noise estimate", fontsize=10)
    axes.grid(True, axis="y", linewidth=0.4, alpha=0.6)
    axes.legend(fontsize=7, loc="upper right")
    save(plt, figure, description, out)


# ---- command line ------------------------------------------------------------

def names(text):
    return [name for name in text.split(",") if name]


def band_command(arguments):
    corners = names(arguments.corners)
    transistors = read_band_csv(arguments.table, corners)
    model = {corner: read_model_band(model_band_path(arguments.model, corner)) for corner in corners}
    pairs = [folder for corner in corners for folder in sorted((Path(arguments.runs) / corner).glob("w*_i*/"))]
    if not pairs:
        raise MeasureError(f"{arguments.runs}: no chain_band run folder")
    source = mixer_core_source(pairs)
    plot_band(transistors, model, corners,
              f"{arguments.table} (make band, chain_band at {', '.join(corners)}, {source}) and "
              f"{model_band_path(arguments.model, 'CORNER')} (make model_band, the model)",
              arguments.out)


def mismatch_command(arguments):
    corners = names(arguments.corners)
    samples = {corner: mismatch_samples(Path(arguments.folder) / corner / "spec" / "values.csv",
                                        corner, arguments.samples) for corner in corners}
    source = mixer_core_source([Path(arguments.folder) / corner for corner in corners])
    plot_mismatch(samples, f"{arguments.folder}/CORNER/spec/values.csv (make mc100, chain_tone "
                  f"with {arguments.samples} mismatch seeds at {', '.join(corners)}, {source})",
                  arguments.out)


def noise_command(arguments):
    corners = names(arguments.corners)
    shares, totals = {}, {}
    for corner in corners:
        totals[corner], shares[corner] = noise_shares(Path(arguments.folder) / corner)
    source = mixer_core_source([Path(arguments.folder) / corner for corner in corners])
    plot_noise(shares, totals, f"{arguments.folder}/CORNER (make noise_blocks, chain_noise at "
               f"{', '.join(corners)}, {source}), an estimate from .noise with the switches static",
               arguments.out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.plots",
                                     description="Datasheet plots from recorded runs.")
    commands = parser.add_subparsers(dest="command", required=True)

    band = commands.add_parser("band", help="image rejection over 5 to 15 MHz")
    band.add_argument("table", help="CSV of make band")
    band.add_argument("--runs", required=True, help="folder of make band's CORNER run folders")
    band.add_argument("--model", required=True, help="folder of the model bench's CORNER run folders")
    band.add_argument("--corners", required=True, help="corner names, with commas between them")
    band.add_argument("--out", required=True)

    mismatch = commands.add_parser("mc100", help="histogram of ir_db over the mismatch seeds")
    mismatch.add_argument("folder", help="folder of CORNER run folders")
    mismatch.add_argument("--corners", required=True, help="corner names, with commas between them")
    mismatch.add_argument("--samples", type=int, required=True)
    mismatch.add_argument("--out", required=True)

    noise = commands.add_parser("noise", help="input-referred noise by block")
    noise.add_argument("folder", help="folder of CORNER chain_noise run folders")
    noise.add_argument("--corners", required=True, help="corner names, with commas between them")
    noise.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)

    try:
        if not names(arguments.corners):
            raise MeasureError("no corner given")
        {"band": band_command, "mc100": mismatch_command, "noise": noise_command}[arguments.command](arguments)
    except MeasureError as error:
        print(f"plots {arguments.command}: {error}", file=sys.stderr)
        return 1
    print(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
