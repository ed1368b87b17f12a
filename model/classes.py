# ==============================================================================
#  classes.py  --  image leak sensitivity of each mismatch class
# ==============================================================================

import argparse
import ast
import cmath
import math
import re
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model.cli import print_table
from model.measure import MeasureError, peak_to_peak, read_text
from model.post import (IMAGE_IN_HZ, IMAGE_OUT_HZ, WANTED_IN_HZ, WANTED_OUT_HZ, WINDOW_START_S,
                        WINDOW_STOP_S, load, tone)


# ---- classes -------------------------------------------------------------------
# One element stands for each class, the others being its images under the
# symmetry of the four phases, of the two pre-amplifiers or of the two halves of
# a pair. Images that move the leak by +S or -S (the I and Q pre-amplifiers)
# spread it on a line, and images that turn with the four phases on a circle.
# The place is a drawn cell (mixer_core, if2_pre, ppf_if2), which is edited in
# its schematic and its extraction alike, or LEVEL_FILE:INSTANCE, whose perturbed
# schematic copy replaces that instance alone. A threshold cannot be written into
# an extracted netlist, so the if2_pre thresholds go into a schematic copy of the
# whole cell; its I/Q error differs from the extraction's by under 0.004%
# (pre_iq_layout), far under the 5 mV and 10 mV steps' effect. The first step
# gives the class's figure, and a second step checks linearity.

@dataclass(frozen=True)
class MismatchClass:
    name:   str
    count:  int
    spread: str
    kind:   str
    place:  str
    device: str
    steps:  tuple
    title:  str


WURQUADMIX = "spice/wurquadmix.spice"
PPF_IF1    = "spice/ppf_if1.spice"
DRAWN      = ("mixer_core", "if2_pre", "ppf_if2")

CLASSES = tuple(MismatchClass(*entry) for entry in (
    # name             count  spread    kind         place                   device  steps          title
    ("isolation",         8, "circle", "resistor",  "mixer_core",           "XR1",  (0.02,),       "mixer_core isolation resistor"),
    ("stage1_r",          4, "circle", "resistor",  "mixer_core",           "XR9",  (0.02,),       "IF2 stage 1 resistor"),
    ("stage1_c",          4, "circle", "capacitor", "mixer_core",           "XC1",  (0.02,),       "IF2 stage 1 capacitor"),
    ("switch",           16, "circle", "width",     "mixer_core",           "XM1",  (-0.5,),       "mixer switch threshold"),
    ("pre_tail",          2, "line",   "threshold", f"{WURQUADMIX}:xpre",   "XM5",  (5e-3, 1e-3),  "if2_pre tail device, I against Q"),
    ("pre_input",         4, "line",   "threshold", f"{WURQUADMIX}:xpre",   "XM1",  (10e-3,),      "if2_pre input device"),
    ("pre_load",          4, "line",   "resistor",  "if2_pre",              "XR5",  (0.05,),       "if2_pre load resistor"),
    ("pre_degeneration",  4, "line",   "resistor",  "if2_pre",              "XR9",  (0.05,),       "if2_pre degeneration, one side"),
    ("pre_gate_bias",     4, "line",   "resistor",  "if2_pre",              "XR1",  (0.1,),        "if2_pre gate-bias resistor"),
    ("pre_coupling",      4, "line",   "capacitor", "if2_pre",              "XC1",  (0.1,),        "if2_pre coupling capacitor"),
    ("if2_s2_r",          4, "circle", "resistor",  "ppf_if2",              "XR1",  (0.05,),       "IF2 stage 2 resistor"),
    ("if2_s2_c",          4, "circle", "capacitor", "ppf_if2",              "XC1",  (0.05,),       "IF2 stage 2 capacitor"),
    ("if2_s3_r",          4, "circle", "resistor",  "ppf_if2",              "XR5",  (0.05,),       "IF2 stage 3 resistor"),
    ("if2_s3_c",          4, "circle", "capacitor", "ppf_if2",              "XC5",  (0.05,),       "IF2 stage 3 capacitor"),
    ("if2_s4_r",          4, "circle", "resistor",  "ppf_if2",              "XR9",  (0.05,),       "IF2 stage 4 resistor"),
    ("if2_s4_c",          4, "circle", "capacitor", "ppf_if2",              "XC9",  (0.05,),       "IF2 stage 4 capacitor"),
    ("if2_s5_r",          4, "circle", "resistor",  "ppf_if2",              "XR13", (0.05,),       "IF2 stage 5 resistor"),
    ("if2_s5_c",          4, "circle", "capacitor", "ppf_if2",              "XC13", (0.05,),       "IF2 stage 5 capacitor"),
    ("if1_s1_r",          4, "circle", "resistor",  f"{PPF_IF1}:x1",        "XR1",  (0.2,),        "IF1 stage 1 resistor"),
    ("if1_s1_c",          4, "circle", "capacitor", f"{PPF_IF1}:x1",        "XC1",  (0.2,),        "IF1 stage 1 capacitor"),
    ("if1_s2_r",          4, "circle", "resistor",  f"{PPF_IF1}:x2",        "XR1",  (0.2,),        "IF1 stage 2 resistor"),
    ("if1_s2_c",          4, "circle", "capacitor", f"{PPF_IF1}:x2",        "XC1",  (0.2,),        "IF1 stage 2 capacitor"),
    ("term_coupling",     4, "circle", "capacitor", f"{WURQUADMIX}:xterm",  "XC1",  (0.1,),        "if2_term input against if2_amp input"),
))

