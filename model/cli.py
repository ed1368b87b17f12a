# ==============================================================================
#  cli.py  --  command-line ends of the model's scripts
# ==============================================================================

import math
import os
import sys
from pathlib import Path

from model.measure import MeasureError


def environment(name):
    """A variable that signoff sets for a command bench or a post script."""
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"${name} is not set")
    return value


def signoff_run():
    """Run folder, header, cell netlist and supply of a signoff command bench."""
    folder = Path(environment("SIGNOFF_DIR"))
    supply = environment("SIGNOFF_VDD")
    try:
        vdd = float(supply)
    except ValueError:
        raise MeasureError(f"$SIGNOFF_VDD {supply!r} is not a number") from None
    return folder, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"), vdd


def print_figures(program, compute):
    """Print the figures that compute() returns as 'name = value' lines, or its
    error on stderr, and give the exit status. Every figure is checked before
    any is printed, so a failed run leaves stdout empty."""
    try:
        figures = compute()
        for name, value in figures:
            if not math.isfinite(value):
                raise MeasureError(f"{name} is {value}")
    except MeasureError as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


def print_table(program, compute, out=None):
    """Print the table that compute() returns, and write it to out as well, or
    print its error on stderr, and give the exit status."""
    try:
        table = compute()
    except MeasureError as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    if out:
        Path(out).write_text(table)
    print(table, end="")
    return 0
