# ==============================================================================
#  spread.py  --  mismatch yield of the system model
# ==============================================================================

import argparse
import cmath
import math
import re
import resource
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

from model import blocks, classes, commutation, system
from model.cli import print_figures, print_table, signoff_run
from model.measure import NO_SIGNAL_FLOOR, MeasureError, read_text


# ---- elements ------------------------------------------------------------------
# The elements are those of classes.CLASSES, which names the level file, the
# instance and the device of each class. One element of a class was run, and its
# images move the leak by the same sensitivity turned by the class's symmetry:
# +S and -S in turn on a line, S times j^k on a circle of four phases.

def images(mismatch_class, value):
    """Leak change per standard normal of every element of a class, given the
    change value of the element that was run."""
    count = mismatch_class.count
    if mismatch_class.spread == "line":
        if count % 2:
            raise MeasureError(f"class {mismatch_class.name}: a line needs pairs, not {count} elements")
        turns = [(-1) ** k for k in range(count)]
    elif mismatch_class.spread == "circle":
        if count % 4:
            raise MeasureError(f"class {mismatch_class.name}: a circle needs four phases, not {count} elements")
        turns = [1j ** k for k in range(count)]
    else:
        raise MeasureError(f"class {mismatch_class.name} spreads on a {mismatch_class.spread!r}")
    return [complex(value) * turn for turn in turns]


# ---- draws ---------------------------------------------------------------------

PREDICTION_DRAWS = 100
PREDICTION_SEED  = 1
SCATTER_SETS     = 1000
SCATTER_LOW      = 0.05
SCATTER_HIGH     = 0.95


def draw_leaks(nominal, coefficients, draws, seed):
    """Nominal leak plus sum of coefficient_k z_k, one row of z per draw."""
    coefficients = np.asarray(coefficients, dtype=complex)
    nominal = complex(nominal)
    if coefficients.ndim != 1 or coefficients.size == 0:
        raise MeasureError("a draw needs one coefficient or more")
    if not (np.all(np.isfinite(coefficients)) and cmath.isfinite(nominal)):
        raise MeasureError("a draw needs a finite nominal leak and finite coefficients")
    if not np.sqrt(np.sum(np.abs(coefficients) ** 2)) > 0:
        raise MeasureError("the elements spread the leak by nothing")
    if draws < 2:
        raise MeasureError(f"a record needs two draws or more, not {draws}")
    generator = np.random.default_rng(seed)
    return nominal + generator.standard_normal((draws, coefficients.size)) @ coefficients


def rejection_db(leaks):
    """-20 log10 |leak|. A leak under the floor is refused rather than read
    as an unbounded rejection."""
    magnitude = np.abs(np.asarray(leaks, dtype=complex))
    if not np.all(magnitude > NO_SIGNAL_FLOOR):
        raise MeasureError(f"a leak falls under {NO_SIGNAL_FLOOR:g}")
    return -20 * np.log10(magnitude)


def record_figures(values_db):
    """Least, mean and sigma (one degree of freedom taken) of a record, dB."""
    values = np.asarray(values_db, dtype=float)
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
        raise MeasureError("a record needs two or more finite figures")
    return float(np.min(values)), float(np.mean(values)), float(np.std(values, ddof=1))


def predict(nominal, coefficients, draws=PREDICTION_DRAWS, seed=PREDICTION_SEED):
    """Least, mean and sigma of the image rejection of draws draws, dB."""
    return record_figures(rejection_db(draw_leaks(nominal, coefficients, draws, seed)))


def scatter(nominal, coefficients, draws=PREDICTION_DRAWS, sets=SCATTER_SETS, seed=PREDICTION_SEED + 1):
    """5%, 50% and 95% points of least, mean and sigma over sets records of
    draws draws each, as three (low, median, high) triples."""
    leaks = draw_leaks(nominal, coefficients, draws * sets, seed).reshape(sets, draws)
    values = rejection_db(leaks)
    figures = np.stack([values.min(axis=1), values.mean(axis=1), values.std(axis=1, ddof=1)])
    points = np.quantile(figures, [SCATTER_LOW, 0.5, SCATTER_HIGH], axis=1)
    return [tuple(float(value) for value in points[:, index]) for index in range(3)]


# ---- model leak ------------------------------------------------------------------

