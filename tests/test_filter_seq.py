# ==============================================================================
#  test_filter_seq.py  --  sequence rejection of the IF2 filter bench
# ==============================================================================

import cmath
import math

import numpy as np
import pytest

from model import filter_seq
from model.measure import MeasureError


# ---- synthetic runs ----------------------------------------------------------

def write_outputs(path, extracted, schematic, sweep=filter_seq.SWEEP_HZ):
    """An ac wrdata file of both differential I outputs. extracted and
    schematic map a frequency to the complex output there, and every other
    point of the sweep holds 1."""
    names = ["frequency"] + [name for expression in filter_seq.OUTPUTS.values()
                             for name in (expression, expression)]
    with open(path, "w") as handle:
        handle.write(" " + "".join(f"{name:<18}" for name in names) + "\n")
        for hz in sweep:
            values = [extracted.get(hz, 1.0), schematic.get(hz, 1.0)]
            fields = [hz] + [part for value in values for part in (value.real, value.imag)]
            handle.write(" " + " ".join(f"{field: .10e}" for field in fields) + "\n")


def outputs(rejection_9_db, rejection_10_db, phase=0.4):
    """Outputs of one filter in both sequences, 0.3 V passing, with the given
    rejections at 9 and 10 MHz."""
    passing  = {9e6: 0.3 * cmath.exp(1j * phase), 10e6: 0.3 * cmath.exp(-1j * phase)}
    rejected = {9e6: 0.3 * 10 ** (-rejection_9_db / 20) * cmath.exp(2j),
                10e6: 0.3 * 10 ** (-rejection_10_db / 20) * cmath.exp(-1j)}
    return passing, rejected


def run_folder(folder, extracted_db, schematic_db):
    extracted_passing, extracted_rejected = outputs(*extracted_db)
    schematic_passing, schematic_rejected = outputs(*schematic_db, phase=-1.2)
    write_outputs(folder / "passing.dat", extracted_passing, schematic_passing)
    write_outputs(folder / "rejected.dat", extracted_rejected, schematic_rejected)
    passing  = filter_seq.read_outputs(folder / "passing.dat")
    rejected = filter_seq.read_outputs(folder / "rejected.dat")
    return dict(filter_seq.figures(passing, rejected))


# ---- rejection ---------------------------------------------------------------

def test_rejection_known_answer():
    assert filter_seq.rejection_db(0.3 * cmath.exp(0.5j), 0.3e-3 * cmath.exp(-2j)) == pytest.approx(60.0, abs=1e-9)


def test_rejection_tells_a_factor_of_two_and_the_order():
    assert filter_seq.rejection_db(1.0, 2e-3) == pytest.approx(60.0 - 20 * math.log10(2), abs=1e-9)
    assert filter_seq.rejection_db(1e-3, 1.0) == pytest.approx(-60.0, abs=1e-9)


def test_rejection_refuses_no_passing_signal():
    with pytest.raises(MeasureError, match="reference of rejected-sequence output is zero"):
        filter_seq.rejection_db(0.0, 1e-3)


def test_rejection_refuses_a_rejected_output_under_the_floor():
    with pytest.raises(MeasureError, match="no signal"):
        filter_seq.rejection_db(1.0, 1e-12)


# ---- larger difference -------------------------------------------------------

@pytest.mark.parametrize("extracted, schematic", [([60.0, 55.0], [61.0, 57.0]), ([61.0, 57.0], [60.0, 55.0]),
                                                  ([58.0, 55.0], [60.0, 56.0]), ([60.0, 56.0], [58.0, 55.0])])
def test_layout_delta_takes_the_larger_difference(extracted, schematic):
    assert filter_seq.layout_delta_db(extracted, schematic) == pytest.approx(2.0, abs=1e-12)


def test_layout_delta_refuses_unpaired_figures():
    with pytest.raises(MeasureError, match="do not pair"):
        filter_seq.layout_delta_db([60.0], [60.0, 55.0])
    with pytest.raises(MeasureError, match="do not pair"):
        filter_seq.layout_delta_db([], [])


# ---- figures from files ------------------------------------------------------

def test_figures_known_answer(tmp_path):
    figures = run_folder(tmp_path, (62.0, 55.5), (65.0, 57.0))
    assert figures["rejection_9_extracted_db"] == pytest.approx(62.0, abs=1e-6)
    assert figures["rejection_10_extracted_db"] == pytest.approx(55.5, abs=1e-6)
    assert figures["rejection_9_schematic_db"] == pytest.approx(65.0, abs=1e-6)
    assert figures["rejection_10_schematic_db"] == pytest.approx(57.0, abs=1e-6)
    assert figures["filter_layout_db"] == pytest.approx(3.0, abs=1e-6)


