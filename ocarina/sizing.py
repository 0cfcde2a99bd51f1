"""First-cut device sizes for the macro's blocks, from the ngspice tables."""

import argparse
import ast
import csv
import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from ocarina.tables import (CELL_PITCH_UM, CELLS_ON_BITLINE, CORNERS, INVERTER_NFET,
                            INVERTER_PFET, INVERTER_SCALES, NAND_NFET, NAND_PFET, PERIPHERY_FF,
                            ROUTE_FF_PER_UM, TABLES, route_ff)

GRID_UM = 0.01
MIN_WIDTH_UM = 0.42
DRIVER_LENGTH_UM = 0.15

DEFAULT_TRIM = 4
TRIM_CODES = range(8)

# sixteen columns' sense-enable gates and their extracted sae wiring (2.53 fF a column), and the
# wordline kill inverter
SAE_LOAD = 175e-15
WORDLINE_GATES = 32
ACCESS_WIDTH_UM = 0.42
ACCESS_LENGTH_UM = 0.18

WRITE_CORNER = "sf_cold"
WRITE_LEVEL = 0.1
WRITE_TIME = 1e-9
PRECHARGE_CORNER = "ss_cold"
PRECHARGE_MARGIN = 0.05
PRECHARGE_TIME = 5e-9
CELL_PULLUP_UM = 0.42

OFFSET_TARGET = 8e-3
PAIR_LENGTH_UM = 0.3
PAIR_FINGERS = 2
LATCH_PFET_UM = 1.0
DETECT_CORNER = "ss_cold"

# Replica: the split at SAE is dV_det m sag / k + S (t_det - t_lead)
REPLICA_CORNER = "tt"
REPLICA_SHARE = 0.2
LEAD_FRACTION = 0.93
DETECTOR_NFET = 0.42
DETECTOR_SKEWS = (2, 4, 8)
DETECTOR_SKEW = 4
SAE_FINGERS = 4
REPLICA_CELLS = 16
RBL_ROUTE_UM = 50.0
RBL_PRECHARGE_UM = 0.84
MAX_EXTRA_DRAINS = 64


class TableError(RuntimeError):
    pass


# Grid

def on_grid(width):
    return max(MIN_WIDTH_UM, math.ceil(round(width / GRID_UM, 6)) * GRID_UM)


def grid_widths(largest):
    count = int(round((largest - MIN_WIDTH_UM) / GRID_UM)) + 1
    return MIN_WIDTH_UM + GRID_UM * np.arange(count)


# Tables

def read_table(path, columns):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"missing table {path}: build it with `make -f scripts/tables.mk tables`")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        header = reader.fieldnames or []
        absent = [column for column in columns if column not in header]
        if absent:
            raise TableError(f"{path} lacks column(s) {', '.join(absent)}")
        rows = []
        for number, row in enumerate(reader, start=2):
            parsed = {}
            for column in columns:
                text = row.get(column)
                if column in ("corner", "cell"):
                    parsed[column] = text
                    continue
                try:
                    parsed[column] = float(text)
                except (TypeError, ValueError):
                    raise TableError(f"{path}:{number}: unparsed {column} value {text!r}") from None
            rows.append(parsed)
    if not rows:
        raise TableError(f"{path} holds no rows")
    return rows


class Tables:
    def __init__(self, folder=TABLES):
        self.folder = Path(folder)
        rows = read_table(self.folder / "bitline.csv", ["corner", "i_read_ua", "c_cell_ff", "c_bl_ff"])
        self.bitline = {row["corner"]: row for row in rows}
        for name in CORNERS:
            if name not in self.bitline:
                raise TableError(f"{self.folder / 'bitline.csv'} has no row for corner {name}")
            row = self.bitline[name]
            if row["i_read_ua"] <= 0 or row["c_bl_ff"] <= 0:
                raise TableError(f"bitline.csv row {name} is not physical: {row}")
        self._cache = {}

    def _load(self, key, filename, columns):
        if key not in self._cache:
            self._cache[key] = read_table(self.folder / filename, columns)
        return self._cache[key]

    def gmid(self, device, corner):
        return self._load(("gmid", device, corner), f"gmid_{device}_{corner}.csv",
                          ["l_um", "vgs_v", "id_ua_per_um", "cgg_ff_per_um"])

    def iv(self, corner):
        return self._load(("iv", corner), f"iv_{corner}.csv",
                          ["vds_v", "id_nfet_ua_per_um", "id_nfet_stack_ua_per_um", "id_pfet_ua_per_um"])

    def delay(self, corner):
        return self._load(("delay", corner), f"delay_{corner}.csv",
                          ["cell", "scale", "load_ff", "t_rise_ps", "t_fall_ps"])

    def i_read(self, corner):
        return self.bitline[corner]["i_read_ua"] * 1e-6

    def c_bl(self, corner):
        return self.bitline[corner]["c_bl_ff"] * 1e-15

    def c_cell(self, corner):
        return self.bitline[corner]["c_cell_ff"] * 1e-15

    def gate_cap_per_um(self, device, corner, length):
        """Gate charge over a full swing divided by the swing, at VDS = vdd/2."""
        rows = [row for row in self.gmid(device, corner) if abs(row["l_um"] - length) < 1e-9]
        if len(rows) < 2:
            raise TableError(f"gmid_{device}_{corner}.csv has no sweep at L = {length} um")
        return float(np.mean([row["cgg_ff_per_um"] for row in rows])) * 1e-15


