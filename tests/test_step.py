# ==============================================================================
#  test_step.py  --  step overshoot and the bias_settle figures
# ==============================================================================

import math

import numpy as np
import pytest

from model import post
from model.measure import MeasureError, step_overshoot


STEP_S  = 1e-9
STOP_S  = 12e-6
TIME    = np.arange(int(round(STOP_S / STEP_S)) + 1) * STEP_S
T_STEP  = 2e-6


# ---- synthetic responses -----------------------------------------------------

def second_order(zeta, f_natural=2e6, change=3e-3, level=0.7):
    """Step response of a second-order loop with damping zeta, from T_STEP."""
    tau = np.clip(TIME - T_STEP, 0.0, None)
    w = 2 * math.pi * f_natural
    if zeta < 1:
        wd = w * math.sqrt(1 - zeta ** 2)
        shape = 1 - np.exp(-zeta * w * tau) * (np.cos(wd * tau) + zeta * w / wd * np.sin(wd * tau))
    else:
        shape = 1 - np.exp(-w * tau) * (1 + w * tau)
    return level + change * shape


def textbook_overshoot(zeta):
    return math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))


def overshoot(x, floor=50e-6):
    return step_overshoot(TIME, x, T_STEP, 1e-6, 2e-6, floor)


# ---- known answers -----------------------------------------------------------

@pytest.mark.parametrize("zeta", [0.3, 0.5, 0.59, 0.8])
@pytest.mark.parametrize("sign", [1, -1])
def test_second_order_overshoot(zeta, sign):
    share, change = overshoot(second_order(zeta, change=sign * 3e-3))
    assert share == pytest.approx(textbook_overshoot(zeta), rel=0.02)
    assert change == pytest.approx(sign * 3e-3, rel=1e-3)


def test_monotonic_step_has_no_overshoot():
    share, change = overshoot(second_order(1.0))
    assert share < 1e-6
    assert change == pytest.approx(3e-3, rel=1e-3)


def test_overshoot_tells_ten_percent_apart():
    under, _ = overshoot(second_order(0.65))
    over,  _ = overshoot(second_order(0.55))
    assert under < 0.1 < over


# ---- refusals ----------------------------------------------------------------

def test_step_under_floor_fails():
    with pytest.raises(MeasureError, match="under the floor"):
        overshoot(second_order(0.5, change=20e-6))


def test_unsettled_response_fails():
    ramp = 0.7 + 1e3 * np.clip(TIME - T_STEP, 0.0, None)
    with pytest.raises(MeasureError, match="still drifts"):
        overshoot(ramp)


def test_garbled_response_fails():
    x = second_order(0.5)
    x[5000] = math.nan
    with pytest.raises(MeasureError):
        overshoot(x)
    with pytest.raises(MeasureError):
        step_overshoot(TIME[:-1], second_order(0.5), T_STEP, 1e-6, 2e-6, 50e-6)


# ---- the bench's figures -----------------------------------------------------

def write_settle(folder, columns):
    names = ["time"] + list(columns)
    table = np.column_stack([TIME] + list(columns.values()))
    with open(folder / "bias_settle.dat", "w") as handle:
        handle.write(" " + "".join(f"{name:<20}" for name in names) + "\n")
        np.savetxt(handle, table, fmt="% .8e", delimiter=" ")


def test_bias_settle_figures(tmp_path, capsys):
    write_settle(tmp_path, {"v(xdut.nbias)": second_order(0.5, change=3e-3),
                            "v(xdut.ncas)":  second_order(1.0, change=-24e-3, level=1.2),
                            "v(xdut.ngate)": second_order(0.8, change=20e-3, level=1.1)})
    assert post.main(["bias_settle", str(tmp_path)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["nbias_overshoot_pct"]) == pytest.approx(100 * textbook_overshoot(0.5), rel=0.02)
    assert float(figures["nbias_step_mv"]) == pytest.approx(3.0, rel=1e-3)
    assert float(figures["ncas_overshoot_pct"]) < 1e-4
    assert float(figures["ncas_step_mv"]) == pytest.approx(-24.0, rel=1e-3)
    assert float(figures["ngate_overshoot_pct"]) == pytest.approx(100 * textbook_overshoot(0.8), rel=0.02)


def test_bias_settle_without_a_line_fails(tmp_path, capsys):
    write_settle(tmp_path, {"v(xdut.nbias)": second_order(0.5), "v(xdut.ncas)": second_order(0.5)})
    assert post.main(["bias_settle", str(tmp_path)]) != 0


def test_bias_settle_without_data_fails(tmp_path, capsys):
    assert post.main(["bias_settle", str(tmp_path)]) != 0
