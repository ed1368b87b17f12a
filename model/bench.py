# ==============================================================================
#  bench.py  --  model bench: block runs, model and one chain run
# ==============================================================================

import argparse
import sys

import numpy as np

from model import blocks, post, system
from model.cli import print_figures, signoff_run


# The chain run that the model is held to. Near 80 dB the 10 and 9 MHz pair of
# chain_tone sits on the solver's floor, so this pair lies at the band edge,
# where the image is rejected about 10 dB less. In a check run there the
# rejection moved by 0.01 dB between reltol 3e-4 and 1e-4.
PAIR_WANTED_HZ = 192e6
PAIR_IMAGE_HZ  = 163e6
PAIR_RELTOL    = 3e-4
PAIR_MINUTES   = 20

BENCH_WANTED_HZ = 188e6
BENCH_IMAGE_HZ  = 169e6


def figures(model, chain):
    """Printed figures of the model against the chain run at the same pair, or
    of the model alone when chain is None."""
    at_pair  = system.pair_figures(model, PAIR_WANTED_HZ, PAIR_IMAGE_HZ)
    at_bench = system.pair_figures(model, BENCH_WANTED_HZ, BENCH_IMAGE_HZ)
    band     = system.band(model, blocks.IF_HZ)
    wanted   = system.chain_output(model, BENCH_WANTED_HZ)
    image    = system.chain_output(model, BENCH_IMAGE_HZ)
    gain_i, phase_i = system.front_iq_error(model, BENCH_WANTED_HZ)
    lines = []
    if chain is not None:
        lines += [("ir_delta_db",          abs(at_pair["ir_db"] - chain["ir_db"])),
                  ("chain_ir_db",          chain["ir_db"]),
                  ("chain_wanted_gain_db", chain["wanted_gain_db"]),
                  ("chain_image_gain_db",  chain["image_gain_db"])]
    lines += [("ir_db",              at_pair["ir_db"]),
              ("wanted_gain_db",     at_pair["wanted_gain_db"]),
              ("image_gain_db",      at_pair["image_gain_db"]),
              ("band_ir_min_db",     min(row[1] for row in band)),
              ("bench_ir_db",        at_bench["ir_db"]),
              ("gain_db",            at_bench["wanted_gain_db"]),
              ("front_iq_gain_db",   gain_i),
              ("front_iq_phase_deg", phase_i),
              ("lo_quadrature_deg",  system.lo_quadrature_error_deg(model)),
              ("lo_duty_min",        float(np.min(model.duty))),
              ("lo_duty_max",        float(np.max(model.duty))),
              ("mix_image_dbc",      system.image_in_passing_dbc(wanted["mixer"], image["mixer"])),
              ("filter_image_dbc",   system.image_in_passing_dbc(wanted["filter"], image["filter"])),
              ("pre_iq_gain_pct",    100 * system.pre_iq_gain_error(model, 10e6)),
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

        # block runs and the model
        blocks.simulate(folder, header, netlist)
        model = blocks.collect(folder, vdd)

        # the chain at the same pair
        chain = None
        if not arguments.no_chain:
            blocks.run_deck(folder, "pair", blocks.pair_deck(header, netlist, PAIR_WANTED_HZ,
                                                             PAIR_IMAGE_HZ, PAIR_RELTOL), PAIR_MINUTES)
            data  = post.load(folder / "chain_pair.dat", ("vin", "vout"))
            chain = post.tone_pair(data, PAIR_WANTED_HZ, PAIR_IMAGE_HZ)

        lines, band = figures(model, chain)
        write_band(folder / "model_band.csv", band)
        return lines

    return print_figures("model bench", compute)


if __name__ == "__main__":
    sys.exit(main())