# Replica

def gmid_curve(tables, device, corner, length=DRIVER_LENGTH_UM):
    rows = sorted((abs(row["vgs_v"]), row["id_ua_per_um"]) for row in tables.gmid(device, corner)
                  if abs(row["l_um"] - length) < 1e-9)
    if len(rows) < 2:
        raise TableError(f"gmid_{device}_{corner}.csv has no sweep at L = {length} um")
    vgs, current = (np.array(column) for column in zip(*rows))
    return vgs, current * 1e-6


def trip_point(tables, corner, width_n, width_p):
    """Input level at which an inverter's pull-down and pull-up currents are equal.

    Both currents come from the gm/ID sweeps at vds = vdd/2, so this is the switching point
    of the inverter with its output at half the supply.
    """
    vdd = CORNERS[corner].vdd
    vgs_n, id_n = gmid_curve(tables, "nfet_01v8", corner)
    vgs_p, id_p = gmid_curve(tables, "pfet_01v8", corner)
    level = np.linspace(0.0, vdd, 4001)
    pull_down = width_n * np.interp(level, vgs_n, id_n)
    pull_up = width_p * np.interp(vdd - level, vgs_p, id_p)
    above = np.nonzero(pull_down >= pull_up)[0]
    if len(above) == 0 or above[0] == 0:
        raise TableError(f"no switching point for an inverter of {width_n} and {width_p} um at {corner}")
    index = above[0]
    low, high = np.log(pull_down[index - 1] / pull_up[index - 1]), np.log(pull_down[index] / pull_up[index])
    return float(level[index - 1] + (level[index] - level[index - 1]) * -low / (high - low))


def stack_sag(tables, corner, swing):
    """Mean of I(vdd) / I(v) for a read stack whose drain falls from vdd by swing."""
    vdd = CORNERS[corner].vdd
    rows = tables.iv(corner)
    vds = np.array([row["vds_v"] for row in rows])
    stack = np.array([row["id_nfet_stack_ua_per_um"] for row in rows])
    level = np.linspace(vdd - swing, vdd, 201)
    current = np.interp(level, vds, stack)
    if np.any(current <= 0):
        raise TableError(f"stack current vanishes above {vdd - swing:.2f} V at {corner}")
    return float(np.mean(np.interp(vdd, vds, stack) / current))


def replica_share(m, dv_det, sag, code=DEFAULT_TRIM):
    if code not in TRIM_CODES:
        raise ValueError(f"trim code {code} outside 0..7")
    return dv_det * m * sag / (8 - code)


def replica_split(m, dv_det, sag, slope, t_det, t_lead, code=DEFAULT_TRIM):
    return replica_share(m, dv_det, sag, code) + slope * (t_det - t_lead)


def choose_replica_m(dv_det, sag, share=REPLICA_SHARE, code=DEFAULT_TRIM):
    if dv_det <= 0 or sag <= 0:
        raise ValueError("detector swing and sag must be positive")
    return share / replica_share(1.0, dv_det, sag, code)


def extra_drains(c_target, c_base, c_drain, limit=MAX_EXTRA_DRAINS):
    """Access drains to add to rbl so that it reaches c_target, none if it is there already."""
    if c_drain <= 0:
        raise ValueError("drain capacitance must be positive")
    count = max(0, math.ceil(round((c_target - c_base) / c_drain, 6)))
    if count > limit:
        raise TableError(f"rbl needs {count} extra access drains, more than {limit}")
    return count


def solve_fanout(delay, target, low=0.5, high=4.0):
    """Load factor at which delay(factor) meets target, by bisection; delay rises with the factor."""
    if not delay(low) <= target <= delay(high):
        raise TableError(f"no copy load between x{low} and x{high} gives {target * 1e12:.0f} ps")
    for _ in range(60):
        middle = (low + high) / 2
        if delay(middle) < target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


# Delay fits and chains

def interpolate(x, xp, fp):
    """Piecewise-linear in x, extended linearly past both ends."""
    x = np.asarray(x, dtype=float)
    inside = np.interp(x, xp, fp)
    low = fp[0] + (x - xp[0]) * (fp[1] - fp[0]) / (xp[1] - xp[0])
    high = fp[-1] + (x - xp[-1]) * (fp[-1] - fp[-2]) / (xp[-1] - xp[-2])
    return np.where(x < xp[0], low, np.where(x > xp[-1], high, inside))


