"""The thermal nodesets of int1_ac name every npn in its circuit, and no device that is gone.

int1_ac starts each npn's self-heating node at ambient. A nodeset on a node that does not exist is
only a warning in ngspice, so a renamed or added device would drop out of the list unseen.
"""

import glob
import os
import re

from measure import vce

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NODESET = re.compile(r"v\(([^)\s]+)\.t\)\s*=\s*0(?![\w.])", re.IGNORECASE)


def thermal_nodesets(text):
    names = []
    for line in vce.logical_lines(text):
        if line.lower().startswith(".nodeset"):
            names.extend(name.lower() for name in NODESET.findall(line))
    return names


def compare(deck_text, netlists, tmp_path):
    """(devices without a nodeset, nodesets without a device) of one deck."""
    # The deck's top level is read as one subcircuit, so the hierarchy walk finds its devices too.
    wrapped = tmp_path / "deck.spice"
    wrapped.write_text(".subckt deck\n" + deck_text.replace("\n.end\n", "\n") + "\n.ends deck\n")
    cells = vce.read_subcircuits(list(netlists) + [str(wrapped)])
    devices = {path.split(".", 1)[1] for path, _, _ in vce.find_npn(cells, "deck", "top", [])}
    listed = thermal_nodesets(deck_text)
    assert len(listed) == len(set(listed)), "a device is listed twice"
    return devices - set(listed), set(listed) - devices


def test_int1_ac_starts_every_npn_at_ambient(tmp_path):
    netlists = sorted(glob.glob(os.path.join(ROOT, "build", "xschem", "*.spice")))
    assert netlists, "the leaf netlists are not built (make all)"
    with open(os.path.join(ROOT, "benches", "int1_ac.sp")) as handle:
        text = handle.read()
    assert len(thermal_nodesets(text)) == 39
    assert compare(text, netlists, tmp_path) == (set(), set())


def test_reader_takes_ambient_nodesets_only():
    text = ".nodeset v(xa.xq1.t)=0 v(xa.xq2.t)=0\n+ v(xq3.t)=0\n.nodeset v(xqb.t)=0.5 v(xqc.t)=0e1\n* .nodeset v(xc.t)=0\n"
    assert thermal_nodesets(text) == ["xa.xq1", "xa.xq2", "xq3"]


def test_compare_names_a_missing_and_a_stale_device(tmp_path):
    cell = tmp_path / "cell.spice"
    cell.write_text(".subckt pair c1 c2 b e\nXQ1 c1 b e 0 npn13G2 Nx=1\nXQ2 c2 b e 0 npn13G2 Nx=1\n.ends pair\n")
    deck = "title\nX1 a b c d pair\nXQtop a b 0 0 npn13G2 Nx=1\n.nodeset v(x1.xq1.t)=0 v(x1.xq9.t)=0\n.end\n"
    assert compare(deck, [str(cell)], tmp_path) == ({"x1.xq2", "xqtop"}, {"x1.xq9"})
    listed_twice = deck.replace("v(x1.xq9.t)=0", "v(x1.xq1.t)=0")
    try:
        compare(listed_twice, [str(cell)], tmp_path)
    except AssertionError:
        pass
    else:
        raise AssertionError("a device listed twice was not caught")
