# ==============================================================================
#  test_commutation.py  --  switching core of the system model
# ==============================================================================

import math

import numpy as np
import pytest

from model import blocks, commutation, system
from model.measure import MeasureError, switching_coefficient


LO_HZ  = 178e6
PERIOD = 1 / LO_HZ

# resistor nodes of the core: IF1 filter output, then (phase, mixer node) twice
TOPOLOGY = [(0, [("ip", 0), ("in", 2)]), (1, [("qp", 0), ("qn", 2)]),
            (2, [("in", 0), ("ip", 2)]), (3, [("qn", 0), ("qp", 2)]),
            (0, [("qn", 1), ("qp", 3)]), (1, [("ip", 1), ("in", 3)]),
            (2, [("qp", 1), ("qn", 3)]), (3, [("in", 1), ("ip", 3)])]
ABRUPT = {"gate": np.array([0.0, 0.89, 0.91, 1.8]), "shape": np.array([0.0, 0.0, 1.0, 1.0]),
          "cap_r": np.zeros(4), "cap_n": np.zeros(4)}


def square_gates(samples=20000):
    """Gates of four 50% switches, LO_Q lagging LO_I by a quarter period."""
    t = np.arange(samples) * PERIOD / samples
    starts = {"ip": 0.0, "qp": 0.25, "in": 0.5, "qn": 0.75}
    return {phase: (t, 1.8 * (np.mod(t / PERIOD - start, 1.0) < 0.5)) for phase, start in starts.items()}


def cell(g=1 / 500, c=1e-16, couple=(0.0, 0.0), on=10.0, links=(("ip", 0), ("in", 2)), x=0):
    return {"node": "r", "x": x, "g": g, "c": c, "couple": {links[0][1]: couple[0], links[1][1]: couple[1]},
            "links": [(links[0][0], links[0][1], on), (links[1][0], links[1][1], on)]}


# ---- cells ---------------------------------------------------------------------

def test_cell_held_on_is_the_plain_network():
    # A always on, B always off: no harmonics, and the currents of a fixed network
    gates = {"ip": (np.array([0.0, PERIOD]), np.array([1.8, 1.8])),
             "in": (np.array([0.0, PERIOD]), np.array([0.0, 0.0]))}
    g, k, c_a, c_b, on, f = 2e-3, 400e-15, 26e-15, 20e-15, 0.1, 10e6
    blocks_ = commutation.cell_currents(cell(g=g, c=k, couple=(c_a, c_b), on=on), gates, ABRUPT, LO_HZ,
                                        [2 * math.pi * (f - LO_HZ), 2 * math.pi * f, 2 * math.pi * (f + LO_HZ)],
                                        harmonics=1, steps=200)
    w = 2 * math.pi * f
    for drive, (ux, ua, ub) in {"x": (1, 0, 0), "A": (0, 1, 0), "B": (0, 0, 1)}.items():
        r = (g * ux + on * ua + 1j * w * (c_a * ua + c_b * ub)) / (g + on + 1j * w * k)
        expected = {"x": g * (ux - r), "A": on * (ua - r) + 1j * w * c_a * (ua - r), "B": 1j * w * c_b * (ub - r)}
        for out, value in expected.items():
            block = blocks_[(out, drive)]
            assert block[1, 1] == pytest.approx(value, rel=1e-6, abs=1e-12)
            assert abs(block[0, 1]) + abs(block[2, 1]) < 1e-9 * max(abs(value), 1e-6)


def test_cell_charge_moves_with_the_switch():
    # a bare capacitance carried from A to B once a period draws C (vA - vB)
    # from A as it closes onto A, and C (vB - vA) from B as it closes onto B
    capacitance = 100e-15
    blocks_ = commutation.cell_currents(cell(g=1e-12, c=capacitance, on=10.0), square_gates(), ABRUPT, LO_HZ,
                                        [2 * math.pi * 1e3], harmonics=0, steps=4000)
    assert blocks_[("A", "A")][0, 0].real == pytest.approx(LO_HZ * capacitance, rel=2e-3)
    assert blocks_[("B", "A")][0, 0].real == pytest.approx(-LO_HZ * capacitance, rel=2e-3)
    assert blocks_[("A", "B")][0, 0].real == pytest.approx(-LO_HZ * capacitance, rel=2e-3)


