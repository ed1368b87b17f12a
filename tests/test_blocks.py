# ==============================================================================
#  test_blocks.py  --  block-run readers of the system model
# ==============================================================================

import math
import shutil

import numpy as np
import pytest

from model import blocks, system
from model.measure import NO_SIGNAL_FLOOR, MeasureError


# ---- synthetic runs ----------------------------------------------------------

def write_ac(path, hz, taps):
    """An ac wrdata file as ngspice writes it: each complex tap as a real and
    an imaginary column under the same name."""
    names = ["frequency"]
    columns = [np.asarray(hz, dtype=float)]
    for name, expression in blocks.AC_TAPS:
        value = np.broadcast_to(np.asarray(taps.get(name, 0), dtype=complex), (len(hz),))
        names += [expression.replace(" ", "")] * 2
        columns += [value.real, value.imag]
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{name:<16}" for name in names) + "\n")
        np.savetxt(handle, np.column_stack(columns), fmt="% .10e")


def split(pair, prefix):
    """Four phase taps whose differential (I, Q) pair is pair."""
    return {f"{prefix}_ip": pair[..., 0] / 2, f"{prefix}_in": -pair[..., 0] / 2,
            f"{prefix}_qp": pair[..., 1] / 2, f"{prefix}_qn": -pair[..., 1] / 2}


def random_complex(rng, shape):
    return rng.normal(size=shape) + 1j * rng.normal(size=shape)


@pytest.fixture
def known(tmp_path):
    """Runs of one static state made from known block matrices."""
    rng = np.random.default_rng(11)
    points = len(blocks.IF_HZ)
    truth = {"front":  random_complex(rng, (len(blocks.RF_HZ), 4)),
             "mixer":  random_complex(rng, (points, 2, 4)),
             "pre":    random_complex(rng, (points, 2, 2)),
             "filter": random_complex(rng, (points, 2, 2)),
             "amp":    random_complex(rng, (points, 2))}
    state = system.STATES[0]
    name = "_".join(state)

    vin = 0.9 * np.exp(0.3j) * np.ones(len(blocks.RF_HZ))
    front_taps = {"vin": vin, **{f"x_{phase}": truth["front"][:, index] * vin
                                 for index, phase in enumerate(system.PHASES)}}
    write_ac(tmp_path / f"front_{name}.dat", blocks.RF_HZ, front_taps)

    def downstream(stage):
        pre  = np.einsum("pij,pj->pi", truth["pre"], stage)
        filt = np.einsum("pij,pj->pi", truth["filter"], pre)
        return {**split(stage, "m"), **split(pre, "p"), **split(filt, "f"),
                "out": np.einsum("pj,pj->p", truth["amp"], filt)}

    for index, phase in enumerate(system.PHASES):
        x = random_complex(rng, (points, 4))
        stage = np.einsum("pij,pj->pi", truth["mixer"], x)
        taps = {**{f"x_{other}": x[:, k] for k, other in enumerate(system.PHASES)}, **downstream(stage)}
        write_ac(tmp_path / f"inject_{name}_x_{phase}.dat", blocks.IF_HZ, taps)
    for side in ("m_i", "m_q"):
        stage = random_complex(rng, (points, 2))
        write_ac(tmp_path / f"inject_{name}_{side}.dat", blocks.IF_HZ, downstream(stage))
    return tmp_path, state, truth


# ---- ac files ----------------------------------------------------------------

def test_read_ac_round_trip(tmp_path):
    values = {"vin": 1 + 2j, "x_qn": np.arange(len(blocks.IF_HZ)) * (0.5 - 0.25j), "out": -3j}
    write_ac(tmp_path / "run.dat", blocks.IF_HZ, values)
    taps = blocks.read_ac(tmp_path / "run.dat", blocks.IF_HZ)
    assert np.allclose(taps["vin"], 1 + 2j)
    assert np.allclose(taps["x_qn"], values["x_qn"])
    assert np.allclose(taps["out"], -3j)
    assert np.allclose(taps["m_ip"], 0)


def test_read_ac_refuses_wrong_frequencies(tmp_path):
    write_ac(tmp_path / "run.dat", blocks.IF_HZ[:-1], {})
    with pytest.raises(MeasureError, match="expected points"):
        blocks.read_ac(tmp_path / "run.dat", blocks.IF_HZ)