NOMINAL_RUN = "nominal"


# ---- kit mismatch and device equations ---------------------------------------
# Coefficients from models_global.spice, device equations from the kit's
# res_high_po, cap_mim_m3_1 and nfet_01v8 subcircuits at tt and 27 C.

RES_BODY_MATCH    = 2.06e-2     # sw_mm_sky130_fd_pr__res_high_po, um
RES_HEAD_MATCH    = 6.3e-2      # sw_mm_sky130_fd_pr__res_generic_po_head, sqrt(um)
MIM_MATCH         = 4.7e-3      # sw_mm_cmim, um
NFET_VTH_MATCH    = 3.356e-3    # sw_mm_vth0_sky130_fd_pr__nfet_01v8, V um

RES_SHEET_OHM     = 324.5024    # body at 27 C
RES_HEAD_OHM_UM   = 345.8312
RES_HEAD_WIDEN_UM = 0.1558
RES_LENGTH_ADD_UM = 0.247
RES_WIDTH_LOSS_UM = 0.001
MIM_GROW_UM       = 0.15

SIMULATOR_FLOOR   = 1e-4
FLOOR_MARGIN      = 10


# ---- SPICE lines -------------------------------------------------------------

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15, "mil": 25.4e-6}
NUMBER   = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*", re.I)
TOKEN    = re.compile(r"[\w.]+\s*=\s*'[^']*'|[\w.]+\s*=\s*\S+|\S+")
FUNCTIONS = {"sqrt": math.sqrt, "int": int, "max": max, "min": min, "abs": abs}


def spice_number(text):
    """The value of a SPICE number such as 17.49p, or None for anything else."""
    match = NUMBER.fullmatch(text.strip())
    if not match:
        return None
    return float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)


def evaluate(text, names):
    """A SPICE parameter value: a number, or a quoted expression of names."""
    text = text.strip()
    number = spice_number(text)
    if number is not None:
        return number
    source = text.strip("'{}").lower()
    try:
        tree = ast.parse(source, mode="eval")
    except SyntaxError:
        raise MeasureError(f"cannot read the expression {text!r}") from None

    def value(node):
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id not in names:
                raise MeasureError(f"{text!r} names {node.id}, which has no value")
            return names[node.id]
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            return -value(node.operand) if isinstance(node.op, ast.USub) else value(node.operand)
        if isinstance(node, ast.BinOp):
            left, right = value(node.left), value(node.right)
            operations = {ast.Add: left.__add__, ast.Sub: left.__sub__, ast.Mult: left.__mul__,
                          ast.Div: left.__truediv__, ast.Pow: left.__pow__}
            if type(node.op) in operations:
                return float(operations[type(node.op)](right))
        if (isinstance(node, ast.Call) and isinstance(node.func, ast.Name)
                and node.func.id in FUNCTIONS and not node.keywords):
            return float(FUNCTIONS[node.func.id](*(value(argument) for argument in node.args)))
        raise MeasureError(f"cannot evaluate {text!r}")

    return value(tree)


