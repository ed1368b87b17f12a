# ==============================================================================
#  blocks.py  --  block simulations that feed the system model
# ==============================================================================

import os
import re
import subprocess
from pathlib import Path

import numpy as np

from model import commutation
from model.measure import (NO_SIGNAL_FLOOR, MeasureError, read_text, read_wrdata, switching_coefficient,
                           to_number)
from model.system import PHASES, STATES, Blocks


ROOT        = Path(__file__).resolve().parents[1]
FIXTURE     = ROOT / "benches" / "fixture.spice"
CHAIN_BENCH = ROOT / "benches" / "chain_tone.sp"
TOP_CELL    = ROOT / "spice" / "wurquadmix.spice"

LO_HZ      = 178e6
RF_HZ      = np.arange(163, 194) * 1e6
IF_HZ      = np.arange(5, 16) * 1e6
INJECT_A   = 1e-3

# Block runs keep the tones off (ac sources only, and clean LO edges).
QUIET      = (0.0, 188e6, 0.0, 169e6)
SOURCE_V   = 1.0        # differential ac EMF of the fixture's IF1 source

# LO run: a few periods to settle, then whole periods read at the switch gates
LO_PERIOD_S  = 1 / LO_HZ
LO_SETTLE    = 4
LO_PERIODS   = 8
LO_STEP_S    = 1e-12

# taps, as the top cell names them
FRONT_NODES  = ("xdut.i1_p", "xdut.q1_p", "xdut.i1_n", "xdut.q1_n")
MIXER_NODES  = ("xdut.m_ip", "xdut.m_qp", "xdut.m_in", "xdut.m_qn")
PRE_NODES    = ("xdut.p_ip", "xdut.p_qp", "xdut.p_in", "xdut.p_qn")
FILTER_NODES = ("xdut.f_ip", "xdut.f_qp", "xdut.f_in", "xdut.f_qn")
GATE_NODES   = ("xdut.g_ip", "xdut.g_qp", "xdut.g_in", "xdut.g_qn")
AC_TAPS      = (("vin", "v(if1_p, if1_n)"),
                *((f"x_{phase}", f"v({node})") for phase, node in zip(PHASES, FRONT_NODES)),
                *((f"m_{phase}", f"v({node})") for phase, node in zip(PHASES, MIXER_NODES)),
                *((f"p_{phase}", f"v({node})") for phase, node in zip(PHASES, PRE_NODES)),
                *((f"f_{phase}", f"v({node})") for phase, node in zip(PHASES, FILTER_NODES)),
                ("out", "v(if2_p, if2_n)"))

# Injections: ac currents of zero DC, so the operating point and every
# impedance stay as they are. One at each IF1 filter output, and one
# differential pair at each side of the stage-1 outputs.
INJECTIONS = {
    "x_ip": ("iinj_x_ip",), "x_qp": ("iinj_x_qp",), "x_in": ("iinj_x_in",), "x_qn": ("iinj_x_qn",),
    "m_i":  ("iinj_m_ip", "iinj_m_in"),
    "m_q":  ("iinj_m_qp", "iinj_m_qn"),
}
INJECTION_LINES = """\
iinj_x_ip  0          xdut.i1_p  dc 0 ac 0
iinj_x_qp  0          xdut.q1_p  dc 0 ac 0
iinj_x_in  0          xdut.i1_n  dc 0 ac 0
iinj_x_qn  0          xdut.q1_n  dc 0 ac 0
iinj_m_ip  0          xdut.m_ip  dc 0 ac 0
iinj_m_in  xdut.m_in  0          dc 0 ac 0
iinj_m_qp  0          xdut.m_qp  dc 0 ac 0
iinj_m_qn  xdut.m_qn  0          dc 0 ac 0
"""


# ---- parameters ----------------------------------------------------------------
# The chain benches' parameters. signoff sets SIGNOFF_<NAME> for every one given
# by --at or by a row, and the rest keep the values of chain_tone's deck. The
# decks below write all of them after signoff's header, so each value must come
# from signoff, or its .param would silently undo the one in the header.