def test_cell_passes_the_resistor_current_to_the_closed_node():
    # with the node following A or B, x sends g s_A(t) into A at every harmonic
    g = 2e-3
    gates = square_gates()
    blocks_ = commutation.cell_currents(cell(g=g, on=10.0), gates, ABRUPT, LO_HZ,
                                        [2 * math.pi * (5e6 + h * LO_HZ) for h in (-1, 0, 1)],
                                        harmonics=1, steps=4000)
    t, wave = gates["ip"]
    _, c1 = switching_coefficient(np.append(t, PERIOD), np.append(wave, wave[0]), 0.9, LO_HZ, 0.0, PERIOD)
    # current leaving A is minus what x delivers into it
    assert blocks_[("A", "x")][2, 1] == pytest.approx(-g * c1, rel=2e-3)
    assert blocks_[("A", "x")][1, 1] == pytest.approx(-g * 0.5, rel=2e-3)


# ---- the core with the LO running ------------------------------------------------------

def ideal_core(conductances, load_farad=2e-9, load_siemens=1e-3):
    """Ideal sources at the IF1 filter outputs, a large capacitance on every
    mixer node, the taps at the mixer nodes and 1 V at the pins."""
    groups = commutation.sideband_groups(blocks.IF_HZ, LO_HZ)
    hz = np.array([point for group in groups for point in group], dtype=float)
    source_siemens = 1e3
    rest = np.zeros((hz.size, 8, 8), complex)
    rest[:, range(4), range(4)] = source_siemens
    rest[:, range(4, 8), range(4, 8)] = (load_siemens + 2j * math.pi * hz * load_farad)[:, None]
    phasor = np.array([1, -1j, -1, 1j]) / 2
    cells = [cell(g=g, links=links, x=x) for g, (x, links) in zip(conductances, TOPOLOGY)]
    return {"cells": cells, "rest": rest, "source": np.tile(source_siemens * phasor, (hz.size, 1)),
            "taps": np.tile(np.eye(4, dtype=complex), (hz.size, 1, 1)), "vin": np.ones(hz.size, complex),
            "hz": hz}, phasor, load_siemens, load_farad


def averaged_output(conductances, phasor, load_siemens, load_farad, rf_hz):
    """Mixer-node voltages of the averaged network: sum of conj(c_k) g_k x_k
    over the node's paths, over their mean conductance and the load. Below the
    LO, c_k and conj(x_k) take their place, as system.switch_output has it."""
    gates = square_gates()
    coefficient = {}
    for phase, (t, wave) in gates.items():
        _, coefficient[phase] = switching_coefficient(np.append(t, PERIOD), np.append(wave, wave[0]),
                                                      0.9, LO_HZ, 0.0, PERIOD)
    if_hz = abs(rf_hz - LO_HZ)
    nodes = np.zeros(4, complex)
    for mixer in range(4):
        current, conductance = 0, 0
        for g, (x, links) in zip(conductances, TOPOLOGY):
            for phase, node in links:
                if node == mixer:
                    weight = np.conj(coefficient[phase]) if rf_hz > LO_HZ else coefficient[phase]
                    drive = phasor[x] if rf_hz > LO_HZ else np.conj(phasor[x])
                    current += weight * g * drive
                    conductance += 0.5 * g
        nodes[mixer] = current / (conductance + load_siemens + 2j * math.pi * if_hz * load_farad)
    return np.array([nodes[0] - nodes[2], nodes[1] - nodes[3]])


@pytest.mark.parametrize("rf_hz", [188e6, 169e6, 192e6, 163e6])
def test_core_with_a_slow_load_is_the_averaged_network(rf_hz):
    conductances = [1 / 510] + [1 / 500] * 7
    core, phasor, load_siemens, load_farad = ideal_core(conductances)
    found = commutation.mixer_output(core, square_gates(), ABRUPT, LO_HZ, rf_hz, harmonics=2, steps=2000)
    expected = averaged_output(conductances, phasor, load_siemens, load_farad, rf_hz)
    assert np.allclose(found, expected, rtol=3e-3, atol=3e-3 * abs(expected[0]))


def test_symmetric_core_puts_no_image_in_the_passing_sequence():
    core, *_ = ideal_core([1 / 500] * 8)
    wanted = commutation.mixer_output(core, square_gates(), ABRUPT, LO_HZ, 188e6, harmonics=2, steps=2000)
    image = commutation.mixer_output(core, square_gates(), ABRUPT, LO_HZ, 169e6, harmonics=2, steps=2000)
    leak = abs((system.PASSING @ image)[0]) / abs((system.PASSING @ wanted)[0])
    assert leak < 1e-6


def test_core_refuses_a_tone_off_the_sideband_grid():
    core, *_ = ideal_core([1 / 500] * 8)
    with pytest.raises(MeasureError, match="no sideband point"):
        commutation.mixer_output(core, square_gates(), ABRUPT, LO_HZ, 188.5e6, harmonics=1, steps=500)