def logical_lines(text):
    """Lines with their '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def rewrite(path, replacements, appended=""):
    """Write path back with the instances named in replacements, continuations
    and all, replaced by one line each, and the rest left as it was."""
    lines, skipping, done = [], False, set()
    for line in read_text(path).splitlines():
        if line.startswith("+") and skipping:
            continue
        name = (line.split() or [""])[0]
        skipping = name in replacements
        if skipping:
            lines.append(replacements[name])
            done.add(name)
        else:
            lines.append(line)
    if done != set(replacements):
        raise MeasureError(f"{path}: no instance {', '.join(sorted(set(replacements) - done))}")
    Path(path).write_text("\n".join(lines) + "\n" + appended)


@dataclass
class Device:
    name:   str
    nodes:  list
    model:  str
    params: dict

    def text(self):
        fields = [self.name, *self.nodes, self.model]
        fields += [f"{key}={value}" for key, value in self.params.items()]
        return " ".join(fields)


def parse_device(line):
    """An instance line: name, nodes, model or cell, then key=value pairs."""
    words, params = [], {}
    for token in TOKEN.findall(line):
        if "=" in token:
            key, value = token.split("=", 1)
            params[key.strip().lower()] = value.strip()
        elif params:
            raise MeasureError(f"a node follows the parameters in {line.strip()!r}")
        else:
            words.append(token)
    if len(words) < 3:
        raise MeasureError(f"not an instance line: {line.strip()!r}")
    return Device(words[0], words[1:-1], words[-1], params)


def subcircuit(text, cell, path):
    """The logical lines of .subckt CELL, from its header to its .ends."""
    lines = logical_lines(text)
    starts = [index for index, line in enumerate(lines)
              if re.match(rf"\.subckt\s+{re.escape(cell)}\s", line, re.I)]
    if len(starts) != 1:
        raise MeasureError(f"{path}: {len(starts)} definitions of .subckt {cell}")
    for stop in range(starts[0] + 1, len(lines)):
        if re.match(r"\.ends\b", lines[stop], re.I):
            return lines[starts[0]:stop + 1]
    raise MeasureError(f"{path}: .subckt {cell} has no .ends")


def find_device(lines, name, path):
    found = [index for index, line in enumerate(lines) if line.split()[:1] == [name]]
    if len(found) != 1:
        raise MeasureError(f"{path}: {len(found)} instances named {name}")
    return found[0], parse_device(lines[found[0]])


def defaults(lines):
    """The .param values given inside a subcircuit."""
    names = {}
    for line in lines:
        if re.match(r"\.param\s", line, re.I):
            for token in TOKEN.findall(line)[1:]:
                key, value = token.split("=", 1)
                names[key.strip().lower()] = evaluate(value, names)
    return names


def param(device, key):
    if key not in device.params:
        raise MeasureError(f"{device.name} has no {key}")
    return device.params[key]


# ---- device kinds ------------------------------------------------------------

def device_kind(device):
    model = device.model.lower()
    if "res_high_po" in model:
        return "resistor"
    if "cap_mim" in model:
        return "capacitor"
    if "nfet_01v8" in model:
        return "transistor"
    raise MeasureError(f"{device.name}: {device.model} is no res_high_po, cap_mim or nfet_01v8")


FIXED_WIDTH_MODEL = re.compile(r"res_high_po_(\d+)p(\d+)")


def fixed_width(device):
    """The width of a fixed-width res_high_po subcircuit, or None for the generic one."""
    match = FIXED_WIDTH_MODEL.search(device.model.lower())
    return float(f"{match.group(1)}.{match.group(2)}") if match else None


def resistor_width(device, names):
    width = fixed_width(device)
    return width if width is not None else evaluate(param(device, "w"), names)


def resistor_parts(width, length):
    """Head and body resistance of one res_high_po unit."""
    body_width = width - RES_WIDTH_LOSS_UM - 0.0672 * max(0.69 - width, 0.0)
    head = RES_HEAD_OHM_UM / (body_width + RES_HEAD_WIDEN_UM)
    body = RES_SHEET_OHM * (length + RES_LENGTH_ADD_UM) / body_width
    return head, body, body_width


def resistor_sigma(width, length, mult=1.0):
    """Fractional sigma of one res_high_po unit, body and head terms together."""
    head, body, _ = resistor_parts(width, length)
    body_sigma = RES_BODY_MATCH / math.sqrt(width * length * mult)
    head_sigma = RES_HEAD_MATCH / math.sqrt(width * mult)
    return math.hypot(body * body_sigma, head * head_sigma) / (head + body)


# The extraction writes each unit as the kit's fixed-width subcircuit, whose
# mismatch is its own: body_pelgrom on the body and rend_mm on the contacts, at
# almost twice the body term of the generic res_high_po of the schematics.
FIXED_WIDTH_TERMS = {5.73: {"body_match": 0.037, "end_match": 0.01, "sheet": 56.46, "contact": 68.05}}


def fixed_width_resistor_sigma(width, length, mult=1.0):
    """Fractional sigma of one unit of a fixed-width res_high_po subcircuit."""
    terms = FIXED_WIDTH_TERMS.get(width)
    if terms is None:
        raise MeasureError(f"no mismatch terms for the {width:g} um res_high_po subcircuit")
    body = terms["sheet"] * length
    body_sigma = terms["body_match"] / math.sqrt(width * length * mult)
    end_sigma = terms["end_match"] / math.sqrt(mult)
    return math.hypot(body * body_sigma, terms["contact"] * end_sigma) / (body + terms["contact"])


def capacitor_sigma(width, length, mult=1.0):
    return MIM_MATCH / math.sqrt((width + MIM_GROW_UM) * (length + MIM_GROW_UM) * mult)


def threshold_sigma(width, length, mult=1.0):
    """Threshold sigma of one nfet_01v8 in volts, with the kit's size factor on delvto."""
    size = ((0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965)
            * (0.001 * 56 / (width * length) + 0.999))
    return NFET_VTH_MATCH / math.sqrt(width * length * mult) * size


