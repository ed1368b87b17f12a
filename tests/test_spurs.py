# ==============================================================================
#  test_spurs.py  --  output tones of a chain_tone run
# ==============================================================================

import math

import numpy as np
import pytest

from model import spurs
from model.measure import NO_SIGNAL_FLOOR, MeasureError


STEP_S  = 0.1e-9
STOP_S  = 3e-6
TIME    = np.arange(int(round(STOP_S / STEP_S)) + 1) * STEP_S
WANTED  = 0.08

# frequency (Hz), level (dBc), phase (rad)
TONES_A = [(178e6, -40.0, 0.3), (356e6, -75.0, 1.0), (712e6, -50.0, -0.4),
           (703e6, -55.0, 2.2), (722e6, -45.0, 0.1), (9e6, -62.0, 0.0),
           (19e6, -66.0, 0.5), (366e6, -71.0, -1.1)]


# ---- synthetic runs ----------------------------------------------------------

def write_chain_tone(path, tones, wanted=WANTED, columns=("vin", "vout")):
    vout = wanted * np.cos(2 * np.pi * 10e6 * TIME + 0.7)
    for f, dbc, phase in tones:
        vout = vout + wanted * 10 ** (dbc / 20) * np.cos(2 * np.pi * f * TIME + phase)
    vin = 0.014 * np.cos(2 * np.pi * 188e6 * TIME) + 0.014 * np.cos(2 * np.pi * 169e6 * TIME)
    table = np.column_stack([TIME, vin, vout])
    with open(path, "w") as handle:
        handle.write(" " + "".join(f"{name:<16}" for name in ("time",) + columns) + "\n")
        np.savetxt(handle, table, fmt="% .10e", delimiter=" ")


def levels(path):
    rows, wanted = spurs.spur_levels(path)
    return {round(f / 1e6, 1): (name, dbc, floor) for name, f, dbc, floor in rows}, wanted


# ---- known figures -----------------------------------------------------------

def test_named_tones_in_dbc(tmp_path):
    path = tmp_path / "chain_tone.dat"
    write_chain_tone(path, TONES_A)
    found, wanted = levels(path)

    assert wanted == pytest.approx(WANTED, rel=1e-6)
    for f, dbc, _ in TONES_A[:6]:
        assert found[f / 1e6][1] == pytest.approx(dbc, abs=0.01)
    assert found[722.0][0] == "3 x LO + wanted"
    assert found[703.0][0] == "3 x LO + image"
    assert found[9.0][0] == "image"
    assert found[534.0][1] < -150


def test_bins_beside_a_tone(tmp_path):
    path = tmp_path / "chain_tone.dat"
    write_chain_tone(path, TONES_A)

    # a tone off the grid at 721.5 MHz sits in the bin beside 722 MHz
    lines = path.read_text().splitlines()
    table = np.loadtxt(lines[1:])
    table[:, 2] += 4e-6 * np.cos(2 * np.pi * 721.5e6 * table[:, 0])
    with open(path, "w") as handle:
        handle.write(lines[0] + "\n")
        np.savetxt(handle, table, fmt="% .10e")

    found, _ = levels(path)
    assert found[703.0][2] < -120
    assert found[722.0][1] == pytest.approx(-45.0, abs=0.01)
    assert found[722.0][2] == pytest.approx(20 * math.log10(4e-6 / WANTED), abs=0.05)


def test_sum_products_are_not_swapped(tmp_path):
    path = tmp_path / "chain_tone.dat"
    write_chain_tone(path, [(703e6, -45.0, 0.0), (722e6, -55.0, 1.0)])
    found, _ = levels(path)
    assert found[703.0][1] == pytest.approx(-45.0, abs=0.01)
    assert found[722.0][1] == pytest.approx(-55.0, abs=0.01)


def test_strongest_others_are_named(tmp_path):
    path = tmp_path / "chain_tone.dat"
    write_chain_tone(path, TONES_A)
    rows, _ = spurs.spur_levels(path)
    others = rows[len(spurs.NAMED_TONES):]

    # the two unnamed tones come first, strongest first, then the floor
    assert [(name, round(f / 1e6, 1)) for name, f, _, _ in others[:2]] == [("188 - 169", 19.0),
                                                                         ("LO + 188", 366.0)]
    assert others[0][2] == pytest.approx(-66.0, abs=0.01)
    assert others[1][2] == pytest.approx(-71.0, abs=0.01)
    assert all(dbc < -120 for _, _, dbc, _ in others[2:])


