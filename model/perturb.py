# ==============================================================================
#  perturb.py  --  one resistor scaled in a copy of a netlist
# ==============================================================================

import argparse
import re
import sys
from pathlib import Path

from model.measure import MeasureError, read_text


RESISTOR_MODEL = re.compile(r"^sky130_fd_pr__res_\w+$")
LENGTH         = re.compile(r"^(l)=([0-9.eE+-]+)$", re.IGNORECASE)


def scale_resistor(text, nets, factor):
    """The netlist text with the length of every resistor between the two nets
    scaled by factor, and the number of devices scaled. Parallel units of one
    resistor (the extracted form) are all scaled."""
    if not factor > 0:
        raise MeasureError(f"scale factor {factor!r} must be positive")
    wanted = {net.lower() for net in nets}
    if len(wanted) != 2:
        raise MeasureError(f"a resistor needs two distinct nets, not {' '.join(nets)}")

    lines, count = [], 0
    for line in text.splitlines():
        fields = line.split()
        model = next((field for field in fields[1:] if RESISTOR_MODEL.match(field)), None)
        if not fields or not fields[0][:1].lower() == "x" or model is None \
                or {net.lower() for net in fields[1:3]} != wanted:
            lines.append(line)
            continue

        # length parameter
        scaled = []
        for field in fields:
            match = LENGTH.match(field)
            if match:
                scaled.append(f"{match.group(1)}={float(match.group(2)) * factor:.6g}")
            else:
                scaled.append(field)
        if scaled == fields:
            raise MeasureError(f"resistor {fields[0]} between {' and '.join(nets)} has no length")
        lines.append(" ".join(scaled))
        count += 1
    if count == 0:
        raise MeasureError(f"no resistor between {' and '.join(nets)}")
    return "\n".join(lines) + "\n", count


def perturb_file(source, target, nets, factor):
    text, count = scale_resistor(read_text(source), nets, factor)
    note = f"* copy of {source}: resistor {' - '.join(nets)} length x {factor:g} by model.perturb\n"
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    Path(target).write_text(note + text)
    return count


# ---- command line ------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.perturb",
                                     description="Copy netlists with one resistor's length scaled.")
    parser.add_argument("files", nargs="+", metavar="SOURCE:TARGET",
                        help="netlist to read and the copy to write")
    parser.add_argument("--nets", required=True, help="the resistor's two nets, with a comma between them")
    parser.add_argument("--factor", required=True, type=float, help="length scale")
    arguments = parser.parse_args(argv)

    try:
        for pair in arguments.files:
            source, separator, target = pair.partition(":")
            if not separator or not source or not target:
                raise MeasureError(f"{pair!r} is not SOURCE:TARGET")
            count = perturb_file(source, target, arguments.nets.split(","), arguments.factor)
            print(f"{target}: {count} device(s) scaled by {arguments.factor:g}")
    except MeasureError as error:
        print(f"perturb: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
