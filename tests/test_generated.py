"""Committed generated files match their generators."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
NETLISTS = ["ocarina_column", "ocarina_replica", "ocarina_rowdec", "ocarina_sram16x16"]


@pytest.mark.parametrize("name", NETLISTS)
def test_netlist_matches_generator(tmp_path, name):
    subprocess.run([sys.executable, "scripts/gen_netlists.py", str(tmp_path)], cwd=ROOT, check=True)
    assert (tmp_path / f"{name}.sp").read_text() == (ROOT / "spice" / f"{name}.sp").read_text()


def test_stimulus_matches_generator(tmp_path):
    output = tmp_path / "macro_stimulus.inc"
    subprocess.run([sys.executable, "scripts/make_stimulus.py", str(output)], cwd=ROOT, check=True)
    assert output.read_text() == (ROOT / "benches" / "macro_stimulus.inc").read_text()
