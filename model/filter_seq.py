# ==============================================================================
#  filter_seq.py  --  IF2 filter sequence rejection, extracted against schematic
# ==============================================================================

import sys

import numpy as np

from model.blocks import ROOT, read_ac_columns, renamed_subckt, run_deck
from model.cli import print_figures, signoff_run
from model.measure import MeasureError, level_db, read_text


NETLISTS   = ROOT / "build" / "xschem"
CELL       = "ppf_if2"
COPY       = "ppf_if2_schematic"
SCHEMATIC  = NETLISTS / f"{CELL}.spice"
NEIGHBOURS = tuple(NETLISTS / f"{cell}.spice" for cell in ("bias_gm", "if2_amp", "if2_term"))

SWEEP_HZ   = np.arange(5, 16) * 1e6
FIGURE_HZ  = (9e6, 10e6)
MINUTES    = 4

# The passing sequence has Q lagging I by 90 degrees, as the mixer delivers the
# wanted tone. Phase order is I+, Q+, I-, Q-.
PHASES     = ("ip", "qp", "in", "qn")
SEQUENCES  = {"passing": (0, -90, 180, 90), "rejected": (0, 90, 180, -90)}
SIDES      = {"extracted": ("x", CELL), "schematic": ("s", COPY)}
OUTPUTS    = {side: f"v({prefix}f_ip,{prefix}f_in)" for side, (prefix, _) in SIDES.items()}

# Wiring outside the cell, as the top cell carries it: 11 fF at the if2_pre
# outputs, and 110 fF at the filter outputs (21 fF of route and 89 fF of the
# coupling capacitors' bottom plates).
WIRE_IN_F  = 11e-15
WIRE_OUT_F = 110e-15


# ---- deck ----------------------------------------------------------------------

def schematic_copy(text):
    return renamed_subckt(text, CELL, COPY, SCHEMATIC)


def side_lines(prefix, cell, vdd):
    """Sources behind if2_pre's load resistors, the filter, and if2_amp and
    if2_term with their own bias, for one of the two filters."""
    lines = [f"* ---- {cell} ----"]
    for phase, degrees in zip(PHASES, SEQUENCES["passing"]):
        lines += [f"v{prefix}_{phase}  {prefix}s_{phase}  0  dc {vdd:.6g}  ac 1 {degrees}",
                  f"x{prefix}r_{phase}  {prefix}s_{phase}  {prefix}p_{phase}  0  sky130_fd_pr__res_high_po "
                  f"W=5.73 L=62.27 mult=2 m=2",
                  f"c{prefix}p_{phase}  {prefix}p_{phase}  0  {WIRE_IN_F:g}",
                  f"c{prefix}f_{phase}  {prefix}f_{phase}  0  {WIRE_OUT_F:g}"]
    inputs  = " ".join(f"{prefix}p_{phase}" for phase in PHASES)
    outputs = " ".join(f"{prefix}f_{phase}" for phase in PHASES)
    bias    = f"{prefix}nbias {prefix}ngate"
    lines += [f"x{prefix}filter  {inputs}  {outputs}  0  {cell}",
              f"x{prefix}bias  vdda 0  {prefix}nbias {prefix}ncas {prefix}ngate  bias_gm",
              f"x{prefix}amp   vdda 0  {bias}  {prefix}f_ip {prefix}f_in  {prefix}out_p {prefix}out_n  if2_amp",
              f"x{prefix}term  vdda 0  {bias}  {prefix}f_qp {prefix}f_qn  if2_term",
              f"r{prefix}load  {prefix}out_p {prefix}out_n  10k",
              f"c{prefix}load  {prefix}out_p {prefix}out_n  2p"]
    return lines


def deck(header, netlist, copy, vdd):
    """Both filters, one .ac run in each sequence."""
    sweep  = f"ac lin {len(SWEEP_HZ)} {SWEEP_HZ[0]:g} {SWEEP_HZ[-1]:g}"
    taps   = " ".join(OUTPUTS.values())
    lines  = [f"filter_seq: {CELL} extracted and schematic, each with its source and load",
              f".include {header}", f".include {netlist}", f".include {copy}",
              *(f".include {path}" for path in NEIGHBOURS),
              f"vdda  vdda  0  {vdd:.6g}"]
    for prefix, cell in SIDES.values():
        lines += side_lines(prefix, cell, vdd)
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              sweep, f"wrdata passing.dat {taps}"]
    for prefix, _ in SIDES.values():
        lines += [f"alter @v{prefix}_{phase}[acphase] = {degrees}"
                  for phase, degrees in zip(PHASES, SEQUENCES["rejected"])]
    lines += [sweep, f"wrdata rejected.dat {taps}", ".endc", ".end", ""]
    return "\n".join(lines)


# ---- figures -------------------------------------------------------------------

def read_outputs(path):
    """Differential I output of each filter at the figure frequencies."""
    columns = read_ac_columns(path, list(OUTPUTS.values()), SWEEP_HZ)
    points  = [int(np.argmin(np.abs(SWEEP_HZ - hz))) for hz in FIGURE_HZ]
    return {side: [columns[expression][point] for point in points] for side, expression in OUTPUTS.items()}


def rejection_db(passing, rejected):
    """20 log10 |passing| / |rejected| of one output under the two sequences."""
    return -level_db(rejected, passing, "rejected-sequence output")


def layout_delta_db(extracted, schematic):
    """Largest absolute difference between paired figures."""
    if len(extracted) != len(schematic) or not extracted:
        raise MeasureError(f"{len(extracted)} extracted and {len(schematic)} schematic figures do not pair")
    return max(abs(a - b) for a, b in zip(extracted, schematic))


def figures(passing, rejected):
    """Printed figures from the outputs of both filters in both sequences."""
    rejection = {side: [rejection_db(p, r) for p, r in zip(passing[side], rejected[side])] for side in SIDES}
    for hz, value in zip(FIGURE_HZ, rejection["schematic"]):
        if not value > 0:
            raise MeasureError(f"the schematic passes the sequence with Q leading I at {hz / 1e6:g} MHz "
                               f"({value:.2f} dB)")
    lines = [(f"rejection_{hz / 1e6:g}_{side}_db", value)
             for side in SIDES for hz, value in zip(FIGURE_HZ, rejection[side])]
    lines.append(("filter_layout_db", layout_delta_db(rejection["extracted"], rejection["schematic"])))
    return lines


# ---- run -----------------------------------------------------------------------

def main():
    def compute():
        folder, header, netlist, vdd = signoff_run()
        copy = folder / f"{COPY}.spice"
        copy.write_text(schematic_copy(read_text(SCHEMATIC)))

        # the neighbours' netlists must be built
        for path in NEIGHBOURS:
            read_text(path)

        run_deck(folder, "filter_seq", deck(header, netlist, copy, vdd), MINUTES)
        return figures(read_outputs(folder / "passing.dat"), read_outputs(folder / "rejected.dat"))

    return print_figures("filter_seq", compute)


if __name__ == "__main__":
    sys.exit(main())
