# ==============================================================================
#  noise.py  --  IF1-side noise folded by the LO harmonics
# ==============================================================================

import dataclasses
import math

import numpy as np

from model import post, system
from model.measure import NO_SIGNAL_FLOOR, MeasureError, input_referred_noise


IF2_HZ    = 10e6
HARMONICS = (0, 1, 3, 5, 7)
IF1_SIDE  = ("source", "if1", "ppf1")
BACK_END  = tuple(block for block in post.NOISE_BLOCKS if block not in IF1_SIDE)

# unit differential drive of the I1 pair and of the Q1 pair, in phase order
I1_PAIR = np.array([0.5, 0, -0.5, 0])
Q1_PAIR = np.array([0, 0.5, 0, -0.5])


# ---- bands -------------------------------------------------------------------

def bands(lo_hz, harmonics=HARMONICS, if_hz=IF2_HZ):
    """(harmonic, side, frequency) of every IF1 band that the switches move to
    if_hz: n f_lo - if_hz below and n f_lo + if_hz above harmonic n, and if_hz
    itself for n = 0."""
    rows = []
    for harmonic in harmonics:
        if harmonic == 0:
            rows.append((0, "at", if_hz))
        else:
            rows += [(harmonic, "below", harmonic * lo_hz - if_hz),
                     (harmonic, "above", harmonic * lo_hz + if_hz)]
    return rows


def band_frequencies(lo_hz, harmonics=HARMONICS, if_hz=IF2_HZ):
    return np.array(sorted({f for _, _, f in bands(lo_hz, harmonics, if_hz)}))


# ---- IF1 side at the pins ----------------------------------------------------

def pin_density(i1_power, i1_gain):
    """Equivalent input density at the IF1 pins, S_in = P_I1 / |H_I1|^2, per
    static state and frequency, then the mean over the states. i1_power is
    the IF1 side's noise power at the I1 pair (V^2/Hz), i1_gain the I1 pair
    per volt at the pins, both (states, frequencies)."""
    power = np.asarray(i1_power, dtype=float)
    gain  = np.asarray(i1_gain, dtype=complex)
    if power.ndim != 2 or power.shape != gain.shape or power.size == 0:
        raise MeasureError(f"noise powers {power.shape} and gains {gain.shape} must be "
                           "(states, frequencies) alike")
    if not (np.all(np.isfinite(power)) and np.all(np.isfinite(gain))):
        raise MeasureError("an I1 noise power or gain is not finite")
    if np.any(power < 0):
        raise MeasureError("an I1 noise power is negative")
    if not np.all(np.abs(gain) >= NO_SIGNAL_FLOOR):
        raise MeasureError("the I1 pair has no signal at some frequency")
    return np.mean(power / np.abs(gain) ** 2, axis=0)


# ---- conversion through one harmonic -----------------------------------------

def harmonic_gain(blocks, coefficients, harmonic, rf_hz, front):
    """IF2 output per volt of front-end drive at rf_hz through LO harmonic n.
    The n-th harmonic acts as an LO at n f_lo with coefficients c_n, so this
    is system.chain_output with c_n in place of c_1: conj(c_n) M X above n f_lo
    and c_n M conj(X) below it, with the mixer paths and the blocks behind
    them at |rf - n f_lo|."""
    shifted = dataclasses.replace(blocks, rf_hz=np.array([rf_hz]), front=np.array([front]),
                                  lo=np.asarray(coefficients), lo_hz=harmonic * blocks.lo_hz,
                                  converted_hz=None, converted=None)
    return system.chain_output(shifted, rf_hz)["output"]


def correlated_bound(gain_i, gain_q, power_i, power_q):
    """Largest output power of noise whose I1-pair and Q1-pair parts have the
    given powers and any correlation between them (Cauchy-Schwarz)."""
    return (abs(gain_i) * math.sqrt(power_i) + abs(gain_q) * math.sqrt(power_q)) ** 2


