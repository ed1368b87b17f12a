# ==============================================================================
#  bench.py  --  model bench: block runs, model and one chain run
# ==============================================================================

import argparse
import sys

import numpy as np

from model import blocks, post, system
from model.cli import print_figures, signoff_run


# The model is held to a chain run of its own at the bench pair (chain_tone's
# tones, or those signoff passes). Near 80 dB that pair sits on the solver's
# floor, which reltol 1e-4 puts about 10 dB under that of chain_tone's 3e-4. The
# band-edge pair rejects the image about 10 dB less, and its run is held at
# 3e-4, where its rejection moved by 0.01 dB against 1e-4 in a check run.
BENCH_RELTOL   = 1e-4
EDGE_WANTED_HZ = 192e6
EDGE_IMAGE_HZ  = 163e6
EDGE_RELTOL    = 3e-4
PAIR_MINUTES   = 30


def figures(model, chains, bench_pair):
    """Printed figures of the model, with its comparison against the chain runs
    at the bench pair and at the band edge where chains holds them."""
    wanted_hz, image_hz = bench_pair
    at_bench = system.pair_figures(model, wanted_hz, image_hz)
    at_edge  = system.pair_figures(model, EDGE_WANTED_HZ, EDGE_IMAGE_HZ)
    band     = system.band(model, blocks.IF_HZ)
    wanted   = system.chain_output(model, wanted_hz)
    image    = system.chain_output(model, image_hz)
    gain_i, phase_i = system.front_iq_error(model, wanted_hz)
    lines = []
    if "bench" in chains:
        chain = chains["bench"]
        lines += [("ir_delta_db",          abs(at_bench["ir_db"] - chain["ir_db"])),
                  ("chain_ir_db",          chain["ir_db"]),
                  ("chain_wanted_gain_db", chain["wanted_gain_db"]),
                  ("chain_image_gain_db",  chain["image_gain_db"])]
    if "edge" in chains:
        chain = chains["edge"]
        lines += [("edge_ir_delta_db",          abs(at_edge["ir_db"] - chain["ir_db"])),
                  ("edge_chain_ir_db",          chain["ir_db"]),
                  ("edge_chain_wanted_gain_db", chain["wanted_gain_db"]),
                  ("edge_chain_image_gain_db",  chain["image_gain_db"])]
    lines += [("bench_ir_db",         at_bench["ir_db"]),
              ("gain_db",             at_bench["wanted_gain_db"]),
              ("image_gain_db",       at_bench["image_gain_db"]),
              ("edge_ir_db",          at_edge["ir_db"]),
              ("edge_wanted_gain_db", at_edge["wanted_gain_db"]),
              ("edge_image_gain_db",  at_edge["image_gain_db"]),
              ("band_ir_min_db",      min(row[1] for row in band)),
              ("front_iq_gain_db",    gain_i),
              ("front_iq_phase_deg",  phase_i),
              ("lo_quadrature_deg",   system.lo_quadrature_error_deg(model)),
              ("lo_duty_min",         float(np.min(model.duty))),
              ("lo_duty_max",         float(np.max(model.duty))),
              ("mix_image_dbc",       system.image_in_passing_dbc(wanted["mixer"], image["mixer"])),
              ("filter_image_dbc",    system.image_in_passing_dbc(wanted["filter"], image["filter"])),
              ("pre_iq_gain_pct",     100 * system.pre_iq_gain_error(model, abs(wanted_hz - model.lo_hz))),
              ("filter_rejection_9mhz_db", system.sequence_rejection_db(
                  system.at_frequency(model.if_hz, model.filter, 9e6, "IF2 filter transfer")))]
    return lines, band


def write_band(path, band):
    with open(path, "w") as handle:
        handle.write("f_mhz,ir_db,wanted_gain_db,image_gain_db\n")
        for f, ir, wanted, image in band:
            handle.write(f"{f / 1e6:g},{ir:.4f},{wanted:.4f},{image:.4f}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.bench",
                                     description="Simulate the blocks, evaluate the model and "
                                                 "compare it with one chain run.")
    parser.add_argument("--no-chain", action="store_true",
                        help="leave out the chain run and print the model's figures only")
    arguments = parser.parse_args(argv)

    def compute():
        folder, header, netlist, vdd = signoff_run()
        parameters = blocks.chain_parameters()
        bench_pair = (parameters["ft1"], parameters["ft2"])

        # block runs and the model
        blocks.simulate(folder, header, netlist, parameters, vdd)
        model = blocks.collect(folder, vdd)

        # the chain at the bench pair and at the band edge
        chains = {}
        if not arguments.no_chain:
            for name, pair, reltol in (("bench", bench_pair, BENCH_RELTOL),
                                       ("edge", (EDGE_WANTED_HZ, EDGE_IMAGE_HZ), EDGE_RELTOL)):
                deck = blocks.pair_deck(header, netlist, parameters, *pair, reltol, data=f"chain_{name}.dat")
                blocks.run_deck(folder, f"pair_{name}", deck, PAIR_MINUTES)
                data = post.load(folder / f"chain_{name}.dat", ("vin", "vout"))
                chains[name] = post.tone_pair(data, *pair)

        lines, band = figures(model, chains, bench_pair)
        write_band(folder / "model_band.csv", band)
        return lines

    return print_figures("model bench", compute)


if __name__ == "__main__":
    sys.exit(main())
