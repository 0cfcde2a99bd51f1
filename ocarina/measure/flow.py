"""Figures of the stock flow on ocarina_ctrl, read from the reports in its work folder."""

import argparse
import json
import re
from pathlib import Path

from ocarina.measure import MeasureError, run

DESIGN_PATH = Path("sky130hd") / "ocarina_ctrl" / "base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
DELAY_CELL = "sky130_fd_sc_hd__clkdlybuf4s50_1"
DELAY_NAME = re.compile(r"delay_\d+")
GUARD = ("latch_gate", "B")

SLACK_LINE = re.compile(r"(?P<check>setup|hold)_slack_ns (?P<corner>\w+) = (?P<value>-?\d+(\.\d+)?)")
INSTANCE = re.compile(r"^\s*(?P<cell>[A-Za-z_]\w*)\s+(?P<name>\\\S+|[A-Za-z_][\w$]*)\s*\((?P<pins>.*?)\)\s*;", re.S | re.M)
PIN = re.compile(r"\.(?P<pin>\w+)\s*\(\s*(?P<net>[^()]*?)\s*\)")
KEYWORDS = {"module", "input", "output", "inout", "wire", "assign"}


def folders(work):
    work = Path(work)
    return {kind: work / kind / DESIGN_PATH for kind in ("results", "reports", "logs")}


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None


# Timing

def slacks(text, source="checks report"):
    """Worst setup and hold slack in ns at each corner, from the flow's own checks report."""
    found = {}
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        match = SLACK_LINE.fullmatch(line)
        if match:
            key = (match["check"], match["corner"])
            if key in found:
                raise MeasureError(f"{source}: {match['check']} slack at {match['corner']} is given twice")
            found[key] = float(match["value"])
        elif line == "constraints = clean" or line.startswith("loop_cut = "):
            continue
        else:
            raise MeasureError(f"{source}: unparsed line {line!r}")
    if "constraints = clean" not in text.splitlines():
        raise MeasureError(f"{source}: no clean constraint check")
    missing = [f"{check} at {corner}" for corner in CORNERS for check in CHECKS if (check, corner) not in found]
    if missing:
        raise MeasureError(f"{source}: slack missing for {', '.join(missing)}")
    extra = sorted(corner for _, corner in found if corner not in CORNERS)
    if extra:
        raise MeasureError(f"{source}: unknown corners {extra}")
    return found


# Routing

def route_violations(metrics, source="route metrics"):
    """Violations left after the last iteration of detailed routing."""
    key = "detailedroute__route__drc_errors"
    if key not in metrics:
        raise MeasureError(f"{source}: {key} is missing")
    value = metrics[key]
    if not isinstance(value, int) or value < 0:
        raise MeasureError(f"{source}: {key} is {value!r}, not a count")
    return value


def area(metrics, key, source="final metrics"):
    if key not in metrics:
        raise MeasureError(f"{source}: {key} is missing")
    value = metrics[key]
    if not isinstance(value, (int, float)) or value <= 0:
        raise MeasureError(f"{source}: {key} is {value!r}, not an area")
    return float(value)


# Final netlist

def instances(text):
    """(cell, name, {pin: net}) of every instance in a flat gate-level Verilog module."""
    if "module" not in text or "endmodule" not in text:
        raise MeasureError("final netlist has no module")
    body = text[text.index(";", text.index("module")) + 1:text.rindex("endmodule")]
    found = []
    for match in INSTANCE.finditer(body):
        if match["cell"] in KEYWORDS:
            continue
        pins = {pin["pin"]: pin["net"] for pin in PIN.finditer(match["pins"])}
        found.append((match["cell"], match["name"].lstrip("\\").strip(), pins))
    if not found:
        raise MeasureError("final netlist has no instances")
    return found


def delay_chain(cells):
    """Delay cells between act and the latch gate: walked back from the gate's B pin through
    named clkdlybuf4s50_1 cells, so a cell removed, resized, renamed or bypassed shortens it."""
    guards = [pins for cell, name, pins in cells if name == GUARD[0]]
    if len(guards) != 1:
        raise MeasureError(f"final netlist holds {len(guards)} instances named {GUARD[0]}")
    net = guards[0].get(GUARD[1])
    if not net:
        raise MeasureError(f"{GUARD[0]}/{GUARD[1]} is not connected")
    drivers = {}
    for cell, name, pins in cells:
        if cell == DELAY_CELL and DELAY_NAME.fullmatch(name) and pins.get("X"):
            drivers.setdefault(pins["X"], []).append((name, pins.get("A")))
    chain = []
    while net in drivers:
        if len(drivers[net]) > 1:
            raise MeasureError(f"net {net} is driven by {len(drivers[net])} delay cells")
        name, net = drivers[net][0]
        if name in chain:
            raise MeasureError(f"delay chain loops at {name}")
        chain.append(name)
    return chain


def measure_folder(work, seconds=None):
    paths = folders(work)
    times = slacks(read_text(paths["reports"] / "6_ocarina_checks.rpt"))
    try:
        route = json.loads(read_text(paths["logs"] / "5_2_route.json"))
        final = json.loads(read_text(paths["logs"] / "6_report.json"))
    except json.JSONDecodeError as error:
        raise MeasureError(f"flow metrics: {error}") from None
    cells = instances(read_text(paths["results"] / "6_final.v"))

    figures = {}
    for check in CHECKS:
        for corner in CORNERS:
            figures[f"{check}_slack_{corner}_ns"] = times[(check, corner)]
        figures[f"{check}_slack_ns"] = min(times[(check, corner)] for corner in CORNERS)
    figures["route_violations"] = route_violations(route)
    figures["delay_cells"] = len(delay_chain(cells))
    figures["cells"] = len(cells)
    figures["cell_area_um2"] = area(final, "finish__design__instance__area__stdcell")
    figures["core_area_um2"] = area(final, "finish__design__core__area")
    if seconds is not None:
        figures["run_s"] = int(seconds)
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", type=Path, help="WORK_HOME of the flow run")
    parser.add_argument("--seconds", type=int, help="wall time of the run, printed as run_s")
    arguments = parser.parse_args()
    run(lambda: measure_folder(arguments.work, arguments.seconds))


if __name__ == "__main__":
    main()
