#!/usr/bin/env python3
"""Model bench: block runs, the model's table, the model in Icarus and one transistor read."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from ocarina.measure import MeasureError, format_figure, supply_voltage  # noqa: E402
from ocarina.measure import model  # noqa: E402
from ocarina.model_stimulus import (  # noqa: E402
    DEFAULT_CODE, LogicPlan, MacroReadPlan, NetlistError, ReplicaPlan, seed_lines, storage_node, subcircuit_body,
)
from ocarina.waveform import RawFileError, read_raw  # noqa: E402

BENCHES = ROOT / "benches"
CTRL_NETLIST = ROOT / "build/flow/ocarina_ctrl.spice"
MACRO_TOP = ROOT / "build/bench/macro_top.inc"
RTL = [ROOT / "rtl/ocarina_ctrl.sv", ROOT / "rtl/ocarina_model.sv", BENCHES / "model_tb.sv"]
BLOCKS = ("ocarina_column", "ocarina_replica", "ocarina_rowdec", "ocarina_bitcell")
COLUMNS = 16

# ngspice reports these and still exits 0
SPICE_FAILURES = re.compile(
    r"^(Error|ERROR)\b|[Tt]imestep too small|singular matrix|aborted|simulation interrupted", re.M)


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def kit_cells():
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    return pdk / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def kit_rest(netlist, folder):
    """The kit's plain cell library less every cell that signoff's netlist defines.

    The routed logic's cells reach this bench as C-only extractions of the kit's layouts in
    $SIGNOFF_NETLIST, so the plain library supplies only the bench's own drivers and loads.
    """
    defined = {name.lower() for name in re.findall(r"^\.subckt\s+(\S+)", netlist, re.M | re.I)}
    kept, keep = [], True
    for line in kit_cells().read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            keep = words[1].lower() not in defined
        if keep:
            kept.append(line)
        if words and words[0].lower() == ".ends":
            keep = True
    path = folder / "kit_rest.spice"
    path.write_text("\n".join(kept) + "\n")
    return path


def kit_verilog():
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    folder = pdk / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    return [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]


def deck(title, body, includes, extra=()):
    lines = [f"* {title}"] + [f".include {path}" for path in includes] + list(extra)
    return "\n".join(lines) + "\n" + body + ".end\n"


def start_spice(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    output = open(folder / f"{name}.log", "w")
    process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    return process, output, name


def finish_spice(folder, run, raw):
    process, output, name = run
    returncode = process.wait()
    output.close()
    log = folder / f"{name}.log"
    report = log.read_text(errors="replace")
    if returncode != 0:
        raise BenchError(f"ngspice exited with {returncode} on {name}.sp, see {log.name}")
    failure = SPICE_FAILURES.search(report)
    if failure:
        raise BenchError(f"ngspice reported '{failure.group(0)}' on {name}.sp, see {log.name}")
    try:
        return read_raw(folder / raw)
    except RawFileError as exc:
        raise BenchError(str(exc)) from None


def finish_spice_quietly(run):
    process, output, _ = run
    process.wait()
    output.close()


def run_spice(folder, name, text, raw):
    return finish_spice(folder, start_spice(folder, name, text), raw)


def run_model(folder, table):
    binary = folder / "model_tb.vvp"
    compile_log = folder / "model_iverilog.log"
    sources = [str(path) for path in kit_verilog() + RTL]
    with open(compile_log, "w") as output:
        result = subprocess.run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-s", "model_tb",
                                 "-o", str(binary)] + sources, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed, see {compile_log.name}")
    result = subprocess.run(["vvp", "-n", str(binary), f"+ocarina_table={table}"], cwd=folder,
                            capture_output=True, text=True)
    (folder / "model_tb.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or result.stderr.strip():
        raise BenchError("the model's testbench failed, see model_tb.log")
    return model.model_reads(result.stdout)


def measure():
    folder = Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist_path = environment("SIGNOFF_NETLIST")
    corner = environment("SIGNOFF_CORNER")
    vdd = supply_voltage()
    netlist = Path(netlist_path).read_text()
    for name in BLOCKS:
        subcircuit_body(netlist, name)
    for path in (CTRL_NETLIST, MACRO_TOP, kit_cells()):
        if not path.is_file():
            raise BenchError(f"{path} is missing (make build)")
    blocks = [header, netlist_path, kit_rest(netlist, folder)]
    figures = {}

    # The transistor read needs nothing from the block runs, so it runs beside them, each on one
    # thread, which takes its time off the bench's wall time.
    read_plan = MacroReadPlan()
    top = ["* the macro's blocks at the top level, from build/bench/macro_top.inc without its supply probes"]
    top += [line for line in MACRO_TOP.read_text().splitlines() if not line.startswith(("*", ".probe"))]
    columns = [f"xcol{column}" for column in range(COLUMNS)]
    extra = top + seed_lines(netlist, columns) + [read_plan.text()]
    text = deck(f"model bench, transistor read at {corner}", (BENCHES / "model_read.inc").read_text(),
                blocks + [CTRL_NETLIST], extra)
    read_run = start_spice(folder, "model_read", text)
    try:
        # replica block run
        plan = ReplicaPlan()
        # the written cell's nodes and the read-current cell's read side, under names the deck saves
        probes = [
            f"ecell_q cell_q 0 {storage_node(netlist, 'xcol', 5, 'q')} 0 1",
            f"ecell_qb cell_qb 0 {storage_node(netlist, 'xcol', 5, 'qb')} 0 1",
            "eread_q read_q 0 xread_cell.q 0 1",
        ]
        extra = seed_lines(netlist, ["xcol"]) + [".ic v(xread_cell.qb)=0.3"] + probes + [plan.text()]
        text = deck(f"model bench, replica block run at {corner}", (BENCHES / "model_replica.inc").read_text(),
                    blocks, extra)
        table, block = model.replica_table(run_spice(folder, "model_replica", text, "model_replica.raw"), vdd, plan)
        figures |= block

        # logic block run
        plan = LogicPlan()
        text = deck(f"model bench, logic block run at {corner}", (BENCHES / "model_logic.inc").read_text(),
                    blocks + [CTRL_NETLIST], [plan.text()])
        table |= model.logic_table(run_spice(folder, "model_logic", text, "model_logic.raw"), vdd, plan)

        # the model, from the table of this corner
        table_path = folder / "model_table.txt"
        table_path.write_text(model.table_text(table, corner))
        figures |= model.model_figures(*run_model(folder, table_path))
    except BaseException:
        read_run[0].kill()
        finish_spice_quietly(read_run)
        raise

    # transistor read of the whole macro
    figures |= model.macro_read(finish_spice(folder, read_run, "model_read.raw"), vdd, read_plan, figures["trip_v"])

    # figures
    figures["access_error_pct"] = model.access_error_pct(figures[f"access_code{DEFAULT_CODE}_ns"],
                                                         figures["transistor_access_ns"])
    stages = {"clk_to_wl_en": "clk_to_wl_en_ns", "wl_en_to_rwl": "wl_en_to_rwl_ns", "rep": f"rep_ns_{DEFAULT_CODE}",
              "det": f"det_ns_{DEFAULT_CODE}", "sae_to_q": "sae_to_q_ns"}
    for stage, key in stages.items():
        figures[f"table_{stage}_ns"] = table[key]
    return figures


def main():
    try:
        figures = measure()
    except (BenchError, MeasureError, NetlistError, RawFileError, OSError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {format_figure(value)}")


if __name__ == "__main__":
    main()
