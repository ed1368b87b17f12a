# ==============================================================================
#  test_device_voltages.py  --  peak switch and LO driver voltages
# ==============================================================================

import numpy as np
import pytest

from model import post


LO_HZ   = 178e6
STEP_S  = 2e-12
STOP_S  = 62e-9
TIME    = np.arange(int(round(STOP_S / STEP_S)) + 1) * STEP_S
SUPPLY  = 1.98

PHASES  = ("ip", "qp", "in", "qn")
OFFSET  = {"ip": 0.0, "qp": 0.25, "in": 0.5, "qn": 0.75}

# Every node rests at 0.6 V except these. mixer_in and q1n_qquad set the
# extreme switch voltages, and q1n_qquad sits only under the I gates.
NODES   = {"mixer_ip": 0.60, "mixer_qp": 0.55, "mixer_in": 0.70, "mixer_qn": 0.60,
           "i1p_iquad": 0.60, "q1p_iquad": 0.60, "i1n_iquad": 0.60, "q1n_iquad": 0.60,
           "i1p_qquad": 0.60, "q1p_qquad": 0.60, "i1n_qquad": 0.60, "q1n_qquad": 0.50}

# The worst gate overshoot and undershoot, and the worst driver input, sit on
# different phases in the two cases.
CASE_A  = {"gate_high":  {"ip": 1.98, "qp": 2.035, "in": 1.98, "qn": 2.01},
           "gate_low":   {"ip": -0.03, "qp": 0.0, "in": -0.059, "qn": 0.0},
           "drive_high": {"ip": 2.0, "qp": 1.98, "in": 1.98, "qn": 1.98},
           "drive_low":  {"ip": 0.0, "qp": 0.0, "in": 0.0, "qn": -0.02}}
CASE_B  = {"gate_high":  {"ip": 1.98, "qp": 2.01, "in": 1.98, "qn": 2.035},
           "gate_low":   {"ip": -0.059, "qp": 0.0, "in": -0.03, "qn": 0.0},
           "drive_high": {"ip": 1.98, "qp": 1.98, "in": 1.98, "qn": 2.0},
           "drive_low":  {"ip": -0.02, "qp": 0.0, "in": 0.0, "qn": 0.0}}

EXPECTED = {
    "gate_max_v":         2.035,
    "gate_min_v":        -0.059,
    "switch_vgs_max_v":   2.035 - 0.55,
    "switch_vgs_min_v":  -0.059 - 0.70,
    "switch_vgd_max_v":   1.98 - 0.50,
    "switch_vgd_min_v":  -0.059 - 0.60,
    "switch_vds_max_v":   0.60 - 0.55,
    "switch_vds_min_v":   0.50 - 0.60,
    "driver_vgd_max_v":   1.98 + 0.059,
    "driver_vgd_min_v":  -2.035,
    "driver_n_vgs_max_v": 2.0,
    "driver_n_vgs_min_v": -0.02,
    "driver_n_vds_max_v": 2.035,
    "driver_n_vds_min_v": -0.059,
    "driver_p_vgs_max_v": 2.0 - SUPPLY,
    "driver_p_vgs_min_v": -0.02 - SUPPLY,
    "driver_p_vds_max_v": 2.035 - SUPPLY,
    "driver_p_vds_min_v": -0.059 - SUPPLY,
    "supply_v":           SUPPLY,
    "switch_level_v":     (7 * 0.60 + 0.50) / 8,
}


# ---- synthetic runs ----------------------------------------------------------

def square(phase, high, low):
    """High for the first half of each LO period after the phase's offset."""
    on = np.mod(TIME * LO_HZ - OFFSET[phase], 1.0) < 0.5
    return np.where(on, high, low)


def voltage_columns(case):
    columns = {"supply": np.full(TIME.size, SUPPLY)}
    for phase in PHASES:
        columns[f"gate_{phase}"] = square(phase, case["gate_high"][phase], case["gate_low"][phase])
    for phase in PHASES:
        columns[f"drive_{phase}"] = square(phase, case["drive_low"][phase], case["drive_high"][phase])
    for node, level in NODES.items():
        columns[node] = np.full(TIME.size, level)
    return columns


def write_run(folder, columns, stop_s=STOP_S):
    keep = TIME <= stop_s + STEP_S / 2
    names = ["time"] + list(columns)
    table = np.column_stack([TIME[keep]] + [column[keep] for column in columns.values()])
    with open(folder / "device_voltages.dat", "w") as handle:
        handle.write(" " + "".join(f"{name:<16}" for name in names) + "\n")
        np.savetxt(handle, table, fmt="% .10e", delimiter=" ")


def refused(capsys, folder, message):
    code = post.main(["device_voltages", str(folder)])
    captured = capsys.readouterr()
    assert code == 1
    assert captured.out == ""
    assert message in captured.err


# ---- known figures -----------------------------------------------------------

@pytest.mark.parametrize("case", [CASE_A, CASE_B], ids=["a", "b"])
def test_device_voltages_known_extremes(capsys, tmp_path, case):
    write_run(tmp_path, voltage_columns(case))
    code = post.main(["device_voltages", str(tmp_path)])
    captured = capsys.readouterr()
    assert code == 0, captured.err
    found = {name: float(value) for name, value in
             (line.split(" = ") for line in captured.out.splitlines())}

    assert list(found) == list(EXPECTED)
    for name, value in EXPECTED.items():
        assert found[name] == pytest.approx(value, abs=1e-6), name


def test_device_voltages_ignore_start_up(capsys, tmp_path):
    """A spike in the first three LO periods lies outside the record."""
    columns = voltage_columns(CASE_A)
    columns["gate_ip"][TIME < 2 / LO_HZ] = 2.5
    write_run(tmp_path, columns)
    assert post.main(["device_voltages", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "gate_max_v = 2.035\n" in out


# ---- refused runs ------------------------------------------------------------

def test_device_voltages_refuse_missing_node(capsys, tmp_path):
    columns = voltage_columns(CASE_A)
    del columns["q1n_qquad"]
    write_run(tmp_path, columns)
    refused(capsys, tmp_path, "no column q1n_qquad")


def test_device_voltages_refuse_short_run(capsys, tmp_path):
    write_run(tmp_path, voltage_columns(CASE_A), stop_s=40e-9)
    refused(capsys, tmp_path, "not 1.68539e-08 to 6.17978e-08 s")


def test_device_voltages_refuse_dead_supply(capsys, tmp_path):
    columns = voltage_columns(CASE_A)
    columns["supply"][TIME > 40e-9] = 0.5
    write_run(tmp_path, columns)
    refused(capsys, tmp_path, "LO supply falls to 0.5 V")


def test_device_voltages_refuse_missing_file(capsys, tmp_path):
    refused(capsys, tmp_path, "device_voltages.dat: no such file")
