# ==============================================================================
#  post.py  --  figures of the chain benches for sign-off
# ==============================================================================

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from model.cli import print_figures
from model.measure import (MeasureError, available_power_dbm, db, drift, edge_times, gain_db,
                           image_rejection_db, image_sequence_dbc, iip3_dbm, iip3_shares,
                           input_referred_noise, passing_sequence, peak_to_peak, phase_lag_deg,
                           phasor, read_text, read_wrdata, rejected_sequence, settle_time,
                           share_dbm, sliding_amplitude, sliding_mean, step_overshoot,
                           switching_fundamental, to_number, window, window_mean)


# ---- frequency plan ----------------------------------------------------------

LO_HZ            = 178e6
WINDOW_START_S   = 1e-6
WINDOW_STOP_S    = 3e-6

WANTED_IN_HZ     = 188e6
IMAGE_IN_HZ      = 169e6
TONE_LOW_IN_HZ   = 187e6
TONE_HIGH_IN_HZ  = 189e6

WANTED_OUT_HZ    = WANTED_IN_HZ - LO_HZ
IMAGE_OUT_HZ     = LO_HZ - IMAGE_IN_HZ
TONE_LOW_OUT_HZ  = TONE_LOW_IN_HZ - LO_HZ
TONE_HIGH_OUT_HZ = TONE_HIGH_IN_HZ - LO_HZ
IM3_LOW_OUT_HZ   = 2 * TONE_LOW_OUT_HZ - TONE_HIGH_OUT_HZ
IM3_HIGH_OUT_HZ  = 2 * TONE_HIGH_OUT_HZ - TONE_LOW_OUT_HZ
IM3_LOW_IN_HZ    = 2 * TONE_LOW_IN_HZ - TONE_HIGH_IN_HZ
IM3_HIGH_IN_HZ   = 2 * TONE_HIGH_IN_HZ - TONE_LOW_IN_HZ


# ---- LO restart --------------------------------------------------------------

# A 0.5 us window holds whole cycles of every product of the 188 MHz tone and
# the 178 MHz LO, which all lie on a 2 MHz grid.
RESTART_STOP_S      = 8e-6
RESTART_FINAL_S     = 2e-6
RESTART_WINDOW_S    = 0.5e-6
RESTART_STEP_S      = 10e-9
RESTART_SETTLE_DB   = 1.0
RESTART_GCM_V       = 10e-3
RESTART_START_SHARE = 0.1
RESTART_FLOOR_DB    = -100.0


# ---- bias loop step ----------------------------------------------------------

# The step is drawn at 2 us. The level before it is read over 1 us, the final
# level over the last 2 us of 12. A 2 uA step moves nbias by millivolts, so a
# change under 50 uV means the step did not reach the loop.
SETTLE_STEP_S       = 2e-6
SETTLE_BASELINE_S   = 1e-6
SETTLE_FINAL_S      = 2e-6
SETTLE_FLOOR_V      = 50e-6
SETTLE_LINES        = ("nbias", "ncas", "ngate")


# ---- LO edges ----------------------------------------------------------------

# Eight whole LO periods after three of start-up.
EDGES_START_S    = 3 / LO_HZ
EDGES_STOP_S     = 11 / LO_HZ
EDGE_LOW_SHARE   = 0.1
EDGE_HIGH_SHARE  = 0.9
LO_PHASES        = ("ip", "qp", "in", "qn")


# ---- mixer core alone --------------------------------------------------------

CORE_WINDOW_START_S = 1e-6
CORE_WINDOW_STOP_S  = 2e-6

# Each tone's passing sequence at the core inputs must carry at least this share
# of the input's peak, or the figures would be referred to leakage.
CORE_INPUT_SHARE    = 0.25


# ---- device voltages ---------------------------------------------------------

# The supply range starts at 1.62 V, so an LO supply under 1 V means a missing source.
LO_SUPPLY_FLOOR_V = 1.0