PARAMETERS = ("vt1", "ft1", "vt2", "ft2", "qdeg", "start")
STATIC_LO  = tuple(f"on_{phase}" for phase in PHASES)
SETTINGS   = ("cap", "corner", "dir", "hbt", "header", "netlist", "process", "res", "seed", "temp", "vdd")
SUFFIXES   = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
              "f": 1e-15}
NUMBER     = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?", re.IGNORECASE)


def spice_number(text, where):
    """A number written as SPICE writes it (14.142m, 188meg, 1e-3)."""
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise MeasureError(f"{where}: {text!r} is not a number")
    value = float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)
    if not np.isfinite(value):
        raise MeasureError(f"{where}: {text!r} is not finite")
    return value


def deck_parameters_text(text, where="deck"):
    """Values of the .param lines of deck text, by lower-case name."""
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not re.match(r"\.param\s", line, re.IGNORECASE):
            continue
        for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line[len(".param"):]):
            values[name.lower()] = spice_number(value, f"{where}:{number}")
    return values


def deck_parameters(path):
    """Values of the .param lines of a deck file, by lower-case name."""
    return deck_parameters_text(read_text(path), path)


def chain_parameters(environment=None, bench=CHAIN_BENCH):
    """The chain bench's parameters and static LO state, with every parameter
    that signoff passes in the environment. A parameter the model cannot take
    is refused, because its figures would not be those of the labelled run."""
    environment = os.environ if environment is None else environment
    values = deck_parameters(bench)
    missing = [name for name in PARAMETERS + STATIC_LO if name not in values]
    if missing:
        raise MeasureError(f"{bench}: no .param for {', '.join(missing)}")
    values = {name: values[name] for name in PARAMETERS + STATIC_LO}

    for variable, text in sorted(environment.items()):
        if not variable.startswith("SIGNOFF_"):
            continue
        name = variable[len("SIGNOFF_"):].lower()
        if name in SETTINGS:
            continue
        if name not in PARAMETERS:
            raise MeasureError(f"${variable}: the model bench takes no parameter {name} "
                               f"(it takes {', '.join(PARAMETERS)})")
        values[name] = spice_number(text, f"${variable}")
    return values


# ---- decks -------------------------------------------------------------------

def deck_head(title, header, netlist, parameters, state=None, tones=None):
    """Title, signoff's header and cells, the parameters and the fixture. A
    static LO state given here replaces the chain bench's for .op and .ac, and
    tones given as (vt1, ft1, vt2, ft2) replace the bench's."""
    values = dict(parameters)
    if state is not None:
        values.update({f"on_{phase}": int(phase in state) for phase in PHASES})
    if tones is not None:
        values.update(zip(("vt1", "ft1", "vt2", "ft2"), tones))
    return (f"{title}\n"
            f".include {header}\n"
            f".include {netlist}\n"
            f".param vt1 = {values['vt1']:.10g}  ft1 = {values['ft1']:.10g}  "
            f"vt2 = {values['vt2']:.10g}  ft2 = {values['ft2']:.10g}\n"
            f".param on_ip = {values['on_ip']:g}  on_qp = {values['on_qp']:g}  "
            f"on_in = {values['on_in']:g}  on_qn = {values['on_qn']:g}\n"
            f".param qdeg = {values['qdeg']:.10g}  start = {values['start']:.10g}\n"
            f".include {FIXTURE}\n")


def sweep(hz):
    return f"ac lin {len(hz)} {hz[0]:.6g} {hz[-1]:.6g}"


