# ==============================================================================
#  pre_iq.py  --  I/Q error of the drawn if2_pre against its schematic
# ==============================================================================

import argparse
import os
import sys

import numpy as np

from model.blocks import ROOT, read_ac_columns, renamed_subckt, run_deck
from model.cli import print_figures, signoff_run
from model.measure import NO_SIGNAL_FLOOR, MeasureError, passing_sequence, read_text


SCHEMATIC = ROOT / "build" / "xschem" / "if2_pre.spice"
HELPERS   = (ROOT / "build" / "xschem" / "bias_gm.spice", ROOT / "build" / "xschem" / "ppf_rc.spice")
COPY_CELL = "if2_pre_schematic"

IF_HZ     = 10e6
DRIVE_V   = 0.5          # ac magnitude of each of the two driven sources
MINUTES   = 5

PHASES    = ("ip", "qp", "in", "qn")
BENCHES   = {"extracted": ("x", "if2_pre"), "schematic": ("s", COPY_CELL)}
DRIVES    = {"i": ("ip", "in"), "q": ("qp", "qn")}
SETTINGS  = ("cap", "corner", "dir", "hbt", "header", "netlist", "process", "res", "seed", "temp", "vdd")

# A 2 x 2 drive matrix whose determinant falls under this share of the product
# of its column norms cannot separate the I half from the Q half.
CONDITION_FLOOR = 1e-3


# ---- deck ----------------------------------------------------------------------
# Each copy of if2_pre gets its own bias cell, source network and load. The
# sources feed a copy of IF2 stage 1 through 250 ohm (two isolation resistors
# of mixer_core in parallel) and the hold capacitors of the mixer nodes, and the
# outputs drive a copy of IF2 stage 2 with the chain's wire loads.

BENCH_LINES = """\
* ---- {name} ----
xbias_{p}  vdda 0 nbias_{p} ncas_{p} ngate_{p}  bias_gm
cw_{p}_nbias  nbias_{p}  0  51f
cw_{p}_ncas   ncas_{p}   0  51f
cw_{p}_ngate  ngate_{p}  0  51f
{sources}
x1_{p}  {p}_m_ip {p}_m_qp {p}_m_in {p}_m_qn  {p}_ip {p}_qp {p}_in {p}_qn  0  ppf_rc  r=500  c=16.32p  nr=4  nc=9
xdut_{p}  vdda 0 nbias_{p} ngate_{p}  {p}_ip {p}_qp {p}_in {p}_qn  {p}_oip {p}_oqp {p}_oin {p}_oqn  {cell}
x2_{p}  {p}_oip {p}_oqp {p}_oin {p}_oqn  {p}_b_ip {p}_b_qp {p}_b_in {p}_b_qn  0  ppf_rc  r=700  c=17.49p  nr=3  nc=10
{loads}
"""

SOURCE_LINES = """\
vs_{p}_{phase}  {p}_s_{phase}  0  dc 0  ac 0 {angle}
xriso_{p}_{phase}  {p}_m_{phase} {p}_s_{phase} 0  sky130_fd_pr__res_high_po W=5.73 L=34.025 mult=8 m=8
xchold_{p}_{phase}  {p}_m_{phase} 0  sky130_fd_pr__cap_mim_m3_1 W=28.72 L=28.72 MF=6 m=6"""


def taps(prefix):
    return [f"v({prefix}_{phase})" for phase in PHASES] + [f"v({prefix}_o{phase})" for phase in PHASES]


def schematic_copy(text, where=SCHEMATIC):
    return renamed_subckt(text, "if2_pre", COPY_CELL, where)


def deck(header, netlist, copy, vdd):
    lines = ["pre_iq: if2_pre I/Q transfer, extracted and schematic",
             f".include {header}", f".include {netlist}", f".include {copy}",
             *(f".include {helper}" for helper in HELPERS),
             f"vdda vdda 0 {vdd:.6g}"]
    for name, (prefix, cell) in BENCHES.items():
        sources = "\n".join(SOURCE_LINES.format(p=prefix, phase=phase, angle=180 if phase.endswith("n") else 0)
                            for phase in PHASES)
        loads = "\n".join([f"cw_{prefix}_{phase}  {prefix}_{phase}  0  11f" for phase in PHASES]
                          + [f"cw_{prefix}_o{phase}  {prefix}_o{phase}  0  11f" for phase in PHASES]
                          + [f"cw_{prefix}_b_{phase}  {prefix}_b_{phase}  0  123f" for phase in PHASES])
        lines.append(BENCH_LINES.format(name=name, p=prefix, cell=cell, sources=sources, loads=loads))

    columns = " ".join(tap for prefix, _ in BENCHES.values() for tap in taps(prefix))
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for drive, phases in DRIVES.items():
        sources = [f"vs_{prefix}_{phase}" for prefix, _ in BENCHES.values() for phase in phases]
        lines += [f"alter @{source}[acmag] = {DRIVE_V:g}" for source in sources]
        lines += [f"ac lin 1 {IF_HZ:g} {IF_HZ:g}", f"wrdata pre_iq_{drive}.dat {columns}"]
        lines += [f"alter @{source}[acmag] = 0" for source in sources]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ---- measurement ---------------------------------------------------------------

