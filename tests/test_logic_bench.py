"""Run script of the logic bench: the macro's cycles, and no figure from a run that failed."""

import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

from ocarina import pattern

ROOT = Path(__file__).resolve().parents[1]
RUN = ROOT / "benches/logic/run.py"
TABLE = ROOT / "tests/cases/model_table_typical.txt"


def load_run_script():
    spec = importlib.util.spec_from_file_location("logic_run", RUN)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run_bench(tmp_path, table):
    assert shutil.which("iverilog"), "iverilog is not on PATH"
    assert shutil.which("vvp"), "vvp is not on PATH"
    return subprocess.run(
        [sys.executable, str(RUN), "--table", str(table)],
        cwd=ROOT, capture_output=True, text=True, env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)),
    )


def test_cycles_follow_the_macro_pattern(tmp_path):
    path = tmp_path / "cycles.txt"
    load_run_script().write_cycles(path)
    lines = path.read_text().splitlines()
    assert len(lines) == pattern.CYCLE_COUNT == 65
    assert lines[0] == f"write 0 {pattern.checkerboard(0):04x}"
    assert lines[48] == "idle 0 0000"
    assert lines[49] == f"read 15 {pattern.inverse(pattern.checkerboard(15)):04x}"
    assert sum(line.startswith("read ") for line in lines) == 32


def test_typical_table_passes(tmp_path):
    result = run_bench(tmp_path, TABLE)
    assert result.returncode == 0, result.stderr
    assert "bench_failures = 0" in result.stdout.splitlines()
    assert "reset_unknown_outputs = 0" in result.stdout.splitlines()


def test_short_table_gives_no_figure(tmp_path):
    table = tmp_path / "short_table.txt"
    table.write_text("\n".join(TABLE.read_text().splitlines()[:12]) + "\n")
    result = run_bench(tmp_path, table)
    assert result.returncode != 0
    assert "=" not in result.stdout