def model_leak(model, wanted_hz, image_hz):
    """Image over wanted at the IF2 output, each per volt of its own tone at the
    IF1 pins, as the model gives them."""
    figures = system.pair_figures(model, wanted_hz, image_hz)
    wanted = system.chain_output(model, wanted_hz)["output"]
    image = system.chain_output(model, image_hz)["output"]
    value = complex(image / wanted)
    if not math.isclose(-20 * math.log10(abs(value)), figures["ir_db"], abs_tol=1e-6):
        raise MeasureError("the leak does not give the model's own image rejection")
    return value


# ---- block runs as a command bench -------------------------------------------------
# The model bench's block runs without its two chain runs, each in a scratch copy
# with one element perturbed. The leak is printed as its real and imaginary part.

BENCH        = "model_blocks"
BENCH_CONFIG = "build/model_yield.toml"
FIGURES      = ("leak_re", "leak_im", "ir_db", "switch_level_v", "supply_v", "cpu_s")


def simulate():
    folder, header, netlist, vdd = signoff_run()
    parameters = blocks.chain_parameters()
    blocks.simulate(folder, header, netlist, parameters, vdd)
    model = blocks.collect(folder, vdd)
    value = model_leak(model, parameters["ft1"], parameters["ft2"])
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = children.ru_utime + children.ru_stime + time.process_time()
    return [("leak_re", value.real), ("leak_im", value.imag), ("ir_db", -20 * math.log10(abs(value))),
            ("switch_level_v", commutation.read_level(folder)), ("supply_v", vdd), ("cpu_s", cpu)]


def bench_config(project):
    """The main configuration without its faults, with the bench above added.
    It takes the model bench's cells, so it follows the cell list."""
    source = Path(project) / "signoff" / "wurquadmix.toml"
    text = read_text(source)
    try:
        parsed = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise MeasureError(f"{source}: {error}") from None
    cells = [bench.get("cell") for bench in parsed.get("bench", []) if bench.get("name") == "model"]
    if len(cells) != 1 or not cells[0]:
        raise MeasureError(f"{source}: no model bench with its cells")

    lines, fault = [], False
    for line in text.splitlines():
        if line.startswith("["):
            fault = line.strip() == "[[fault]]"
        if fault or re.match(r"include\s*=", line):
            continue
        lines.append(line)
    cell_list = ", ".join(f'"{cell}"' for cell in cells[0])
    return (f'include = "signoff/wurquadmix.limits.toml"\n' + "\n".join(lines) + "\n\n"
            f'[[bench]]\nname    = "{BENCH}"\ncommand = "python3 -m model.spread simulate"\n'
            f"cell    = [{cell_list}]\nminutes = 40\n")


def build(root, folder, run):
    classes.build_scratch(root, folder, run)
    target = Path(folder) / BENCH_CONFIG
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(bench_config(folder))


# ---- reading the runs --------------------------------------------------------------

FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def read_run(run_folder):
    """The figures of one block run that signoff sim wrote under run_folder."""
    found = sorted(Path(run_folder).glob(f"spec/{BENCH}/*/command.log"))
    if len(found) != 1:
        raise MeasureError(f"{run_folder}: {len(found)} {BENCH} command logs, one is needed")
    values = {}
    for line in read_text(found[0]).splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in FIGURES:
            continue
        name, text = match.groups()
        if name in values:
            raise MeasureError(f"{found[0]}: {name} given twice")
        number = classes.spice_number(text)
        if number is None or not math.isfinite(number):
            raise MeasureError(f"{found[0]}: {name} = {text!r} is not a number")
        values[name] = number
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise MeasureError(f"{found[0]}: no {', '.join(missing)}")
    leak = complex(values["leak_re"], values["leak_im"])
    if not abs(leak) > NO_SIGNAL_FLOOR:
        raise MeasureError(f"{found[0]}: no leak")
    if not math.isclose(-20 * math.log10(abs(leak)), values["ir_db"], abs_tol=0.01):
        raise MeasureError(f"{found[0]}: the leak gives {-20 * math.log10(abs(leak)):.3f} dB, "
                           f"not its ir_db of {values['ir_db']:g}")
    return {**values, "leak": leak}


def switch_drive(run_folder, gate_step):
    """Switch level, gate drive and lowered gate drive for switch_op, from the
    nominal block run at that corner."""
    values = read_run(run_folder)
    if not (math.isfinite(gate_step) and gate_step > 0):
        raise MeasureError(f"gate step {gate_step!r} V must be positive")
    level, supply = values["switch_level_v"], values["supply_v"]
    if not 0 < level < supply:
        raise MeasureError(f"switch level {level:g} V is not inside the supply of {supply:g} V")
    return level, supply, supply - gate_step


# ---- one corner ----------------------------------------------------------------------

