# ==============================================================================
#  commutation.py  --  switching mixer core from static block runs
# ==============================================================================
# The static LO states of blocks.py hold the switches still, which misses what
# the running LO does: each resistor node is carried from one mixer node to the
# next and charges its capacitance from the node it meets, and the stage-1
# voltage is chopped back onto the IF1 filter outputs. Here each resistor node
# is solved over one LO period in the time domain, and the rest of the chain
# enters through its port admittance at every LO sideband.

import re

import numpy as np

from model.measure import NO_SIGNAL_FLOOR, MeasureError, read_text, to_number
from model.system import PHASES


# ---- ports ---------------------------------------------------------------------

SIDES      = ("i1p", "q1p", "i1n", "q1n")
X_NODES    = ("xdut.i1_p", "xdut.q1_p", "xdut.i1_n", "xdut.q1_n")
R_NODES    = tuple(f"xdut.xmix.{side}_{quad}" for quad in ("iquad", "qquad") for side in SIDES)
N_NODES    = tuple(f"xdut.xmix.mixer_{phase}" for phase in PHASES)
PORTS      = X_NODES + R_NODES + N_NODES
M_NODES    = ("xdut.m_ip", "xdut.m_qp", "xdut.m_in", "xdut.m_qn")
TAPS       = tuple(f"v({node})" for node in PORTS + M_NODES) + ("v(if1_p,if1_n)",)
INJECT_A   = 1e-3

N_PORTS    = slice(12, 16)

HARMONICS  = 5
STEPS      = 1000

# A switch is taken as on where its conductance exceeds this many times the
# largest isolation conductance (about 100 mS on against 2 mS).
ON_RATIO   = 10.0

# Capacitances are read at the sideband point nearest this frequency, where
# they stand clear of the conductances.
CAPACITANCE_HZ = 100e6

# Gate levels of the switch sweep, as shares of the supply.
GATE_SHARES = np.linspace(0.0, 1.0, 19)
SWEEP_HZ    = 100e6


# ---- frequencies -------------------------------------------------------------------

def sideband_groups(if_hz, lo_hz, harmonics=HARMONICS):
    """Every |f + h f_lo| and |-f + h f_lo| for f in if_hz and |h| up to
    harmonics, as runs of evenly spaced points that one ac sweep covers."""
    step = float(if_hz[1] - if_hz[0])
    points = sorted({round(abs(sign * f + h * lo_hz)) for f in if_hz for sign in (1, -1)
                     for h in range(-harmonics, harmonics + 1)})
    groups = [[points[0]]]
    for point in points[1:]:
        if abs(point - groups[-1][-1] - step) < 1.0:
            groups[-1].append(point)
        else:
            groups.append([point])
    return groups


def sweep(group):
    return f"ac lin {len(group)} {group[0]:.10g} {group[-1]:.10g}"


# ---- decks ---------------------------------------------------------------------

def port_deck(head, phase, groups):
    """One switch phase on alone: the source run, then one run per port with a
    unit current injected, each over every sideband group."""
    taps = " ".join(TAPS).replace("v(if1_p,if1_n)", "v(if1_p, if1_n)")
    lines = [head]
    lines += [f"iport{index}  0  {node}  dc 0 ac 0" for index, node in enumerate(PORTS)]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set appendwrite"]
    if phase == PHASES[0]:
        lines += ["op", f"wrdata levels.dat {' '.join(f'v({node})' for node in X_NODES)}"]
    for excitation in range(len(PORTS) + 1):
        if excitation == 1:
            lines += ["alter @vt1p[acmag] = 0", "alter @vt1n[acmag] = 0"]
        if excitation:
            lines.append(f"alter @iport{excitation - 1}[acmag] = {INJECT_A:g}")
        for group in groups:
            lines += [sweep(group), f"wrdata port_{phase}_{excitation}.dat {taps}"]
        if excitation:
            lines.append(f"alter @iport{excitation - 1}[acmag] = 0")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def core_instance(top_text):
    """Nets of the mixer_core instance of the top cell, in port order."""
    match = re.search(r"(?im)^x\S*\s+(.*?)\s+mixer_core\s*$", top_text)
    if not match:
        raise MeasureError("the top cell has no mixer_core instance")
    return match.group(1).split()