def half_transfers(runs, prefix):
    """(H_I, H_Q): each half's differential output over its differential input,
    with the other half's input held at zero. runs maps the drive (i, q) to the
    tap values of that run. The stage-1 source drives both halves at once, so
    the 2 x 2 transfer is solved from the two runs."""
    inputs, outputs = [], []
    for drive in DRIVES:
        values = runs[drive]
        inputs.append([values[f"v({prefix}_ip)"] - values[f"v({prefix}_in)"],
                       values[f"v({prefix}_qp)"] - values[f"v({prefix}_qn)"]])
        outputs.append([values[f"v({prefix}_oip)"] - values[f"v({prefix}_oin)"],
                        values[f"v({prefix}_oqp)"] - values[f"v({prefix}_oqn)"]])
    drive_matrix = np.array(inputs, dtype=complex).T
    output_matrix = np.array(outputs, dtype=complex).T
    if not np.all(np.isfinite(drive_matrix)) or not np.all(np.isfinite(output_matrix)):
        raise MeasureError(f"{prefix}: a tap is not finite")
    norms = np.linalg.norm(drive_matrix, axis=0)
    if np.any(norms < NO_SIGNAL_FLOOR * DRIVE_V):
        raise MeasureError(f"{prefix}: a run reaches neither half's input")
    if abs(np.linalg.det(drive_matrix)) < CONDITION_FLOOR * np.prod(norms):
        raise MeasureError(f"{prefix}: the I and Q drives do not separate the two halves")
    transfer = output_matrix @ np.linalg.inv(drive_matrix)
    h_i, h_q = transfer[0, 0], transfer[1, 1]
    if abs(h_q) < NO_SIGNAL_FLOOR or abs(h_i) < NO_SIGNAL_FLOOR:
        raise MeasureError(f"{prefix}: a half passes no signal")
    return h_i, h_q


def sequence_leak(runs, prefix, kind):
    """Passing-sequence part at the inputs (kind "") or outputs (kind "o") with
    the sources in the rejected sequence, over that part with the sources in
    the passing sequence. The two runs are superposed, Q lagging or leading I
    by 90 degrees at the sources."""
    pairs = {}
    for drive in DRIVES:
        values = runs[drive]
        pairs[drive] = np.array([values[f"v({prefix}_{kind}ip)"] - values[f"v({prefix}_{kind}in)"],
                                 values[f"v({prefix}_{kind}qp)"] - values[f"v({prefix}_{kind}qn)"]])
    wanted = passing_sequence(*(pairs["i"] - 1j * pairs["q"]))
    image  = passing_sequence(*(pairs["i"] + 1j * pairs["q"]))
    if abs(wanted) < NO_SIGNAL_FLOOR * DRIVE_V:
        raise MeasureError(f"{prefix}: no passing sequence at the {'outputs' if kind else 'inputs'}")
    return abs(image) / abs(wanted)


def figures(runs):
    """Printed figures from the runs of both copies: errors and leaks in %,
    gains in dB and phase in degrees."""
    extracted, schematic = BENCHES["extracted"][0], BENCHES["schematic"][0]
    h_i, h_q = half_transfers(runs, extracted)
    s_i, s_q = half_transfers(runs, schematic)
    error_extracted = h_i / h_q - 1
    error_schematic = s_i / s_q - 1
    return [("e_extracted_pct",        100 * abs(error_extracted)),
            ("e_schematic_pct",        100 * abs(error_schematic)),
            ("iq_layout_pct",          100 * abs(error_extracted - error_schematic)),
            ("iq_gain_pct",            100 * (abs(h_i) / abs(h_q) - 1)),
            ("iq_phase_deg",           float(np.degrees(np.angle(h_i / h_q)))),
            ("gain_i_db",              20 * np.log10(abs(h_i))),
            ("gain_schematic_i_db",    20 * np.log10(abs(s_i))),
            ("pin_leak_pct",           100 * sequence_leak(runs, extracted, "")),
            ("out_leak_pct",           100 * sequence_leak(runs, extracted, "o")),
            ("out_leak_schematic_pct", 100 * sequence_leak(runs, schematic, "o"))]


def read_runs(folder):
    columns = [tap for prefix, _ in BENCHES.values() for tap in taps(prefix)]
    runs = {}
    for drive in DRIVES:
        values = read_ac_columns(folder / f"pre_iq_{drive}.dat", columns, [IF_HZ])
        runs[drive] = {tap: complex(values[tap][0]) for tap in columns}
    return runs


def refuse_parameters(environment):
    """This bench takes no parameter, so any one given would go unused."""
    for variable in sorted(environment):
        if variable.startswith("SIGNOFF_") and variable[len("SIGNOFF_"):].lower() not in SETTINGS:
            raise MeasureError(f"${variable}: the pre_iq bench takes no parameter")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.pre_iq",
                                     description="I/Q error of the extracted if2_pre against its schematic "
                                                 "at 10 MHz, as a signoff command bench.")
    parser.parse_args(argv)

    def compute():
        refuse_parameters(os.environ)
        folder, header, netlist, vdd = signoff_run()
        copy = folder / f"{COPY_CELL}.spice"
        copy.write_text(schematic_copy(read_text(SCHEMATIC)))
        run_deck(folder, "pre_iq", deck(header, netlist, copy, vdd), MINUTES)
        return figures(read_runs(folder))

    return print_figures("pre_iq", compute)


if __name__ == "__main__":
    sys.exit(main())
