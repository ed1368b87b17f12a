# ==============================================================================
#  fingers.py  --  merge parallel gate fingers of an extracted netlist
# ==============================================================================

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path


MOSFET_MODEL  = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
PASSIVE_MODEL = re.compile(r"^sky130_fd_pr__(res|cap)_\w+$")
SIZES         = ("ad", "pd", "as", "ps", "w", "l")


class NetlistError(Exception):
    pass


@dataclass
class Finger:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    sizes: dict


@dataclass
class Device:
    first: Finger
    fingers: list = field(default_factory=list)

    def add(self, finger):
        self.fingers.append(finger)

    def line(self):
        drain, source = self.first.drain, self.first.source
        totals = dict.fromkeys(("ad", "pd", "as", "ps"), 0.0)
        for finger in self.fingers:
            flipped = finger.drain != drain
            drain_side = ("as", "ps") if flipped else ("ad", "pd")
            source_side = ("ad", "pd") if flipped else ("as", "ps")
            totals["ad"] += finger.sizes[drain_side[0]]
            totals["pd"] += finger.sizes[drain_side[1]]
            totals["as"] += finger.sizes[source_side[0]]
            totals["ps"] += finger.sizes[source_side[1]]
        # Written as one finger with m copies, because W and nf of the whole do not
        # simulate as the separate fingers in the kit's model (0.2 dB less gain in
        # mixer_core_gain). mult keeps the mismatch sigma of the summed area.
        count = len(self.fingers)
        first = self.first
        values = " ".join(f"{key}={number(totals[key] / count)}" for key in ("ad", "pd", "as", "ps"))
        return (f"{first.name} {drain} {first.gate} {source} {first.bulk} {first.model} "
                f"{values} w={number(first.sizes['w'])} l={number(first.sizes['l'])} "
                f"mult={count} m={count}")


def number(value):
    return f"{value:.10g}"


# ---- parsing -------------------------------------------------------------------

def parse_finger(tokens, where):
    if len(tokens) != 6 + len(SIZES):
        raise NetlistError(f"{where}: a MOSFET needs four nodes, a model and {', '.join(SIZES)}")
    name, drain, gate, source, bulk, model = tokens[:6]
    sizes = {}
    for token in tokens[6:]:
        key, equals, text = token.partition("=")
        key = key.lower()
        if not equals or key not in SIZES or key in sizes:
            raise NetlistError(f"{where}: unexpected parameter '{token}'")
        # Magic writes a value of 1000 or more with a k, as it does for the
        # junction sums that it puts on one dummy of a large ground node.
        scale = 1e3 if text[-1:].lower() == "k" else 1.0
        try:
            sizes[key] = float(text[:-1] if scale != 1.0 else text) * scale
        except ValueError:
            raise NetlistError(f"{where}: '{token}' is not a plain number") from None
    return Finger(name, drain, gate, source, bulk, model, sizes)


def model_of(tokens):
    names = [token for token in tokens[1:] if "=" not in token]
    return names[-1] if names else ""


# ---- merging -------------------------------------------------------------------

def merge(text, source="netlist"):
    """Return the netlist with parallel fingers merged, and counts of what was done."""
    lines = text.splitlines()
    if not any(line.strip() for line in lines):
        raise NetlistError(f"{source}: empty")

    output = []
    devices = {}
    counts = {"fingers": 0, "devices": 0, "dummies": 0}
    subckt = ends = 0

    for index, line in enumerate(lines, start=1):
        where = f"{source}:{index}"
        stripped = line.strip()
        head = stripped[:1].lower()

        if not stripped or head == "*":
            output.append(line)
            continue

        if head == ".":
            directive = stripped.split()[0].lower()
            if directive == ".subckt" and subckt == 0 and ends == 0:
                subckt += 1
            elif directive == ".ends" and subckt == 1 and ends == 0:
                ends += 1
            else:
                raise NetlistError(f"{where}: unexpected '{directive}'")
            output.append(line)
            continue

        if subckt != 1 or ends != 0:
            raise NetlistError(f"{where}: element outside the .subckt")

        if head in ("c", "r"):
            if len(stripped.split()) < 4:
                raise NetlistError(f"{where}: '{stripped}' has too few fields")
            output.append(line)
            continue

        if head != "x":
            raise NetlistError(f"{where}: cannot read '{stripped}'")

        tokens = stripped.split()
        model = model_of(tokens)
        if PASSIVE_MODEL.match(model):
            output.append(line)
            continue
        if not MOSFET_MODEL.match(model):
            raise NetlistError(f"{where}: unknown model '{model}'")

        finger = parse_finger(tokens, where)
        counts["fingers"] += 1

        # dummy with every terminal on one net
        if len({finger.drain, finger.gate, finger.source, finger.bulk}) == 1:
            counts["dummies"] += 1
            continue

        # fingers may be drawn flipped, so drain and source are an unordered pair
        key = (finger.model, finger.gate, finger.bulk, finger.sizes["l"], finger.sizes["w"],
               frozenset((finger.drain, finger.source)))
        if key not in devices:
            devices[key] = Device(finger)
            output.append(devices[key])
        devices[key].add(finger)

    if subckt != 1 or ends != 1:
        raise NetlistError(f"{source}: needs exactly one .subckt and its .ends")

    counts["devices"] = len(devices)
    text = "\n".join(item.line() if isinstance(item, Device) else item for item in output)
    return text + "\n", counts


# ---- command line --------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Merge parallel gate fingers of an extracted netlist.")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--out", type=Path, required=True)
    arguments = parser.parse_args(argv)

    try:
        text = arguments.netlist.read_text()
        merged, counts = merge(text, str(arguments.netlist))
    except (OSError, UnicodeDecodeError, NetlistError) as error:
        print(f"fingers: {error}", file=sys.stderr)
        return 1

    lines = merged.splitlines()
    first = 1 if lines and lines[0].startswith("*") else 0
    lines.insert(first, f"* parallel fingers merged by model.fingers from {arguments.netlist}")
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    arguments.out.write_text("\n".join(lines) + "\n")
    print(f"fingers: {counts['fingers']} fingers -> {counts['devices']} devices, "
          f"{counts['dummies']} dummies dropped")
    return 0


if __name__ == "__main__":
    sys.exit(main())