def fold(blocks, coefficients, front_hz, front, density, harmonics=HARMONICS):
    """Output noise power of every band, |G|^2 S_in, with G the conversion gain
    of a tone at the pins through its harmonic. coefficients maps each
    harmonic to its (4,) c_n, front is (frequencies, 4) per volt at the pins
    and density (frequencies,) in V^2/Hz. Rows are (n, side, f, G, power)."""
    if np.any(np.asarray(density) < 0):
        raise MeasureError("a pin density is negative")
    rows = []
    for harmonic, side, f in bands(blocks.lo_hz, harmonics, IF2_HZ):
        if harmonic not in coefficients:
            raise MeasureError(f"no LO coefficient of harmonic {harmonic}")
        drive = system.at_frequency(front_hz, front, f, "front-end transfer")
        gain  = harmonic_gain(blocks, coefficients[harmonic], harmonic, f, drive)
        rows.append((harmonic, side, f, gain,
                     abs(gain) ** 2 * system.at_frequency(front_hz, density, f, "pin density")))
    return rows


def ppf1_bound(blocks, coefficients, ppf1_i, ppf1_q, front_hz, harmonics=HARMONICS):
    """Output power of ppf_if1's own noise over every band at its correlated
    bound, from its powers at the I1 and Q1 pairs (frequencies,)."""
    total = 0.0
    for harmonic, _, f in bands(blocks.lo_hz, harmonics, IF2_HZ):
        gain_i = harmonic_gain(blocks, coefficients[harmonic], harmonic, f, I1_PAIR)
        gain_q = harmonic_gain(blocks, coefficients[harmonic], harmonic, f, Q1_PAIR)
        total += correlated_bound(gain_i, gain_q,
                                  system.at_frequency(front_hz, ppf1_i, f, "ppf_if1 I1 noise"),
                                  system.at_frequency(front_hz, ppf1_q, f, "ppf_if1 Q1 noise"))
    return total


# ---- the estimate ------------------------------------------------------------

@dataclasses.dataclass
class Runs:
    """What the noise runs give, at the band frequencies front_hz.

    static     per static state, (total, power by block) of the output noise
               at 10 MHz, as post.read_noise_state gives it
    i1_power   (states, frequencies) power at the I1 pair by block group:
               {"if1_side": ..., "ppf1": ...}
    q1_ppf1    (states, frequencies) ppf_if1's power at the Q1 pair
    i1_gain    (states, frequencies) I1 pair per volt at the pins
    front      (frequencies, 4) IF1 filter outputs per volt at the pins, the
               mean over the states
    gain       the chain's conversion gain, 188 MHz in to 10 MHz out
    """
    front_hz: np.ndarray
    static:   list
    i1_power: dict
    q1_ppf1:  np.ndarray
    i1_gain:  np.ndarray
    front:    np.ndarray
    gain:     float


