"""Reading of ngspice wrdata tables and sampling of the clocked bitstream."""

import math
import re
import sys

import numpy as np


class MeasureError(Exception):
    pass


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from error
    if not header or not rows:
        raise MeasureError(f"{path} holds no table")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path} has a line that is not numbers") from error
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path} has rows that do not match its {len(header)} names")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    names = [name.lower() for name in header]
    return {name: data[:, index] for index, name in enumerate(names)}


def column(table, name):
    try:
        return table[name.lower()]
    except KeyError:
        raise MeasureError(f"no column {name} in the table") from None


def rising_crossings(time, signal):
    """Times where signal crosses zero going up, linearly interpolated."""
    below = signal[:-1] < 0
    above = signal[1:] >= 0
    index = np.nonzero(below & above)[0]
    fraction = -signal[index] / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample_bits(time, clock, data, offset):
    """One bit for each rising clock edge, read at edge + offset (1 where data > 0)."""
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not rise")
    edges = rising_crossings(time, clock)
    edges = edges[edges + offset <= time[-1]]
    if len(edges) == 0:
        raise MeasureError("the clock has no rising edge")
    values = np.interp(edges + offset, time, data)
    return edges, (values > 0).astype(int)


def window(edges, bits, start, count):
    """The first count bits whose clock edge is at or after start."""
    chosen = bits[edges >= start][:count]
    if len(chosen) < count:
        raise MeasureError(f"only {len(chosen)} of {count} clocks after {start:g} s")
    return chosen


def report(name, value):
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def main_guard(run):
    try:
        run(sys.argv[1:])
    except MeasureError as error:
        print(f"measure error: {error}", file=sys.stderr)
        sys.exit(1)


def analysis_seconds(log_text):
    """The CPU time that ngspice's 'rusage time' printed in a run's log."""
    found = re.findall(r"Total analysis time \(seconds\) = (\S+)", log_text)
    if not found:
        raise MeasureError("the log has no analysis time")
    try:
        return float(found[-1])
    except ValueError:
        raise MeasureError(f"analysis time reads {found[-1]}") from None