def ac_deck(header, netlist, parameters, state):
    """Front-end transfer at IF1, then one ac run per injection at IF2, all in
    one static LO state."""
    name  = "_".join(state)
    taps  = " ".join(expression for _, expression in AC_TAPS)
    lines = [deck_head(f"model ac {name}: block transfers in one static LO state",
                       header, netlist, parameters, state, tones=QUIET),
             INJECTION_LINES,
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             sweep(RF_HZ), f"wrdata front_{name}.dat {taps}",
             "alter @vt1p[acmag] = 0", "alter @vt1n[acmag] = 0"]
    for injection, sources in INJECTIONS.items():
        lines += [f"alter @{source}[acmag] = {INJECT_A:g}" for source in sources]
        lines += [sweep(IF_HZ), f"wrdata inject_{name}_{injection}.dat {taps}"]
        lines += [f"alter @{source}[acmag] = 0" for source in sources]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def lo_deck(header, netlist, parameters):
    stop  = (LO_SETTLE + LO_PERIODS) * LO_PERIOD_S
    gates = " ".join(f"v({node})" for node in GATE_NODES)
    return "\n".join([
        deck_head("model lo: switch gate waveforms with the LO running", header, netlist, parameters,
                  tones=QUIET),
        ".control", "set num_threads=1", f"save {gates}",
        f"tran {LO_STEP_S:g} {stop:.6g} 0 {LO_STEP_S:g}", f"linearize {gates}",
        "set wr_singlescale", "set wr_vecnames",
        f"wrdata lo_gates.dat {gates}", ".endc", ".end", ""])


def pair_deck(header, netlist, parameters, wanted_hz, image_hz, reltol, data="chain_pair.dat"):
    """The chain at one tone pair, driven and started as chain_tone is."""
    tones = (parameters["vt1"], wanted_hz, parameters["vt2"], image_hz)
    return "\n".join([
        deck_head(f"model pair: the chain at {wanted_hz / 1e6:g} and {image_hz / 1e6:g} MHz",
                  header, netlist, parameters, tones=tones),
        f".options reltol={reltol:g}",
        ".control", "set num_threads=1", "save v(if1_p) v(if1_n) v(if2_p) v(if2_n)",
        "tran 0.1n 3u 0 0.1n", "linearize",
        "let vin  = v(if1_p) - v(if1_n)", "let vout = v(if2_p) - v(if2_n)",
        "set wr_singlescale", "set wr_vecnames",
        f"wrdata {data} vin vout", ".endc", ".end", ""])


# ---- if2_pre on its own ----------------------------------------------------------
# A copy of every instance of the top cell that takes the stage-1 outputs in and
# gives the if2_pre outputs, biased from the chain's own lines, driven by ideal
# sources and loaded by nothing else. Its I/Q gain is then that of if2_pre alone,
# without the IF2 filter's load, which the chain's p/m transfer carries.

PRE_INPUTS  = tuple(f"m_{phase}" for phase in PHASES)
PRE_OUTPUTS = tuple(f"p_{phase}" for phase in PHASES)
PRE_TAPS    = tuple(f"v(t_{node})" for node in PRE_INPUTS + PRE_OUTPUTS)
PRE_DRIVES  = {"i": ("m_ip", "m_in"), "q": ("m_qp", "m_qn")}


def pre_copies(top=TOP_CELL, fixture=FIXTURE):
    """Instance lines of the if2_pre copies, with the chain's nets renamed as the
    fixture's deck sees them."""
    top_text, fixture_text = read_text(top), read_text(fixture)
    header = re.search(r"(?im)^\.subckt\s+wurquadmix\s+(.*)$", top_text)
    instance = re.search(r"(?im)^xdut\s+(.*)\swurquadmix\s*$", fixture_text)
    if not header or not instance:
        raise MeasureError(f"{top} or {fixture} does not define and instance the wurquadmix cell")
    outside = dict(zip(header.group(1).split(), instance.group(1).split()))

    def rename(net):
        if net in PRE_INPUTS or net in PRE_OUTPUTS:
            return f"t_{net}"
        return outside.get(net, f"xdut.{net}")

    lines = []
    body = top_text[header.end():top_text.lower().index(".ends")]
    for line in body.splitlines():
        fields = line.split()
        if not fields or not fields[0].lower().startswith("x"):
            continue
        named = next((index for index, field in enumerate(fields) if "=" in field), len(fields))
        nets, cell = fields[1:named - 1], fields[named - 1]
        if set(nets) & set(PRE_INPUTS) and set(nets) & set(PRE_OUTPUTS):
            lines.append(" ".join([f"{fields[0]}_alone", *map(rename, nets), cell, *fields[named:]]))
    found = {net for line in lines for net in line.split()}
    missing = [net for net in PRE_INPUTS + PRE_OUTPUTS if f"t_{net}" not in found]
    if missing:
        raise MeasureError(f"{top}: no if2_pre instance takes {', '.join(missing)}")
    return lines