# ---- elements from the one-phase runs ------------------------------------------------

def port_states(hz, conductances, off_farad=350e-15, couple_farad=26e-15, on_siemens=0.1):
    """Port admittances (x, r, n) of a synthetic core in each one-phase state."""
    omega = 2 * math.pi * hz
    states = {}
    for phase in system.PHASES:
        y = np.zeros((hz.size, 16, 16), complex)

        def stamp(a, b, value):
            y[:, a, a] += value
            y[:, b, b] += value
            y[:, a, b] -= value
            y[:, b, a] -= value

        y[:, range(4), range(4)] += 5e-3 + 1j * omega[:, None] * 1e-12
        y[:, range(12, 16), range(12, 16)] += 1e-3 + 1j * omega[:, None] * 10e-12
        for index, (g, (x, links)) in enumerate(zip(conductances, TOPOLOGY)):
            r = 4 + index
            stamp(x, r, g)
            y[:, r, r] += 1j * omega * (off_farad - 2 * couple_farad)
            for link_phase, mixer in links:
                stamp(r, 12 + mixer, 1j * omega * couple_farad + (on_siemens if link_phase == phase else 0))
        source = np.linalg.solve(y, np.tile(np.r_[5e-3 * np.array([1, -1j, -1, 1j]), np.zeros(12)], (hz.size, 1))[..., None])[..., 0]
        states[phase] = {"y": y, "source": source, "taps": np.tile(np.eye(16)[12:16], (hz.size, 1, 1)),
                         "vin": np.ones(hz.size, complex)}
    return states


def test_elements_recover_the_cells_and_the_rest():
    hz = np.array([5e6, 100e6, 188e6])
    conductances = [1 / 510] + [1 / 500] * 7
    core = commutation.elements(hz, port_states(hz, conductances))
    for found, g, (x, links) in zip(core["cells"], conductances, TOPOLOGY):
        assert found["g"] == pytest.approx(g, rel=1e-9)
        assert found["x"] == x
        assert found["c"] == pytest.approx(350e-15, rel=1e-6)
        assert sorted((phase, mixer) for phase, mixer, _ in found["links"]) == sorted(links)
        assert all(on == pytest.approx(0.1, rel=1e-9) for _, _, on in found["links"])
        assert all(value == pytest.approx(26e-15, rel=1e-6) for value in found["couple"].values())
    omega = 2 * math.pi * hz
    assert np.allclose(np.diagonal(core["rest"], axis1=1, axis2=2)[:, :4], (5e-3 + 1j * omega * 1e-12)[:, None])
    assert np.allclose(np.diagonal(core["rest"], axis1=1, axis2=2)[:, 4:], (1e-3 + 1j * omega * 10e-12)[:, None])
    assert np.allclose(core["source"], 5e-3 * np.array([1, -1j, -1, 1j]))


def test_elements_refuse_a_node_switched_by_one_phase():
    hz = np.array([5e6, 100e6, 188e6])
    states = port_states(hz, [1 / 500] * 8)
    for state in states.values():
        state["y"][:, 4, 12] = state["y"][:, 12, 4] = 0
        state["y"][:, 4, 14] = state["y"][:, 14, 4] = 0
    with pytest.raises(MeasureError, match="not switched between two mixer nodes"):
        commutation.elements(hz, states)


# ---- decks and files -----------------------------------------------------------

def test_sideband_groups_cover_every_sideband():
    groups = commutation.sideband_groups(np.arange(5, 16) * 1e6, LO_HZ, harmonics=1)
    points = [point for group in groups for point in group]
    assert points == sorted(set(points))
    for f in np.arange(5, 16) * 1e6:
        for h in (-1, 0, 1):
            assert round(abs(f + h * LO_HZ)) in points and round(abs(-f + h * LO_HZ)) in points
    assert [len(group) for group in groups] == [11, 11, 11]


def test_port_deck_runs_every_port_over_every_group():
    groups = [[5e6, 6e6], [163e6]]
    deck = commutation.port_deck("head", "ip", groups)
    assert deck.count("ac lin 2 5000000 6000000") == len(commutation.PORTS) + 1
    assert "alter @iport15[acmag] = 0.001" in deck
    assert "wrdata levels.dat" in deck
    assert "wrdata levels.dat" not in commutation.port_deck("head", "qp", groups)