class DelayModel:
    """Table delays, read at equal fanout (load / scale) between the tabulated scales.

    Per-um drive still changes with width in this kit (narrow-width VT shift), so we
    blend the two nearest scales in log(scale) rather than fit one curve to all of them.
    Past the largest scale the largest row is used at equal fanout.
    """

    def __init__(self, rows):
        self.rows = {}
        for cell in ("inv", "nand2"):
            chosen = [row for row in rows if row["cell"] == cell]
            scales = sorted({row["scale"] for row in chosen})
            if not scales:
                raise TableError(f"delay table has no {cell} rows")
            for scale in scales:
                points = sorted((row["load_ff"] * 1e-15, row["t_rise_ps"] * 1e-12, row["t_fall_ps"] * 1e-12)
                                for row in chosen if row["scale"] == scale)
                if len(points) < 2:
                    raise TableError(f"delay table has fewer than two loads for {cell} x{scale:g}")
                loads, rise, fall = (np.array(column) for column in zip(*points))
                self.rows[(cell, scale)] = {"load": loads, "rise": rise, "fall": fall}
            self.rows[cell] = np.array(scales)

    def _at(self, cell, table_scale, edge, load):
        row = self.rows[(cell, table_scale)]
        return interpolate(load, row["load"], row[edge])

    def delay(self, cell, edge, scale, load):
        scales = self.rows[cell]
        scale = np.asarray(scale, dtype=float)
        fanout = load / scale
        clipped = np.clip(scale, scales[0], scales[-1])
        upper = np.clip(np.searchsorted(scales, clipped), 1, len(scales) - 1)
        total = np.zeros(np.broadcast(scale, fanout).shape)
        for index in range(1, len(scales)):
            low, high = scales[index - 1], scales[index]
            weight = np.log(clipped / low) / np.log(high / low)
            blended = ((1 - weight) * self._at(cell, low, edge, fanout * low)
                       + weight * self._at(cell, high, edge, fanout * high))
            total = np.where(upper == index, blended, total)
        return total if total.shape else float(total)


class Chain:
    """A chain of gates, each with its cell, output edge and scale."""

    def __init__(self, cells, edges, scales, load, tables, corner):
        self.cells, self.edges, self.scales = list(cells), list(edges), list(scales)
        self.load = load
        self.model = DelayModel(tables.delay(corner))
        cgg_n = tables.gate_cap_per_um("nfet_01v8", corner, DRIVER_LENGTH_UM)
        cgg_p = tables.gate_cap_per_um("pfet_01v8", corner, DRIVER_LENGTH_UM)
        self.unit_input = {"inv": INVERTER_NFET * cgg_n + INVERTER_PFET * cgg_p,
                           "nand2": NAND_NFET * cgg_n + NAND_PFET * cgg_p}

    def input_cap(self, index, scale=None):
        return self.unit_input[self.cells[index]] * (self.scales[index] if scale is None else scale)

    def stage_delays(self, scales=None):
        scales = self.scales if scales is None else scales
        delays = []
        for index, cell in enumerate(self.cells):
            if index + 1 < len(self.cells):
                load = self.unit_input[self.cells[index + 1]] * scales[index + 1]
            else:
                load = self.load
            delays.append(self.model.delay(cell, self.edges[index], scales[index], load))
        return delays

    def total(self):
        return sum(self.stage_delays())


def size_chain(chain, free, base_nfet):
    """Coordinate search over the free stages' widths on the grid, at the chain's corner."""
    widths = grid_widths(64.0)
    candidates = widths / base_nfet
    for _ in range(50):
        moved = False
        for index in free:
            trial = [np.full_like(candidates, scale) for scale in chain.scales]
            trial[index] = candidates
            best = float(candidates[int(np.argmin(sum(chain.stage_delays(trial))))])
            if abs(best - chain.scales[index]) > 1e-9:
                chain.scales[index] = best
                moved = True
        if not moved:
            return chain
    raise TableError("chain sizing did not settle in 50 passes")


def chain_at(chain, tables, corner):
    return Chain(chain.cells, chain.edges, chain.scales, chain.load, tables, corner)


# Write driver and precharge

def integrate_time(c_load, start, stop, current):
    """Time for a current(V) to move c_load from start to stop, by trapezoids on 1 mV."""
    volts = np.linspace(start, stop, int(abs(stop - start) / 1e-3) + 1)
    amps = current(volts)
    if np.any(amps <= 0):
        return math.inf
    return float(np.trapezoid(c_load / amps, volts) * np.sign(stop - start))


def iv_curves(tables, corner):
    rows = tables.iv(corner)
    vds = np.array([row["vds_v"] for row in rows])
    stack = np.array([row["id_nfet_stack_ua_per_um"] for row in rows]) * 1e-6
    pfet = np.array([row["id_pfet_ua_per_um"] for row in rows]) * 1e-6
    return vds, stack, pfet


def write_time(tables, corner, width):
    """Bitline fall through the enable and data stack against the cell's pull-up.

    The pull-up is held at its saturation current the whole way down, which is
    pessimistic because the cell flips and lets go before the bitline reaches 100 mV.
    """
    vdd = CORNERS[corner].vdd
    vds, stack, pfet = iv_curves(tables, corner)
    pullup = CELL_PULLUP_UM * float(np.interp(vdd, vds, pfet))
    time = integrate_time(tables.c_bl(corner), vdd, WRITE_LEVEL,
                          lambda v: width * np.interp(v, vds, stack) - pullup)
    return time, pullup


