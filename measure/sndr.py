"""In-band SNDR of a short bitstream record, from a Hann-windowed spectrum."""

import argparse
import os

import numpy as np

from measure import density as density_tool
from measure import waves

SIGNAL_HALF_WIDTH = 2    # Hann main lobe, bins each side
DC_BINS = 3              # bins 0..2 hold the window's DC leakage


def sndr_db(bits, signal_bin, band_bins):
    """SNDR in dB of a 0/1 bitstream, signal at signal_bin, band of band_bins bins."""
    samples = 2.0 * np.asarray(bits, dtype=float) - 1.0
    count = len(samples)
    if count < 4 * band_bins:
        raise waves.MeasureError(f"{count} samples are too few for a band of {band_bins} bins")
    if not DC_BINS + SIGNAL_HALF_WIDTH <= signal_bin <= band_bins - SIGNAL_HALF_WIDTH:
        raise waves.MeasureError(f"signal bin {signal_bin} is not inside the band")
    power = np.abs(np.fft.rfft(samples * np.hanning(count))) ** 2
    signal_bins = np.arange(signal_bin - SIGNAL_HALF_WIDTH, signal_bin + SIGNAL_HALF_WIDTH + 1)
    noise_bins = [k for k in range(DC_BINS, band_bins + 1) if k not in set(signal_bins)]
    signal = power[signal_bins].sum()
    noise = power[noise_bins].sum()
    if noise <= 0 or signal <= 0:
        raise waves.MeasureError("the spectrum has no signal or no noise")
    return 10.0 * np.log10(signal / noise)


def run(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    density_tool.add_bit_arguments(parser, count=1024)
    parser.add_argument("--signal-bin", type=int, required=True)
    parser.add_argument("--osr", type=int, default=32)
    parser.add_argument("--name", default="sndr_db")
    parser.add_argument("--simulated-clocks", type=int, help="clocks of the whole run, for its speed")
    options = parser.parse_args(argv)
    bits = density_tool.bits_of(options)
    band_bins = options.count // (2 * options.osr)
    waves.report(options.name, sndr_db(bits, options.signal_bin, band_bins))
    waves.report("clocks", len(bits))
    if options.simulated_clocks:
        log = os.path.join(os.environ.get("SIGNOFF_DIR", ""), "run.log")
        try:
            with open(log) as handle:
                seconds = waves.analysis_seconds(handle.read())
        except OSError as error:
            raise waves.MeasureError(f"cannot read {log}: {error.strerror}") from error
        waves.report("cpu_s", seconds)
        waves.report("seconds_per_clock", seconds / options.simulated_clocks)


if __name__ == "__main__":
    waves.main_guard(run)
