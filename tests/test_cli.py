# ==============================================================================
#  test_cli.py  --  command-line ends of the model's scripts
# ==============================================================================

import math

import pytest

from model import cli
from model.measure import MeasureError


SIGNOFF = {"SIGNOFF_DIR": "/tmp/run", "SIGNOFF_HEADER": "/tmp/run/header.spice",
           "SIGNOFF_NETLIST": "/tmp/run/cells.spice", "SIGNOFF_VDD": "1.62"}


def test_signoff_run_reads_the_environment(monkeypatch):
    for name, value in SIGNOFF.items():
        monkeypatch.setenv(name, value)
    folder, header, netlist, vdd = cli.signoff_run()
    assert str(folder) == "/tmp/run"
    assert (header, netlist) == ("/tmp/run/header.spice", "/tmp/run/cells.spice")
    assert vdd == 1.62


@pytest.mark.parametrize("missing", sorted(SIGNOFF))
def test_signoff_run_refuses_a_missing_variable(monkeypatch, missing):
    for name, value in SIGNOFF.items():
        monkeypatch.setenv(name, value)
    monkeypatch.delenv(missing)
    with pytest.raises(MeasureError, match=f"\\${missing} is not set"):
        cli.signoff_run()


def test_signoff_run_refuses_a_garbled_supply(monkeypatch):
    for name, value in SIGNOFF.items():
        monkeypatch.setenv(name, value)
    monkeypatch.setenv("SIGNOFF_VDD", "1.8V")
    with pytest.raises(MeasureError, match="not a number"):
        cli.signoff_run()


def test_print_figures_prints_each_figure(capsys):
    assert cli.print_figures("bench", lambda: [("ir_db", 64.8871), ("gain_db", -3.5)]) == 0
    assert capsys.readouterr().out == "ir_db = 64.8871\ngain_db = -3.5\n"


@pytest.mark.parametrize("bad", [math.nan, math.inf])
def test_print_figures_refuses_a_non_finite_figure(capsys, bad):
    assert cli.print_figures("bench", lambda: [("ir_db", 64.9), ("gain_db", bad)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "bench: gain_db is" in captured.err


def test_print_figures_reports_a_failed_run(capsys):
    def compute():
        raise MeasureError("ngspice ran past 10 min")
    assert cli.print_figures("bench", compute) == 1
    assert capsys.readouterr().err == "bench: ngspice ran past 10 min\n"


def test_print_table_writes_the_file(tmp_path, capsys):
    out = tmp_path / "table.md"
    assert cli.print_table("records", lambda: "| a |\n", out) == 0
    assert out.read_text() == "| a |\n"
    assert capsys.readouterr().out == "| a |\n"


def test_print_table_writes_nothing_on_failure(tmp_path, capsys):
    def compute():
        raise MeasureError("no run folder given")
    out = tmp_path / "table.md"
    assert cli.print_table("records", compute, out) == 1
    assert not out.exists()
    assert capsys.readouterr().out == ""