def switch_deck(header, netlist, top_text, level, vdd):
    """mixer_core alone with its inputs and outputs held at the chain's input
    level, its ip gate swept and the others off: the admittance between one
    resistor node and the mixer node its ip switch closes onto, at each gate
    level."""
    nets = core_instance(top_text)
    if len(nets) != 13:
        raise MeasureError(f"the mixer_core instance has {len(nets)} nets, not 13")
    inputs, gates, outputs = nets[0:4], nets[4:8], nets[8:12]
    rename = {net: f"s_{net}" for net in inputs + outputs}
    rename.update({gate: f"s_{phase}" for gate, phase in zip(gates, PHASES)})
    rename[nets[12]] = "0"
    lines = ["model switch: mixer_core alone, ip gate swept", f".include {header}", f".include {netlist}",
             "xcore " + " ".join(rename[net] for net in nets) + " mixer_core"]
    lines += [f"vs_{net}  s_{net}  0  dc {level:.6g}" for net in inputs + outputs]
    lines += [f"vg_{phase}  s_{phase}  0  dc 0" for phase in PHASES]
    lines += ["isw_r  0  xcore.i1p_iquad  dc 0 ac 0", "isw_n  0  xcore.mixer_ip  dc 0 ac 0",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set appendwrite"]
    for share in GATE_SHARES:
        lines.append(f"alter @vg_ip[dc] = {share * vdd:.6g}")
        for source in ("r", "n"):
            lines += [f"alter @isw_{source}[acmag] = {INJECT_A:g}", f"ac lin 1 {SWEEP_HZ:g} {SWEEP_HZ:g}",
                      f"wrdata switch_{source}.dat v(xcore.i1p_iquad) v(xcore.mixer_ip)",
                      f"alter @isw_{source}[acmag] = 0"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ---- reading -------------------------------------------------------------------

def read_blocks(path, expressions):
    """Frequencies and complex columns of a wrdata file written by several ac
    sweeps in turn, each under its own header."""
    lines = [line for line in read_text(path).splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")
    wanted = ["frequency"] + [name.replace(" ", "") for expression in expressions for name in (expression,) * 2]
    rows = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if fields[0].lower() == "frequency":
            if [field.lower() for field in fields] != wanted:
                raise MeasureError(f"{path}:{number}: header is not the model's taps")
            continue
        if len(fields) != len(wanted):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, not {len(wanted)}")
        rows.append([to_number(field, path, number) for field in fields])
    if not rows:
        raise MeasureError(f"{path}: no data rows")
    table = np.array(rows)
    return table[:, 0], table[:, 1::2] + 1j * table[:, 2::2]


def read_ports(folder, groups):
    """Per phase: port admittance (f, 16, 16), source response (f, 16), mixer
    tap transfer from the ports (f, 4, 16) and the IF1 pin voltage (f,)."""
    expected = np.array([point for group in groups for point in group], dtype=float)
    states = {}
    for phase in PHASES:
        runs = []
        for excitation in range(len(PORTS) + 1):
            hz, values = read_blocks(folder / f"port_{phase}_{excitation}.dat", TAPS)
            if hz.shape != expected.shape or not np.allclose(hz, expected, rtol=1e-9):
                raise MeasureError(f"port_{phase}_{excitation}.dat: frequencies are not the sideband points")
            runs.append(values)
        runs = np.array(runs)
        voltages = np.moveaxis(runs[1:, :, 0:16], 0, -1) / INJECT_A
        taps = np.moveaxis(runs[1:, :, 16:20], 0, -1) / INJECT_A
        singular = np.linalg.svd(voltages, compute_uv=False)
        if np.any(singular[:, -1] < NO_SIGNAL_FLOOR * singular[:, 0]):
            raise MeasureError(f"port_{phase}: the port injections do not span the ports")
        admittance = np.linalg.inv(voltages)
        states[phase] = {"y": admittance, "source": runs[0, :, 0:16], "taps": taps @ admittance,
                         "vin": runs[0, :, 20]}
    return expected, states


def read_switch(folder, vdd):
    """Switch conductance and the added resistor-node and mixer-node
    capacitances against gate voltage, from the switch sweep."""
    runs = {}
    for source in ("r", "n"):
        hz, values = read_blocks(folder / f"switch_{source}.dat", ("v(xcore.i1p_iquad)", "v(xcore.mixer_ip)"))
        if len(hz) != len(GATE_SHARES):
            raise MeasureError(f"switch_{source}.dat: {len(hz)} gate levels, not {len(GATE_SHARES)}")
        runs[source] = values
    voltages = np.stack([runs["r"], runs["n"]], axis=-1) / INJECT_A
    singular = np.linalg.svd(voltages, compute_uv=False)
    if np.any(singular[:, -1] < NO_SIGNAL_FLOOR * singular[:, 0]):
        raise MeasureError("switch sweep: the two injections do not span the two nodes")
    admittance = np.linalg.inv(voltages)
    omega = 2 * np.pi * SWEEP_HZ
    conductance = -admittance[:, 0, 1].real
    cap_r = (admittance[:, 0, 0].imag - admittance[0, 0, 0].imag) / omega
    cap_n = (admittance[:, 1, 1].imag - admittance[0, 1, 1].imag) / omega
    resistor = admittance[0, 0, 0].real
    if not conductance[-1] > ON_RATIO * resistor:
        raise MeasureError(f"switch sweep: {conductance[-1]:.3g} S on against {resistor:.3g} S "
                           "at the resistor node with the switch off")
    return {"gate": GATE_SHARES * vdd, "shape": np.clip(conductance / conductance[-1], 0, None),
            "cap_r": cap_r, "cap_n": cap_n}


def read_level(folder):
    """Mean operating-point voltage of the IF1 filter outputs, from levels.dat.
    wrdata after op writes a scale column first, then the vectors."""
    path = folder / "levels.dat"
    lines = [line.split() for line in read_text(path).splitlines() if line.strip()]
    names = [f"v({node})" for node in X_NODES]
    if len(lines) != 2 or [name.lower() for name in lines[0][1:]] != names or len(lines[1]) != len(lines[0]):
        raise MeasureError(f"{path}: not one operating point of {', '.join(names)}")
    return float(np.mean([to_number(field, path, 2) for field in lines[1][1:]]))


# ---- elements ------------------------------------------------------------------

def elements(hz, states):
    """Cells, rest admittance, source and taps from the four one-phase runs.

    Each resistor node's cell holds its conductance to its IF1 filter output,
    its capacitance while both its switches are off, its coupling to the two
    mixer nodes it meets, and which switch phase closes it onto which mixer
    node. The rest admittance is the chain at the IF1 filter outputs and the
    mixer nodes with every cell taken out."""
    low = int(np.argmin(hz))
    omega = 2 * np.pi * hz
    isolation = max(-states[phase]["y"][low, r, 0:4].real.sum() for phase in PHASES for r in range(4, 12))

    # topology
    cells = []
    for index, node in enumerate(R_NODES):
        r = 4 + index
        links = []
        for phase in PHASES:
            conductance = -states[phase]["y"][low, r, N_PORTS].real
            on = np.flatnonzero(conductance > ON_RATIO * isolation)
            if on.size > 1:
                raise MeasureError(f"{node} closes onto {on.size} mixer nodes in phase {phase}")
            if on.size:
                links.append((phase, int(on[0]), float(conductance[on[0]])))
        if len(links) != 2 or links[0][1] == links[1][1]:
            raise MeasureError(f"{node} is not switched between two mixer nodes by two phases")
        floating = next(phase for phase in PHASES if phase not in (links[0][0], links[1][0]))
        y = states[floating]["y"]
        x_port = int(np.argmax(np.abs(y[low, r, 0:4])))
        reference = int(np.argmin(np.abs(hz - CAPACITANCE_HZ)))
        cells.append({"node": node, "x": x_port, "g": -y[low, r, 0:4].real.sum(),
                      "c": y[reference, r, r].imag / omega[reference],
                      "couple": {link[1]: -y[reference, r, 12 + link[1]].imag / omega[reference] for link in links},
                      "links": links})

    # rest of the chain at the IF1 filter outputs and the mixer nodes
    ports = np.r_[0:4, 12:16]
    rests = []
    for phase in PHASES:
        y = states[phase]["y"]
        rest = y[:, ports][:, :, ports].copy()
        for cell in cells:
            rest[:, cell["x"], cell["x"]] -= cell["g"]
            for link_phase, mixer, _ in cell["links"]:
                r = 4 + R_NODES.index(cell["node"])
                if link_phase == phase:
                    rest[:, 4 + mixer, 4 + mixer] -= -y[:, r, 12 + mixer]
                else:
                    rest[:, 4 + mixer, 4 + mixer] -= 1j * omega * cell["couple"][mixer]
        rests.append(rest)
    source = np.mean([np.einsum("fij,fj->fi", states[phase]["y"], states[phase]["source"])
                      for phase in PHASES], axis=0)
    return {"cells": cells, "rest": np.mean(rests, axis=0), "source": source[:, 0:4],
            "taps": np.mean([states[phase]["taps"][:, :, N_PORTS] for phase in PHASES], axis=0),
            "vin": np.mean([states[phase]["vin"] for phase in PHASES], axis=0), "hz": hz}


# ---- cells over one LO period ------------------------------------------------------

def cell_currents(cell, gates, switch, lo_hz, omegas, harmonics, steps=STEPS):
    """Harmonic admittance of one resistor-node cell.

    The node r obeys d(k r)/dt = g (x - r) + gA (vA - r) + gB (vB - r)
    + cA dvA/dt + cB dvB/dt, with k its capacitance (the off capacitance plus
    what each switch adds as it opens), gA and gB its switches, and cA and cB its
    couplings to the two mixer nodes. For a drive exp(j w t) at x, A or B the
    periodic solution is exp(j w t) q(t), found exactly step by step with the
    coefficients held over each step. The result maps (node out, node in) to an
    array [h out, h in] of the current leaving the out node into the cell per
    volt at the in node, nodes named "x", "A" and "B"."""
    period = 1 / lo_hz
    dt = period / steps
    t = (np.arange(steps) + 0.5) * dt
    (phase_a, _, on_a), (phase_b, _, on_b) = cell["links"]
    vg_a = np.interp(t, *gates[phase_a], period=period)
    vg_b = np.interp(t, *gates[phase_b], period=period)
    g_a = on_a * np.interp(vg_a, switch["gate"], switch["shape"])
    g_b = on_b * np.interp(vg_b, switch["gate"], switch["shape"])
    k = cell["c"] + np.interp(vg_a, switch["gate"], switch["cap_r"]) + np.interp(vg_b, switch["gate"], switch["cap_r"])
    mixer_a, mixer_b = cell["links"][0][1], cell["links"][1][1]
    c_a, c_b = cell["couple"][mixer_a], cell["couple"][mixer_b]
    g = cell["g"]

    # drives: (unit at x, unit at A, unit at B) for every input harmonic
    omega = np.asarray(omegas, dtype=float)[None, :, None]
    unit = np.eye(3)[:, None, None, :]
    u_x, u_a, u_b = unit[..., 0], unit[..., 1], unit[..., 2]
    rate = (g + g_a + g_b)[None, None, :] / k[None, None, :] + 1j * omega
    force = g * u_x + g_a * u_a + g_b * u_b + 1j * omega * (c_a * u_a + c_b * u_b)
    final = force / rate
    decay = np.exp(-rate * dt)

    # periodic start, then the charge z = k q at each step boundary
    z = np.zeros(final.shape[:2], complex)
    for step in range(steps):
        z = final[..., step] + (z - final[..., step]) * decay[..., step]
    gain = np.exp(-np.sum(rate * dt, axis=-1))
    z = z / (1 - gain)
    starts = np.empty(final.shape, complex)
    for step in range(steps):
        starts[..., step] = z
        z = final[..., step] + (z - final[..., step]) * decay[..., step]
    ends = np.concatenate([starts[..., 1:], z[..., None]], axis=-1)

    # per-step integrals of q and its change
    integral = (final * dt + (starts - final) * (1 - decay) / rate) / k
    change = ends / np.roll(k, -1) - starts / k
    drive_dt = dt * np.ones(steps)
    currents = {"x": g * (u_x * drive_dt - integral),
                "A": g_a * (u_a * drive_dt - integral) + c_a * (1j * omega * (u_a * drive_dt - integral) - change),
                "B": g_b * (u_b * drive_dt - integral) + c_b * (1j * omega * (u_b * drive_dt - integral) - change)}

    # harmonics of each current: out harmonic h from in harmonic h', m = h - h'
    count = 2 * harmonics + 1
    shifts = np.arange(-2 * harmonics, 2 * harmonics + 1)
    basis = np.exp(-1j * 2 * np.pi * lo_hz * shifts[:, None] * t[None, :]) / period
    result = {}
    for out, current in currents.items():
        spectrum = np.einsum("ihs,ms->ihm", current, basis)
        for position, node in enumerate("xAB"):
            block = np.zeros((count, count), complex)
            for h_in in range(count):
                for h_out in range(count):
                    block[h_out, h_in] = spectrum[position, h_in, h_out - h_in + 2 * harmonics]
            result[(out, node)] = block
    return result


# ---- the core with the LO running -----------------------------------------------------

def at_sideband(hz, values, f):
    """values at |f| of the sideband grid, conjugated for a negative f."""
    index = int(np.argmin(np.abs(hz - abs(f))))
    if abs(hz[index] - abs(f)) > 1.0:
        raise MeasureError(f"no sideband point at {abs(f) / 1e6:g} MHz")
    return values[index] if f > 0 else np.conj(values[index])


def mixer_output(core, gates, switch, lo_hz, rf_hz, harmonics=HARMONICS, steps=STEPS):
    """Differential (I, Q) at the stage-1 outputs per volt at the IF1 pins for
    a tone at rf_hz, read at |rf - lo|. Below the LO the tone's own phasor is
    conjugated, as system.switch_output takes it."""
    hz = core["hz"]
    base = rf_hz - lo_hz
    orders = np.arange(-harmonics, harmonics + 1)
    omegas = 2 * np.pi * (base + orders * lo_hz)
    count, size = len(orders), 8
    matrix = np.zeros((count * size, count * size), complex)
    drive = np.zeros(count * size, complex)
    for index, order in enumerate(orders):
        block = slice(index * size, (index + 1) * size)
        matrix[block, block] += at_sideband(hz, core["rest"], base + order * lo_hz)
        if order == 1:
            drive[index * size:index * size + 4] = at_sideband(hz, core["source"], rf_hz)

    # cells
    for cell in core["cells"]:
        ports = {"x": cell["x"], "A": 4 + cell["links"][0][1], "B": 4 + cell["links"][1][1]}
        for (out, node), block in cell_currents(cell, gates, switch, lo_hz, omegas, harmonics, steps).items():
            matrix[ports[out]::size, ports[node]::size] += block

    # mixer-node capacitance that the switches add beyond the one on switch of the static runs
    period = 1 / lo_hz
    t = (np.arange(steps) + 0.5) * period / steps
    for mixer in range(4):
        added = -np.interp(switch["gate"][-1], switch["gate"], switch["cap_n"]) * np.ones(steps)
        for cell in core["cells"]:
            for phase, node, _ in cell["links"]:
                if node == mixer:
                    added = added + np.interp(np.interp(t, *gates[phase], period=period), switch["gate"], switch["cap_n"])
        spectrum = {shift: np.mean(added * np.exp(-1j * 2 * np.pi * lo_hz * shift * t))
                    for shift in range(-2 * harmonics, 2 * harmonics + 1)}
        for out in range(count):
            for into in range(count):
                matrix[out * size + 4 + mixer, into * size + 4 + mixer] += 1j * omegas[out] * spectrum[out - into]

    voltages = np.linalg.solve(matrix, drive).reshape(count, size)
    mixed = at_sideband(hz, core["taps"], base) @ voltages[harmonics, 4:]
    pins = at_sideband(hz, core["vin"], rf_hz)
    if base < 0:
        mixed, pins = np.conj(mixed), np.conj(pins)
    mixed = mixed / pins
    return np.array([mixed[0] - mixed[2], mixed[1] - mixed[3]])