# The sixteen switches of mixer_core as drawn: drain, gate phase, source.
SWITCHES = (
    ("i1p_iquad", "ip", "mixer_ip"), ("i1n_iquad", "in", "mixer_ip"),
    ("q1p_iquad", "qp", "mixer_ip"), ("q1n_iquad", "qn", "mixer_ip"),
    ("i1n_iquad", "ip", "mixer_in"), ("i1p_iquad", "in", "mixer_in"),
    ("q1n_iquad", "qp", "mixer_in"), ("q1p_iquad", "qn", "mixer_in"),
    ("q1p_qquad", "ip", "mixer_qp"), ("q1n_qquad", "in", "mixer_qp"),
    ("i1n_qquad", "qp", "mixer_qp"), ("i1p_qquad", "qn", "mixer_qp"),
    ("q1n_qquad", "ip", "mixer_qn"), ("q1p_qquad", "in", "mixer_qn"),
    ("i1p_qquad", "qp", "mixer_qn"), ("i1n_qquad", "qn", "mixer_qn"))


# ---- bench constants ---------------------------------------------------------

SOURCE_OHM       = 100.0
IM3_FLOOR_DBC    = -120.0

NOISE_STATES     = ("ip_qp", "qp_in", "in_qn", "qn_ip")
PASSIVE_BLOCKS   = ("ppf1", "mix", "ppf2")
NOISE_TOTAL      = "onoise_spectrum"
NOISE_SUM_REL    = 0.01

# Noise is listed by the block that makes it: the instance under xdut, or
# the bench's own resistors (IF1 source, LO sources, IF2 load).
NOISE_BLOCKS     = ("if1", "ppf1", "mix", "pre", "ppf2", "if2", "term", "bias", "lo", "source", "load")
BLOCK_PATH       = re.compile(r"onoise[._]\w\.xdut\.x([a-z]+\d?)")
BENCH_BLOCKS     = {"onoise_rsp": "source", "onoise_rsn": "source", "onoise_rload": "load",
                    "onoise_rlo_ip": "lo", "onoise_rlo_qp": "lo", "onoise_rlo_in": "lo",
                    "onoise_rlo_qn": "lo"}
# Intercept taps in signal order: the IF1 amplifier output, the mixer output
# (IF1 filter, mixer and IF2 stage 1), the I pre-amplifier output, the chain output.
IIP3_BLOCKS      = ("if1", "passive", "pre", "rest")
PRINT_LINE       = re.compile(r"\s*(\S+)\s*=\s*(\S+)\s*")


# ---- input files -------------------------------------------------------------

def load(path, names):
    data = read_wrdata(path)
    missing = [name for name in names if name not in data]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} "
                           f"(header has {', '.join(data)})")
    return data


def tone(data, name, f, t0=WINDOW_START_S, t1=WINDOW_STOP_S):
    return phasor(data["time"], data[name], f, t0, t1)