def unit_sigma(device, names):
    kind = device_kind(device)
    mult = evaluate(device.params.get("mult", "1"), names)
    length = evaluate(param(device, "l"), names)
    if kind == "resistor":
        width = fixed_width(device)
        if width is not None:
            return fixed_width_resistor_sigma(width, length, mult)
        return resistor_sigma(resistor_width(device, names), length, mult)
    width = evaluate(param(device, "w"), names)
    if kind == "capacitor":
        return capacitor_sigma(width, length, mult)
    return threshold_sigma(width, length, mult)


# ---- perturbed values --------------------------------------------------------

def scaled(text, factor, offset):
    """text * factor + offset, as a number when text is one, or else as an expression."""
    number = spice_number(text)
    if number is not None:
        return f"{number * factor + offset:.9g}"
    return f"'({text.strip(chr(39))})*{factor!r} + {offset!r}'"


def perturb_resistor(device, step, names):
    """Lengthen every unit so that the resistance grows by the fraction step."""
    width = resistor_width(device, names)
    head, _, body_width = resistor_parts(width, 1.0)
    offset = RES_LENGTH_ADD_UM * step + step * head * body_width / RES_SHEET_OHM
    device.params["l"] = scaled(param(device, "l"), 1 + step, offset)


def perturb_capacitor(device, step, names):
    """Grow both sides of every unit so that the capacitance grows by the fraction step."""
    factor = math.sqrt(1 + step)
    for key in ("w", "l"):
        device.params[key] = scaled(param(device, key), factor, MIM_GROW_UM * (factor - 1))


def perturb_width(device, step, names):
    device.params["w"] = scaled(param(device, "w"), 1 + step, 0.0)


EDITS = {"resistor":  ("resistor",   perturb_resistor),
         "capacitor": ("capacitor",  perturb_capacitor),
         "width":     ("transistor", perturb_width)}


def perturb(device, kind, step, names):
    """One device's value moved by step, in place. A threshold is no value of the
    line and goes through offset_gate."""
    if kind not in EDITS:
        raise MeasureError(f"a {kind} step cannot be written into the line of {device.name}")
    wanted, edit = EDITS[kind]
    if device_kind(device) != wanted:
        raise MeasureError(f"{device.name} is a {device_kind(device)}, not a {wanted}")
    edit(device, step, names)


def offset_gate(device, step):
    """The device's gate behind a source of -step volts, which raises its threshold by step."""
    if device_kind(device) != "transistor":
        raise MeasureError(f"{device.name} is no transistor, so it has no threshold")
    gate = device.nodes[1]
    device.nodes[1] = f"{gate}_offset_{device.name.lower()}"
    return f"v{device.name.lower()}_offset {device.nodes[1]} {gate} {-step!r}"


# ---- the drawn core ----------------------------------------------------------

def same_element(schematic, unit):
    """Whether an extracted unit is part of the schematic device."""
    kind = device_kind(schematic)
    if device_kind(unit) != kind:
        return False
    if kind == "transistor":
        return (unit.nodes[1] == schematic.nodes[1]
                and {unit.nodes[0], unit.nodes[2]} == {schematic.nodes[0], schematic.nodes[2]})
    return set(unit.nodes[:2]) == set(schematic.nodes[:2])


def extracted_units(schematic, extracted_lines, path):
    """Indices and devices of the extracted units of a schematic device, which
    must add up to its size."""
    units = []
    for index, line in enumerate(extracted_lines):
        if line[:1].upper() == "X":
            device = parse_device(line)
            if same_element(schematic, device):
                units.append((index, device))
    if device_kind(schematic) == "transistor":
        drawn = evaluate(param(schematic, "w"), {}) * evaluate(schematic.params.get("m", "1"), {})
        found = sum(evaluate(param(unit, "w"), {}) * evaluate(unit.params.get("mult", "1"), {})
                    for _, unit in units)
    else:
        drawn = evaluate(schematic.params.get("m", "1"), {})
        found = len(units)
    if not units or not math.isclose(drawn, found, rel_tol=1e-6):
        raise MeasureError(f"{path}: the units of {schematic.name} add up to {found:g}, not {drawn:g}")
    return units


def core_sigma(root, device_name, cell="mixer_core"):
    """Sigma of a drawn element, its extracted units drawn one by one."""
    schematic_path = Path(root) / f"build/xschem/{cell}.spice"
    extracted_path = Path(root) / f"build/extracted_own/{cell}.spice"
    lines = subcircuit(read_text(schematic_path), cell, schematic_path)
    _, schematic = find_device(lines, device_name, schematic_path)
    extracted = subcircuit(read_text(extracted_path), cell, extracted_path)
    sigmas = [unit_sigma(unit, {}) for _, unit in extracted_units(schematic, extracted, extracted_path)]
    return math.sqrt(sum(sigma ** 2 for sigma in sigmas)) / len(sigmas)


