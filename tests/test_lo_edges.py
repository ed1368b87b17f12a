# ==============================================================================
#  test_lo_edges.py  --  LO edge, duty and quadrature figures
# ==============================================================================

import numpy as np
import pytest

from model import post


LO_HZ    = 178e6
PERIOD   = 1 / LO_HZ
STEP_S   = 2e-12
STOP_S   = 62e-9
TIME     = np.arange(int(round(STOP_S / STEP_S)) + 1) * STEP_S
VDD      = 1.8

PHASES   = ("ip", "qp", "in", "qn")
PIN_QDEG = 91.0
GATE_LAG = 200e-12


# ---- synthetic runs ----------------------------------------------------------

def trapezoid(rise, fall, delay, duty=0.5):
    """Gate of linear edges whose half-swing crossings sit at delay + k T
    (rising) and delay + (k + duty) T (falling)."""
    offset = (1 - duty) * PERIOD / 2
    phase = np.mod(TIME - delay + offset, PERIOD) - offset
    up   = np.clip((phase + rise / 2) / rise, 0, 1)
    down = np.clip((duty * PERIOD + fall / 2 - phase) / fall, 0, 1)
    return VDD * np.minimum(up, down)


def phase_delay(phase, qdeg):
    quarter = qdeg / 360 * PERIOD
    return {"ip": 0.0, "qp": quarter, "in": PERIOD / 2, "qn": PERIOD / 2 + quarter}[phase]


def write_lo_edges(folder, edges, gate_qdeg=93.0, duties=None, flat=None, minus_qdeg=None):
    """edges gives the full rise and fall length of each gate's linear edges.
    minus_qdeg, when given, is the lag of gate Q- behind gate I- alone."""
    duties = duties or {}
    lags = {phase: gate_qdeg for phase in PHASES}
    if minus_qdeg is not None:
        lags["qn"] = minus_qdeg
    columns = {}
    for phase in PHASES:
        rise, fall = edges[phase]
        columns[f"gate_{phase}"] = trapezoid(rise, fall, GATE_LAG + phase_delay(phase, lags[phase]),
                                             duties.get(phase, 0.5))
    for phase in PHASES:
        columns[f"pin_{phase}"] = trapezoid(100e-12, 100e-12, phase_delay(phase, PIN_QDEG))
    columns["supply"] = np.full(TIME.size, VDD)
    columns["iddlo"]  = 2.5e-3 + 1e-3 * np.cos(2 * np.pi * 4 * LO_HZ * TIME)
    columns["level"]  = 0.55 + 2e-3 * np.cos(2 * np.pi * 2 * LO_HZ * TIME)
    if flat:
        columns[flat] = np.full(TIME.size, VDD)

    names = ["time"] + list(columns)
    table = np.column_stack([TIME] + list(columns.values()))
    with open(folder / "lo_edges.dat", "w") as handle:
        handle.write(" " + "".join(f"{name:<16}" for name in names) + "\n")
        np.savetxt(handle, table, fmt="% .10e", delimiter=" ")


def figures(capsys, folder):
    code = post.main(["lo_edges", str(folder)])
    out = capsys.readouterr().out
    assert code == 0
    return {name: float(value) for name, value in
            (line.split(" = ") for line in out.splitlines())}


EDGES_A = {"ip": (40e-12, 70e-12), "qp": (60e-12, 30e-12), "in": (50e-12, 50e-12), "qn": (45e-12, 55e-12)}
EDGES_B = {"ip": (60e-12, 30e-12), "qp": (40e-12, 70e-12), "in": (45e-12, 55e-12), "qn": (50e-12, 50e-12)}


# ---- known figures -----------------------------------------------------------

