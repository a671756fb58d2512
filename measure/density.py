"""Bitstream density of a clocked run: the share of ones in a window of clocks."""

import argparse
import os

import numpy as np

from measure import waves


def density(bits):
    if len(bits) == 0:
        raise waves.MeasureError("no bits to count")
    return float(np.mean(bits))


def add_bit_arguments(parser, skip=0, count=None):
    """Options that say where the bitstream is and which clocks are read."""
    parser.add_argument("table", nargs="?", help="wrdata file (default: $SIGNOFF_DIR/bits.txt)")
    parser.add_argument("--clock", default="clk", help="differential clock column")
    parser.add_argument("--data", default="dout", help="differential output column")
    parser.add_argument("--offset", type=float, default=250e-12, help="read time after each rising clock edge")
    parser.add_argument("--skip", type=int, default=skip, help="clocks left out at the start")
    parser.add_argument("--start", type=float, default=0.0, help="first clock edge counted, in s")
    parser.add_argument("--count", type=int, default=count, required=count is None, help="clocks counted")


def parse(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    add_bit_arguments(parser)
    parser.add_argument("--name", default="density")
    return parser.parse_args(argv)


def table_path(given):
    if given:
        return given
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise waves.MeasureError("no table given and SIGNOFF_DIR is not set")
    return os.path.join(folder, "bits.txt")


def bits_of(options):
    table = waves.read_table(table_path(options.table))
    time = waves.column(table, "time")
    edges, bits = waves.sample_bits(time, waves.column(table, options.clock),
                                    waves.column(table, options.data), options.offset)
    edges, bits = edges[options.skip:], bits[options.skip:]
    return waves.window(edges, bits, options.start, options.count)


def run(argv):
    options = parse(argv)
    waves.report(options.name, density(bits_of(options)))


if __name__ == "__main__":
    waves.main_guard(run)