def perturb_core(root, mismatch_class, step):
    cell = mismatch_class.place
    schematic_path = Path(root) / f"build/xschem/{cell}.spice"
    extracted_path = Path(root) / f"build/extracted_own/{cell}.spice"
    _, schematic = find_device(logical_lines(read_text(schematic_path)), mismatch_class.device, schematic_path)
    units = extracted_units(schematic, logical_lines(read_text(extracted_path)), extracted_path)

    for device in [schematic] + [unit for _, unit in units]:
        perturb(device, mismatch_class.kind, step, {})
    rewrite(schematic_path, {schematic.name: schematic.text()})
    rewrite(extracted_path, {unit.name: unit.text() for _, unit in units})


# ---- schematic cells placed by a level file ----------------------------------

def split_place(place):
    if ":" not in place:
        raise MeasureError(f"place {place!r} must be a drawn cell or LEVEL_FILE:INSTANCE")
    return place.split(":", 1)


def placed_cell(root, place):
    """The level file, the instance, and its cell's netlist and lines."""
    level_name, instance = split_place(place)
    level_path = Path(root) / level_name
    _, placed = find_device(logical_lines(read_text(level_path)), instance, level_path)
    cell_path = Path(root) / "build/xschem" / f"{placed.model}.spice"
    return level_path, placed, cell_path, subcircuit(read_text(cell_path), placed.model, cell_path)


def instance_names(placed, cell_lines):
    names = defaults(cell_lines)
    for key, value in placed.params.items():
        names[key] = evaluate(value, names)
    return names


def placed_sigma(root, place, device_name):
    _, placed, cell_path, cell_lines = placed_cell(root, place)
    _, device = find_device(cell_lines, device_name, cell_path)
    return unit_sigma(device, instance_names(placed, cell_lines))


def perturb_placed(root, mismatch_class, step):
    """A copy of the cell with one element perturbed, under a new name, placed
    at this instance alone."""
    level_path, placed, cell_path, cell_lines = placed_cell(root, mismatch_class.place)
    names = instance_names(placed, cell_lines)
    copy_name = f"{placed.model}_{mismatch_class.name}"
    # The .param defaults go first, ahead of the expressions that use them.
    settings = [line for line in cell_lines if re.match(r"\.param\s", line, re.I)]
    cell_lines = [cell_lines[0]] + settings + [line for line in cell_lines[1:] if line not in settings]
    cell_lines[0] = re.sub(rf"^(\.subckt\s+){re.escape(placed.model)}\b", rf"\g<1>{copy_name}",
                           cell_lines[0], flags=re.I)
    cell_lines[-1] = f".ends {copy_name}"

    device_index, device = find_device(cell_lines, mismatch_class.device, cell_path)
    if mismatch_class.kind == "threshold":
        source = offset_gate(device, step)
        cell_lines[device_index] = device.text()
        cell_lines.insert(device_index + 1, source)
    else:
        perturb(device, mismatch_class.kind, step, names)
        cell_lines[device_index] = device.text()

    placed.model = copy_name
    copy = f"\n* ---- perturbed copy of {cell_path.stem}\n" + "\n".join(cell_lines) + "\n"
    rewrite(level_path, {placed.name: placed.text()}, copy)


# ---- scratch copies ----------------------------------------------------------

# The netlists and layout that signoff reads, as make builds them.
BUILT = ("build/xschem", *(f"build/extracted_own/{cell}.spice" for cell in DRAWN),
         *(f"build/layout/{cell}.gds" for cell in DRAWN))
LEFT_OUT = {".git", ".pytest_cache", "build", "doc", "spec"}


def find_class(name):
    for mismatch_class in CLASSES:
        if mismatch_class.name == name:
            return mismatch_class
    raise MeasureError(f"no mismatch class {name!r}")


def run_names():
    names = [NOMINAL_RUN]
    for mismatch_class in CLASSES:
        names += [run_name(mismatch_class, index) for index in range(len(mismatch_class.steps))]
    return names


def run_name(mismatch_class, index):
    return mismatch_class.name if index == 0 else f"{mismatch_class.name}_step{index + 1}"


def parse_run(name):
    """The class and step of a run name, or (None, 0) for the nominal run."""
    if name == NOMINAL_RUN:
        return None, 0.0
    base, _, index = name.partition("_step")
    mismatch_class = find_class(base if index else name)
    number = int(index) - 1 if index.isdigit() else 0
    if index and not (index.isdigit() and 0 < number < len(mismatch_class.steps)):
        raise MeasureError(f"no run {name!r}")
    return mismatch_class, mismatch_class.steps[number]


