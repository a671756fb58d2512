"""Largest npn collector-emitter voltage of a run.

The probe step walks the SPICE hierarchy below one instance and writes, for each npn13G2 it
finds, a behavioural source that follows its Vce and a .meas card on it. The worst step reads those measures back from the run's log and names the
device with the largest Vce.
"""

import argparse
import os
import re

from measure import waves

NPN_MODELS = {"npn13g2", "npn13g2l", "npn13g2v", "npn13g2_5t", "npn13g2l_5t", "npn13g2v_5t"}
MEASURE = re.compile(r"^\s*(vce_q\d+)\s*=\s*(\S+)", re.IGNORECASE)
LEGEND = re.compile(r"^\*\s*(vce_q\d+)\s+(\S+)\s*$", re.IGNORECASE)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def read_subcircuits(paths):
    """Each subcircuit as (ports, instances); an instance is (name, nodes, master)."""
    cells = {}
    current = None
    for path in paths:
        try:
            with open(path) as handle:
                text = handle.read()
        except OSError as error:
            raise waves.MeasureError(f"cannot read {path}: {error.strerror}") from error
        for line in logical_lines(text):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                if len(words) < 2:
                    raise waves.MeasureError(f"{path}: a .subckt line has no name")
                current = words[1].lower()
                ports = [word.lower() for word in words[2:] if "=" not in word]
                cells[current] = (ports, [])
            elif keyword == ".ends":
                current = None
            elif keyword.startswith("x") and current is not None:
                plain = [word.lower() for word in words[1:] if "=" not in word]
                if not plain:
                    raise waves.MeasureError(f"{path}: instance {words[0]} has no master")
                cells[current][1].append((keyword, plain[:-1], plain[-1]))
    return cells


def find_npn(cells, master, path, nets):
    """(device path, collector node, emitter node) for every npn below master."""
    if master not in cells:
        raise waves.MeasureError(f"subcircuit {master} is not in the netlists")
    ports, instances = cells[master]
    if len(ports) != len(nets):
        raise waves.MeasureError(f"{path} has {len(nets)} nodes for {len(ports)} ports of {master}")
    names = dict(zip(ports, nets))

    def node(net):
        if net in names:
            return names[net]
        if net in ("0", "gnd!"):
            return "0"
        return f"{path}.{net}"

    found = []
    for name, nodes, child in instances:
        mapped = [node(net) for net in nodes]
        if child in NPN_MODELS:
            if len(mapped) < 3:
                raise waves.MeasureError(f"{path}.{name} has too few terminals")
            found.append((f"{path}.{name}", mapped[0], mapped[2]))
        elif child in cells:
            found.extend(find_npn(cells, child, f"{path}.{name}", mapped))
    return found


def probe(netlists, master, instance, nets):
    cells = read_subcircuits(netlists)
    devices = find_npn(cells, master.lower(), instance.lower(), [net.lower() for net in nets])
    if not devices:
        raise waves.MeasureError(f"no npn below {instance}")
    lines = [f"* Written by measure/vce.py probe from the netlists of {master}; rebuilt by make."]
    for index, (device, collector, emitter) in enumerate(devices, start=1):
        lines.append(f"* vce_q{index:03d} {device}")
    # Each Vce is its own node, because .meas takes at most 99 par() expressions.
    for index, (device, collector, emitter) in enumerate(devices, start=1):
        lines.append(f"bvce_q{index:03d} vce_q{index:03d} 0 v=v({collector})-v({emitter})")
    lines.append(".save " + " ".join(f"v(vce_q{index:03d})" for index in range(1, len(devices) + 1)))
    for index in range(1, len(devices) + 1):
        lines.append(f".meas tran vce_q{index:03d} max v(vce_q{index:03d})")
    return "\n".join(lines) + "\n"


def worst(log_text, legend_text):
    legend = {}
    for line in legend_text.splitlines():
        match = LEGEND.match(line)
        if match:
            legend[match.group(1).lower()] = match.group(2)
    if not legend:
        raise waves.MeasureError("the probe file lists no device")
    values = {}
    for line in log_text.splitlines():
        match = MEASURE.match(line)
        if match:
            name = match.group(1).lower()
            try:
                values[name] = float(match.group(2))
            except ValueError:
                raise waves.MeasureError(f"{name} reads {match.group(2)}") from None
    missing = sorted(set(legend) - set(values))
    if missing:
        raise waves.MeasureError(f"{len(missing)} devices have no measure, first {legend[missing[0]]}")
    name = max(values, key=lambda key: values[key])
    return values[name], legend[name]


def run(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    steps = parser.add_subparsers(dest="step", required=True)
    make_probe = steps.add_parser("probe")
    make_probe.add_argument("--master", required=True)
    make_probe.add_argument("--instance", required=True)
    make_probe.add_argument("--nets", required=True, help="instance nodes, space separated")
    make_probe.add_argument("--output", required=True)
    make_probe.add_argument("netlists", nargs="+")
    read_worst = steps.add_parser("worst")
    read_worst.add_argument("--probe", required=True)
    read_worst.add_argument("--log", help="default: $SIGNOFF_DIR/run.log")
    options = parser.parse_args(argv)

    if options.step == "probe":
        text = probe(options.netlists, options.master, options.instance, options.nets.split())
        with open(options.output, "w") as handle:
            handle.write(text)
        return

    log = options.log or os.path.join(os.environ.get("SIGNOFF_DIR", ""), "run.log")
    try:
        with open(log) as handle:
            log_text = handle.read()
        with open(options.probe) as handle:
            legend_text = handle.read()
    except OSError as error:
        raise waves.MeasureError(f"cannot read {error.filename}: {error.strerror}") from error
    value, device = worst(log_text, legend_text)
    waves.report("vce_max_v", value)
    print(f"vce_worst_device: {device}")


if __name__ == "__main__":
    waves.main_guard(run)