def estimate(blocks, coefficients, runs, harmonics=HARMONICS):
    """Input-referred noise at 10 MHz, in nV/rtHz, as (name, value) pairs.

    The IF1 side (the 100 ohm source, if1_amp and ppf_if1) is folded through
    the LO harmonics, and the back end is taken from the static listing.
    Assumptions:
    - The IF1 side's noise is treated as if it entered at the IF1 pins, with
      the density P_I1 / |H_I1|^2 from .noise and .ac at the I1 pair in each
      static LO state, averaged over the four states. This holds for the
      source and for if1_amp, whose noise enters ahead of ppf_if1 as a signal
      does. ppf_if1's own resistors do not, so their part is also given at
      the bound of any correlation between its I1 and Q1 noise
      (ppf1_bound_nv), beside its share of the static listing. The bound
      counts the differential parts only, taking their common mode as
      rejected by the balanced mixer.
    - The IF1 filter is loaded as in the static states, and the mean over the
      four states stands for the switching load.
    - The switches are ideal on-times, on while the gate is above vdd/2, with
      c_n taken from the gate waveforms. Edge shape and charge injection are
      left out, which weighs most at the higher harmonics.
    - The mixer paths and every block behind them are the static-state
      transfers of system.Blocks at 10 MHz, the same for every harmonic.
    - Harmonic 0 is the IF1 side's own 10 MHz noise passed at the switches'
      duty, which is what operation leaves of the static count. Even
      harmonics are taken to cancel in the balanced mixer as harmonic 0
      does, and odd ones above the 7th are left out. With a flat front end and no
      quadrature they would add about 6% of the fundamental's power.
    - The back end (the mixer's own resistors and switches, if2_pre, stages
      2 to 5, if2_amp, if2_term, bias, LO drivers, load) reaches the output
      at 10 MHz without translation and is taken at its static weight, as
      chain_noise takes it. Bias noise that reaches the output through
      if1_amp is counted with the back end as well.
    - Bands are uncorrelated, so their powers add.
    - Every figure is referred to the pins through the chain's transient
      conversion gain, as chain_noise does. The result is an estimate.
    """
    gain = runs.gain
    if not (math.isfinite(gain) and gain >= NO_SIGNAL_FLOOR):
        raise MeasureError(f"conversion gain {gain!r} must be finite and at least {NO_SIGNAL_FLOOR:g}")

    def nv(power):
        return 1e9 * math.sqrt(power) / gain

    # static listing
    totals  = [total for total, _ in runs.static]
    if1_out = [math.sqrt(sum(parts[block] for block in IF1_SIDE)) for _, parts in runs.static]
    back    = [math.sqrt(sum(parts[block] for block in BACK_END)) for _, parts in runs.static]
    ppf1    = [math.sqrt(parts["ppf1"]) for _, parts in runs.static]
    static_if1 = 1e9 * input_referred_noise(if1_out, gain)
    back_end   = 1e9 * input_referred_noise(back, gain)

    # IF1 side at the pins, whole and ppf_if1 alone
    density      = pin_density(runs.i1_power["if1_side"], runs.i1_gain)
    density_ppf1 = pin_density(runs.i1_power["ppf1"], runs.i1_gain)
    at_pins = {f: math.sqrt(system.at_frequency(runs.front_hz, density, f, "pin density"))
               for f in (IF2_HZ, blocks.lo_hz + IF2_HZ)}

    # folds
    rows  = fold(blocks, coefficients, runs.front_hz, runs.front, density, harmonics)
    share = fold(blocks, coefficients, runs.front_hz, runs.front, density_ppf1, harmonics)
    bound = ppf1_bound(blocks, coefficients, np.mean(runs.i1_power["ppf1"], axis=0),
                       np.mean(runs.q1_ppf1, axis=0), runs.front_hz, harmonics)
    folded      = sum(row[4] for row in rows)
    fundamental = sum(row[4] for row in rows if row[0] == 1)
    higher      = sum(row[4] for row in rows if row[0] > 1)
    ppf1_folded = sum(row[4] for row in share)
    model       = folded + (1e-9 * back_end * gain) ** 2
    model_bound = model - ppf1_folded + bound

    figures = [("model_nv",            nv(model)),
               ("static_nv",           1e9 * input_referred_noise(totals, gain)),
               ("static_if1_side_nv",  static_if1),
               ("back_end_nv",         back_end),
               ("fold_nv",             nv(folded)),
               ("fold_fundamental_nv", nv(fundamental)),
               ("fold_harmonics_nv",   nv(higher)),
               ("model_ppf1_bound_nv", nv(model_bound))]
    for harmonic, side, _, _, power in rows:
        name = f"fold_h{harmonic}" + (f"_{side}" if harmonic else "")
        figures.append((f"{name}_nv", nv(power)))
    figures += [("ppf1_static_nv",     1e9 * input_referred_noise(ppf1, gain)),
                ("ppf1_fold_nv",       nv(ppf1_folded)),
                ("ppf1_bound_nv",      nv(bound)),
                ("pins_10mhz_nv",      1e9 * at_pins[IF2_HZ]),
                ("pins_188mhz_nv",     1e9 * at_pins[blocks.lo_hz + IF2_HZ]),
                ("if1_static_gain_ratio", static_if1 / (1e9 * at_pins[IF2_HZ])),
                ("conv_gain_db",       20 * math.log10(gain)),
                ("model_gain_db",      system.db(system.chain_output(blocks, blocks.lo_hz + IF2_HZ)["output"]))]
    return figures


# ---- noise printouts ---------------------------------------------------------

def read_noise(path, hz):
    """Total and power by block of one .noise printout, which must be at hz."""
    values = post.read_printout(path, finite=False)
    if "frequency" not in values:
        raise MeasureError(f"{path}: no frequency")
    if not math.isclose(values["frequency"], hz, rel_tol=1e-9):
        raise MeasureError(f"{path}: noise at {values['frequency']:g} Hz, not {hz:g} Hz")
    return post.read_noise_state(path)