def test_read_ac_refuses_other_taps(tmp_path):
    write_ac(tmp_path / "run.dat", blocks.IF_HZ, {})
    text = (tmp_path / "run.dat").read_text().replace("v(xdut.m_qp)", "v(xdut.m_xx)", 1)
    (tmp_path / "run.dat").write_text(text)
    with pytest.raises(MeasureError, match="model's taps"):
        blocks.read_ac(tmp_path / "run.dat", blocks.IF_HZ)


def test_read_ac_refuses_garbled_number(tmp_path):
    write_ac(tmp_path / "run.dat", blocks.IF_HZ, {"vin": 1})
    lines = (tmp_path / "run.dat").read_text().splitlines()
    lines[3] = lines[3].replace("e+00", "e+0x", 1)
    (tmp_path / "run.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not a number"):
        blocks.read_ac(tmp_path / "run.dat", blocks.IF_HZ)


def test_read_ac_refuses_short_row(tmp_path):
    write_ac(tmp_path / "run.dat", blocks.IF_HZ, {"vin": 1})
    lines = (tmp_path / "run.dat").read_text().splitlines()
    lines[2] = " ".join(lines[2].split()[:-1])
    (tmp_path / "run.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="fields"):
        blocks.read_ac(tmp_path / "run.dat", blocks.IF_HZ)


def test_read_ac_refuses_missing_and_empty(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        blocks.read_ac(tmp_path / "none.dat", blocks.IF_HZ)
    (tmp_path / "empty.dat").write_text("\n")
    with pytest.raises(MeasureError, match="empty"):
        blocks.read_ac(tmp_path / "empty.dat", blocks.IF_HZ)


# ---- block matrices ----------------------------------------------------------

def test_state_transfers_recover_known_blocks(known):
    folder, state, truth = known
    found = blocks.state_transfers(folder, state)
    for name in truth:
        assert np.allclose(found[name], truth[name]), name


def test_state_transfers_refuse_a_missing_injection(known):
    folder, state, truth = known
    (folder / f"inject_{'_'.join(state)}_m_q.dat").unlink()
    with pytest.raises(MeasureError, match="no such file"):
        blocks.state_transfers(folder, state)


def test_state_transfers_refuse_a_dead_injection(known):
    folder, state, truth = known
    name = "_".join(state)
    shutil.copy(folder / f"inject_{name}_m_i.dat", folder / f"inject_{name}_m_q.dat")
    with pytest.raises(MeasureError, match="do not span"):
        blocks.state_transfers(folder, state)


def test_transfer_known_matrix():
    rng = np.random.default_rng(5)
    matrix = random_complex(rng, (3, 2, 4))
    inputs = random_complex(rng, (3, 4, 4))
    assert np.allclose(blocks.transfer(matrix @ inputs, inputs), matrix)


@pytest.mark.parametrize("share, refused", [(2 * NO_SIGNAL_FLOOR, False), (0.5 * NO_SIGNAL_FLOOR, True)])
def test_transfer_on_both_sides_of_the_floor(share, refused):
    # the weakest direction of the injections at share of the strongest
    rng = np.random.default_rng(7)
    left, _ = np.linalg.qr(random_complex(rng, (4, 4)))
    right, _ = np.linalg.qr(random_complex(rng, (4, 4)))
    inputs = (left @ np.diag([1.0, 0.6, 0.3, share]) @ right)[None]
    matrix = random_complex(rng, (1, 2, 4))
    if refused:
        with pytest.raises(MeasureError, match="do not span"):
            blocks.transfer(matrix @ inputs, inputs)
    else:
        assert np.allclose(blocks.transfer(matrix @ inputs, inputs), matrix, rtol=1e-4)


@pytest.mark.parametrize("share, refused", [(2 * NO_SIGNAL_FLOOR, False), (0.5 * NO_SIGNAL_FLOOR, True)])
def test_front_on_both_sides_of_the_floor(known, share, refused):
    folder, state, truth = known
    name = "_".join(state)
    vin = share * blocks.SOURCE_V * np.exp(0.3j) * np.ones(len(blocks.RF_HZ))
    taps = {"vin": vin, **{f"x_{phase}": truth["front"][:, index] * vin
                           for index, phase in enumerate(system.PHASES)}}
    write_ac(folder / f"front_{name}.dat", blocks.RF_HZ, taps)
    if refused:
        with pytest.raises(MeasureError, match="no signal at the IF1 pins"):
            blocks.state_transfers(folder, state)
    else:
        assert np.allclose(blocks.state_transfers(folder, state)["front"], truth["front"], rtol=1e-6)


# ---- LO gates ----------------------------------------------------------------

def write_gates(path, lag_deg=90.0, duty=0.5, drop=None):
    period = blocks.LO_PERIOD_S
    t = np.arange(0, (blocks.LO_SETTLE + blocks.LO_PERIODS) * period + 2e-12, 1e-12)
    columns = {}
    for index, node in enumerate(blocks.GATE_NODES):
        delay = 0.3e-9 + {0: 0, 1: lag_deg / 360, 2: 0.5, 3: 0.5 + lag_deg / 360}[index] * period
        phase = np.mod(t - delay + (1 - duty) * period / 2, period) - (1 - duty) * period / 2
        rise  = np.clip((phase + 25e-12) / 50e-12, 0, 1)
        fall  = np.clip((duty * period + 25e-12 - phase) / 50e-12, 0, 1)
        columns[f"v({node})"] = 1.8 * np.minimum(rise, fall)
    if drop:
        del columns[drop]
    names = ["time"] + list(columns)
    with open(path, "w") as handle:
        handle.write(" " + " ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([t] + list(columns.values())), fmt="% .10e")


def test_lo_coefficients_of_ideal_gates(tmp_path):
    write_gates(tmp_path / "lo_gates.dat", lag_deg=91.0)
    duty, lo = blocks.lo_coefficients(tmp_path, 1.8)
    assert np.allclose(duty, 0.5, atol=1e-3)
    assert np.allclose(np.abs(lo), 1 / math.pi, rtol=1e-3)
    model_lo = system.Blocks(rf_hz=blocks.RF_HZ, front=np.ones((len(blocks.RF_HZ), 4)), lo=lo,
                             duty=duty, if_hz=blocks.IF_HZ,
                             mixer=np.ones((4, len(blocks.IF_HZ), 2, 4)),
                             pre=np.ones((len(blocks.IF_HZ), 2, 2)),
                             filter=np.ones((len(blocks.IF_HZ), 2, 2)),
                             amp=np.ones((len(blocks.IF_HZ), 2)))
    assert system.lo_quadrature_error_deg(model_lo) == pytest.approx(1.0, abs=0.02)


def test_lo_coefficients_refuse_a_missing_gate(tmp_path):
    write_gates(tmp_path / "lo_gates.dat", drop="v(xdut.g_qn)")
    with pytest.raises(MeasureError, match="no column"):
        blocks.lo_coefficients(tmp_path, 1.8)


# ---- ngspice runs ------------------------------------------------------------

def test_run_deck_fails_on_an_ngspice_error(tmp_path):
    deck = "broken deck\nr1 a 0 1k\nx1 a 0 nosuch\nv1 a 0 dc 1\n.control\nset num_threads=1\nop\n.endc\n.end\n"
    with pytest.raises(MeasureError, match="unknown subckt"):
        blocks.run_deck(tmp_path, "broken", deck, minutes=1)
    assert "unknown subckt" in (tmp_path / "broken.log").read_text()


def test_run_deck_passes_a_clean_run(tmp_path):
    deck = "clean deck\nr1 a 0 1k\nv1 a 0 dc 1\n.control\nset num_threads=1\nop\nprint v(a)\n.endc\n.end\n"
    blocks.run_deck(tmp_path, "clean", deck, minutes=1)
    assert "v(a) = 1" in (tmp_path / "clean.log").read_text()


# ---- parameters from signoff ---------------------------------------------------

def test_parameters_default_to_the_chain_bench():
    values = blocks.chain_parameters({})
    assert values["qdeg"] == pytest.approx(91)
    assert (values["ft1"], values["ft2"]) == (pytest.approx(188e6), pytest.approx(169e6))
    assert values["vt1"] == pytest.approx(14.142e-3)
    assert (values["on_in"], values["on_qn"], values["on_ip"]) == (1, 1, 0)


def test_parameters_take_what_signoff_sets():
    environment = {"SIGNOFF_QDEG": "96.0", "SIGNOFF_FT1": "190e6", "SIGNOFF_VT2": "7m",
                   "SIGNOFF_VDD": "1.62", "SIGNOFF_SEED": "", "SIGNOFF_CORNER": "tt", "PATH": "/bin"}
    values = blocks.chain_parameters(environment)
    assert values["qdeg"] == pytest.approx(96)
    assert values["ft1"] == pytest.approx(190e6)
    assert values["vt2"] == pytest.approx(7e-3)
    assert values["ft2"] == pytest.approx(169e6)


@pytest.mark.parametrize("variable, text, message", [
    ("SIGNOFF_GAIN_LO", "1", "takes no parameter gain_lo"),
    ("SIGNOFF_QDEG", "96deg", "not a number"),
    ("SIGNOFF_FT1", "", "not a number"),
])
def test_parameters_refuse_what_the_model_cannot_take(variable, text, message):
    with pytest.raises(MeasureError, match=message):
        blocks.chain_parameters({variable: text})


def test_parameters_refuse_a_bench_without_them(tmp_path):
    bench = tmp_path / "chain_tone.sp"
    bench.write_text("title\n.param vdd = 1.8\n.param vt1 = 14.142m  ft1 = 188meg\n")
    with pytest.raises(MeasureError, match="no .param for vt2"):
        blocks.chain_parameters({}, bench=bench)


@pytest.mark.parametrize("text, value", [("14.142m", 14.142e-3), ("188meg", 188e6), ("188MEG", 188e6),
                                         ("1e-3", 1e-3), ("-2.5k", -2500.0), ("100p", 1e-10), ("91", 91.0)])
def test_spice_numbers(text, value):
    assert blocks.spice_number(text, "test") == pytest.approx(value)


def deck_parameters(deck):
    """The .param values that a deck sets after signoff's header."""
    tail = deck.split(".include cells.spice\n", 1)[1].split(".include", 1)[0]
    return blocks.deck_parameters_text(tail)


def test_every_deck_writes_the_signoff_value_after_the_header():
    values = blocks.chain_parameters({"SIGNOFF_QDEG": "96", "SIGNOFF_START": "1"})
    decks = [blocks.ac_deck("header.spice", "cells.spice", values, ("ip", "qp")),
             blocks.lo_deck("header.spice", "cells.spice", values),
             blocks.pair_deck("header.spice", "cells.spice", values, 192e6, 163e6, 3e-4)]
    for deck in decks:
        assert deck.index(".include header.spice") < deck.index(".param qdeg")
        found = deck_parameters(deck)
        assert found["qdeg"] == pytest.approx(96)
        assert found["start"] == pytest.approx(1)
    pair = deck_parameters(decks[2])
    assert (pair["ft1"], pair["ft2"], pair["vt1"]) == (pytest.approx(192e6), pytest.approx(163e6),
                                                        pytest.approx(14.142e-3))
    assert (pair["on_in"], pair["on_qn"]) == (1, 1)


def test_qdeg_from_signoff_reaches_the_lo_quadrature(tmp_path):
    # the fixture's LO sources alone, with the parameters as the model's LO deck
    # writes them, and the switch on-times read as the model reads its gates
    values = blocks.chain_parameters({"SIGNOFF_QDEG": "96"})
    head = blocks.lo_deck("header.spice", "cells.spice", values)
    params = [line for line in head.splitlines() if line.startswith(".param")]
    fixture = blocks.FIXTURE.read_text()
    sources = fixture[fixture.index("* ---- four-phase LO"):fixture.index("* ---- IF2 load")]
    stop = (blocks.LO_SETTLE + blocks.LO_PERIODS) * blocks.LO_PERIOD_S
    names = " ".join(f"v({node})" for node in blocks.GATE_NODES)
    deck = "\n".join(["lo sources", ".param vdd = 1.8", *params, sources,
                      *(f"r{index} {node} lo_{phase} 1" for index, (node, phase) in
                        enumerate(zip(blocks.GATE_NODES, system.PHASES))),
                      ".control", "set num_threads=1", f"tran 1p {stop:.6g} 0 1p",
                      "linearize", "set wr_singlescale", "set wr_vecnames",
                      f"wrdata lo_gates.dat {names}", ".endc", ".end", ""])
    blocks.run_deck(tmp_path, "lo", deck, minutes=2)
    duty, lo = blocks.lo_coefficients(tmp_path, 1.8)
    model = system.Blocks(rf_hz=blocks.RF_HZ, front=np.ones((len(blocks.RF_HZ), 4)), lo=lo,
                          duty=duty, if_hz=blocks.IF_HZ,
                          mixer=np.ones((4, len(blocks.IF_HZ), 2, 4)),
                          pre=np.ones((len(blocks.IF_HZ), 2, 2)),
                          filter=np.ones((len(blocks.IF_HZ), 2, 2)),
                          amp=np.ones((len(blocks.IF_HZ), 2)))
    assert system.lo_quadrature_error_deg(model) == pytest.approx(96 - 90, abs=0.05)


# ---- if2_pre on its own --------------------------------------------------------

def test_pre_copies_of_the_top_cell():
    assert blocks.pre_copies() == [
        "xpre_alone vdda 0 xdut.nbias xdut.ngate t_m_ip t_m_qp t_m_in t_m_qn t_p_ip t_p_qp t_p_in t_p_qn if2_pre"]


def test_pre_copies_follow_a_merged_leaf(tmp_path):
    top = tmp_path / "top.spice"
    top.write_text(".subckt wurquadmix if1_p if1_n lo_ip lo_qp lo_in lo_qn if2_p if2_n vdda vddlo vss\n"
                   "xmix i1_p q1_p i1_n q1_n g_ip g_qp g_in g_qn m_ip m_qp m_in m_qn vss mixer_core\n"
                   "xpre vdda vss nbias m_ip m_in m_qp m_qn p_ip p_in p_qp p_qn if2_pre tail=2\n"
                   ".ends wurquadmix\n")
    assert blocks.pre_copies(top) == [
        "xpre_alone vdda 0 xdut.nbias t_m_ip t_m_in t_m_qp t_m_qn t_p_ip t_p_in t_p_qp t_p_qn if2_pre tail=2"]


def test_pre_copies_refuse_a_top_cell_without_the_outputs(tmp_path):
    top = tmp_path / "top.spice"
    top.write_text(".subckt wurquadmix if1_p if1_n lo_ip lo_qp lo_in lo_qn if2_p if2_n vdda vddlo vss\n"
                   "xpre_i vdda vss nbias ngate m_ip m_in p_ip p_in if2_pre\n.ends wurquadmix\n")
    with pytest.raises(MeasureError, match="no if2_pre instance takes m_qp"):
        blocks.pre_copies(top)


def write_pre(folder, matrix):
    """The two drive runs of the if2_pre copies for a known (2, 2) transfer."""
    for name, drive in (("i", np.array([1.0, 0.0])), ("q", np.array([0.0, 1.0]))):
        out = matrix @ drive
        values = {"v(t_m_ip)": drive[0] / 2, "v(t_m_in)": -drive[0] / 2,
                  "v(t_m_qp)": drive[1] / 2, "v(t_m_qn)": -drive[1] / 2,
                  "v(t_p_ip)": out[0] / 2, "v(t_p_in)": -out[0] / 2,
                  "v(t_p_qp)": out[1] / 2, "v(t_p_qn)": -out[1] / 2}
        columns = [np.asarray(blocks.IF_HZ, dtype=float)]
        names = ["frequency"]
        for tap in blocks.PRE_TAPS:
            value = np.full(len(blocks.IF_HZ), values[tap], dtype=complex)
            names += [tap] * 2
            columns += [value.real, value.imag]
        with open(folder / f"pre_{name}.dat", "w") as handle:
            handle.write(" ".join(names) + "\n")
            np.savetxt(handle, np.column_stack(columns), fmt="% .10e")


@pytest.mark.parametrize("gains, percent", [((5.9, 5.9 * 1.01), 1.0), ((5.9 * 1.01, 5.9), -0.990099)])
def test_pre_alone_gives_the_iq_gain_error(tmp_path, gains, percent):
    matrix = np.array([[gains[0] * np.exp(0.08j), 0.02], [-0.01j, gains[1] * np.exp(0.08j)]])
    write_pre(tmp_path, matrix)
    alone = blocks.pre_alone(tmp_path)
    assert np.allclose(alone, matrix)
    model = system.Blocks(rf_hz=blocks.RF_HZ, front=np.ones((len(blocks.RF_HZ), 4)), lo=np.ones(4),
                          duty=np.full(4, 0.5), if_hz=blocks.IF_HZ,
                          mixer=np.ones((4, len(blocks.IF_HZ), 2, 4)),
                          pre=np.ones((len(blocks.IF_HZ), 2, 2)),
                          filter=np.ones((len(blocks.IF_HZ), 2, 2)),
                          amp=np.ones((len(blocks.IF_HZ), 2)), pre_alone=alone)
    assert 100 * system.pre_iq_gain_error(model, 10e6) == pytest.approx(percent, abs=1e-4)


def test_pre_alone_refuses_a_missing_drive(tmp_path):
    write_pre(tmp_path, np.eye(2))
    (tmp_path / "pre_q.dat").unlink()
    with pytest.raises(MeasureError, match="no such file"):
        blocks.pre_alone(tmp_path)