def build_scratch(root, folder, name):
    """A copy of the project with the run's one element perturbed."""
    root, folder = Path(root).resolve(), Path(folder)
    mismatch_class, step = parse_run(name)
    for path in BUILT:
        if not (root / path).exists():
            raise MeasureError(f"{root / path}: missing (run make netlists layout extract)")
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for entry in root.iterdir():
        if entry.name in LEFT_OUT:
            continue
        if entry.is_dir():
            shutil.copytree(entry, folder / entry.name, ignore=shutil.ignore_patterns("__pycache__"))
        else:
            shutil.copy2(entry, folder / entry.name)
    for path in BUILT:
        target = folder / path
        target.parent.mkdir(parents=True, exist_ok=True)
        (shutil.copytree if (root / path).is_dir() else shutil.copy2)(root / path, target)

    if mismatch_class is None:
        return
    if mismatch_class.place in DRAWN:
        perturb_core(folder, mismatch_class, step)
    else:
        perturb_placed(folder, mismatch_class, step)


# ---- leak --------------------------------------------------------------------

def leak(data):
    """Image over wanted at the output, each over its own input tone, as one complex ratio."""
    peak = peak_to_peak(data["time"], data["vin"], WINDOW_START_S, WINDOW_STOP_S) / 2
    inputs = {}
    for f in (WANTED_IN_HZ, IMAGE_IN_HZ):
        inputs[f] = tone(data, "vin", f)
        if not abs(inputs[f]) > 0.25 * peak:
            raise MeasureError(f"no input tone at {f / 1e6:g} MHz")
    wanted = tone(data, "vout", WANTED_OUT_HZ) / inputs[WANTED_IN_HZ]
    if not abs(wanted) > 0:
        raise MeasureError("no wanted tone at the output")
    return (tone(data, "vout", IMAGE_OUT_HZ) / inputs[IMAGE_IN_HZ]) / wanted


def read_leak(run_folder):
    """The leak of one chain_tone run that signoff sim wrote under run_folder."""
    found = sorted(Path(run_folder).glob("spec/chain_tone/*/chain_tone.dat"))
    if len(found) != 1:
        raise MeasureError(f"{run_folder}: {len(found)} chain_tone.dat files, one is needed "
                           f"(see {Path(run_folder).parent / 'run.log'})")
    return leak(load(found[0], ("vin", "vout")))


# ---- switch on-resistance ----------------------------------------------------

RON_LINE = re.compile(r"^ron_ohm\s*=\s*(\S+)\s*$", re.M)


def read_ron(run_folder):
    found = sorted(Path(run_folder).glob("spec/switch_op/*/run.log"))
    if len(found) != 1:
        raise MeasureError(f"{run_folder}: {len(found)} switch_op run logs, one is needed")
    values = RON_LINE.findall(read_text(found[0]))
    if len(values) != 1:
        raise MeasureError(f"{found[0]}: {len(values)} ron_ohm lines, one is needed")
    ron = spice_number(values[0])
    if ron is None or not (math.isfinite(ron) and ron > 0):
        raise MeasureError(f"{found[0]}: ron_ohm = {values[0]!r} is not a positive number")
    return ron


def ron_threshold_slope(ron_nominal, ron_lowered, gate_step):
    """Fractional on-resistance change per volt of threshold, from two runs whose
    gate drive differs by gate_step, which is what a threshold shift does."""
    if not (math.isfinite(gate_step) and gate_step > 0):
        raise MeasureError(f"gate step {gate_step!r} V must be positive")
    slope = math.log(ron_lowered / ron_nominal) / gate_step
    if not slope > 0:
        raise MeasureError(f"on-resistance {ron_nominal:g} ohm does not rise to {ron_lowered:g} ohm "
                           "when the gate drive falls")
    return slope


# ---- shares ------------------------------------------------------------------

def sensitivity(leak_perturbed, leak_nominal, step, kind, ron_slope=None):
    """Complex leak change per unit of the class's own variable: a fraction of
    the element for R and C, a volt of threshold for transistors. A width step
    changes the on-resistance by 1 / (1 + step) - 1, which ron_slope turns into volts."""
    if not (math.isfinite(step) and step != 0):
        raise MeasureError(f"step {step!r} must be finite and not zero")
    change = complex(leak_perturbed) - complex(leak_nominal)
    if kind == "width":
        if ron_slope is None:
            raise MeasureError("a width step needs the on-resistance slope")
        return change / (1 / (1 + step) - 1) * ron_slope
    return change / step


def share(count, sensitivity_value, sigma):
    """RMS leak of count independent elements, each of the given sigma."""
    if count < 1:
        raise MeasureError(f"a class needs at least one element, not {count}")
    if not (math.isfinite(sigma) and sigma > 0):
        raise MeasureError(f"sigma {sigma!r} must be positive")
    return math.sqrt(count) * abs(sensitivity_value) * sigma


def random_leak_rms(ir_values_db, nominal_ir_db):
    """sqrt(mean(|L|^2) - |L0|^2) of the seeds of a mismatch record."""
    values = np.asarray(ir_values_db, dtype=float)
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
        raise MeasureError(f"a mismatch record needs two or more finite figures, not {ir_values_db!r}")
    excess = float(np.mean(10 ** (-values / 10))) - 10 ** (-nominal_ir_db / 10)
    if not excess > 0:
        raise MeasureError(f"the seeds leak no more than the nominal {nominal_ir_db:g} dB")
    return math.sqrt(excess)