def pre_deck(header, netlist, parameters, top=TOP_CELL):
    """The if2_pre copies beside the chain, driven on I and then on Q."""
    sources = [f"vt_{node}  t_{node}  0  dc 0  ac 0 {180 if node.endswith('n') else 0}"
               for node in PRE_INPUTS]
    lines = [deck_head("model pre: if2_pre alone, biased by the chain", header, netlist, parameters,
                       tones=QUIET),
             *pre_copies(top), *sources,
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "alter @vt1p[acmag] = 0", "alter @vt1n[acmag] = 0"]
    for name, nodes in PRE_DRIVES.items():
        lines += [f"alter @vt_{node}[acmag] = 0.5" for node in nodes]
        lines += [sweep(IF_HZ), f"wrdata pre_{name}.dat {' '.join(PRE_TAPS)}"]
        lines += [f"alter @vt_{node}[acmag] = 0" for node in nodes]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def pre_alone(folder):
    """(if, 2, 2) differential if2_pre outputs per volt at its inputs, (I, Q)."""
    inputs, outputs = [], []
    for name in PRE_DRIVES:
        taps = read_ac_columns(folder / f"pre_{name}.dat", PRE_TAPS, IF_HZ)
        inputs.append(np.stack([taps["v(t_m_ip)"] - taps["v(t_m_in)"], taps["v(t_m_qp)"] - taps["v(t_m_qn)"]], axis=-1))
        outputs.append(np.stack([taps["v(t_p_ip)"] - taps["v(t_p_in)"], taps["v(t_p_qp)"] - taps["v(t_p_qn)"]], axis=-1))
    return transfer(np.stack(outputs, axis=-1), np.stack(inputs, axis=-1))


# ---- schematic copies --------------------------------------------------------
# signoff drops a deck's own copy of a listed cell, so a bench that sets a cell's
# schematic beside its extraction renames the schematic's subcircuit.

def renamed_subckt(text, cell, name, where):
    """text with its one .subckt cell renamed name."""
    pattern = re.compile(rf"^(\.subckt\s+){re.escape(cell)}(\s)", re.IGNORECASE | re.MULTILINE)
    renamed, count = pattern.subn(rf"\g<1>{name}\g<2>", text)
    if count != 1:
        raise MeasureError(f"{where}: {count} definitions of .subckt {cell}, not one")
    return renamed


# ---- running -----------------------------------------------------------------

