# ==============================================================================
#  system.py  --  phasor model of the double-quadrature chain
# ==============================================================================

from dataclasses import dataclass

import numpy as np

from model.measure import MeasureError, level_db


# ---- phase order and mixer routing -------------------------------------------

# IF1 phases and LO phases are both ordered I+, Q+, I-, Q-. Each LO phase closes
# four switches, routing IF1 phases to the switch nodes. In differential terms
# (m_I = m_ip - m_in, m_Q = m_qp - m_qn) that gives I2 = I1 LOI + Q1 LOQ and
# Q2 = Q1 LOI - I1 LOQ.
PHASES  = ("ip", "qp", "in", "qn")
ROUTING = {
    "ip": np.array([[1, 0, -1, 0], [0, 1, 0, -1]], dtype=complex),
    "qp": np.array([[0, 1, 0, -1], [-1, 0, 1, 0]], dtype=complex),
    "in": np.array([[-1, 0, 1, 0], [0, -1, 0, 1]], dtype=complex),
    "qn": np.array([[0, -1, 0, 1], [1, 0, -1, 0]], dtype=complex),
}

# Static LO states: two adjacent phases high, in the order the LO steps through them.
STATES = (("ip", "qp"), ("qp", "in"), ("in", "qn"), ("qn", "ip"))

# Projections of a differential (I, Q) pair on the passing sequence (Q lagging
# I by 90 degrees) and on the rejected one.
PASSING  = 0.5 * np.array([[1, 1j], [-1j, 1]])
REJECTED = 0.5 * np.array([[1, -1j], [1j, 1]])


# ---- block data --------------------------------------------------------------

@dataclass
class Blocks:
    """Every block of the chain as the model uses it, at one corner.

    rf_hz     IF1 frequencies of the front-end transfer
    front     (rf, 4) IF1 filter output phases per volt at the IF1 pins
    lo        (4,) first Fourier coefficient of each switch's on-time, as
              <s(t) exp(-j w_lo t)>, in phase order
    duty      (4,) share of the LO period each switch is on
    if_hz     IF2 frequencies of the other transfers
    mixer     (states, if, 2, 4) differential stage-1 output (I, Q) per volt
              on each IF1 filter output phase, one matrix per static LO state
    pre       (if, 2, 2) if2_pre outputs per volt at their inputs, (I, Q), as
              loaded by the IF2 filter
    pre_alone (if, 2, 2) the same of if2_pre on its own, unloaded, or None
    converted (tones, 2) stage-1 outputs (I, Q) per volt at the IF1 pins with
              the LO running, at the tone frequencies converted_hz, or None
              to build them from the static states
    filter    (if, 2, 2) IF2 stages 2 to 5, outputs per volt at their inputs
    amp       (if, 2) IF2 output per volt at the filter outputs (I, Q)
    """
    rf_hz:  np.ndarray
    front:  np.ndarray
    lo:     np.ndarray
    duty:   np.ndarray
    if_hz:  np.ndarray
    mixer:  np.ndarray
    pre:    np.ndarray
    filter: np.ndarray
    amp:    np.ndarray
    lo_hz:  float = 178e6
    pre_alone: np.ndarray = None
    converted_hz: np.ndarray = None
    converted: np.ndarray = None

    def __post_init__(self):
        rf, nif = len(self.rf_hz), len(self.if_hz)
        shapes = {"front": (rf, 4), "lo": (4,), "duty": (4,), "mixer": (len(STATES), nif, 2, 4),
                  "pre": (nif, 2, 2), "filter": (nif, 2, 2), "amp": (nif, 2), "pre_alone": (nif, 2, 2)}
        if (self.converted is None) != (self.converted_hz is None):
            raise MeasureError("block data converted comes without its tone frequencies, or they without it")
        if self.converted is not None:
            self.converted_hz = np.asarray(self.converted_hz, dtype=float)
            shapes["converted"] = (len(self.converted_hz), 2)
        for name, shape in shapes.items():
            if name in ("pre_alone", "converted") and getattr(self, name) is None:
                continue
            value = np.asarray(getattr(self, name), dtype=complex)
            if value.shape != shape:
                raise MeasureError(f"block data {name} has shape {value.shape}, not {shape}")
            if not np.all(np.isfinite(value)):
                raise MeasureError(f"block data {name} holds a non-finite value")
            setattr(self, name, value)
        self.duty = self.duty.real
        self.rf_hz = np.asarray(self.rf_hz, dtype=float)
        self.if_hz = np.asarray(self.if_hz, dtype=float)


def at_frequency(grid, values, f, what):
    """The row of values at f, which must be a point of grid."""
    index = np.nonzero(np.isclose(grid, f, rtol=0, atol=1.0))[0]
    if index.size != 1:
        raise MeasureError(f"{what} has no point at {f / 1e6:g} MHz")
    return values[index[0]]


# ---- mixer paths per LO phase ------------------------------------------------

def paths_per_phase(mixer_states):
    """Split the static-state matrices M(a, b) = M(a) + M(b) into one matrix
    per LO phase. The four states close a loop, so the alternating sum
    M(ip) - M(qp) + M(in) - M(qn) is not seen by them. The least-norm split
    sets it to zero, which only the LO's departure from exact quadrature and
    half duty would weigh."""
    incidence = np.array([[1 if phase in state else 0 for phase in PHASES] for state in STATES])
    split = np.linalg.pinv(incidence)
    return np.einsum("ks,s...->k...", split, mixer_states)


# ---- signal path -------------------------------------------------------------