def corner_sensitivities(root, folder, switch_runs, gate_step):
    """Nominal leak, switch slope and, per class, its sigma, sensitivity and
    the sensitivities of its further steps."""
    folder = Path(folder)
    nominal = read_run(folder / classes.NOMINAL_RUN / "run")["leak"]
    slope = classes.ron_threshold_slope(classes.read_ron(switch_runs[0]), classes.read_ron(switch_runs[1]),
                                        gate_step)
    rows = []
    for mismatch_class in classes.CLASSES:
        values = []
        for index, step in enumerate(mismatch_class.steps):
            perturbed = read_run(folder / classes.run_name(mismatch_class, index) / "run")["leak"]
            values.append((step, classes.sensitivity(perturbed, nominal, step, mismatch_class.kind, slope)))
        sigma = classes.class_sigma(root, mismatch_class)
        rows.append({"class": mismatch_class, "sigma": sigma, "step": values[0][0], "value": values[0][1],
                     "share": classes.share(mismatch_class.count, values[0][1], sigma), "steps": values})
    return nominal, slope, rows


def coefficients(rows):
    return [term for row in rows for term in images(row["class"], row["value"] * row["sigma"])]


def run_cpu(folder):
    """CPU time of every block run of one corner, s."""
    folder = Path(folder)
    return sum(read_run(folder / name / "run")["cpu_s"] for name in classes.run_names())


# ---- table ---------------------------------------------------------------------------

AGREEMENT_DB = 2.0


def parse_record(text):
    """CORNER:LEAST,MEAN,SIGMA as a corner name and three figures, dB."""
    corner, _, figures = text.partition(":")
    values = classes.numbers(figures) if figures else []
    if not corner or len(values) != 3:
        raise MeasureError(f"record {text!r} must be CORNER:LEAST,MEAN,SIGMA")
    least, mean, sigma = values
    if not (least <= mean and sigma > 0):
        raise MeasureError(f"record {text!r}: the least must not exceed the mean and the sigma must be positive")
    return corner, tuple(values)


def verdict(miss):
    return "yes" if abs(miss) <= AGREEMENT_DB else "no"


