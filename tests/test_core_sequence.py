# ==============================================================================
#  test_core_sequence.py  --  sequence figures of the mixer core bench
# ==============================================================================

import cmath
import math

import numpy as np
import pytest

from model import post


STEP_S = 0.25e-9
STOP_S = 2e-6
TIME   = np.arange(int(round(STOP_S / STEP_S)) + 1) * STEP_S

WANTED_IN  = 0.02
IMAGE_IN   = 0.01
CORE_GAIN  = 0.5


# ---- synthetic runs ----------------------------------------------------------

def sequence(f, passing, rejected=0.0):
    """I and Q of a tone with a passing part (Q lagging I by 90 degrees) and a
    rejected part (Q leading), each given as a complex I phasor."""
    omega = 2 * np.pi * f * TIME
    i = (abs(passing) * np.cos(omega + cmath.phase(passing))
         + abs(rejected) * np.cos(omega + cmath.phase(rejected)))
    q = (abs(passing) * np.cos(omega + cmath.phase(passing) - np.pi / 2)
         + abs(rejected) * np.cos(omega + cmath.phase(rejected) + np.pi / 2))
    return i, q


def core_columns(image_dbc=-80.0, rejected_dbc=-9.0, image_in=IMAGE_IN):
    """Both tones enter in the passing sequence, 0.02 and 0.01 V. At the outputs
    the wanted leaves with a gain of 0.5, and the image's two parts sit at
    image_dbc and rejected_dbc under it once referred to their inputs."""
    wanted_i, wanted_q = sequence(188e6, WANTED_IN * cmath.exp(0.3j))
    image_i,  image_q  = sequence(169e6, image_in * cmath.exp(-1.1j)) if image_in else (0, 0)
    out_wanted = CORE_GAIN * WANTED_IN * cmath.exp(0.9j)
    out_passing  = CORE_GAIN * IMAGE_IN * 10 ** (image_dbc / 20) * cmath.exp(2.2j)
    out_rejected = CORE_GAIN * IMAGE_IN * 10 ** (rejected_dbc / 20) * cmath.exp(-0.4j)
    wanted_out_i, wanted_out_q = sequence(10e6, out_wanted)
    image_out_i,  image_out_q  = sequence(9e6, out_passing, out_rejected)
    return {"in_i":  wanted_i + image_i + 0.6,
            "in_q":  wanted_q + image_q + 0.6,
            "out_i": wanted_out_i + image_out_i + 2e-3 * np.cos(2 * np.pi * 178e6 * TIME),
            "out_q": wanted_out_q + image_out_q}


def write_run(folder, columns):
    names = ["time"] + list(columns)
    table = np.column_stack([TIME] + [np.broadcast_to(column, TIME.shape) for column in columns.values()])
    with open(folder / "core_sequence.dat", "w") as handle:
        handle.write(" " + "".join(f"{name:<16}" for name in names) + "\n")
        np.savetxt(handle, table, fmt="% .10e", delimiter=" ")


def figures(capsys, folder):
    code = post.main(["core_sequence", str(folder)])
    captured = capsys.readouterr()
    assert code == 0, captured.err
    return {name: float(value) for name, value in
            (line.split(" = ") for line in captured.out.splitlines())}


def refused(capsys, folder, message):
    code = post.main(["core_sequence", str(folder)])
    captured = capsys.readouterr()
    assert code == 1
    assert captured.out == ""
    assert message in captured.err


# ---- known figures -----------------------------------------------------------

@pytest.mark.parametrize("image_dbc, rejected_dbc", [(-80.0, -9.0), (-9.0, -80.0)])
def test_core_sequence_known_figures(capsys, tmp_path, image_dbc, rejected_dbc):
    write_run(tmp_path, core_columns(image_dbc, rejected_dbc))
    found = figures(capsys, tmp_path)

    assert list(found) == ["image_dbc", "image_rejected_dbc", "wanted_gain_db"]
    assert found["image_dbc"]          == pytest.approx(image_dbc, abs=0.05)
    assert found["image_rejected_dbc"] == pytest.approx(rejected_dbc, abs=0.05)
    assert found["wanted_gain_db"]     == pytest.approx(20 * math.log10(CORE_GAIN), abs=0.01)


def test_core_sequence_refers_each_tone_to_its_own_input(capsys, tmp_path):
    """The image enters 6 dB under the wanted, so a figure referred to the
    wanted's input would read 6 dB low."""
    write_run(tmp_path, core_columns(-60.0))
    assert figures(capsys, tmp_path)["image_dbc"] == pytest.approx(-60.0, abs=0.05)


# ---- refused runs ------------------------------------------------------------

def test_core_sequence_refuses_missing_input_tone(capsys, tmp_path):
    write_run(tmp_path, core_columns(image_in=0.0))
    refused(capsys, tmp_path, "no 169 MHz tone")


def test_core_sequence_refuses_missing_column(capsys, tmp_path):
    columns = core_columns()
    del columns["out_q"]
    write_run(tmp_path, columns)
    refused(capsys, tmp_path, "no column out_q")


def test_core_sequence_refuses_garbled_line(capsys, tmp_path):
    write_run(tmp_path, core_columns())
    path = tmp_path / "core_sequence.dat"
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    refused(capsys, tmp_path, "non-numeric field")


def test_core_sequence_refuses_short_run(capsys, tmp_path):
    write_run(tmp_path, core_columns())
    path = tmp_path / "core_sequence.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    refused(capsys, tmp_path, "not inside the data")


def test_core_sequence_refuses_missing_file(capsys, tmp_path):
    refused(capsys, tmp_path, "core_sequence.dat: no such file")