def precharge_time(tables, corner, width):
    vdd = CORNERS[corner].vdd
    vds, _, pfet = iv_curves(tables, corner)
    return integrate_time(tables.c_bl(corner), 0.0, vdd - PRECHARGE_MARGIN,
                          lambda v: width * np.interp(vdd - v, vds, pfet))


def size_for_time(timing, limit, named):
    """Smallest grid width that meets the limit at the named corner and at every other."""
    for width in grid_widths(20.0):
        times = {name: timing(name, width) for name in CORNERS}
        if all(t <= limit for t in times.values()):
            worst = max(times, key=times.get)
            named_width = next(w for w in grid_widths(20.0) if timing(named, w) <= limit)
            return {"w_um": round(float(width), 2), "times": times, "worst": worst,
                    "named": named, "named_w_um": round(float(named_width), 2)}
    raise TableError("no width up to 20 um meets the limit at every corner")


def size_write_driver(tables):
    result = size_for_time(lambda name, width: write_time(tables, name, width)[0], WRITE_TIME, WRITE_CORNER)
    result["pullup"] = {name: write_time(tables, name, result["w_um"])[1] for name in CORNERS}
    worst = result["worst"]
    vds, stack, _ = iv_curves(tables, worst)
    holding = result["pullup"][worst] / float(np.interp(WRITE_LEVEL, vds, stack))
    result["held_by_pullup"] = result["w_um"] <= on_grid(holding) + GRID_UM / 2
    return result


def size_precharge(tables):
    return size_for_time(lambda name, width: precharge_time(tables, name, width), PRECHARGE_TIME,
                         PRECHARGE_CORNER)


# Sense amplifier matching

def kit_models():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "continuous"
    return root / "models_global.spice", root / "models_fet.spice"


ALLOWED_NODES = (ast.Expression, ast.BinOp, ast.UnaryOp, ast.Call, ast.Name, ast.Load,
                 ast.Constant, ast.Add, ast.Sub, ast.Mult, ast.Div, ast.USub, ast.UAdd, ast.Pow)


class Mismatch:
    """Threshold sigma of one device, from the kit's own delvto expression."""

    def __init__(self, device):
        global_file, fet_file = kit_models()
        for path in (global_file, fet_file):
            if not path.is_file():
                raise TableError(f"kit model file not found: {path}")
        name = f"sw_mm_vth0_sky130_fd_pr__{device}"
        match = re.search(rf"^\+\s*{name}\s*=\s*([-+0-9.eE]+)", global_file.read_text(), re.MULTILINE)
        if not match:
            raise TableError(f"{global_file} has no {name}")
        self.parameter = name
        self.coefficient = float(match.group(1))
        self.source = f"{name} in {global_file.relative_to(global_file.parents[4])}"

        text = fet_file.read_text()
        start = re.search(rf"^\.subckt\s+sky130_fd_pr__{device}\s", text, re.MULTILINE)
        if not start:
            raise TableError(f"{fet_file} has no subckt sky130_fd_pr__{device}")
        body = text[start.end():text.index(".model", start.end())]
        body = "\n".join(line for line in body.splitlines() if not line.lstrip().startswith("*"))
        self.expressions = {}
        for key in ("swx_vth", "delvto"):
            found = re.search(rf"\b{key}\s*=\s*\{{([^}}]*)\}}", body)
            if found:
                self.expressions[key] = found.group(1)
        if "delvto" not in self.expressions or "AGAUSS" not in body:
            raise TableError(f"sky130_fd_pr__{device} in {fet_file} has no mismatch term in delvto")

    def _evaluate(self, expression, names):
        tree = ast.parse(expression.replace("^", "**"), mode="eval")
        for node in ast.walk(tree):
            if not isinstance(node, ALLOWED_NODES):
                raise TableError(f"unexpected syntax in kit expression: {expression}")
        return eval(compile(tree, "<kit>", "eval"), {"__builtins__": {}}, names)

    def delvto(self, width, length, gauss):
        class Names(dict):
            def __missing__(inner, key):
                if key.startswith("sw_"):
                    return 0.0
                raise TableError(f"unknown name {key} in kit expression")

        names = Names(l=length, w=width, mult=1.0, nf=1.0, mismatch_factor=1.0,
                      MC_MM_SWITCH=1.0, sqrt=math.sqrt, AGAUSS=lambda *args: gauss)
        names[self.parameter] = self.coefficient
        if "swx_vth" in self.expressions:
            names["swx_vth"] = self._evaluate(self.expressions["swx_vth"], names)
        return self._evaluate(self.expressions["delvto"], names)

    def sigma(self, width, length):
        return self.delvto(width, length, 1.0) - self.delvto(width, length, 0.0)


