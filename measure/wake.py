"""Wake bench figures: density of the 64 clocks after 200 ns from wake, and the largest Vce."""

import argparse
import os

from measure import density as density_tool
from measure import vce, waves


def run(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--probe", required=True)
    parser.add_argument("--folder", help="default: $SIGNOFF_DIR")
    parser.add_argument("--wake", type=float, default=20e-9, help="time enable rises, in s")
    parser.add_argument("--after", type=float, default=200e-9)
    parser.add_argument("--count", type=int, default=64)
    options = parser.parse_args(argv)
    folder = options.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise waves.MeasureError("no folder given and SIGNOFF_DIR is not set")

    bits = density_tool.bits_of(density_tool.parse([
        os.path.join(folder, "bits.txt"), "--start", repr(options.wake + options.after),
        "--count", str(options.count)]))
    waves.report("density", density_tool.density(bits))

    try:
        with open(os.path.join(folder, "run.log")) as handle:
            log_text = handle.read()
        with open(options.probe) as handle:
            legend_text = handle.read()
    except OSError as error:
        raise waves.MeasureError(f"cannot read {error.filename}: {error.strerror}") from error
    value, device = vce.worst(log_text, legend_text)
    waves.report("vce_max_v", value)
    print(f"vce_worst_device: {device}")


if __name__ == "__main__":
    waves.main_guard(run)
