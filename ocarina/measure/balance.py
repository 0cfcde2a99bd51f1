"""Capacitance balance of the bitline pair and the sense-latch nodes, and of the latch nodes' coupling to
sae and iso, read from an extracted netlist."""

import os
import re
from pathlib import Path

from ocarina.measure import MeasureError, run

CELL = "ocarina_column"
PAIRS = (("bl", "blb"), ("sa", "sab"))
AGGRESSORS = ("sae", "iso")

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?f?$")


def spice_value(text):
    """A SPICE number such as 1.5e-16, 0.15f or 2fF, in farads; None if it is not one."""
    match = NUMBER.match(text.lower())
    if not match:
        return None
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


def logical_lines(text):
    """Lines with continuations joined, comments and blank lines dropped, each with its first line number."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError(f"line {number}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    return lines


def cell_lines(text, cell=CELL):
    """The logical lines inside the cell's subcircuit."""
    inside = False
    found = False
    lines = []
    for number, line in logical_lines(text):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if len(fields) < 2:
                raise MeasureError(f"line {number}: .subckt without a name")
            inside = fields[1].lower() == cell
            found = found or inside
        elif keyword == ".ends":
            inside = False
        elif inside:
            lines.append((number, line))
    if not found:
        raise MeasureError(f"the netlist has no subcircuit {cell}")
    return lines


def capacitors(text):
    """(first net, second net, farads) for every capacitor of the cell between two different nets."""
    found = []
    for number, line in cell_lines(text):
        fields = line.split()
        if not fields[0].lower().startswith("c"):
            continue
        if len(fields) < 4:
            raise MeasureError(f"line {number}: capacitor without two nodes and a value: {line.strip()!r}")
        value = spice_value(fields[3])
        if value is None or value < 0:
            raise MeasureError(f"line {number}: capacitor value {fields[3]!r} is not a capacitance")
        first, second = fields[1].lower(), fields[2].lower()
        if first != second:
            found.append((first, second, value))
    if not found:
        raise MeasureError("the netlist holds no capacitor")
    return found


def net_capacitances(text):
    """Total capacitance on each net of the cell, in farads, counting every capacitor that touches it."""
    totals = {}
    for first, second, value in capacitors(text):
        for net in (first, second):
            totals[net] = totals.get(net, 0.0) + value
    return totals


def coupling(text, aggressor, victim):
    """Capacitance between two nets, in farads, summed over every capacitor that joins them."""
    pair = {aggressor, victim}
    return sum(value for first, second, value in capacitors(text) if {first, second} == pair)


def mismatch_pct(first, second):
    mean = (first + second) / 2
    if mean <= 0:
        raise MeasureError("a pair with no capacitance")
    return abs(first - second) / mean * 100


def balance(text):
    totals = net_capacitances(text)
    figures = {}
    for pair in PAIRS:
        for net in pair:
            if net not in totals:
                raise MeasureError(f"net {net} has no capacitor in the netlist")
            figures[f"c_{net}_ff"] = totals[net] * 1e15
    for first, second in PAIRS:
        figures[f"{first}_{second}_mismatch_pct"] = mismatch_pct(totals[first], totals[second])
    return figures


def coupling_balance(text):
    """Coupling of sa and of sab to each of sae and iso, in aF, and the mismatch of each pair."""
    figures = {}
    for aggressor in AGGRESSORS:
        to_sa = coupling(text, aggressor, "sa")
        to_sab = coupling(text, aggressor, "sab")
        if to_sa <= 0 and to_sab <= 0:
            raise MeasureError(f"no capacitor joins {aggressor} to sa or sab")
        figures[f"c_sa_{aggressor}_af"] = to_sa * 1e18
        figures[f"c_sab_{aggressor}_af"] = to_sab * 1e18
        figures[f"{aggressor}_coupling_mismatch_pct"] = mismatch_pct(to_sa, to_sab)
    return figures


def measure():
    name = os.environ.get("SIGNOFF_NETLIST", "")
    if not name:
        raise MeasureError("SIGNOFF_NETLIST is not set")
    try:
        text = Path(name).read_text(encoding="latin-1")
    except OSError as exc:
        raise MeasureError(f"{name}: cannot read ({exc.strerror})") from None
    return {**balance(text), **coupling_balance(text)}


if __name__ == "__main__":
    run(measure)