def run_deck(folder, name, text, minutes):
    """Run one deck in folder with ngspice in batch mode, failing on any error."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                                text=True, timeout=60 * minutes)
    except FileNotFoundError:
        raise MeasureError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{deck}: ngspice ran past {minutes} min") from None
    log.write_text(result.stdout + result.stderr)
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if line.lower().startswith("error") or "fatal" in line.lower()]
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit status {result.returncode}"
        raise MeasureError(f"{deck}: {detail} (see {log.name})")


# ---- reading -----------------------------------------------------------------

def read_ac(path, expected_hz):
    """Complex columns of an ngspice wrdata file of an ac run of the model's
    taps, by tap name."""
    columns = read_ac_columns(path, [expression for _, expression in AC_TAPS], expected_hz)
    return {name: columns[expression.replace(" ", "")] for name, expression in AC_TAPS}


def read_ac_columns(path, expressions, expected_hz):
    """Complex columns of an ngspice wrdata file of an ac run, by expression.
    wrdata writes each complex vector as a real and an imaginary column under
    the same name."""
    lines = [line for line in read_text(path).splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")
    header = lines[0].split()
    expressions = [expression.replace(" ", "") for expression in expressions]
    wanted = ["frequency"] + [name for expression in expressions for name in (expression, expression)]
    if [name.lower() for name in header] != wanted:
        raise MeasureError(f"{path}: header {' '.join(header)[:60]!r}... is not the model's taps")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(wanted):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, not {len(wanted)}")
        rows.append([to_number(field, path, number) for field in fields])
    table = np.array(rows)
    if table.shape[0] != len(expected_hz) or not np.allclose(table[:, 0], expected_hz, rtol=1e-9):
        raise MeasureError(f"{path}: frequencies are not the {len(expected_hz)} expected points")
    values = table[:, 1::2] + 1j * table[:, 2::2]
    return {expression: values[:, index] for index, expression in enumerate(expressions)}


def differential(taps, prefix):
    """(I, Q) differential pair from four phase taps, shape (points, 2)."""
    return np.stack([taps[f"{prefix}_ip"] - taps[f"{prefix}_in"],
                     taps[f"{prefix}_qp"] - taps[f"{prefix}_qn"]], axis=-1)


def transfer(outputs, inputs):
    """Matrix T per point with outputs = T inputs, from one column per
    injection: outputs (points, n_out, k) and inputs (points, n_in, k). The
    inputs' smallest singular value is read against their largest, so that
    injections that only rounding tells apart are refused."""
    singular = np.linalg.svd(inputs, compute_uv=False)
    largest, smallest = singular[:, 0], singular[:, -1]
    if np.any(largest == 0) or np.any(smallest < NO_SIGNAL_FLOOR * largest):
        raise MeasureError("the injections do not span the block's inputs")
    return outputs @ np.linalg.inv(inputs)


def state_transfers(folder, state):
    """Front end per volt at the pins, mixer (x to stage-1 output) and the
    blocks behind it, from one static LO state's runs."""
    name  = "_".join(state)
    front = read_ac(folder / f"front_{name}.dat", RF_HZ)
    if np.any(np.abs(front["vin"]) < NO_SIGNAL_FLOOR * SOURCE_V):
        raise MeasureError(f"front_{name}.dat: no signal at the IF1 pins")
    front_per_volt = np.stack([front[f"x_{phase}"] for phase in PHASES], axis=-1) / front["vin"][:, None]

    runs = {injection: read_ac(folder / f"inject_{name}_{injection}.dat", IF_HZ) for injection in INJECTIONS}

    # IF1 filter outputs to stage-1 outputs, from the four injections at the IF1 side
    x_side  = [runs[f"x_{phase}"] for phase in PHASES]
    front_x = np.stack([np.stack([run[f"x_{phase}"] for phase in PHASES], axis=-1) for run in x_side], axis=-1)
    mixer_m = np.stack([differential(run, "m") for run in x_side], axis=-1)
    mixer   = transfer(mixer_m, front_x)

    # blocks behind the stage-1 outputs, from the two differential injections there
    m_side  = [runs["m_i"], runs["m_q"]]
    stage_m = np.stack([differential(run, "m") for run in m_side], axis=-1)
    pre_out = np.stack([differential(run, "p") for run in m_side], axis=-1)
    filt    = np.stack([differential(run, "f") for run in m_side], axis=-1)
    output  = np.stack([run["out"] for run in m_side], axis=-1)[:, None, :]
    return {"front": front_per_volt, "mixer": mixer,
            "pre": transfer(pre_out, stage_m), "filter": transfer(filt, pre_out),
            "amp": transfer(output, filt)[:, 0, :]}


def switch_coefficients(folder, vdd, harmonics):
    """Duty of each switch's on-time and its Fourier coefficient c_n for each
    harmonic n, in phase order, with the switch taken as on while its gate is
    above half the supply."""
    data = read_wrdata(folder / "lo_gates.dat")
    t0, t1 = LO_SETTLE * LO_PERIOD_S, (LO_SETTLE + LO_PERIODS) * LO_PERIOD_S
    duty, coefficients = [], {harmonic: [] for harmonic in harmonics}
    for node in GATE_NODES:
        column = f"v({node})"
        if column not in data:
            raise MeasureError(f"lo_gates.dat: no column {column}")
        for harmonic in harmonics:
            share, coefficient = switching_coefficient(data["time"], data[column], vdd / 2, LO_HZ,
                                                       t0, t1, harmonic)
            coefficients[harmonic].append(coefficient)
        duty.append(share)
    return np.array(duty), {harmonic: np.array(row) for harmonic, row in coefficients.items()}