def exponential_integral(x):
    """E1(x) for x > 0, by its series up to 1 and its continued fraction above."""
    if not (math.isfinite(x) and x > 0):
        raise MeasureError(f"E1 needs a positive argument, not {x!r}")
    if x <= 1:
        total, term = 0.0, 1.0
        for k in range(1, 60):
            term *= -x / k
            total += term / k
        return -0.5772156649015329 - math.log(x) - total
    fraction = 0.0
    for k in range(80, 0, -1):
        fraction = k / (1 + k / (x + fraction))
    return math.exp(-x) / (x + fraction)


def circular_leak_rms(mean_ir_db, nominal_ir_db):
    """RMS s of a circular Gaussian leak X that, added to the nominal leak L0,
    gives the mean image rejection: mean = IR0 - (10 / ln 10) E1(|L0|^2 / s^2)."""
    gap = (nominal_ir_db - mean_ir_db) * math.log(10) / 10
    if not gap > 0:
        raise MeasureError(f"mean {mean_ir_db:g} dB is not under the nominal {nominal_ir_db:g} dB")
    low, high = 1e-300, 1e3
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if exponential_integral(middle) > gap else (low, middle)
    return 10 ** (-nominal_ir_db / 20) / math.sqrt(math.sqrt(low * high))


PREDICTION_DRAWS  = 200000
PREDICTION_SEED   = 1
LEAST_QUANTILE    = 0.01


def predicted_record(nominal, lines, circle, draws=PREDICTION_DRAWS, seed=PREDICTION_SEED):
    """Mean, sigma and 1% quantile in dB of the image rejection of the nominal
    leak plus a Gaussian leak along each complex rms of lines and a circular
    Gaussian leak of rms circle."""
    rms = math.sqrt(sum(abs(complex(value)) ** 2 for value in lines) + circle ** 2)
    if not (math.isfinite(rms) and rms > 0 and cmath.isfinite(complex(nominal))):
        raise MeasureError("a predicted record needs a finite nominal leak and a random leak")
    generator = np.random.default_rng(seed)
    leak = np.full(draws, complex(nominal))
    for value in lines:
        leak = leak + complex(value) * generator.standard_normal(draws)
    leak = leak + circle / math.sqrt(2) * (generator.standard_normal(draws) + 1j * generator.standard_normal(draws))
    rejection = -20 * np.log10(np.abs(leak))
    return (float(np.mean(rejection)), float(np.std(rejection, ddof=1)),
            float(np.quantile(rejection, LEAST_QUANTILE)))


# ---- table -------------------------------------------------------------------

def class_sigma(root, mismatch_class):
    if mismatch_class.place in DRAWN:
        return core_sigma(root, mismatch_class.device, mismatch_class.place)
    return placed_sigma(root, mismatch_class.place, mismatch_class.device)


def formatted_sigma(kind, sigma):
    return f"{1e3 * sigma:.3f} mV" if kind in ("width", "threshold") else f"{100 * sigma:.4f} %"


def formatted_sensitivity(kind, value):
    unit = " /V" if kind in ("width", "threshold") else ""
    return f"{abs(value):.3g}{unit} at {math.degrees(cmath.phase(value)):+.0f} deg"