def size_sense_pair(nfet, pfet, target=OFFSET_TARGET, length=PAIR_LENGTH_UM):
    """Split the offset budget between the pairs so that their total area is least."""
    budget = target ** 2 / 2
    width_n = width_p = 1.0
    for _ in range(20):
        coefficient_n = nfet.sigma(width_n, length) * math.sqrt(width_n * length)
        coefficient_p = pfet.sigma(width_p, length) * math.sqrt(width_p * length)
        total = coefficient_n + coefficient_p
        width_n = coefficient_n * total / budget / length
        width_p = coefficient_p * total / budget / length
    width_n, width_p = on_grid(width_n), on_grid(width_p)

    def offset(wn, wp):
        return math.sqrt(2 * nfet.sigma(wn, length) ** 2 + 2 * pfet.sigma(wp, length) ** 2)

    for _ in range(1000):
        if offset(width_n, width_p) <= target:
            break
        width_n, width_p = round(width_n + GRID_UM, 2), round(width_p + GRID_UM, 2)
    else:
        raise TableError("sense pair sizing did not converge")
    return {"w_n_um": width_n, "w_p_um": width_p, "l_um": length,
            "sigma_n": nfet.sigma(width_n, length), "sigma_p": pfet.sigma(width_p, length),
            "offset": offset(width_n, width_p)}


def size_nfet_pair(nfet, target=OFFSET_TARGET, length=PAIR_LENGTH_UM, fingers=1):
    """Least width of each pull-down, drawn as equal fingers that each draw their own mismatch."""
    for width in grid_widths(50.0):
        finger = float(width) / fingers
        if finger < MIN_WIDTH_UM:
            continue
        device = nfet.sigma(finger, length) / math.sqrt(fingers)
        if math.sqrt(2) * device <= target:
            return {"w_um": round(float(width), 2), "l_um": length, "fingers": fingers,
                    "offset": math.sqrt(2) * device}
    raise TableError("no nfet pair width up to 50 um meets the offset target")


# Replica sizing

def inverter_input(tables, corner):
    """Input capacitance of a unit inverter."""
    return (INVERTER_NFET * tables.gate_cap_per_um("nfet_01v8", corner, DRIVER_LENGTH_UM)
            + INVERTER_PFET * tables.gate_cap_per_um("pfet_01v8", corner, DRIVER_LENGTH_UM))


def driver_stages(tables, corner, fingers, load, fanout=1.0):
    """Delays of one finger of each sae driver stage, with the finger's share of the last load
    raised by fanout. At fanout 1 these are the drivers' own delays."""
    model = DelayModel(tables.delay(corner))
    unit = inverter_input(tables, corner)
    first = model.delay("inv", "fall", fingers[0], unit * fingers[1])
    second = model.delay("inv", "rise", fingers[1], fanout * load / SAE_FINGERS)
    return float(first), float(second)


def detector_delay(tables, corner, fingers):
    model = DelayModel(tables.delay(corner))
    scale = DETECTOR_SKEW * DETECTOR_NFET / INVERTER_PFET
    return float(model.delay("inv", "rise", scale, SAE_FINGERS * inverter_input(tables, corner) * fingers[0]))


def rbl_base(tables, corner):
    """rbl without extra drains: the replica cells' drains, route, precharge drain, detector gate."""
    drain = tables.c_cell(corner)
    detector = (DETECTOR_NFET * tables.gate_cap_per_um("nfet_01v8", corner, DRIVER_LENGTH_UM)
                + DETECTOR_SKEW * DETECTOR_NFET * tables.gate_cap_per_um("pfet_01v8", corner, DRIVER_LENGTH_UM))
    return (REPLICA_CELLS * drain + RBL_ROUTE_UM * ROUTE_FF_PER_UM * 1e-15
            + RBL_PRECHARGE_UM / ACCESS_WIDTH_UM * drain + detector)


def size_replica(tables):
    # detector trip points, dV_det below the supply
    trips = {skew: {name: CORNERS[name].vdd - trip_point(tables, name, DETECTOR_NFET, skew * DETECTOR_NFET)
                    for name in CORNERS}
             for skew in DETECTOR_SKEWS}
    dv_det = trips[DETECTOR_SKEW]

    # The detector's own stage is the one part of t_det that the lead stages can't copy, so it
    # drives the least first stage, minimum-width fingers. The second stage is sized for least delay.
    first = SAE_FINGERS * MIN_WIDTH_UM / INVERTER_NFET
    sae = Chain(["inv"] * 3, ["rise", "fall", "rise"], [DETECTOR_SKEW * DETECTOR_NFET / INVERTER_PFET, first, 1.0],
                SAE_LOAD, tables, DETECT_CORNER)
    size_chain(sae, free=[2], base_nfet=INVERTER_NFET)
    fingers = [on_grid(INVERTER_NFET * scale / SAE_FINGERS) / INVERTER_NFET for scale in sae.scales[1:]]
    t_det = {name: detector_delay(tables, name, fingers) + sum(driver_stages(tables, name, fingers, SAE_LOAD))
             for name in CORNERS}

    # lead stages, one finger of each driver stage, the last one's load raised to take LEAD_FRACTION of t_det
    fanout = solve_fanout(lambda factor: sum(driver_stages(tables, DETECT_CORNER, fingers, SAE_LOAD, factor)),
                          LEAD_FRACTION * t_det[DETECT_CORNER])
    fanout = math.ceil(round(fanout * 20, 6)) / 20
    t_lead = {name: sum(driver_stages(tables, name, fingers, SAE_LOAD, fanout)) for name in CORNERS}

    # replica ratio
    sag = {name: stack_sag(tables, name, dv_det[name]) for name in CORNERS}
    m_target = choose_replica_m(dv_det[REPLICA_CORNER], sag[REPLICA_CORNER])
    drains = extra_drains(m_target * tables.c_bl(REPLICA_CORNER), rbl_base(tables, REPLICA_CORNER),
                          tables.c_cell(REPLICA_CORNER))
    m = {name: (rbl_base(tables, name) + drains * tables.c_cell(name)) / tables.c_bl(name) for name in CORNERS}
    split = {name: [replica_split(m[name], dv_det[name], sag[name], tables.i_read(name) / tables.c_bl(name),
                                  t_det[name], t_lead[name], code) for code in TRIM_CODES]
             for name in CORNERS}
    return {"trips": trips, "dv_det": dv_det, "sae": sae, "fingers": fingers, "t_det": t_det,
            "fanout": fanout, "t_lead": t_lead, "sag": sag, "m_target": m_target, "drains": drains,
            "m": m, "split": split}


