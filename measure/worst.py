"""The larger of several figures that a run printed, under a new name."""

import argparse
import os
import re

from measure import waves


def figures(log_text, names):
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", log_text, re.MULTILINE | re.IGNORECASE)
        if not found:
            raise waves.MeasureError(f"the log has no {name}")
        try:
            values[name] = float(found[-1])
        except ValueError:
            raise waves.MeasureError(f"{name} reads {found[-1]}") from None
    return values


def largest(values):
    if not values:
        raise waves.MeasureError("no figures to compare")
    name = max(values, key=lambda key: values[key])
    return values[name], name


def run(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--figure", required=True)
    parser.add_argument("--log", help="default: $SIGNOFF_DIR/run.log")
    parser.add_argument("names", nargs="+")
    options = parser.parse_args(argv)
    log = options.log or os.path.join(os.environ.get("SIGNOFF_DIR", ""), "run.log")
    try:
        with open(log) as handle:
            text = handle.read()
    except OSError as error:
        raise waves.MeasureError(f"cannot read {log}: {error.strerror}") from error
    value, name = largest(figures(text, options.names))
    waves.report(options.figure, value)
    print(f"{options.figure}_from: {name}")


if __name__ == "__main__":
    waves.main_guard(run)