@pytest.mark.parametrize("extracted_db, schematic_db", [((64.2, 57.0), (65.0, 57.0)), ((65.0, 57.0), (64.2, 57.0)),
                                                        ((65.0, 56.2), (65.0, 57.0)), ((65.0, 57.0), (65.0, 56.2))])
def test_figures_pick_either_frequency(tmp_path, extracted_db, schematic_db):
    assert run_folder(tmp_path, extracted_db, schematic_db)["filter_layout_db"] == pytest.approx(0.8, abs=1e-6)


def test_figures_refuse_a_schematic_that_passes_the_other_sequence(tmp_path):
    with pytest.raises(MeasureError, match="passes the sequence with Q leading I at 9 MHz"):
        run_folder(tmp_path, (60.0, 55.0), (-60.0, 55.0))


def test_figures_keep_an_extracted_filter_that_passes_the_other_sequence(tmp_path):
    figures = run_folder(tmp_path, (-20.0, 55.0), (60.0, 55.0))
    assert figures["rejection_9_extracted_db"] == pytest.approx(-20.0, abs=1e-6)
    assert figures["filter_layout_db"] == pytest.approx(80.0, abs=1e-6)


# ---- reading -----------------------------------------------------------------

def test_read_outputs_refuses_a_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        filter_seq.read_outputs(tmp_path / "passing.dat")


def test_read_outputs_refuses_a_garbled_number(tmp_path):
    path = tmp_path / "passing.dat"
    write_outputs(path, {9e6: 0.3 + 0.1j}, {9e6: 0.3})
    path.write_text(path.read_text().replace("e-01", "O-01", 1))
    with pytest.raises(MeasureError, match="not a number"):
        filter_seq.read_outputs(path)


def test_read_outputs_refuses_another_sweep(tmp_path):
    path = tmp_path / "passing.dat"
    write_outputs(path, {}, {}, sweep=np.arange(5, 15) * 1e6)
    with pytest.raises(MeasureError, match="not the 11 expected points"):
        filter_seq.read_outputs(path)


def test_read_outputs_refuses_other_taps(tmp_path):
    path = tmp_path / "passing.dat"
    write_outputs(path, {}, {})
    path.write_text(path.read_text().replace("v(sf_ip,sf_in)", "v(sf_ip,sf_qp)"))
    with pytest.raises(MeasureError, match="is not the model's taps"):
        filter_seq.read_outputs(path)


# ---- deck --------------------------------------------------------------------

SCHEMATIC = """** sch_path: xschem/ppf_if2.sch
.subckt ppf_if2 ip qp in qn oip oqp oin oqn vss
XR1 b_ip ip vss sky130_fd_pr__res_high_po W=5.73 L=48.15 mult=4 m=4
.ends
"""


def test_schematic_copy_renames_the_cell():
    copy = filter_seq.schematic_copy(SCHEMATIC)
    assert ".subckt ppf_if2_schematic ip qp in qn" in copy
    assert ".subckt ppf_if2 " not in copy


@pytest.mark.parametrize("text", [SCHEMATIC.replace("ppf_if2 ip", "ppf_if3 ip"), SCHEMATIC + SCHEMATIC])
def test_schematic_copy_refuses_other_than_one_definition(text):
    with pytest.raises(MeasureError, match="definitions of .subckt ppf_if2, not one"):
        filter_seq.schematic_copy(text)


def test_deck_drives_the_passing_sequence_then_the_rejected_one():
    deck = filter_seq.deck("/run/header.spice", "/run/cells.spice", "/run/copy.spice", 1.62)
    lines = deck.splitlines()
    assert lines[1:4] == [".include /run/header.spice", ".include /run/cells.spice", ".include /run/copy.spice"]
    assert "xxfilter  xp_ip xp_qp xp_in xp_qn  xf_ip xf_qp xf_in xf_qn  0  ppf_if2" in lines
    assert "xsfilter  sp_ip sp_qp sp_in sp_qn  sf_ip sf_qp sf_in sf_qn  0  ppf_if2_schematic" in lines
    for prefix in "xs":
        for phase, degrees in (("ip", 0), ("qp", -90), ("in", 180), ("qn", 90)):
            assert f"v{prefix}_{phase}  {prefix}s_{phase}  0  dc 1.62  ac 1 {degrees}" in lines
        for phase, degrees in (("qp", 90), ("qn", -90)):
            assert f"alter @v{prefix}_{phase}[acphase] = {degrees}" in lines
    assert lines.index("wrdata passing.dat v(xf_ip,xf_in) v(sf_ip,sf_in)") < lines.index("alter @vx_qp[acphase] = 90")
    assert lines.count("ac lin 11 5e+06 1.5e+07") == 2


def test_main_refuses_a_run_without_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert filter_seq.main() == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "is not set" in captured.err
