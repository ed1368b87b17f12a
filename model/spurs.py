# ==============================================================================
#  spurs.py  --  output tones of a chain_tone run against the wanted
# ==============================================================================

import argparse
import itertools
import math
import sys
from pathlib import Path

import numpy as np

from model.cli import print_table
from model.measure import NO_SIGNAL_FLOOR, MeasureError, line_spectrum, phasor
from model.post import (IMAGE_IN_HZ, IMAGE_OUT_HZ, LO_HZ, WANTED_IN_HZ, WANTED_OUT_HZ,
                        WINDOW_START_S, WINDOW_STOP_S, load)


# ---- tones -------------------------------------------------------------------

LO_HARMONICS   = 6
NAMED_TONES    = [(f"{order} x LO" if order > 1 else "LO", order * LO_HZ)
                  for order in range(1, LO_HARMONICS + 1)]
NAMED_TONES   += [("3 x LO + image", 3 * LO_HZ + IMAGE_IN_HZ),
                  ("3 x LO + wanted", 3 * LO_HZ + WANTED_IN_HZ),
                  ("image", IMAGE_OUT_HZ)]

OTHER_COUNT    = 8
OTHER_FLOOR_DB = -120.0
OTHER_TOP_HZ   = 2e9
GRID_HZ        = 1e6

# Every product of the tones and the LO lies on the 1 MHz grid. The slow settling
# of the output's DC level spreads over the bins of the first few MHz, on the grid
# and off it, so the others are searched from 3 MHz, and the largest bin off the
# grid is printed as the floor that settling and the solver leave.
OTHER_LOW_HZ   = 3e6

# Products a x LO + b x wanted + c x image are searched up to these orders.
LO_ORDER_MAX   = 8
TONE_ORDER_MAX = 3
MATCH_HZ       = 1e3


# ---- naming ------------------------------------------------------------------

def product_name(f):
    """Lowest-order product a x LO + b x 188 MHz + c x 169 MHz that lands on f,
    written with its positive terms first, or an empty string."""
    found = []
    span = range(-TONE_ORDER_MAX, TONE_ORDER_MAX + 1)
    for a in range(-LO_ORDER_MAX, LO_ORDER_MAX + 1):
        for b, c in itertools.product(span, span):
            if abs(b) + abs(c) > TONE_ORDER_MAX or (a, b, c) == (0, 0, 0):
                continue
            if abs(a * LO_HZ + b * WANTED_IN_HZ + c * IMAGE_IN_HZ - f) < MATCH_HZ:
                found.append((abs(b) + abs(c), abs(a), -b, -c, a))
    if not found:
        return ""
    _, _, b, c, a = min(found)
    b, c = -b, -c

    terms = [(count, name) for count, name in ((a, "LO"), (b, f"{WANTED_IN_HZ / 1e6:g}"),
                                               (c, f"{IMAGE_IN_HZ / 1e6:g}")) if count]
    terms.sort(key=lambda term: term[0] < 0)
    words = []
    for count, name in terms:
        size = f"{abs(count)} x {name}" if abs(count) > 1 else name
        if words:
            words.append(("- " if count < 0 else "+ ") + size)
        else:
            words.append(size)
    return " ".join(words)


# ---- spurs -------------------------------------------------------------------

def spur_levels(path):
    """Named tones and the strongest others at the chain output, in dBc against
    the wanted 10 MHz output. Returns rows of name, frequency, level and the
    larger of the two off-grid bins beside it, and the wanted amplitude in volts."""
    data = load(path, ("vin", "vout"))
    t, vout = data["time"], data["vout"]
    wanted = abs(phasor(t, vout, WANTED_OUT_HZ, WINDOW_START_S, WINDOW_STOP_S))
    drive  = abs(phasor(t, data["vin"], WANTED_IN_HZ, WINDOW_START_S, WINDOW_STOP_S))
    if not wanted >= NO_SIGNAL_FLOOR * drive or drive == 0:
        raise MeasureError(f"{path}: no wanted output at {WANTED_OUT_HZ / 1e6:g} MHz")
    freqs, amplitudes = line_spectrum(t, vout, WINDOW_START_S, WINDOW_STOP_S)
    if freqs[-1] < OTHER_TOP_HZ:
        raise MeasureError(f"{path}: sampled up to {freqs[-1] / 1e6:g} MHz, "
                           f"under the {OTHER_TOP_HZ / 1e6:g} MHz searched")

    # A bin under the floor reads as the floor, -200 dBc.
    def level(f):
        index = int(round(f * (WINDOW_STOP_S - WINDOW_START_S)))
        return 20 * math.log10(max(amplitudes[index] / wanted, NO_SIGNAL_FLOOR))

    # A tone stands above the bins either side of it, which no product reaches.
    def beside(f):
        step = 1 / (WINDOW_STOP_S - WINDOW_START_S)
        return max(level(f - step), level(f + step))

    rows = [(name, f, level(f), beside(f)) for name, f in NAMED_TONES]

    # strongest other bins on the grid
    span = WINDOW_STOP_S - WINDOW_START_S
    taken = {int(round(f * span)) for _, f, _, _ in rows} | {int(round(WANTED_OUT_HZ * span))}
    bins_per_step = int(round(GRID_HZ * span))
    searched = np.flatnonzero((freqs >= OTHER_LOW_HZ) & (freqs <= OTHER_TOP_HZ))
    on_grid = searched[searched % bins_per_step == 0]
    others = []
    for index in on_grid[np.argsort(amplitudes[on_grid])[::-1]]:
        if len(others) == OTHER_COUNT:
            break
        if index in taken:
            continue
        dbc = level(freqs[index])
        if dbc < OTHER_FLOOR_DB:
            break
        others.append((product_name(freqs[index]) or "unassigned", float(freqs[index]), dbc,
                       beside(freqs[index])))

    # largest bin off the grid, over the whole band searched
    off_grid = np.flatnonzero((freqs > 0) & (freqs <= OTHER_TOP_HZ))
    off_grid = off_grid[off_grid % bins_per_step != 0]
    floor = off_grid[np.argmax(amplitudes[off_grid])]
    others.append(("largest bin off the 1 MHz grid", float(freqs[floor]), level(freqs[floor]), None))
    return rows + others, wanted


def spur_table(path):
    rows, wanted = spur_levels(path)
    named = len(NAMED_TONES)
    lines = [f"Output tones of {path}, referred to the wanted {WANTED_OUT_HZ / 1e6:g} MHz output "
             f"({1e3 * wanted:.3f} mV peak, differential).", "",
             "| tone | frequency (MHz) | level (dBc) | bins beside it (dBc) |", "|---|---|---|---|"]
    for number, (name, f, dbc, floor) in enumerate(rows):
        if number == named:
            lines.append(f"| strongest other tones, {OTHER_LOW_HZ / 1e6:g} to "
                         f"{OTHER_TOP_HZ / 1e6:g} MHz | | | |")
        floor = "" if floor is None else f"{floor:.1f}"
        lines.append(f"| {name} | {f / 1e6:.1f} | {dbc:.1f} | {floor} |")
    return "\n".join(lines) + "\n"


# ---- command line ------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.spurs",
                                     description="Output tones of a chain_tone run in dBc.")
    parser.add_argument("data", help="chain_tone.dat of one run")
    parser.add_argument("--out", help="write the table here as well")
    arguments = parser.parse_args(argv)
    return print_table("spurs", lambda: spur_table(Path(arguments.data)), arguments.out)


if __name__ == "__main__":
    sys.exit(main())
