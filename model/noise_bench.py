# ==============================================================================
#  noise_bench.py  --  model_noise bench: noise runs and the folded estimate
# ==============================================================================

import sys

import numpy as np

from model import blocks, noise, post, system
from model.cli import print_figures, signoff_run
from model.measure import NO_SIGNAL_FLOOR, MeasureError, gain_db


# The conversion gain is taken as chain_noise takes it, from a transient with
# the wanted tone at -30 dBm and ngspice's default tolerances. A second tone of
# the same level at 522 MHz lands at 12 MHz through the 3rd LO harmonic, on the
# side that the IF1 filter's quadrature suppresses, and checks the model there.
GAIN_WANTED_HZ = 188e6
CHECK_HZ       = 522e6
CHECK_HARMONIC = 3
GAIN_RELTOL    = 1e-3
GAIN_MINUTES   = 20

FRONT_HZ = np.union1d(noise.band_frequencies(blocks.LO_HZ), [CHECK_HZ])


# ---- decks -------------------------------------------------------------------

def label(hz):
    return f"{hz / 1e6:g}"


def fold_deck(header, netlist, parameters, state):
    """One static LO state: the output noise at 10 MHz with its device listing,
    then at every band frequency the noise at the I1 and Q1 pairs and an ac
    run of the model's taps."""
    name  = "_".join(state)
    taps  = " ".join(expression for _, expression in blocks.AC_TAPS)
    lines = [blocks.deck_head(f"model_noise {name}: static noise at the output and the IF1 filter",
                              header, netlist, parameters, state, tones=blocks.QUIET),
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             f"noise v(if2_p, if2_n) vt1p lin 1 {noise.IF2_HZ:g} {noise.IF2_HZ:g} 1",
             f"print all > static_{name}"]
    for hz in FRONT_HZ:
        for pair in ("i1", "q1"):
            lines += [f"noise v(xdut.{pair}_p, xdut.{pair}_n) vt1p lin 1 {hz:g} {hz:g} 1",
                      f"print all > {pair}_{name}_{label(hz)}"]
        lines += [f"ac lin 1 {hz:g} {hz:g}", f"wrdata fold_{name}_{label(hz)}.dat {taps}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ---- reading -----------------------------------------------------------------

def lo_harmonics(folder, vdd, harmonics=noise.HARMONICS):
    """c_n of each switch's on-time, in phase order, by harmonic."""
    return blocks.switch_coefficients(folder, vdd, harmonics)[1]


def read_runs(folder, gain):
    """The noise runs of every static state, gathered for noise.estimate."""
    static, i1_if1, i1_ppf1, q1_ppf1, i1_gain, front = [], [], [], [], [], []
    for state in system.STATES:
        name = "_".join(state)
        static.append(noise.read_noise(folder / f"static_{name}", noise.IF2_HZ))
        rows = {"if1": [], "ppf1": [], "q1": [], "gain": [], "front": []}
        for hz in FRONT_HZ:
            _, at_i1 = noise.read_noise(folder / f"i1_{name}_{label(hz)}", hz)
            _, at_q1 = noise.read_noise(folder / f"q1_{name}_{label(hz)}", hz)
            taps = blocks.read_ac(folder / f"fold_{name}_{label(hz)}.dat", [hz])
            if abs(taps["vin"][0]) < NO_SIGNAL_FLOOR * blocks.SOURCE_V:
                raise MeasureError(f"fold_{name}_{label(hz)}.dat: no signal at the IF1 pins")
            per_volt = np.array([taps[f"x_{phase}"][0] for phase in system.PHASES]) / taps["vin"][0]
            rows["if1"].append(sum(at_i1[block] for block in noise.IF1_SIDE))
            rows["ppf1"].append(at_i1["ppf1"])
            rows["q1"].append(at_q1["ppf1"])
            rows["gain"].append(per_volt[0] - per_volt[2])
            rows["front"].append(per_volt)
        i1_if1.append(rows["if1"])
        i1_ppf1.append(rows["ppf1"])
        q1_ppf1.append(rows["q1"])
        i1_gain.append(rows["gain"])
        front.append(rows["front"])
    return noise.Runs(front_hz=FRONT_HZ, static=static,
                      i1_power={"if1_side": np.array(i1_if1), "ppf1": np.array(i1_ppf1)},
                      q1_ppf1=np.array(q1_ppf1), i1_gain=np.array(i1_gain),
                      front=np.mean(np.array(front), axis=0), gain=gain)


def chain_gains(folder):
    """Conversion gain of the wanted tone, and the 3rd-harmonic gain in dB of
    the check tone, each at its own IF2 bin."""
    data  = post.load(folder / "chain_pair.dat", ("vin", "vout"))
    check_out_hz = abs(CHECK_HZ - CHECK_HARMONIC * blocks.LO_HZ)
    gain  = abs(post.tone(data, "vout", GAIN_WANTED_HZ - blocks.LO_HZ)) / abs(post.tone(data, "vin", GAIN_WANTED_HZ))
    check = gain_db(post.tone(data, "vout", check_out_hz), post.tone(data, "vin", CHECK_HZ))
    return gain, check


def model_check_db(model, coefficients, runs):
    front = system.at_frequency(runs.front_hz, runs.front, CHECK_HZ, "front-end transfer")
    return system.db(noise.harmonic_gain(model, coefficients[CHECK_HARMONIC], CHECK_HARMONIC, CHECK_HZ, front))


# ---- command line ------------------------------------------------------------

def main():
    def compute():
        folder, header, netlist, vdd = signoff_run()
        parameters = blocks.chain_parameters()

        # block runs of the model, the noise runs, and the chain's gain
        blocks.simulate(folder, header, netlist, parameters, vdd, ports=False)
        for state in system.STATES:
            blocks.run_deck(folder, "fold_" + "_".join(state), fold_deck(header, netlist, parameters, state),
                            minutes=10)
        blocks.run_deck(folder, "pair", blocks.pair_deck(header, netlist, parameters, GAIN_WANTED_HZ, CHECK_HZ,
                                                         GAIN_RELTOL), GAIN_MINUTES)

        model        = blocks.collect(folder, vdd, ports=False)
        coefficients = lo_harmonics(folder, vdd)
        gain, check  = chain_gains(folder)
        runs         = read_runs(folder, gain)
        predicted    = model_check_db(model, coefficients, runs)
        figures      = noise.estimate(model, coefficients, runs) + [
            ("h3_check_chain_db", check), ("h3_check_model_db", predicted),
            ("h3_check_delta_db", predicted - check)]
        return figures

    return print_figures("model_noise", compute)


if __name__ == "__main__":
    sys.exit(main())
