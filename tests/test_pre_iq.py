# ==============================================================================
#  test_pre_iq.py  --  I/Q figures of the if2_pre command bench
# ==============================================================================

import cmath

import numpy as np
import pytest

from model import pre_iq
from model.measure import MeasureError


# The stage-1 source drives both halves at once, so each run's inputs carry a
# share of the other half's drive.
DRIVE = np.array([[0.92 * cmath.exp(0.4j), 0.11 * cmath.exp(-1.2j)],
                  [0.09 * cmath.exp(2.0j), 0.95 * cmath.exp(0.35j)]])
GAIN  = 1.33 * cmath.exp(-0.61j)


# ---- synthetic runs ----------------------------------------------------------

def transfer(h_i, h_q, cross=0.004):
    return np.array([[h_i, cross * 1j], [-cross, h_q]])


def phase_taps(prefix, inputs, outputs):
    """Four input and four output phase taps whose (I, Q) differences are the
    given pairs, on a common mode that the differences must cancel."""
    common = 0.013 - 0.002j
    taps = {}
    for kind, pair in (("", inputs), ("o", outputs)):
        taps[f"v({prefix}_{kind}ip)"] = common + pair[0] / 2
        taps[f"v({prefix}_{kind}in)"] = common - pair[0] / 2
        taps[f"v({prefix}_{kind}qp)"] = common + pair[1] / 2
        taps[f"v({prefix}_{kind}qn)"] = common - pair[1] / 2
    return taps


def make_runs(extracted, schematic, drive=DRIVE):
    """Tap values of the I and Q runs for known 2 x 2 transfers of both copies."""
    runs = {}
    for column, name in enumerate(pre_iq.DRIVES):
        inputs = drive[:, column]
        runs[name] = {**phase_taps("x", inputs, extracted @ inputs),
                      **phase_taps("s", inputs, schematic @ inputs)}
    return runs


def write_runs(folder, runs, hz=pre_iq.IF_HZ):
    columns = [tap for prefix, _ in pre_iq.BENCHES.values() for tap in pre_iq.taps(prefix)]
    for name, values in runs.items():
        row = [hz] + [part for tap in columns for part in (values[tap].real, values[tap].imag)]
        names = ["frequency"] + [tap for tap in columns for _ in (0, 1)]
        with open(folder / f"pre_iq_{name}.dat", "w") as handle:
            handle.write(" " + " ".join(f"{name:<16}" for name in names) + "\n")
            handle.write(" " + " ".join(f"{value: .10e}" for value in row) + "\n")


def figures(runs):
    return dict(pre_iq.figures(runs))


# ---- known answers -----------------------------------------------------------

def test_halves_are_separated_from_the_coupled_drive():
    runs = make_runs(transfer(GAIN * 1.002, GAIN), transfer(GAIN, GAIN))
    h_i, h_q = pre_iq.half_transfers(runs, "x")
    assert h_i == pytest.approx(GAIN * 1.002, rel=1e-12)
    assert h_q == pytest.approx(GAIN, rel=1e-12)


def test_layout_error_against_the_schematic():
    # extracted: I half 0.12% high in gain and 0.05 degrees ahead; schematic:
    # I half 0.02% high
    error = 1.0012 * cmath.exp(1j * np.radians(0.05))
    result = figures(make_runs(transfer(GAIN * error, GAIN), transfer(GAIN * 1.0002, GAIN)))
    assert result["e_extracted_pct"] == pytest.approx(100 * abs(error - 1), rel=1e-9)
    assert result["e_schematic_pct"] == pytest.approx(0.02, rel=1e-9)
    assert result["iq_layout_pct"] == pytest.approx(100 * abs(error - 1.0002), rel=1e-9)
    assert result["iq_gain_pct"] == pytest.approx(0.12, rel=1e-9)
    assert result["iq_phase_deg"] == pytest.approx(0.05, rel=1e-9)
    assert result["gain_i_db"] == pytest.approx(20 * np.log10(abs(GAIN) * 1.0012), abs=1e-9)
    assert result["gain_schematic_i_db"] == pytest.approx(20 * np.log10(abs(GAIN) * 1.0002), abs=1e-9)


@pytest.mark.parametrize("h_i, h_q, percent", [(GAIN * 1.001, GAIN, 0.1), (GAIN, GAIN * 1.001, -0.0999001)])
def test_gain_error_takes_its_sign_from_the_larger_half(h_i, h_q, percent):
    result = figures(make_runs(transfer(h_i, h_q), transfer(GAIN, GAIN)))
    assert result["iq_gain_pct"] == pytest.approx(percent, rel=1e-6)


