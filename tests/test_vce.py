import os
import subprocess
import sys

import pytest

from measure import vce, waves

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASE = os.path.join(ROOT, "tests", "cases", "vce_hierarchy.spice")


def test_probe_resolves_ports_and_inner_nets():
    text = vce.probe([CASE], "top", "xdut", ["vdd", "0", "inp", "inn", "op", "on"])
    assert "* vce_q001 xdut.x1.xq1" in text
    assert "bvce_q001 vce_q001 0 v=v(on)-v(xdut.mid)" in text
    assert "bvce_q002 vce_q002 0 v=v(op)-v(xdut.mid)" in text
    assert "bvce_q003 vce_q003 0 v=v(xdut.mid)-v(0)" in text
    assert ".meas tran vce_q003 max v(vce_q003)" in text
    assert "vce_q004" not in text
    assert ".save v(vce_q001) v(vce_q002) v(vce_q003)" in text


def legend():
    return vce.probe([CASE], "top", "xdut", ["vdd", "0", "inp", "inn", "op", "on"])


def test_worst_picks_largest_in_either_order():
    first = "vce_q001 = 1.2\nvce_q002 = 1.6\nvce_q003 = 0.4\n"
    second = "vce_q001 = 1.6\nvce_q002 = 1.2\nvce_q003 = 0.4\n"
    assert vce.worst(first, legend()) == (1.6, "xdut.x1.xq2")
    assert vce.worst(second, legend()) == (1.6, "xdut.x1.xq1")


def test_worst_takes_last_device_too():
    log = "vce_q001 = 0.9\nvce_q002 = 1.0\nvce_q003 = 1.45\n"
    assert vce.worst(log, legend()) == (1.45, "xdut.xq3")


def test_missing_measure_fails():
    with pytest.raises(waves.MeasureError):
        vce.worst("vce_q001 = 1.2\nvce_q003 = 0.4\n", legend())


def test_garbled_measure_fails():
    with pytest.raises(waves.MeasureError):
        vce.worst("vce_q001 = 1.2\nvce_q002 = failed\nvce_q003 = 0.4\n", legend())


def test_unknown_master_fails():
    with pytest.raises(waves.MeasureError):
        vce.probe([CASE], "nothing", "xdut", ["a"])


def test_port_count_mismatch_fails():
    with pytest.raises(waves.MeasureError):
        vce.probe([CASE], "top", "xdut", ["vdd", "0"])


def test_command_fails_without_log(tmp_path):
    probe_file = tmp_path / "probe.spice"
    probe_file.write_text(legend())
    result = subprocess.run([sys.executable, "-m", "measure.vce", "worst", "--probe", str(probe_file),
                             "--log", str(tmp_path / "none.log")], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "vce_max_v" not in result.stdout