def class_table(root, folder, switch_runs, gate_step, seeds, seeds_nominal, record):
    folder = Path(folder)
    nominal = read_leak(folder / NOMINAL_RUN / "run")
    slope = ron_threshold_slope(read_ron(switch_runs[0]), read_ron(switch_runs[1]), gate_step)

    heads = ["class", "N", "element", "step", "sigma of one element", "|S| and phase",
             "|dL| / floor", "rms share"]
    lines = ["| " + " | ".join(heads) + " |", "|---" * len(heads) + "|"]
    shares, lines_of_leak, circle, checks, weak = [], [], 0.0, [], []
    for mismatch_class in CLASSES:
        sigma = class_sigma(root, mismatch_class)
        values = []
        for index, step in enumerate(mismatch_class.steps):
            perturbed = read_leak(folder / run_name(mismatch_class, index) / "run")
            values.append((step, perturbed, sensitivity(perturbed, nominal, step, mismatch_class.kind, slope)))
        step, perturbed, value = values[0]
        change = abs(perturbed - nominal) / SIMULATOR_FLOOR
        rms = share(mismatch_class.count, value, sigma)
        if mismatch_class.spread == "line":
            lines_of_leak.append(rms * cmath.exp(1j * cmath.phase(value)))
        elif mismatch_class.spread == "circle":
            circle = math.hypot(circle, rms)
        else:
            raise MeasureError(f"class {mismatch_class.name} spreads on a {mismatch_class.spread!r}")
        if change < FLOOR_MARGIN:
            weak.append(f"{mismatch_class.name} (at most {rms * (change + 1) / change:.2g})")
        shares.append(rms)
        level, _, instance = mismatch_class.place.partition(":")
        place = f"{Path(level).stem} {instance}.{mismatch_class.device}" if instance else f"{level} {mismatch_class.device}"
        lines.append(f"| {mismatch_class.title} | {mismatch_class.count} | {place} "
                     f"| {step:g} | {formatted_sigma(mismatch_class.kind, sigma)} "
                     f"| {formatted_sensitivity(mismatch_class.kind, value)} | {change:.1f} | {rms:.3g} |")
        if len(values) > 1:
            checks.append((mismatch_class, values))

    total = math.sqrt(sum(value ** 2 for value in shares))
    from_seeds = random_leak_rms(seeds, seeds_nominal)
    mean, sigma, least, record_nominal = record
    from_mean = circular_leak_rms(mean, record_nominal)
    predicted = predicted_record(nominal, lines_of_leak, circle)
    text = "\n".join(lines) + "\n\n"
    text += f"nominal leak |L0| = {abs(nominal):.3g} ({-20 * math.log10(abs(nominal)):.2f} dB)\n"
    text += f"switch on-resistance slope = {slope:.3g} per volt of threshold\n"
    text += f"root-sum-square of the shares = {total:.3g}\n"
    text += (f"random leak of the seeds ({len(seeds)} figures, nominal {seeds_nominal:g} dB) = "
             f"{from_seeds:.3g}, of which the classes explain {100 * (total / from_seeds) ** 2:.0f}% in power\n")
    text += (f"random leak from the mean {mean:g} dB (nominal {record_nominal:g} dB), circular model = "
             f"{from_mean:.3g}, of which the classes explain {100 * (total / from_mean) ** 2:.0f}% in power\n")
    text += (f"the shares drawn as a record ({PREDICTION_DRAWS} draws, {len(lines_of_leak)} classes on their lines, "
             f"the rest circular) = mean {predicted[0]:.1f} dB, sigma {predicted[1]:.2f} dB, "
             f"{100 * LEAST_QUANTILE:g}% quantile {predicted[2]:.1f} dB, against mean {mean:g}, sigma {sigma:g} "
             f"and least {least:g} dB\n")
    if weak:
        text += (f"under {FLOOR_MARGIN} times the floor of {SIMULATOR_FLOOR:g}, so the share is bounded "
                 f"by the change plus the floor: {', '.join(weak)}\n")
    for mismatch_class, values in checks:
        ratios = ", ".join(f"step {step:g}: |S| {abs(value):.4g}, phase {math.degrees(cmath.phase(value)):+.1f} deg"
                           for step, _, value in values)
        text += f"linearity of {mismatch_class.name}: {ratios}\n"
    return text


# ---- command line ------------------------------------------------------------

def numbers(text):
    values = [spice_number(word) for word in text.split(",") if word.strip()]
    if not values or any(value is None for value in values):
        raise MeasureError(f"{text!r} is not a list of numbers with commas between them")
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.classes",
                                     description="Perturbation runs by mismatch class and their table.")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("runs", help="print the run names")

    build = commands.add_parser("build", help="write a scratch copy with one element perturbed")
    build.add_argument("run")
    build.add_argument("folder")

    table = commands.add_parser("table", help="sensitivities and shares of the runs")
    table.add_argument("folder", help="folder of RUN/run output folders")
    table.add_argument("--switch", nargs=2, required=True, metavar=("NOMINAL", "LOWERED"),
                       help="switch_op run folders at the nominal and the lowered gate drive")
    table.add_argument("--gate-step", type=float, required=True, help="gate drive step, V")
    table.add_argument("--seeds", required=True, help="image rejection of the seeds, dB, with commas")
    table.add_argument("--seeds-nominal", type=float, required=True)
    table.add_argument("--record", required=True, metavar="MEAN,SIGMA,LEAST,NOMINAL",
                       help="mean, sigma and least image rejection of a larger record and its nominal, dB")
    table.add_argument("--out", help="write the table here as well")
    arguments = parser.parse_args(argv)

    root = Path.cwd()

    def compute():
        if arguments.command == "runs":
            return "\n".join(run_names()) + "\n"
        if arguments.command == "build":
            build_scratch(root, arguments.folder, arguments.run)
            return ""
        record = numbers(arguments.record)
        if len(record) != 4:
            raise MeasureError(f"--record {arguments.record!r} needs mean, sigma, least and nominal")
        return class_table(root, arguments.folder, arguments.switch, arguments.gate_step,
                           numbers(arguments.seeds), arguments.seeds_nominal, record)

    return print_table(f"classes {arguments.command}", compute, getattr(arguments, "out", None))


if __name__ == "__main__":
    sys.exit(main())