# Whole first cut

def wordline_load(tables, corner):
    gate = tables.gate_cap_per_um("nfet_01v8", corner, ACCESS_LENGTH_UM)
    return WORDLINE_GATES * ACCESS_WIDTH_UM * gate + route_ff() * 1e-15


def first_cut(tables):
    detect_vdd = CORNERS[DETECT_CORNER].vdd

    replica = size_replica(tables)

    # wordline: predecoded NAND2 then one inverter
    wl_load = {name: wordline_load(tables, name) for name in CORNERS}
    wordline = Chain(["nand2", "inv"], ["fall", "rise"], [1.0, 1.0], wl_load[DETECT_CORNER], tables,
                     DETECT_CORNER)
    size_chain(wordline, free=[1], base_nfet=INVERTER_NFET)
    t_wordline = {}
    for name in CORNERS:
        at_corner = chain_at(wordline, tables, name)
        at_corner.load = wl_load[name]
        t_wordline[name] = at_corner.total()

    write = size_write_driver(tables)
    precharge = size_precharge(tables)
    nfet, pfet = Mismatch("nfet_01v8"), Mismatch("pfet_01v8")
    pair = size_sense_pair(nfet, pfet)
    pair_nfet_only = size_nfet_pair(nfet, fingers=PAIR_FINGERS)

    return {
        "detect_vdd": detect_vdd, "replica": replica, "wordline": wordline,
        "wl_load": wl_load, "t_wordline": t_wordline, "write": write,
        "precharge": precharge, "pair": pair, "pair_nfet_only": pair_nfet_only, "mismatch": (nfet, pfet),
    }


def device_rows(result):
    rows = []
    replica, wordline = result["replica"], result["wordline"]
    width_p = round(DETECTOR_SKEW * DETECTOR_NFET, 2)
    trip = replica["dv_det"][DETECT_CORNER]
    rows.append(("SAE driver", "detector nfet", DETECTOR_NFET, DRIVER_LENGTH_UM,
                 f"minimum, so rbl carries little gate"))
    rows.append(("SAE driver", "detector pfet", width_p, DRIVER_LENGTH_UM,
                 f"{DETECTOR_SKEW} x the nfet, trips {trip * 1e3:.0f} mV below vdd at {DETECT_CORNER}"))
    for index, scale in enumerate(replica["fingers"]):
        width_n = round(INVERTER_NFET * scale, 2)
        reason = (f"{SAE_FINGERS} fingers, minimum width for the least load on the detector" if index == 0
                  else f"{SAE_FINGERS} fingers, least chain delay into {SAE_LOAD * 1e15:.0f} fF at {DETECT_CORNER}")
        rows.append(("SAE driver", f"stage {index + 2} nfet finger", width_n, DRIVER_LENGTH_UM, reason))
        rows.append(("SAE driver", f"stage {index + 2} pfet finger", round(2 * width_n, 2), DRIVER_LENGTH_UM,
                     "twice the nfet"))
    rows.append(("Wordline lead", "copy of each driver finger", round(INVERTER_NFET * replica["fingers"][0], 2),
                 DRIVER_LENGTH_UM, f"one finger a stage, last load x{replica['fanout']:.2f}, "
                 f"t_lead = {LEAD_FRACTION:.2f} t_det at {DETECT_CORNER}"))
    rows.append(("Replica", "extra rbl access drains", replica["drains"], ACCESS_LENGTH_UM,
                 f"count, for m = {replica['m_target']:.2f} of the table's C_BL at {REPLICA_CORNER}"))
    rows.append(("Wordline driver", "NAND2 nfet (x2, series)", NAND_NFET, DRIVER_LENGTH_UM,
                 "unit NAND2, it loads the predecode line"))
    rows.append(("Wordline driver", "NAND2 pfet (x2, parallel)", NAND_PFET, DRIVER_LENGTH_UM, "unit NAND2"))
    width_n = round(INVERTER_NFET * wordline.scales[1], 2)
    rows.append(("Wordline driver", "inverter nfet", width_n, DRIVER_LENGTH_UM,
                 f"least delay into {result['wl_load'][DETECT_CORNER] * 1e15:.1f} fF at ss_cold"))
    rows.append(("Wordline driver", "inverter pfet", round(2 * width_n, 2), DRIVER_LENGTH_UM, "twice the nfet"))

    write = result["write"]
    worst = write["worst"]
    if write["held_by_pullup"]:
        reason = (f"sinks the {write['pullup'][worst] * 1e6:.0f} uA cell pull-up at {WRITE_LEVEL * 1e3:.0f} mV "
                  f"at {worst}, falls there in {write['times'][worst] * 1e9:.2f} ns")
    else:
        reason = (f"bitline to {WRITE_LEVEL * 1e3:.0f} mV in {write['times'][worst] * 1e9:.2f} ns at {worst} "
                  f"against {write['pullup'][worst] * 1e6:.0f} uA of cell pull-up")
    rows.append(("Write driver", "enable and data nfet (series)", write["w_um"], DRIVER_LENGTH_UM, reason))
    precharge = result["precharge"]
    worst = precharge["worst"]
    reason = (f"restore to vdd - {PRECHARGE_MARGIN * 1e3:.0f} mV in "
              f"{precharge['times'][worst] * 1e9:.2f} ns at {worst}")
    if precharge["w_um"] <= MIN_WIDTH_UM:
        reason = "minimum width already meets it, " + reason
    rows.append(("Precharge", "precharge pfet (x2)", precharge["w_um"], DRIVER_LENGTH_UM, reason))
    rows.append(("Precharge", "equalize pfet", precharge["w_um"], DRIVER_LENGTH_UM,
                 "same as precharge, the restore does not count on it"))
    pair, alone = result["pair"], result["pair_nfet_only"]
    rows.append(("Sense amplifier", f"latch nfet (x2, matched, {alone['fingers']} fingers)", alone["w_um"],
                 alone["l_um"], f"pair offset {alone['offset'] * 1e3:.2f} mV counting the nfets alone"))
    rows.append(("Sense amplifier", "latch pfet (x2, matched)", LATCH_PFET_UM, pair["l_um"],
                 f"restores the high side only; the full count would ask {pair['w_p_um']:.2f} um"))
    return rows