def test_settling_is_left_out_of_the_tones(tmp_path):
    path = tmp_path / "chain_tone.dat"
    write_chain_tone(path, [(1e6, -50.0, 0.0), (29e6, -63.0, 0.2)])

    # a slow exponential settling of the output's DC level
    lines = path.read_text().splitlines()
    table = np.loadtxt(lines[1:])
    table[:, 2] += 1e-3 * np.exp(-table[:, 0] / 0.7e-6)
    with open(path, "w") as handle:
        handle.write(lines[0] + "\n")
        np.savetxt(handle, table, fmt="% .10e")

    rows, _ = spurs.spur_levels(path)
    others = rows[len(spurs.NAMED_TONES):]
    assert others[0][0] == "2 x 188 - LO - 169"
    assert others[0][1] == pytest.approx(29e6)
    assert others[0][2] == pytest.approx(-63.0, abs=0.25)
    assert all(f >= 3e6 for _, f, _, _ in others[:-1])

    # the settling shows as the largest bin off the grid, near 0.5 MHz
    name, f, dbc, _ = others[-1]
    assert name == "largest bin off the 1 MHz grid"
    assert f == pytest.approx(0.5e6)
    assert -70 < dbc < -30


@pytest.mark.parametrize("f, name", [(722e6, "3 x LO + 188"), (703e6, "3 x LO + 169"),
                                     (9e6, "LO - 169"), (19e6, "188 - 169"),
                                     (20e6, "2 x 188 - 2 x LO"), (11e6, "2 x 188 + 169 - 3 x LO"),
                                     (1000.5e6, "")])
def test_product_name(f, name):
    assert spurs.product_name(f) == name


def test_table_lists_every_named_tone(tmp_path):
    path = tmp_path / "chain_tone.dat"
    write_chain_tone(path, TONES_A)
    table = spurs.spur_table(path)
    for name, _ in spurs.NAMED_TONES:
        assert f"| {name} |" in table
    assert "| 3 x LO + wanted | 722.0 | -45.0 |" in table
    assert "| image | 9.0 | -62.0 |" in table


# ---- refused runs ------------------------------------------------------------

def test_refuses_missing_output(tmp_path):
    path = tmp_path / "chain_tone.dat"
    write_chain_tone(path, TONES_A, columns=("vin", "vif2"))
    with pytest.raises(MeasureError, match="no column vout"):
        spurs.spur_levels(path)


def test_refuses_silent_output(tmp_path):
    path = tmp_path / "chain_tone.dat"
    write_chain_tone(path, [], wanted=0.0)
    with pytest.raises(MeasureError):
        spurs.spur_levels(path)


@pytest.mark.parametrize("share, refused", [(2 * NO_SIGNAL_FLOOR, False), (0.5 * NO_SIGNAL_FLOOR, True)])
def test_wanted_output_on_both_sides_of_the_floor(tmp_path, share, refused):
    # read against the 188 MHz input tone of 0.014 V
    path = tmp_path / "chain_tone.dat"
    write_chain_tone(path, [], wanted=share * 0.014)
    if refused:
        with pytest.raises(MeasureError, match="no wanted output"):
            spurs.spur_levels(path)
    else:
        assert spurs.spur_levels(path)[1] == pytest.approx(share * 0.014, rel=1e-6)


def test_empty_bin_reads_as_the_floor(tmp_path):
    path = tmp_path / "chain_tone.dat"
    write_chain_tone(path, [])
    found, _ = levels(path)
    assert found[178.0][1] == pytest.approx(20 * math.log10(NO_SIGNAL_FLOOR), abs=1e-6)


def test_refuses_garbled_file(tmp_path):
    path = tmp_path / "chain_tone.dat"
    write_chain_tone(path, TONES_A)
    lines = path.read_text().splitlines()
    lines[1000] = lines[1000].replace("e", "O", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="non-numeric"):
        spurs.spur_levels(path)


def test_refuses_missing_file(tmp_path):
    assert spurs.main([str(tmp_path / "chain_tone.dat")]) == 1


def test_refuses_coarse_sampling(tmp_path):
    path = tmp_path / "chain_tone.dat"
    coarse = TIME[::5]
    vout = WANTED * np.cos(2 * np.pi * 10e6 * coarse)
    table = np.column_stack([coarse, vout, vout])
    with open(path, "w") as handle:
        handle.write(" time vin vout\n")
        np.savetxt(handle, table, fmt="% .10e")
    with pytest.raises(MeasureError, match="sampled up to"):
        spurs.spur_levels(path)