@pytest.mark.parametrize("extracted, schematic", [(1.0005, 1.0), (1.0, 1.0005)])
def test_layout_error_is_the_same_either_way_round(extracted, schematic):
    result = figures(make_runs(transfer(GAIN * extracted, GAIN), transfer(GAIN * schematic, GAIN)))
    assert result["iq_layout_pct"] == pytest.approx(0.05, rel=1e-9)


def test_phase_error_alone_is_a_layout_error():
    error = cmath.exp(1j * np.radians(0.1))
    result = figures(make_runs(transfer(GAIN * error, GAIN), transfer(GAIN, GAIN)))
    assert result["iq_gain_pct"] == pytest.approx(0.0, abs=1e-9)
    assert result["iq_layout_pct"] == pytest.approx(100 * np.radians(0.1), rel=1e-4)


def test_figures_from_files(tmp_path):
    runs = make_runs(transfer(GAIN * 1.0004, GAIN), transfer(GAIN, GAIN))
    write_runs(tmp_path, runs)
    result = figures(pre_iq.read_runs(tmp_path))
    assert result["iq_layout_pct"] == pytest.approx(0.04, rel=1e-6)


def sequence_runs(leak_in, leak_out):
    """Runs whose pins and outputs hold only the passing sequence when the
    sources are in it, and leak_in or leak_out of it, besides a large rejected
    part, when the sources are in the rejected sequence."""
    passing, rejected = np.array([1, -1j]), np.array([1, 1j])
    wanted_in, wanted_out = 0.7 * cmath.exp(0.2j) * passing, 1.9 * cmath.exp(-0.4j) * passing
    image_in = 0.7 * leak_in * cmath.exp(1.1j) * passing + 0.25 * rejected
    image_out = 1.9 * leak_out * cmath.exp(-2.0j) * passing + 0.6 * rejected
    runs = {}
    # sources: passing = I - jQ, rejected = I + jQ, so I = (p + r)/2, Q = (r - p)/2j
    for name, (inputs, outputs) in (("i", ((wanted_in + image_in) / 2, (wanted_out + image_out) / 2)),
                                    ("q", ((image_in - wanted_in) / 2j, (image_out - wanted_out) / 2j))):
        runs[name] = {**phase_taps("x", inputs, outputs), **phase_taps("s", inputs, outputs)}
    return runs


@pytest.mark.parametrize("leak_in, leak_out", [(3e-5, 2e-4), (2e-4, 3e-5)])
def test_sequence_leaks_at_pins_and_outputs(leak_in, leak_out):
    runs = sequence_runs(leak_in, leak_out)
    assert pre_iq.sequence_leak(runs, "x", "") == pytest.approx(leak_in, rel=1e-6)
    assert pre_iq.sequence_leak(runs, "x", "o") == pytest.approx(leak_out, rel=1e-6)


def test_sequence_leak_of_a_pure_rejected_drive_is_small():
    runs = sequence_runs(0.0, 0.0)
    assert pre_iq.sequence_leak(runs, "x", "") < 1e-12


def test_sequence_leak_refuses_no_passing_signal():
    runs = sequence_runs(1e-4, 1e-4)
    for values in runs.values():
        for tap in [tap for tap in values if tap.startswith("v(x_o")]:
            values[tap] = 0.0
    with pytest.raises(MeasureError, match="no passing sequence at the outputs"):
        pre_iq.sequence_leak(runs, "x", "o")


# ---- refusals ----------------------------------------------------------------

def test_drives_that_do_not_separate_the_halves_are_refused():
    drive = np.array([[1.0, 2.0], [0.5, 1.0]])
    with pytest.raises(MeasureError, match="do not separate"):
        pre_iq.half_transfers(make_runs(transfer(GAIN, GAIN), transfer(GAIN, GAIN), drive), "x")


def test_a_run_without_drive_is_refused():
    drive = np.array([[0.92, 0.0], [0.09, 0.0]], dtype=complex)
    with pytest.raises(MeasureError, match="neither half"):
        pre_iq.half_transfers(make_runs(transfer(GAIN, GAIN), transfer(GAIN, GAIN), drive), "x")


def test_a_dead_half_is_refused():
    with pytest.raises(MeasureError, match="passes no signal"):
        figures(make_runs(transfer(GAIN, 0.0), transfer(GAIN, GAIN)))