def lo_coefficients(folder, vdd):
    """Duty and first Fourier coefficient of each switch's on-time."""
    duty, coefficients = switch_coefficients(folder, vdd, (1,))
    return duty, coefficients[1]


def gate_waveforms(folder):
    """One LO period of each switch gate after the settling periods, by phase,
    as (time within the period, volts)."""
    data = read_wrdata(folder / "lo_gates.dat")
    start = LO_SETTLE * LO_PERIOD_S
    inside = (data["time"] >= start) & (data["time"] < start + LO_PERIOD_S)
    waves = {}
    for phase, node in zip(PHASES, GATE_NODES):
        column = f"v({node})"
        if column not in data:
            raise MeasureError(f"lo_gates.dat: no column {column}")
        waves[phase] = ((data["time"][inside] - start) % LO_PERIOD_S, data[column][inside])
    return waves


def converted(folder, vdd):
    """Tone frequencies and the stage-1 outputs per volt at the pins with the
    LO running, from the port runs of the core (model.commutation)."""
    groups = commutation.sideband_groups(IF_HZ, LO_HZ)
    hz, states = commutation.read_ports(folder, groups)
    core = commutation.elements(hz, states)
    switch = commutation.read_switch(folder, vdd)
    gates = gate_waveforms(folder)
    tones = np.array([f for f in RF_HZ if np.any(np.isclose(abs(f - LO_HZ), IF_HZ, rtol=0, atol=1.0))])
    return tones, np.array([commutation.mixer_output(core, gates, switch, LO_HZ, f) for f in tones])


def collect(folder, vdd, ports=True):
    """The model's block data from the runs in folder. Without ports, the
    mixer is taken from the static states alone."""
    states = [state_transfers(folder, state) for state in STATES]
    duty, lo = lo_coefficients(folder, vdd)
    mean = {name: np.mean([state[name] for state in states], axis=0) for name in ("front", "pre", "filter", "amp")}
    tones, mixed = converted(folder, vdd) if ports else (None, None)
    return Blocks(rf_hz=RF_HZ, front=mean["front"], lo=lo, duty=duty, if_hz=IF_HZ,
                  mixer=np.array([state["mixer"] for state in states]),
                  pre=mean["pre"], filter=mean["filter"], amp=mean["amp"], lo_hz=LO_HZ,
                  pre_alone=pre_alone(folder) if ports else None,
                  converted_hz=tones, converted=mixed)


def simulate(folder, header, netlist, parameters, vdd, ports=True):
    """Run the block simulations into folder: the static states and the LO,
    and with ports the runs of the core and of if2_pre on its own."""
    for state in STATES:
        run_deck(folder, "ac_" + "_".join(state), ac_deck(header, netlist, parameters, state), minutes=10)
    run_deck(folder, "lo", lo_deck(header, netlist, parameters), minutes=10)
    if not ports:
        return
    run_deck(folder, "pre", pre_deck(header, netlist, parameters), minutes=10)

    # the core's ports in each one-phase state, then its switch alone
    # These decks append to their files, so any left from an earlier run would be read twice.
    groups = commutation.sideband_groups(IF_HZ, LO_HZ)
    for stale in list(folder.glob("port_*.dat")) + list(folder.glob("switch_*.dat")):
        stale.unlink()
    for phase in PHASES:
        head = deck_head(f"model ports {phase}: the core's ports with one switch phase on", header, netlist,
                         parameters, (phase,), tones=QUIET)
        run_deck(folder, f"port_{phase}", commutation.port_deck(head, phase, groups), minutes=20)
    level = commutation.read_level(folder)
    run_deck(folder, "switch", commutation.switch_deck(header, netlist, read_text(TOP_CELL), level, vdd), minutes=5)