def report(result, tables):
    lines = []
    names = list(CORNERS)

    replica = result["replica"]
    lines.append("Bitline, wordline and replica per corner")
    lines.append(f"{'corner':<9} {'vdd':>5} {'I_read uA':>10} {'C_BL fF':>8} {'S V/ns':>7} {'WL ps':>6} "
                 f"{'dV_det mV':>10} {'sag':>5} {'t_det ps':>9} {'t_lead ps':>10} {'m':>5}")
    for name in names:
        lines.append(f"{name:<9} {CORNERS[name].vdd:>5.2f} {tables.i_read(name) * 1e6:>10.1f} "
                     f"{tables.c_bl(name) * 1e15:>8.2f} {tables.i_read(name) / tables.c_bl(name) * 1e-9:>7.2f} "
                     f"{result['t_wordline'][name] * 1e12:>6.0f} {replica['dv_det'][name] * 1e3:>10.0f} "
                     f"{replica['sag'][name]:>5.2f} {replica['t_det'][name] * 1e12:>9.0f} "
                     f"{replica['t_lead'][name] * 1e12:>10.0f} {replica['m'][name]:>5.2f}")
    lines.append(f"C_BL = {CELLS_ON_BITLINE} cell drains + {route_ff():.1f} fF route "
                 f"({CELLS_ON_BITLINE} x {CELL_PITCH_UM} um at {ROUTE_FF_PER_UM} fF/um) + "
                 f"{PERIPHERY_FF:.0f} fF periphery, the periphery an estimate; the replica bench measures C_BL by charge.")
    largest = max(INVERTER_SCALES)
    if any(scale > largest for scale in replica["sae"].scales + result["wordline"].scales[1:]):
        lines.append(f"A driver stage is larger than x{largest}, the largest tabulated inverter, so its "
                     f"delay is read from the x{largest} row at equal fanout.")
    lines.append("")

    skews = " ".join(f"{skew}:{replica['trips'][skew][DETECT_CORNER] * 1e3:.0f}" for skew in DETECTOR_SKEWS)
    lines.append(f"Replica: split = dV_det m sag / k + S (t_det - t_lead), k = 8 - TRIM. m = {replica['m_target']:.2f} "
                 f"puts the replica share at {REPLICA_SHARE * 1e3:.0f} mV at code {DEFAULT_TRIM} at {REPLICA_CORNER}; "
                 f"rbl reaches it with {replica['drains']} extra access drain{'' if replica['drains'] == 1 else 's'}. "
                 f"dV_det in mV at {DETECT_CORNER} "
                 f"by pfet/nfet skew, {skews}.")
    lines.append(f"{'code':>4} {'k':>2} " + " ".join(f"{name + ' mV':>12}" for name in names))
    for code in TRIM_CODES:
        lines.append(f"{code:>4} {8 - code:>2} "
                     + " ".join(f"{replica['split'][name][code] * 1e3:>12.0f}" for name in names))
    lines.append("Split from the tables: the detector sees a sharp edge here, so t_det and the split at high codes "
                 "come out short; the replica bench has the figures.")
    lines.append("")

    rows = device_rows(result)
    width = max(len(row[1]) for row in rows)
    lines.append(f"{'block':<16} {'device':<{width}} {'W um':>6} {'L um':>5}  reason")
    for block, device, w, l, reason in rows:
        lines.append(f"{block:<16} {device:<{width}} {w:>6.2f} {l:>5.2f}  {reason}")
    lines.append("")

    write, precharge = result["write"], result["precharge"]
    lines.append(f"{'corner':<9} {'write ns':>9} {'pull-up uA':>11} {'precharge ns':>13}")
    for name in names:
        lines.append(f"{name:<9} {write['times'][name] * 1e9:>9.2f} {write['pullup'][name] * 1e6:>11.1f} "
                     f"{precharge['times'][name] * 1e9:>13.2f}")
    lines.append(f"Widths meet {WRITE_TIME * 1e9:.0f} ns (write) and {PRECHARGE_TIME * 1e9:.0f} ns (precharge) "
                 f"at every corner. {write['named']} alone would need {write['named_w_um']:.2f} um "
                 f"for the write and {precharge['named']} alone {precharge['named_w_um']:.2f} um "
                 "for the precharge.")
    lines.append("")

    nfet, pfet = result["mismatch"]
    pair = result["pair"]
    lines.append(f"Sense offset sigma {pair['offset'] * 1e3:.2f} mV against {OFFSET_TARGET * 1e3:.0f} mV, "
                 "counting both pairs in full (sqrt(2 sigma_n^2 + 2 sigma_p^2)).")
    alone = result["pair_nfet_only"]
    lines.append(f"Counting the nfet pair alone, as in a latch whose pfet pair conducts only once the split "
                 f"has built, {alone['w_um']:.2f} um at L = {alone['l_um']:.2f} um in {alone['fingers']} fingers "
                 f"gives {alone['offset'] * 1e3:.2f} mV (area {alone['w_um'] * alone['l_um']:.2f} um2). "
                 "The latch is sized by this count, because the offset bench on the extracted column moved "
                 "with the nfet pair's width and not with the pfet pair's.")
    lines.append(f"Mismatch from the kit: {nfet.source} = {nfet.coefficient * 1e3:.3f} mV um, "
                 f"{pfet.source} = {pfet.coefficient * 1e3:.3f} mV um, evaluated through each device's "
                 "delvto expression in models_fet.spice (the nfet's includes a geometry factor).")
    return "\n".join(lines)