def read_lines(path):
    lines = [line for line in read_text(path).splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")
    return lines


def read_printout(path, finite=True):
    """The lines 'name = value' that ngspice's 'print all > FILE' writes."""
    values = {}
    for number, line in enumerate(read_lines(path), start=1):
        match = PRINT_LINE.fullmatch(line)
        if not match:
            raise MeasureError(f"{path}:{number}: expected 'name = value', found {line.strip()!r}")
        name = match.group(1).lower()
        if name in values:
            raise MeasureError(f"{path}:{number}: {name!r} given twice")
        values[name] = to_number(match.group(2), path, number, finite)
    return values


def is_part(name, devices):
    return any(name.startswith(device) and name[len(device)] in "._"
               for device in devices if device != name)


def device_noise(values):
    """Output noise of each device. ngspice names a resistor onoise_r.x1.r1 and
    a MOSFET onoise.m.x1.m1, and a part of either (thermal, 1overf, id, ...)
    adds '_part' or '.part' to its device's name, so parts are left out."""
    names = [name for name in values if re.match(r"onoise[._]", name) and name != NOISE_TOTAL]
    return {name: values[name] for name in names if not is_part(name, names)}


def block_of(name):
    if name in BENCH_BLOCKS:
        return BENCH_BLOCKS[name]
    match = BLOCK_PATH.match(name)
    block = match.group(1) if match else ""
    return "lo" if block.startswith("lo") else block


def read_noise_state(path):
    """Total output noise of one static LO state and its power by block."""
    values = read_printout(path, finite=False)
    if NOISE_TOTAL not in values:
        raise MeasureError(f"{path}: no {NOISE_TOTAL}")
    total = values[NOISE_TOTAL]
    devices = device_noise(values)
    if not devices:
        raise MeasureError(f"{path}: no noise of any device (was .noise run with a summary?)")

    # At ff and -40 C the kit's nfet_01v8 gives nan for the drain-noise part of a
    # fully-on LO driver device at Vds = 0, while its device total stays finite.
    # Parts are never summed, so a part may be nan; every other value must be finite.
    for name, value in values.items():
        if not math.isfinite(value) and not is_part(name, devices):
            raise MeasureError(f"{path}: {name} = {value} is not finite")

    # The device list must account for the whole total, or a name was misread.
    power = sum(value ** 2 for value in devices.values())
    if not math.isclose(math.sqrt(power), total, rel_tol=NOISE_SUM_REL):
        raise MeasureError(f"{path}: the devices add up to {math.sqrt(power):g}, "
                           f"not the total {total:g}")

    blocks = dict.fromkeys(NOISE_BLOCKS, 0.0)
    for name, value in devices.items():
        block = block_of(name)
        if block not in blocks:
            raise MeasureError(f"{path}: {name} belongs to no known block")
        blocks[block] += value ** 2
    return total, blocks


# ---- tone pairs ----------------------------------------------------------------

def tone_pair(data, wanted_in_hz, image_in_hz, lo_hz=LO_HZ):
    """Wanted and image conversion gains and the image rejection, in dB, of a
    wanted tone above the LO and an image tone below it, read at their IF2 bins."""
    if not (wanted_in_hz > lo_hz > image_in_hz):
        raise MeasureError(f"tones {wanted_in_hz:g} and {image_in_hz:g} Hz do not "
                           f"straddle the LO at {lo_hz:g} Hz")
    wanted_out_hz = wanted_in_hz - lo_hz
    image_out_hz  = lo_hz - image_in_hz
    if wanted_out_hz == image_out_hz:
        raise MeasureError(f"wanted and image both land at {wanted_out_hz:g} Hz")
    vin_wanted  = tone(data, "vin", wanted_in_hz)
    vin_image   = tone(data, "vin", image_in_hz)
    vout_wanted = tone(data, "vout", wanted_out_hz)
    vout_image  = tone(data, "vout", image_out_hz)
    return {"wanted_gain_db": gain_db(vout_wanted, vin_wanted),
            "image_gain_db":  gain_db(vout_image, vin_image),
            "ir_db":          image_rejection_db(vout_wanted, vin_wanted, vout_image, vin_image)}


def tone_from_environment(name, grid_hz=1e6):
    """A tone frequency in Hz from the parameter that signoff sim --at passes
    to the post as SIGNOFF_<NAME>."""
    variable = f"SIGNOFF_{name.upper()}"
    text = os.environ.get(variable)
    if text is None or not text.strip():
        raise MeasureError(f"{variable} is not set (run the bench with --at {name}=...)")
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{variable} = {text!r} is not a number") from None
    if not (math.isfinite(value) and value > 0):
        raise MeasureError(f"{variable} = {text!r} is not a positive frequency")
    if abs(value / grid_hz - round(value / grid_hz)) > 1e-9 * value / grid_hz:
        raise MeasureError(f"{variable} = {value:g} Hz is off the {grid_hz / 1e6:g} MHz grid")
    return value


# ---- benches -----------------------------------------------------------------

def chain_tone(folder):
    path = folder / "chain_tone.dat"
    data = load(path, ("vin", "vout", "idd", "gi", "gq", "gcm", "pcm_i", "pcm_q",
                       "mix_i", "mix_q", "filter_i", "filter_q", "ncas"))
    t    = data["time"]

    # wanted and image paths
    pair        = tone_pair(data, WANTED_IN_HZ, IMAGE_IN_HZ)
    vin_wanted  = tone(data, "vin", WANTED_IN_HZ)
    vin_image   = tone(data, "vin", IMAGE_IN_HZ)

    # supply current
    idd_ma = 1e3 * window_mean(t, data["idd"], WINDOW_START_S, WINDOW_STOP_S)
    if not idd_ma > 0:
        raise MeasureError(f"{path}: mean idd {idd_ma:g} mA is not positive "
                           "(supply current is written as drawn, positive)")

    # IF2 gates
    q_lag    = phase_lag_deg(tone(data, "gi", WANTED_OUT_HZ), tone(data, "gq", WANTED_OUT_HZ))
    drift_mv = {name: 1e3 * drift(t, data[name], WINDOW_START_S, WINDOW_STOP_S)
                for name in ("gcm", "pcm_i", "pcm_q")}

    # ripple on the cascode and gate bias line
    ncas_mv = 1e3 * peak_to_peak(t, data["ncas"], WINDOW_START_S, WINDOW_STOP_S)

    # image in the passing sequence, mixer output and filter output
    sequence = {}
    for place in ("mix", "filter"):
        wanted_iq = (tone(data, f"{place}_i", WANTED_OUT_HZ), tone(data, f"{place}_q", WANTED_OUT_HZ))
        image_iq  = (tone(data, f"{place}_i", IMAGE_OUT_HZ), tone(data, f"{place}_q", IMAGE_OUT_HZ))
        sequence[place] = image_sequence_dbc(wanted_iq, vin_wanted, image_iq, vin_image)

    return [("ir_db",          pair["ir_db"]),
            ("gain_db",        pair["wanted_gain_db"]),
            ("wanted_gain_db", pair["wanted_gain_db"]),
            ("image_gain_db",  pair["image_gain_db"]),
            ("pre_in_gain_db", gain_db(tone(data, "mix_i", WANTED_OUT_HZ), vin_wanted)),
            ("idd_ma",         idd_ma),
            ("q_lag_deg",      q_lag),
            ("gcm_drift_mv",   drift_mv["gcm"]),
            ("pre_i_gcm_drift_mv", drift_mv["pcm_i"]),
            ("pre_q_gcm_drift_mv", drift_mv["pcm_q"]),
            ("ncas_ripple_mv",   ncas_mv),
            ("mix_image_dbc",    sequence["mix"]),
            ("filter_image_dbc", sequence["filter"])]


def chain_band(folder):
    wanted_in_hz = tone_from_environment("ft1")
    image_in_hz  = tone_from_environment("ft2")
    path = folder / "chain_tone.dat"
    data = load(path, ("vin", "vout"))

    # A tone that never reached the deck would still give a gain, read off a bin
    # that holds only leakage, so both must carry a fair share of the input.
    peak = peak_to_peak(data["time"], data["vin"], WINDOW_START_S, WINDOW_STOP_S) / 2
    for f in (wanted_in_hz, image_in_hz):
        if not abs(tone(data, "vin", f)) > 0.25 * peak:
            raise MeasureError(f"{path}: no input tone at {f / 1e6:g} MHz "
                               "(was ft1 or ft2 passed to the deck?)")
    pair = tone_pair(data, wanted_in_hz, image_in_hz)

    # The image lands in the negative sequence, so its IF2 frequency is printed negative.
    return [("wanted_gain_db", pair["wanted_gain_db"]),
            ("image_gain_db",  pair["image_gain_db"]),
            ("wanted_if2_mhz", (wanted_in_hz - LO_HZ) / 1e6),
            ("image_if2_mhz",  (image_in_hz - LO_HZ) / 1e6)]


def bias_settle(folder):
    path  = folder / "bias_settle.dat"
    names = tuple(f"v(xdut.{line})" for line in SETTLE_LINES)
    data  = load(path, names)
    lines = []
    for line, name in zip(SETTLE_LINES, names):
        overshoot, change = step_overshoot(data["time"], data[name], SETTLE_STEP_S,
                                           SETTLE_BASELINE_S, SETTLE_FINAL_S, SETTLE_FLOOR_V)
        lines += [(f"{line}_overshoot_pct", 100 * overshoot), (f"{line}_step_mv", 1e3 * change)]
    return lines


def core_sequence(folder):
    path = folder / "core_sequence.dat"
    data = load(path, ("in_i", "in_q", "out_i", "out_q"))

    def pair(prefix, f):
        return (tone(data, f"{prefix}_i", f, CORE_WINDOW_START_S, CORE_WINDOW_STOP_S),
                tone(data, f"{prefix}_q", f, CORE_WINDOW_START_S, CORE_WINDOW_STOP_S))

    # both tones in the passing sequence at the core inputs
    peak = peak_to_peak(data["time"], data["in_i"], CORE_WINDOW_START_S, CORE_WINDOW_STOP_S) / 2
    inputs = {}
    for f in (WANTED_IN_HZ, IMAGE_IN_HZ):
        inputs[f] = passing_sequence(*pair("in", f))
        if not abs(inputs[f]) > CORE_INPUT_SHARE * peak:
            raise MeasureError(f"{path}: the core inputs carry no {f / 1e6:g} MHz tone "
                               "in the passing sequence")

    # wanted and image at the stage-1 outputs
    wanted = pair("out", WANTED_OUT_HZ)
    image  = pair("out", IMAGE_OUT_HZ)
    wanted_gain = gain_db(passing_sequence(*wanted), inputs[WANTED_IN_HZ])
    return [("image_dbc",          image_sequence_dbc(wanted, inputs[WANTED_IN_HZ],
                                                      image, inputs[IMAGE_IN_HZ])),
            ("image_rejected_dbc", gain_db(rejected_sequence(*image), inputs[IMAGE_IN_HZ])
                                   - wanted_gain),
            ("wanted_gain_db",     wanted_gain)]


def lo_restart(folder):
    path = folder / "lo_restart.dat"
    data = load(path, ("vout", "gcm", "vmix"))
    t    = data["time"]
    final_start = RESTART_STOP_S - RESTART_FINAL_S

    # The record means nothing unless the mixer side really started discharged.
    mix_start = float(data["vmix"][0])
    mix_final = window_mean(t, data["vmix"], final_start, RESTART_STOP_S)
    if not abs(mix_start) < RESTART_START_SHARE * abs(mix_final):
        raise MeasureError(f"{path}: the mixer side starts at {mix_start:g} V against "
                           f"{mix_final:g} V settled, so it was not discharged")

    # 10 MHz output amplitude, window by window, in dB from its final value
    final = abs(tone(data, "vout", WANTED_OUT_HZ, final_start, RESTART_STOP_S))
    if not final > 10 ** (RESTART_FLOOR_DB / 20) * np.max(np.abs(data["vout"])):
        raise MeasureError(f"{path}: no 10 MHz output in the last {RESTART_FINAL_S:g} s")
    centres, amplitudes = sliding_amplitude(t, data["vout"], WANTED_OUT_HZ, RESTART_WINDOW_S,
                                            RESTART_STEP_S, 0.0, RESTART_STOP_S)
    levels = 20 * np.log10(np.maximum(amplitudes / final, 10 ** (RESTART_FLOOR_DB / 20)))
    settle = settle_time(centres, levels, 0.0, RESTART_SETTLE_DB, final_start)
    peak   = levels[np.argmax(np.abs(levels))]

    # IF2 gate common mode
    gcm_final = window_mean(t, data["gcm"], final_start, RESTART_STOP_S)
    _, gcm    = window(t, data["gcm"], 0.0, RESTART_STOP_S)
    largest   = int(np.argmax(np.abs(gcm - gcm_final)))
    centres, gcm_means = sliding_mean(t, data["gcm"], RESTART_WINDOW_S, RESTART_STEP_S,
                                      0.0, RESTART_STOP_S)
    gcm_settle = settle_time(centres, gcm_means, gcm_final, RESTART_GCM_V, final_start)

    return [("settle_us",     1e6 * settle),
            ("level_peak_db", peak),
            ("final_mv",      1e3 * final),
            ("gcm_step_mv",   1e3 * (gcm[largest] - gcm_final)),
            ("gcm_settle_us", 1e6 * gcm_settle),
            ("gcm_drift_mv",  1e3 * drift(t, data["gcm"], final_start, RESTART_STOP_S)),
            ("mix_start_mv",  1e3 * mix_start),
            ("mix_final_mv",  1e3 * mix_final)]


def wrapped_deg(angle):
    """An angle in degrees brought into (-180, 180]."""
    angle = math.fmod(angle, 360.0)
    if angle > 180:
        angle -= 360
    if angle <= -180:
        angle += 360
    return angle


def lo_phases(data, prefix, vdd):
    """Edges, duty and switching fundamental of the four LO phases of one place."""
    t = data["time"]
    phases = {}
    for phase in LO_PHASES:
        x = data[f"{prefix}_{phase}"]
        rises, falls = edge_times(t, x, EDGE_LOW_SHARE * vdd, EDGE_HIGH_SHARE * vdd,
                                  EDGES_START_S, EDGES_STOP_S)
        duty, c1 = switching_fundamental(t, x, vdd / 2, LO_HZ, EDGES_START_S, EDGES_STOP_S)
        phases[phase] = {"rises": rises, "falls": falls, "duty": duty, "c1": c1}
    return phases


def quadrature_error_deg(phases):
    """Lag of the Q phases' switching fundamental behind the I phases', less
    90 degrees: of the differential pair, of the + phases and of the - phases."""
    c1 = {phase: phases[phase]["c1"] for phase in LO_PHASES}
    return {"diff":  wrapped_deg(phase_lag_deg(c1["ip"] - c1["in"], c1["qp"] - c1["qn"]) - 90),
            "plus":  wrapped_deg(phase_lag_deg(c1["ip"], c1["qp"]) - 90),
            "minus": wrapped_deg(phase_lag_deg(c1["in"], c1["qn"]) - 90)}


def lo_edges(folder):
    path = folder / "lo_edges.dat"
    names = [f"{place}_{phase}" for place in ("gate", "pin") for phase in LO_PHASES]
    data = load(path, names + ["supply", "iddlo", "level"])
    t = data["time"]

    vdd = window_mean(t, data["supply"], EDGES_START_S, EDGES_STOP_S)
    if not vdd > 0:
        raise MeasureError(f"{path}: LO supply {vdd:g} V is not positive")
    gates = lo_phases(data, "gate", vdd)
    pins  = lo_phases(data, "pin", vdd)

    # worst edge of any phase, and the mean of the four phases' means
    figures = []
    for place, phases in (("gate", gates), ("pin", pins)):
        for edge in ("rise", "fall"):
            times = [phases[phase][f"{edge}s"] for phase in LO_PHASES]
            figures += [(f"{place}_{edge}_worst_ps", 1e12 * max(float(np.max(each)) for each in times)),
                        (f"{place}_{edge}_mean_ps",  1e12 * float(np.mean([np.mean(each) for each in times])))]

    # duty at vdd/2
    duties = [gates[phase]["duty"] for phase in LO_PHASES]
    figures += [("gate_duty_min", min(duties)), ("gate_duty_max", max(duties)),
                ("gate_duty_mean", float(np.mean(duties)))]

    # quadrature, and what the drivers add to the sources' own error
    gate_error = quadrature_error_deg(gates)
    pin_error  = quadrature_error_deg(pins)
    figures += [("gate_q_error_deg",       gate_error["diff"]),
                ("gate_q_error_plus_deg",  gate_error["plus"]),
                ("gate_q_error_minus_deg", gate_error["minus"]),
                ("pin_q_error_deg",        pin_error["diff"]),
                ("driver_q_error_deg",     wrapped_deg(gate_error["diff"] - pin_error["diff"]))]

    # driver delay, pin to gate, from the switching fundamentals
    delays = [wrapped_deg(phase_lag_deg(pins[phase]["c1"], gates[phase]["c1"])) / 360 / LO_HZ
              for phase in LO_PHASES]
    figures += [("driver_delay_mean_ps", 1e12 * float(np.mean(delays))),
                ("lo_idd_ma", 1e3 * window_mean(t, data["iddlo"], EDGES_START_S, EDGES_STOP_S)),
                ("switch_level_v", window_mean(t, data["level"], EDGES_START_S, EDGES_STOP_S))]
    return figures


def extremes(name, traces):
    """Largest and smallest sample over a list of traces, as two figures."""
    return [(f"{name}_max_v", max(float(np.max(trace)) for trace in traces)),
            (f"{name}_min_v", min(float(np.min(trace)) for trace in traces))]


def device_voltages(folder):
    path = folder / "device_voltages.dat"
    quads  = sorted({drain for drain, _, _ in SWITCHES})
    mixers = sorted({source for _, _, source in SWITCHES})
    names  = ["supply"] + [f"{place}_{phase}" for place in ("gate", "drive") for phase in LO_PHASES]
    data   = load(path, names + quads + mixers)

    # raw samples of the last eight LO periods, so that no peak is interpolated away
    t = data["time"]
    if t[0] > EDGES_START_S or t[-1] < EDGES_STOP_S:
        raise MeasureError(f"{path}: the run covers {t[0]:g} to {t[-1]:g} s, not "
                           f"{EDGES_START_S:g} to {EDGES_STOP_S:g} s")
    inside = (t >= EDGES_START_S) & (t <= EDGES_STOP_S)
    trace  = {name: data[name][inside] for name in data}

    supply = trace["supply"]
    if not float(np.min(supply)) > LO_SUPPLY_FLOOR_V:
        raise MeasureError(f"{path}: LO supply falls to {float(np.min(supply)):g} V, "
                           f"under {LO_SUPPLY_FLOOR_V:g} V")
    gates  = [trace[f"gate_{phase}"] for phase in LO_PHASES]
    drives = [trace[f"drive_{phase}"] for phase in LO_PHASES]

    # switches, each from its own drain, gate and source
    switch_vgs = [trace[f"gate_{phase}"] - trace[source] for _, phase, source in SWITCHES]
    switch_vgd = [trace[f"gate_{phase}"] - trace[drain] for drain, phase, _ in SWITCHES]
    switch_vds = [trace[drain] - trace[source] for drain, _, source in SWITCHES]

    # The last driver stage takes drive_* on both gates and puts out the switch gate.
    # Its NMOS source is ground and its PMOS source is the supply.
    figures = (extremes("gate", gates)
               + extremes("switch_vgs", switch_vgs)
               + extremes("switch_vgd", switch_vgd)
               + extremes("switch_vds", switch_vds)
               + extremes("driver_vgd", [drive - gate for drive, gate in zip(drives, gates)])
               + extremes("driver_n_vgs", drives)
               + extremes("driver_n_vds", gates)
               + extremes("driver_p_vgs", [drive - supply for drive in drives])
               + extremes("driver_p_vds", [gate - supply for gate in gates]))
    figures += [("supply_v",       float(np.mean(supply))),
                ("switch_level_v", float(np.mean([np.mean(trace[quad]) for quad in quads])))]
    return figures


def two_tone(data, name, tones):
    """Fundamentals and IM3 products of one column at (low, high, im3 low,
    im3 high), with the IM3 levels in dBc."""
    fund_low, fund_high, im3_low, im3_high = (abs(tone(data, name, f)) for f in tones)

    # Refuse products under -120 dBc. That is below the rounding of the printed
    # waveform, and such a product would report a large IIP3 that was never measured.
    im3_low_dbc  = db(im3_low) - db(fund_low)
    im3_high_dbc = db(im3_high) - db(fund_high)
    for f, dbc in ((tones[2], im3_low_dbc), (tones[3], im3_high_dbc)):
        if dbc < IM3_FLOOR_DBC:
            raise MeasureError(f"IM3 at {f / 1e6:g} MHz is {dbc:.1f} dBc, under the "
                               f"{IM3_FLOOR_DBC:g} dBc floor of the printed waveform")
    return (fund_low, fund_high, im3_low, im3_high), im3_low_dbc, im3_high_dbc


def chain_2tone(folder):
    data = load(folder / "chain_2tone.dat", ("vin", "vout", "vemf", "vif1", "vmix", "vpre"))

    # available power of one tone, the mean of the two in dB
    pin = (available_power_dbm(abs(tone(data, "vemf", TONE_LOW_IN_HZ)), SOURCE_OHM)
           + available_power_dbm(abs(tone(data, "vemf", TONE_HIGH_IN_HZ)), SOURCE_OHM)) / 2

    # chain output, and the IF1 amplifier output in its loaded chain
    chain, im3_low_dbc, im3_high_dbc = two_tone(
        data, "vout", (TONE_LOW_OUT_HZ, TONE_HIGH_OUT_HZ, IM3_LOW_OUT_HZ, IM3_HIGH_OUT_HZ))
    if1, _, _ = two_tone(
        data, "vif1", (TONE_LOW_IN_HZ, TONE_HIGH_IN_HZ, IM3_LOW_IN_HZ, IM3_HIGH_IN_HZ))
    mix, _, _ = two_tone(
        data, "vmix", (TONE_LOW_OUT_HZ, TONE_HIGH_OUT_HZ, IM3_LOW_OUT_HZ, IM3_HIGH_OUT_HZ))
    pre, _, _ = two_tone(
        data, "vpre", (TONE_LOW_OUT_HZ, TONE_HIGH_OUT_HZ, IM3_LOW_OUT_HZ, IM3_HIGH_OUT_HZ))

    # intercept up to each tap, then each block's share of 1/P
    cumulative = [iip3_dbm(pin, *products) for products in (if1, mix, pre, chain)]
    shares     = iip3_shares(cumulative)
    figures = [("pin_dbm",      pin),
               ("iip3_dbm",     cumulative[3]),
               ("im3_low_dbc",  im3_low_dbc),
               ("im3_high_dbc", im3_high_dbc),
               ("if1_iip3_dbm", cumulative[0]),
               ("mix_iip3_dbm", cumulative[1]),
               ("pre_iip3_dbm", cumulative[2])]

    # A share at or under zero has no intercept of its own, so only its fraction is printed.
    for block, share in zip(IIP3_BLOCKS, shares):
        figures.append((f"{block}_iip3_fraction", share / sum(shares)))
        if share > 0:
            figures.append((f"{block}_iip3_share_dbm", share_dbm(share)))
    return figures


def chain_noise(folder):
    data = load(folder / "chain_noise.dat", ("vin", "vout", "vfilter"))
    states = [read_noise_state(folder / f"noise_{state}") for state in NOISE_STATES]
    filter_states = [read_noise_state(folder / f"filter_{state}") for state in NOISE_STATES]

    # conversion gains to the output and to the IF2 filter output
    vin     = tone(data, "vin", WANTED_IN_HZ)
    vout    = tone(data, "vout", WANTED_OUT_HZ)
    vfilter = tone(data, "vfilter", WANTED_OUT_HZ)
    gain    = abs(vout) / abs(vin)

    figures = [("vn_in_nv",     1e9 * input_referred_noise([total for total, _ in states], gain)),
               ("conv_gain_db", gain_db(vout, vin))]
    for block in NOISE_BLOCKS:
        parts = [math.sqrt(blocks[block]) for _, blocks in states]
        figures.append((f"{block}_share_nv", 1e9 * input_referred_noise(parts, gain)))

    # the passive network's own noise at its output, before the IF2 amplifier
    passive = [math.sqrt(sum(blocks[block] for block in PASSIVE_BLOCKS)) for _, blocks in filter_states]
    figures.append(("passive_vn_nv", 1e9 * input_referred_noise(passive, abs(vfilter) / abs(vin))))
    return figures


BENCHES = {"chain_tone": chain_tone, "chain_2tone": chain_2tone, "chain_noise": chain_noise,
           "lo_restart": lo_restart, "lo_edges": lo_edges, "chain_band": chain_band,
           "bias_settle": bias_settle, "core_sequence": core_sequence,
           "device_voltages": device_voltages}


# ---- command line ------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.post",
                                     description="Print the figures of one bench run.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("folder", nargs="?", help="run folder (default $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)

    def compute():
        folder = arguments.folder or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasureError("no run folder: give FOLDER or set SIGNOFF_DIR")
        folder = Path(folder)
        if not folder.is_dir():
            raise MeasureError(f"{folder}: no such run folder")
        return BENCHES[arguments.bench](folder)

    return print_figures(f"post {arguments.bench}", compute)


if __name__ == "__main__":
    sys.exit(main())