def yield_table(root, folder, corners, records, gate_step, seed=PREDICTION_SEED):
    folder, start = Path(folder), time.process_time()
    missing = [corner for corner in corners if corner not in records]
    if missing:
        raise MeasureError(f"no transistor record at {', '.join(missing)}")

    results = {}
    for corner in corners:
        corner_folder = folder / corner
        nominal, slope, rows = corner_sensitivities(
            root, corner_folder, [corner_folder / "ron_nominal", corner_folder / "ron_lowered"], gate_step)
        drawing = time.process_time()
        terms = coefficients(rows)
        predicted = predict(nominal, terms, seed=seed)
        spent = time.process_time() - drawing
        results[corner] = {"nominal": nominal, "slope": slope, "rows": rows, "predicted": predicted,
                           "scatter": scatter(nominal, terms, seed=seed + 1), "prediction_s": spent,
                           "rms": math.sqrt(sum(abs(term) ** 2 for term in terms)),
                           "cpu_s": run_cpu(corner_folder)}

    # prediction against the record
    text = (f"Image rejection at the bench pair, {PREDICTION_DRAWS} draws of the model (seed {seed}) against "
            f"the transistor record, dB.\n\n")
    heads = ["figure"] + [f"{corner} {part}" for corner in corners for part in ("model", "record", "miss")]
    lines = ["| " + " | ".join(heads) + " |", "|---" * len(heads) + "|"]
    for index, name in enumerate(("least", "mean", "sigma")):
        cells = []
        for corner in corners:
            model, record = results[corner]["predicted"][index], records[corner][index]
            # Rounding first keeps a miss of -0.001 from printing as -0.00.
            cells += [f"{model:.2f}", f"{record:.2f}", f"{round(model - record, 2) + 0.0:+.2f}"]
        lines.append(f"| {name} | " + " | ".join(cells) + " |")
    text += "\n".join(lines) + "\n\n"
    for corner in corners:
        result, record = results[corner], records[corner]
        nominal = result["nominal"]
        (least_low, least_median, least_high), (mean_low, _, mean_high), (sigma_low, _, sigma_high) = result["scatter"]
        text += (f"{corner}: nominal leak |L0| = {abs(nominal):.3g} at {math.degrees(cmath.phase(nominal)):+.0f} deg "
                 f"({-20 * math.log10(abs(nominal)):.2f} dB), random leak {result['rms']:.3g} rms, "
                 f"switch slope {result['slope']:.3g} per volt\n")
        text += (f"{corner}: over {SCATTER_SETS} records of {PREDICTION_DRAWS} draws, "
                 f"{100 * SCATTER_LOW:g}% to {100 * SCATTER_HIGH:g}%: least {least_low:.1f} to {least_high:.1f} "
                 f"(median {least_median:.1f}), mean {mean_low:.1f} to {mean_high:.1f}, "
                 f"sigma {sigma_low:.2f} to {sigma_high:.2f} dB\n")
        text += (f"{corner}: within {AGREEMENT_DB:g} dB of the record: mean "
                 f"{verdict(result['predicted'][1] - record[1])}, sigma {verdict(result['predicted'][2] - record[2])}\n")
        text += (f"{corner}: CPU time of the block runs {result['cpu_s']:.0f} s, "
                 f"of the prediction {result['prediction_s']:.3f} s\n")
        for row in result["rows"]:
            if len(row["steps"]) > 1:
                checks = ", ".join(f"step {step:g}: |S| {abs(value):.4g} at {math.degrees(cmath.phase(value)):+.1f} deg"
                                   for step, value in row["steps"])
                text += f"{corner}: linearity of {row['class'].name}: {checks}\n"

    # shares
    text += "\nRMS share sqrt(N) |S| sigma of each class, model.\n\n"
    heads = ["class", "N", "spread"] + [f"{part}, {corner}" for corner in corners
                                        for part in ("sigma", "|S| and phase", "rms share")]
    lines = ["| " + " | ".join(heads) + " |", "|---" * len(heads) + "|"]
    for index, mismatch_class in enumerate(classes.CLASSES):
        cells = []
        for corner in corners:
            row = results[corner]["rows"][index]
            cells += [classes.formatted_sigma(mismatch_class.kind, row["sigma"]),
                      classes.formatted_sensitivity(mismatch_class.kind, row["value"]), f"{row['share']:.3g}"]
        lines.append(f"| {mismatch_class.title} | {mismatch_class.count} | {mismatch_class.spread} | "
                     + " | ".join(cells) + " |")
    cells = []
    for corner in corners:
        cells += ["", "", f"{math.sqrt(sum(row['share'] ** 2 for row in results[corner]['rows'])):.3g}"]
    lines.append("| root-sum-square | | | " + " | ".join(cells) + " |")
    text += "\n".join(lines) + "\n"
    return text + f"\nCPU time of this table, every corner read and drawn: {time.process_time() - start:.2f} s\n"


# ---- command line --------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.spread",
                                     description="Mismatch yield of the system model from its block runs.")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("runs", help="print the run names")
    commands.add_parser("simulate", help="block runs and leak, as a signoff command bench")

    build_parser = commands.add_parser("build", help="write a scratch copy with one element perturbed")
    build_parser.add_argument("run")
    build_parser.add_argument("folder")

    drive = commands.add_parser("drive", help="switch level, drive and lowered drive of a nominal run")
    drive.add_argument("run_folder")
    drive.add_argument("--gate-step", type=float, required=True, help="gate drive step, V")

    table = commands.add_parser("table", help="sensitivities, shares and the predicted record")
    table.add_argument("folder", help="folder of CORNER/RUN/run output folders")
    table.add_argument("--corners", required=True, help="corners, with commas")
    table.add_argument("--gate-step", type=float, required=True, help="gate drive step of the switch_op runs, V")
    table.add_argument("--record", action="append", required=True, metavar="CORNER:LEAST,MEAN,SIGMA",
                       help="the transistor record at one corner, dB")
    table.add_argument("--seed", type=int, default=PREDICTION_SEED)
    table.add_argument("--out", help="write the table here as well")
    arguments = parser.parse_args(argv)

    if arguments.command == "simulate":
        return print_figures("model_blocks", simulate)

    root = Path.cwd()

    def compute():
        if arguments.command == "runs":
            return "\n".join(classes.run_names()) + "\n"
        if arguments.command == "build":
            build(root, arguments.folder, arguments.run)
            return ""
        if arguments.command == "drive":
            return " ".join(f"{value:.6g}" for value in switch_drive(arguments.run_folder, arguments.gate_step)) + "\n"
        corners = [corner.strip() for corner in arguments.corners.split(",") if corner.strip()]
        records = dict(parse_record(text) for text in arguments.record)
        return yield_table(root, arguments.folder, corners, records, arguments.gate_step, arguments.seed)

    return print_table(f"spread {arguments.command}", compute, getattr(arguments, "out", None))


if __name__ == "__main__":
    sys.exit(main())