def test_a_missing_run_is_refused(tmp_path):
    write_runs(tmp_path, make_runs(transfer(GAIN, GAIN), transfer(GAIN, GAIN)))
    (tmp_path / "pre_iq_q.dat").unlink()
    with pytest.raises(MeasureError, match="no such file"):
        pre_iq.read_runs(tmp_path)


def edit_row(text, change):
    header, row = text.splitlines()[:2]
    fields = row.split()
    change(fields)
    return header + "\n " + " ".join(fields) + "\n"


def garble(fields):
    fields[3] = "1.2.3"


def not_finite(fields):
    fields[-1] = "nan"


def short(fields):
    fields.pop()


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("v(s_oqn)", "v(s_oqx)"),
    lambda text: edit_row(text, garble),
    lambda text: edit_row(text, not_finite),
    lambda text: edit_row(text, short),
    lambda text: text.splitlines()[0] + "\n",
    lambda text: "",
], ids=["other tap", "garbled number", "nan", "short row", "header only", "empty"])
def test_garbled_runs_are_refused(tmp_path, edit):
    write_runs(tmp_path, make_runs(transfer(GAIN, GAIN), transfer(GAIN, GAIN)))
    path = tmp_path / "pre_iq_i.dat"
    path.write_text(edit(path.read_text()))
    with pytest.raises(MeasureError):
        pre_iq.read_runs(tmp_path)


def test_a_run_at_another_frequency_is_refused(tmp_path):
    write_runs(tmp_path, make_runs(transfer(GAIN, GAIN), transfer(GAIN, GAIN)), hz=9e6)
    with pytest.raises(MeasureError, match="frequencies"):
        pre_iq.read_runs(tmp_path)


# ---- deck and environment ----------------------------------------------------

SCHEMATIC = """\
** sch_path: xschem/if2_pre.sch
.subckt if2_pre vdda vss nbias ngate ip qp in qn oip oqp oin oqn
XM1 oin gate_ip source_ip vss sky130_fd_pr__nfet_01v8 L=1 W=200 nf=40
.ends
"""


def test_schematic_copy_is_renamed_once():
    copy = pre_iq.schematic_copy(SCHEMATIC)
    assert ".subckt if2_pre_schematic vdda vss nbias ngate ip qp in qn oip oqp oin oqn\n" in copy
    assert ".subckt if2_pre " not in copy
    assert "XM1 oin gate_ip source_ip vss" in copy


@pytest.mark.parametrize("text", [
    SCHEMATIC.replace(".subckt if2_pre ", ".subckt if2_pre_i "),
    SCHEMATIC + SCHEMATIC,
    "",
])
def test_schematic_copy_needs_exactly_one_cell(text):
    with pytest.raises(MeasureError):
        pre_iq.schematic_copy(text)


def test_deck_holds_both_copies_and_both_drives():
    deck = pre_iq.deck("header.spice", "cells.spice", "copy.spice", 1.62)
    lines = deck.splitlines()
    assert lines[1:4] == [".include header.spice", ".include cells.spice", ".include copy.spice"]
    assert "vdda vdda 0 1.62" in lines
    assert any(line.endswith(" if2_pre") and line.startswith("xdut_x ") for line in lines)
    assert any(line.endswith(" if2_pre_schematic") and line.startswith("xdut_s ") for line in lines)
    assert deck.count("ac lin 1 1e+07 1e+07") == 2
    for prefix in ("x", "s"):
        for phase in ("ip", "in"):
            assert deck.count(f"alter @vs_{prefix}_{phase}[acmag] = 0.5") == 1
    assert deck.index("alter @vs_x_ip[acmag] = 0.5") < deck.index("wrdata pre_iq_i.dat")
    assert deck.index("alter @vs_x_qp[acmag] = 0.5") > deck.index("wrdata pre_iq_i.dat")


@pytest.mark.parametrize("variable, refused", [("SIGNOFF_CORNER", False), ("SIGNOFF_SEED", False),
                                               ("SIGNOFF_LEVEL", True), ("SIGNOFF_FT1", True)])
def test_parameters_are_refused(variable, refused):
    environment = {variable: "1", "PATH": "/bin"}
    if refused:
        with pytest.raises(MeasureError, match=variable):
            pre_iq.refuse_parameters(environment)
    else:
        pre_iq.refuse_parameters(environment)


def test_main_fails_without_signoff(monkeypatch, capsys):
    for variable in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(variable, raising=False)
    assert pre_iq.main([]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "$SIGNOFF_DIR is not set" in captured.err
