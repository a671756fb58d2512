"""Supply rejection read from the bitstream: the ripple tone referred to the input."""

import argparse

import numpy as np

from measure import density as density_tool
from measure import waves


def tone_amplitude(bits, frequency, clock_period, full_scale):
    """Peak input-referred amplitude, in V, of the tone at frequency in a 0/1 bitstream.

    A bit of one stands for +full_scale at the input and a bit of zero for -full_scale.
    """
    samples = (2.0 * np.asarray(bits, dtype=float) - 1.0) * full_scale
    count = len(samples)
    if count < 16:
        raise waves.MeasureError(f"{count} samples are too few")
    cycles = frequency * clock_period * count
    if cycles < 1.5:
        raise waves.MeasureError(f"the record holds only {cycles:.2f} periods of the tone")
    weights = np.hanning(count)
    samples = samples - np.sum(samples * weights) / np.sum(weights)
    phase = np.exp(-2j * np.pi * frequency * clock_period * np.arange(count))
    return 2.0 * abs(np.sum(samples * weights * phase)) / np.sum(weights)


def psrr_db(ripple, tone):
    if tone <= 0:
        raise waves.MeasureError("the tone reads zero")
    return 20.0 * np.log10(ripple / tone)


def run(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    density_tool.add_bit_arguments(parser, skip=64, count=400)
    parser.add_argument("--frequency", type=float, default=10e6)
    parser.add_argument("--period", type=float, default=500e-12)
    parser.add_argument("--full-scale", type=float, default=0.4)
    parser.add_argument("--ripple", type=float, default=0.05)
    parser.add_argument("--name", default="psrr_db")
    options = parser.parse_args(argv)
    bits = density_tool.bits_of(options)
    tone = tone_amplitude(bits, options.frequency, options.period, options.full_scale)
    waves.report("ripple_input_mv", tone * 1e3)
    waves.report(options.name, psrr_db(options.ripple, tone))


if __name__ == "__main__":
    waves.main_guard(run)