def switch_output(blocks, rf_hz):
    """Differential (I, Q) phasor at the stage-1 outputs, and the IF2 frequency,
    for 1 V at the IF1 pins at rf_hz.

    Each switch's on-time s(t) multiplies an IF1 phase. A tone above the LO
    lands at rf - lo through conj(c1); a tone below it lands at lo - rf with
    its own phasor conjugated and c1 as it is."""
    if_hz = rf_hz - blocks.lo_hz
    if if_hz == 0:
        raise MeasureError(f"{rf_hz / 1e6:g} MHz lands at DC")
    if blocks.converted is not None:
        return at_frequency(blocks.converted_hz, blocks.converted, rf_hz, "converted tones"), abs(if_hz)
    front = at_frequency(blocks.rf_hz, blocks.front, rf_hz, "front-end transfer")
    paths = paths_per_phase(blocks.mixer)
    if if_hz > 0:
        weights, phases = np.conj(blocks.lo), front
    elif if_hz < 0:
        weights, phases = blocks.lo, np.conj(front)
    else:
        raise MeasureError(f"{rf_hz / 1e6:g} MHz lands at DC")
    matrices = at_frequency(blocks.if_hz, np.moveaxis(paths, 1, 0), abs(if_hz), "mixer paths")
    return np.einsum("k,kij,j->i", weights, matrices, phases), abs(if_hz)


def chain_output(blocks, rf_hz):
    """Taps of the chain for 1 V at the IF1 pins at rf_hz: the stage-1,
    if2_pre and filter outputs as (I, Q) pairs, and the IF2 output."""
    mixed, if_hz = switch_output(blocks, rf_hz)
    pre    = at_frequency(blocks.if_hz, blocks.pre, if_hz, "if2_pre transfer") @ mixed
    filt   = at_frequency(blocks.if_hz, blocks.filter, if_hz, "IF2 filter transfer") @ pre
    output = at_frequency(blocks.if_hz, blocks.amp, if_hz, "IF2 amplifier transfer") @ filt
    return {"mixer": mixed, "pre": pre, "filter": filt, "output": complex(output), "if_hz": if_hz}


def db(value, reference=1.0):
    """20 log10 |value / reference|, refused as no signal under the floor of
    measure.level_db. The model's transfers are per volt at the IF1 pins, so a
    signal is read against that volt unless another reference is given."""
    return level_db(value, reference, "magnitude")


def signal(value, reference=1.0):
    """value itself, refused as db refuses it."""
    db(value, reference)
    return value


def pair_figures(blocks, wanted_rf_hz, image_rf_hz):
    """Wanted and image conversion gains and the image rejection in dB, each
    tone read at its own IF2 frequency."""
    if not wanted_rf_hz > blocks.lo_hz > image_rf_hz:
        raise MeasureError(f"tones {wanted_rf_hz:g} and {image_rf_hz:g} Hz do not straddle "
                           f"the LO at {blocks.lo_hz:g} Hz")
    wanted = chain_output(blocks, wanted_rf_hz)["output"]
    image  = chain_output(blocks, image_rf_hz)["output"]
    wanted_gain = db(wanted)
    rejection   = -db(image, reference=wanted)
    return {"wanted_gain_db": wanted_gain, "image_gain_db": wanted_gain - rejection, "ir_db": rejection}


def band(blocks, if_hz):
    """Image rejection at each IF2 frequency, wanted at lo + f and image at lo - f."""
    rows = []
    for f in if_hz:
        figures = pair_figures(blocks, blocks.lo_hz + f, blocks.lo_hz - f)
        rows.append((f, figures["ir_db"], figures["wanted_gain_db"], figures["image_gain_db"]))
    return rows


# ---- sequences and per-path errors -------------------------------------------

def image_in_passing_dbc(wanted_iq, image_iq):
    """Image in the passing sequence against the wanted in it, in dB."""
    wanted = signal((PASSING @ wanted_iq)[0])
    return db((PASSING @ image_iq)[0], reference=wanted)


def sequence_rejection_db(matrix):
    """I output of a (2, 2) block fed the passing sequence over its I output
    fed the rejected one, as the IF2 output reads the I phases only."""
    passing  = signal((matrix @ np.array([1, -1j]))[0])
    rejected = (matrix @ np.array([1, 1j]))[0]
    return -db(rejected, reference=passing)


def front_iq_error(blocks, rf_hz):
    """I/Q gain error (dB) and phase error (degrees from Q lagging I by 90) of
    the IF1 filter outputs."""
    front = at_frequency(blocks.rf_hz, blocks.front, rf_hz, "front-end transfer")
    i, q = signal(front[0] - front[2]), front[1] - front[3]
    return db(q, reference=i), np.degrees(np.angle(i * np.conj(q))) - 90


def lo_quadrature_error_deg(blocks):
    """Lag of LO_Q behind LO_I at the switches, less 90 degrees."""
    lo_i = blocks.lo[0] - blocks.lo[2]
    lo_q = blocks.lo[1] - blocks.lo[3]
    return float(np.degrees(np.angle(lo_i * np.conj(lo_q))) - 90)


def pre_iq_gain_error(blocks, if_hz):
    """Q-path gain of if2_pre on its own over its I-path gain, less one."""
    if blocks.pre_alone is None:
        raise MeasureError("no run of if2_pre on its own")
    pre = at_frequency(blocks.if_hz, blocks.pre_alone, if_hz, "if2_pre transfer")
    return float(abs(pre[1, 1]) / abs(signal(pre[0, 0])) - 1)