@pytest.mark.parametrize("edges", [EDGES_A, EDGES_B])
def test_lo_edges_worst_and_mean(capsys, tmp_path, edges):
    write_lo_edges(tmp_path, edges)
    found = figures(capsys, tmp_path)

    # 10 to 90% of a linear edge is 0.8 of its length
    rises = [0.8 * edges[phase][0] for phase in PHASES]
    falls = [0.8 * edges[phase][1] for phase in PHASES]
    assert found["gate_rise_worst_ps"] == pytest.approx(1e12 * max(rises), abs=0.2)
    assert found["gate_fall_worst_ps"] == pytest.approx(1e12 * max(falls), abs=0.2)
    assert found["gate_rise_mean_ps"]  == pytest.approx(1e12 * np.mean(rises), abs=0.2)
    assert found["gate_fall_mean_ps"]  == pytest.approx(1e12 * np.mean(falls), abs=0.2)
    assert found["pin_rise_mean_ps"]   == pytest.approx(80, abs=0.2)


@pytest.mark.parametrize("plus_qdeg, minus_qdeg", [(93.0, 95.0), (95.0, 93.0)])
def test_lo_edges_quadrature_of_gates_and_pins(capsys, tmp_path, plus_qdeg, minus_qdeg):
    write_lo_edges(tmp_path, EDGES_A, gate_qdeg=plus_qdeg, minus_qdeg=minus_qdeg)
    found = figures(capsys, tmp_path)

    # the differential pair lags by the mean of the two single-phase lags
    assert found["pin_q_error_deg"]        == pytest.approx(1.0, abs=0.02)
    assert found["gate_q_error_plus_deg"]  == pytest.approx(plus_qdeg - 90, abs=0.02)
    assert found["gate_q_error_minus_deg"] == pytest.approx(minus_qdeg - 90, abs=0.02)
    assert found["gate_q_error_deg"]       == pytest.approx(4.0, abs=0.02)
    assert found["driver_q_error_deg"]     == pytest.approx(3.0, abs=0.02)

    # Q+ and Q- lag a further 2 and 4 degrees in some order
    extra = 6 / 360 * PERIOD
    assert found["driver_delay_mean_ps"] == pytest.approx(1e12 * (GATE_LAG + extra / 4), abs=0.5)


def test_lo_edges_q_leading_reads_negative(capsys, tmp_path):
    write_lo_edges(tmp_path, EDGES_A, gate_qdeg=86.0)
    found = figures(capsys, tmp_path)
    assert found["gate_q_error_deg"]   == pytest.approx(-4.0, abs=0.02)
    assert found["driver_q_error_deg"] == pytest.approx(-5.0, abs=0.02)


@pytest.mark.parametrize("narrow", ["ip", "qn"])
def test_lo_edges_duty_range(capsys, tmp_path, narrow):
    write_lo_edges(tmp_path, EDGES_A, duties={narrow: 0.47})
    found = figures(capsys, tmp_path)
    assert found["gate_duty_min"]  == pytest.approx(0.47, abs=1e-3)
    assert found["gate_duty_max"]  == pytest.approx(0.50, abs=1e-3)
    assert found["gate_duty_mean"] == pytest.approx(0.4925, abs=1e-3)


def test_lo_edges_supply_current_and_switch_level(capsys, tmp_path):
    write_lo_edges(tmp_path, EDGES_A)
    found = figures(capsys, tmp_path)
    assert found["lo_idd_ma"] == pytest.approx(2.5, rel=1e-6)
    assert found["switch_level_v"] == pytest.approx(0.55, rel=1e-6)


# ---- refused runs ------------------------------------------------------------

def refused(capsys, folder, message):
    code = post.main(["lo_edges", str(folder)])
    captured = capsys.readouterr()
    assert code == 1
    assert captured.out == ""
    assert message in captured.err


@pytest.mark.parametrize("column", ["gate_qn", "pin_ip"])
def test_lo_edges_refuse_flat_phase(capsys, tmp_path, column):
    write_lo_edges(tmp_path, EDGES_A, flat=column)
    refused(capsys, tmp_path, "never passes")


def test_lo_edges_refuse_missing_column(capsys, tmp_path):
    write_lo_edges(tmp_path, EDGES_A)
    path = tmp_path / "lo_edges.dat"
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace("iddlo", "idd")
    path.write_text("\n".join(lines) + "\n")
    refused(capsys, tmp_path, "no column iddlo")


def test_lo_edges_refuse_missing_file(capsys, tmp_path):
    refused(capsys, tmp_path, "lo_edges.dat: no such file")