def as_json(result, tables):
    replica = result["replica"]
    corners = {
        name: {"vdd": CORNERS[name].vdd, "i_read_ua": tables.i_read(name) * 1e6,
               "c_bl_ff": tables.c_bl(name) * 1e15, "t_det_ps": replica["t_det"][name] * 1e12,
               "t_lead_ps": replica["t_lead"][name] * 1e12, "dv_det_mv": replica["dv_det"][name] * 1e3,
               "sag": replica["sag"][name], "m": replica["m"][name],
               "t_wordline_ps": result["t_wordline"][name] * 1e12,
               "wordline_load_ff": result["wl_load"][name] * 1e15,
               "split_mv": [value * 1e3 for value in replica["split"][name]]}
        for name in CORNERS
    }
    return {
        "grid_um": GRID_UM, "min_width_um": MIN_WIDTH_UM,
        "c_route_ff": route_ff(), "c_periphery_ff": PERIPHERY_FF, "c_periphery_estimated": True,
        "corners": corners,
        "replica": {"m_target": replica["m_target"], "extra_drains": replica["drains"],
                    "default_trim": DEFAULT_TRIM, "k_default": 8 - DEFAULT_TRIM,
                    "detector_um": [DETECTOR_NFET, round(DETECTOR_SKEW * DETECTOR_NFET, 2)],
                    "driver_fingers_um": [round(INVERTER_NFET * scale, 2) for scale in replica["fingers"]],
                    "sae_fingers": SAE_FINGERS, "copy_fanout": replica["fanout"],
                    "lead_fraction": LEAD_FRACTION},
        "write_driver": {"w_um": result["write"]["w_um"], "worst_corner": result["write"]["worst"],
                         "time_ns": {n: t * 1e9 for n, t in result["write"]["times"].items()}},
        "precharge": {"w_um": result["precharge"]["w_um"], "worst_corner": result["precharge"]["worst"],
                      "time_ns": {n: t * 1e9 for n, t in result["precharge"]["times"].items()}},
        "sense_amp": {"offset_sigma_mv": result["pair"]["offset"] * 1e3,
                      "mismatch_source": [m.source for m in result["mismatch"]]},
        "devices": [{"block": block, "device": device, "w_um": w, "l_um": l, "reason": reason}
                    for block, device, w, l, reason in device_rows(result)],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tables", default=str(TABLES))
    parser.add_argument("--json", default=None, help="output file, sizing.json beside the tables by default")
    args = parser.parse_args(argv)
    try:
        tables = Tables(args.tables)
        result = first_cut(tables)
    except TableError as exc:
        print(f"sizing: {exc}", file=sys.stderr)
        return 1
    print(report(result, tables))
    out = Path(args.json) if args.json else Path(args.tables) / "sizing.json"
    out.write_text(json.dumps(as_json(result, tables), indent=2) + "\n")
    print(f"\nwritten to {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
