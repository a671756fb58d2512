import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def test_sequencer_unit_bench(tmp_path):
    assert shutil.which("iverilog"), "iverilog is needed for the sequencer test"
    image = tmp_path / "sequencer_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "rtl/sequencer.sv",
                    "tests/sequencer_tb.sv"], cwd=ROOT, check=True)
    result = subprocess.run(["vvp", "-n", str(image)], cwd=ROOT, capture_output=True, text=True,
                            timeout=60)
    found = re.search(r"^failures = (\d+)$", result.stdout, re.MULTILINE)
    assert found, result.stdout + result.stderr
    assert int(found.group(1)) == 0, result.stdout
