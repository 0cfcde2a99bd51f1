#!/usr/bin/env python3
"""Compile and run the logic bench and the reset test in Icarus, and print their figures."""

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from ocarina import pattern  # noqa: E402

TABLE = ROOT / "tests/cases/model_table_typical.txt"
SOURCES = [ROOT / "rtl/ocarina_ctrl.sv", ROOT / "rtl/ocarina_model.sv"]

# top module, source and the line that only a finished run prints
BENCHES = [
    ("ocarina_logic_tb", ROOT / "benches/logic/ocarina_logic_tb.sv", "logic bench finished"),
    ("ocarina_reset_tb", ROOT / "benches/logic/ocarina_reset_tb.sv", "reset test finished"),
]


class BenchError(Exception):
    pass


def write_cycles(path):
    lines = []
    for cycle in pattern.cycles():
        word = 0 if cycle.word is None else cycle.word
        data = 0 if cycle.data is None else cycle.data
        lines.append(f"{cycle.kind} {word} {data:04x}")
    path.write_text("\n".join(lines) + "\n")


def kit_models():
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    folder = Path(pdk_root) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    models = [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]
    for model in models:
        if not model.is_file():
            raise BenchError(f"kit model {model} is missing")
    return models


def run(command, log):
    result = subprocess.run(command, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log}:\n{result.stdout}{result.stderr}")
    return result.stdout


def run_bench(top, source, finished, work, plusargs):
    binary = work / f"{top}.vvp"
    compile_command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-s", top, "-o", str(binary)]
    compile_command += [str(path) for path in kit_models() + SOURCES + [source]]
    run(compile_command, work / f"{top}.compile.log")

    output = run(["vvp", "-n", str(binary)] + plusargs, work / f"{top}.log")
    if finished not in output.splitlines():
        raise BenchError(f"{top} stopped before its end, see {work / (top + '.log')}:\n{output}")
    return [line for line in output.splitlines() if line != finished and "$finish called" not in line]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", type=Path, default=TABLE, help="the model's table of stage delays")
    arguments = parser.parse_args()

    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic")).resolve()
    work.mkdir(parents=True, exist_ok=True)

    try:
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise BenchError(f"{tool} is not installed")
        if not arguments.table.is_file():
            raise BenchError(f"table {arguments.table} is missing")

        cycles = work / "macro_cycles.txt"
        write_cycles(cycles)
        plusargs = [
            f"+ocarina_table={arguments.table.resolve()}",
            f"+cycles={cycles}",
            f"+period_ns={pattern.PERIOD_NS}",
            f"+clock_high_ns={pattern.CLOCK_HIGH_NS}",
            f"+input_delay_ns={pattern.INPUT_DELAY_NS}",
            f"+reset_release_ns={pattern.RESET_RELEASE_NS}",
            f"+first_edge_ns={pattern.FIRST_EDGE_NS}",
        ]

        # Figures are printed only once both benches have run to their end.
        lines = []
        for top, source, finished in BENCHES:
            lines += run_bench(top, source, finished, work, plusargs)
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