def test_switch_deck_follows_the_core_instance():
    top = blocks.TOP_CELL.read_text()
    assert commutation.core_instance(top)[8:12] == ["m_ip", "m_qp", "m_in", "m_qn"]
    deck = commutation.switch_deck("h.spice", "c.spice", top, 0.59, 1.8)
    assert "xcore s_i1_p s_q1_p s_i1_n s_q1_n s_ip s_qp s_in s_qn s_m_ip s_m_qp s_m_in s_m_qn 0 mixer_core" in deck
    assert deck.count("alter @vg_ip[dc]") == len(commutation.GATE_SHARES)
    with pytest.raises(MeasureError, match="no mixer_core instance"):
        commutation.core_instance(".subckt wurquadmix a b\n.ends\n")


def write_blocks(path, groups, rows=None):
    names = " ".join(["frequency"] + [tap for tap in commutation.TAPS for _ in range(2)])
    with open(path, "w") as handle:
        for group in groups:
            handle.write(names + "\n")
            for f in group:
                handle.write(" ".join([f"{f:.8e}"] + ["1.0e-3"] * (2 * len(commutation.TAPS))) + "\n")
        if rows:
            handle.write(rows)


def test_read_blocks_takes_one_header_a_sweep(tmp_path):
    write_blocks(tmp_path / "port.dat", [[5e6, 6e6], [163e6]])
    hz, values = commutation.read_blocks(tmp_path / "port.dat", commutation.TAPS)
    assert np.allclose(hz, [5e6, 6e6, 163e6])
    assert values.shape == (3, len(commutation.TAPS))


def test_read_blocks_refuses_bad_files(tmp_path):
    write_blocks(tmp_path / "ragged.dat", [[5e6]], rows="1.0e6 2.0\n")
    with pytest.raises(MeasureError, match="fields"):
        commutation.read_blocks(tmp_path / "ragged.dat", commutation.TAPS)
    (tmp_path / "other.dat").write_text("frequency v(a) v(a)\n1e6 1 0\n")
    with pytest.raises(MeasureError, match="not the model's taps"):
        commutation.read_blocks(tmp_path / "other.dat", commutation.TAPS)
    (tmp_path / "empty.dat").write_text("")
    with pytest.raises(MeasureError, match="empty"):
        commutation.read_blocks(tmp_path / "empty.dat", commutation.TAPS)


def test_read_level_reads_the_operating_point(tmp_path):
    names = " ".join(f"v({node})" for node in commutation.X_NODES)
    (tmp_path / "levels.dat").write_text(f" v(xdut.i1_p) {names}\n 0.59 0.59 0.60 0.58 0.59\n")
    assert commutation.read_level(tmp_path) == pytest.approx(0.59)
    (tmp_path / "levels.dat").write_text(f" v(xdut.i1_p) {names}\n")
    with pytest.raises(MeasureError, match="not one operating point"):
        commutation.read_level(tmp_path)


def write_switch(folder, on_siemens):
    """The two injection runs of the switch sweep for a switch whose
    conductance rises linearly above 1.1 V."""
    omega = 2 * math.pi * commutation.SWEEP_HZ
    names = "frequency v(xcore.i1p_iquad) v(xcore.i1p_iquad) v(xcore.mixer_ip) v(xcore.mixer_ip)"
    files = {"r": [], "n": []}
    for gate in commutation.GATE_SHARES * 1.8:
        g = on_siemens * max(gate - 1.1, 0) / 0.7 + 1e-9
        y = np.array([[2e-3 + g + 1j * omega * 400e-15, -g], [-g, 1e-3 + g + 1j * omega * 10e-12]])
        z = np.linalg.inv(y) * commutation.INJECT_A
        for column, source in enumerate(("r", "n")):
            files[source].append(f"{commutation.SWEEP_HZ:.8e} " + " ".join(
                f"{part:.10e}" for value in z[:, column] for part in (value.real, value.imag)))
    for source, rows in files.items():
        (folder / f"switch_{source}.dat").write_text("".join(f"{names}\n{row}\n" for row in rows))


def test_read_switch_gives_the_conductance_shape(tmp_path):
    write_switch(tmp_path, 0.1)
    switch = commutation.read_switch(tmp_path, 1.8)
    assert switch["shape"][-1] == pytest.approx(1.0)
    middle = int(np.argmin(abs(switch["gate"] - 1.5)))
    assert switch["shape"][middle] == pytest.approx((switch["gate"][middle] - 1.1) / 0.7, abs=1e-6)
    assert np.allclose(switch["cap_r"], 0, atol=1e-18)


def test_read_switch_refuses_a_switch_that_never_closes(tmp_path):
    write_switch(tmp_path, 1e-8)
    with pytest.raises(MeasureError, match="on against"):
        commutation.read_switch(tmp_path, 1.8)
