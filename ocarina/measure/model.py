"""Figures of the model bench: the model's table from the block runs, the model's reads in Icarus,
and the transistor read of the whole macro."""

import re

import numpy as np

from ocarina.measure import MeasureError
from ocarina.measure.edges import first_crossing
from ocarina.model_stimulus import CODES, DEFAULT_CODE

NS = 1e-9

TABLE_KEYS = (
    ["clk_to_wl_en_ns", "clk_to_pre_off_ns", "clk_to_pre_on_ns", "wl_en_to_rwl_ns", "sae_to_q_ns",
     "pre_on_to_sae_low_ns", "write_ns", "dv_det_v", "load_ratio", "slew_v_per_ns"]
    + [f"{name}_ns_{code}" for code in CODES for name in ("rep", "det", "lead")]
    + [f"sag_{code}" for code in CODES]
)

# Icarus rounds each of the model's five stage delays to 1 ps, so its Q may differ from its own
# access_ns output by up to 2.5 ps.
MODEL_AGREEMENT_NS = 0.003


def vectors(waves, names, source):
    """The named vectors of a run, each present and as long as its time."""
    if "time" not in waves:
        raise MeasureError(f"{source}: no time vector")
    found = {"time": np.asarray(waves["time"], dtype=float)}
    for name in names:
        keys = [key for key in (name, f"v({name})", f"i({name})") if key in waves]
        if not keys:
            raise MeasureError(f"{source}: vector {name} is missing")
        if len(keys) > 1:
            raise MeasureError(f"{source}: vector {name} appears both as {keys[0]} and {keys[1]}")
        values = np.asarray(waves[keys[0]], dtype=float)
        if values.shape != found["time"].shape:
            raise MeasureError(f"{source}: vector {name} has {values.size} points, time has {found['time'].size}")
        found[name] = values
    return found


def cross(waves, name, level, direction, start, stop, what):
    """First crossing of level by waves[name] in [start, stop], in seconds."""
    time = first_crossing(waves["time"], waves[name], level, direction, start, stop)
    if time is None:
        verb = {"rise": "rise", "fall": "fall"}.get(direction, "cross")
        raise MeasureError(f"{name} does not {verb} through {level:.3f} V {what}")
    return time


def mean_over(waves, name, start, stop):
    """Time average of waves[name] over [start, stop]."""
    time = waves["time"]
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {start / NS:.1f} to {stop / NS:.1f} ns is not inside the run")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    values = waves[name]
    levels = np.concatenate([[np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]])
    return float(np.sum((levels[1:] + levels[:-1]) * np.diff(points)) / 2 / (stop - start))


# Replica block run

def detector_trip(waves, vdd):
    """Input level of the swept detector copy where its output crosses half the supply."""
    when = cross(waves, "probe_out", vdd / 2, "rise", None, None, "in the detector sweep")
    return float(np.interp(when, waves["time"], waves["probe_in"]))


def read_events(waves, vdd, trip, cycle, word_line):
    """Event times of one read in seconds, all at half the supply except RBL at the trip point."""
    half = vdd / 2
    start, stop = cycle.start_ns * NS, cycle.stop_ns * NS
    what = f"in the read of word {cycle.word} at code {cycle.code} ({cycle.start_ns:g} ns)"
    events = {"clk": cross(waves, "clk", half, "rise", start, stop, what)}
    events["wl_en"] = cross(waves, "wl_en", half, "rise", events["clk"], stop, what)
    events["rwl"] = cross(waves, "rwl", half, "rise", events["wl_en"], stop, what)
    events["wl"] = cross(waves, word_line, half, "rise", events["wl_en"], stop, what)
    events["trip"] = cross(waves, "rbl", trip, "fall", events["rwl"], stop, what)
    events["sae"] = cross(waves, "sae", half, "rise", events["trip"], stop, what)
    direction = "rise" if cycle.data else "fall"
    events["q"] = cross(waves, "q", half, direction, events["sae"], stop, what)
    events["pre_on"] = cross(waves, "pre_n", half, "fall", events["sae"], stop, what)
    events["sae_low"] = cross(waves, "sae", half, "fall", events["pre_on"], stop, what)
    return events


def bitline_split(waves, when):
    return abs(float(np.interp(when, waves["time"], waves["bl"]) - np.interp(when, waves["time"], waves["blb"])))


def capacitance(waves, name, times):
    """Capacitance of a floating node from a charge step, less the leakage droop of the same node
    over the window before the step, scaled to the step's own window."""
    before, pulse, after = (times[key] * NS for key in ("before_ns", "pulse_ns", "after_ns"))
    level = [float(np.interp(moment, waves["time"], waves[name])) for moment in (before, pulse, after)]
    droop = (level[0] - level[1]) * (after - pulse) / (pulse - before)
    step = (level[1] - level[2]) - droop
    if step <= 0:
        raise MeasureError(f"{name} does not fall under the charge step ({step * 1e3:.2f} mV)")
    return times["charge"] / step


def replica_sag(slew_v_per_ns, rep_ns, cells, load_ratio, dv_det_v):
    """Read current over the replica cells' mean current: S k t_rep / (m dV_det)."""
    if min(slew_v_per_ns, rep_ns, cells, load_ratio, dv_det_v) <= 0:
        raise MeasureError("replica sag needs a positive slope, t_rep, cell count, load ratio and dV_det")
    return slew_v_per_ns * cells * rep_ns / (load_ratio * dv_det_v)


def replica_table(waves, vdd, plan):
    """Table entries and diagnostics from the replica block run."""
    waves = vectors(waves, ["clk", "wl_en", "pre_n", "sae", "q", "wl5", "wl6", "rwl", "rbl", "bl", "blb",
                            "probe_in", "probe_out", "read_current", "cell_q", "cell_qb", "read_q"], "replica run")
    if waves["time"][-1] < plan.stop_ns * NS * (1 - 1e-6):
        raise MeasureError(f"replica run ends at {waves['time'][-1] / NS:.1f} ns, before {plan.stop_ns:g} ns")
    trip = detector_trip(waves, vdd)
    table = {"dv_det_v": vdd - trip}
    figures = {"trip_v": trip}

    # stages of every measured read
    per_code = {}
    for code in CODES:
        reads = plan.reads(code)
        if not reads:
            raise MeasureError(f"no measured read at code {code}")
        rows = []
        for cycle in reads:
            events = read_events(waves, vdd, trip, cycle, f"wl{cycle.word}")
            rows.append({
                "wl_en_to_rwl": events["rwl"] - events["wl_en"],
                "rep": events["trip"] - events["rwl"],
                "det": events["sae"] - events["trip"],
                "lead": events["wl"] - events["rwl"],
                "sae_to_q": events["q"] - events["sae"],
                "pre_on_to_sae_low": events["sae_low"] - events["pre_on"],
                "split": bitline_split(waves, events["sae"]),
            })
        per_code[code] = rows
        for name in ("rep", "det", "lead"):
            table[f"{name}_ns_{code}"] = float(np.mean([row[name] for row in rows])) / NS
        figures[f"block_split_code{code}_mv"] = float(np.mean([row["split"] for row in rows])) * 1e3

    # The slower Q edge sets the access, so the default code's reads give both.
    default = per_code[DEFAULT_CODE]
    edges = {cycle.data for cycle in plan.reads(DEFAULT_CODE)}
    if edges != {0, 1}:
        raise MeasureError("the default code's measured reads do not move Q both ways")
    table["wl_en_to_rwl_ns"] = float(np.mean([row["wl_en_to_rwl"] for row in default])) / NS
    table["sae_to_q_ns"] = max(row["sae_to_q"] for row in default) / NS
    table["pre_on_to_sae_low_ns"] = float(np.mean([row["pre_on_to_sae_low"] for row in default])) / NS

    # write: wl_en to the flip of the written cell
    cycle = plan.flip_write()
    what = f"in the write of word {cycle.word} ({cycle.start_ns:g} ns)"
    start, stop = cycle.start_ns * NS, cycle.stop_ns * NS
    clock = cross(waves, "clk", vdd / 2, "rise", start, stop, what)
    enable = cross(waves, "wl_en", vdd / 2, "rise", clock, stop, what)
    waves["cell_difference"] = waves["cell_q"] - waves["cell_qb"]
    flip = cross(waves, "cell_difference", 0.0, "rise" if cycle.data else "fall", enable, stop, what)
    table["write_ns"] = (flip - enable) / NS

    # capacitances and the cell's read current
    times = plan.charge()
    c_bl = capacitance(waves, "bl", times)
    c_rbl = capacitance(waves, "rbl", times)
    table["load_ratio"] = c_rbl / c_bl
    first, last = (moment * NS for moment in plan.current_window_ns())
    if float(np.max(np.interp([first, last], waves["time"], waves["read_q"]))) > 0.25 * vdd:
        raise MeasureError("the read-current cell does not hold its 0 on the read side")
    current = mean_over(waves, "read_current", first, last)
    if current <= 0:
        raise MeasureError(f"the read-current cell draws {current * 1e6:.2f} uA from its bitline")
    table["slew_v_per_ns"] = current / c_bl * NS

    # The replica cells draw less than the read current while RBL falls, as their wordline rises
    # and their drain drops. sag is the read current over their mean current, C_RBL dV_det / (k t_rep).
    for code in CODES:
        table[f"sag_{code}"] = replica_sag(table["slew_v_per_ns"], table[f"rep_ns_{code}"], 8 - code,
                                           table["load_ratio"], table["dv_det_v"])
    figures |= {"c_bl_ff": c_bl * 1e15, "c_rbl_ff": c_rbl * 1e15, "read_current_ua": current * 1e6}
    return table, figures


# Logic block run

def logic_table(waves, vdd, plan):
    """CLK to wl_en, averaged over the reads of the logic run, and both edges of pre_n, averaged
    over all its accesses. In a write wl_en waits for wr_en, and the model's read access takes
    CLK to wl_en from a read."""
    waves = vectors(waves, ["clk", "wl_en", "pre_n"], "logic run")
    half = vdd / 2
    enable, off, on = [], [], []
    for cycle in plan.cycles:
        what = f"in the {cycle.kind} at {cycle.start_ns:g} ns"
        start, stop = (cycle.start_ns - 1.0) * NS, cycle.stop_ns * NS
        rising = cross(waves, "clk", half, "rise", start, stop, what)
        falling = cross(waves, "clk", half, "fall", rising, stop, what)
        if cycle.kind == "read":
            enable.append(cross(waves, "wl_en", half, "rise", rising, falling, what) - rising)
        off.append(cross(waves, "pre_n", half, "rise", rising, falling, what) - rising)
        on.append(cross(waves, "pre_n", half, "fall", falling, stop, what) - falling)
    return {
        "clk_to_wl_en_ns": float(np.mean(enable)) / NS,
        "clk_to_pre_off_ns": float(np.mean(off)) / NS,
        "clk_to_pre_on_ns": float(np.mean(on)) / NS,
    }


# The table

def table_text(table, corner):
    missing = [key for key in TABLE_KEYS if key not in table]
    if missing:
        raise MeasureError(f"table entries missing: {', '.join(missing)}")
    extra = sorted(set(table) - set(TABLE_KEYS))
    if extra:
        raise MeasureError(f"unknown table entries: {', '.join(extra)}")
    lines = [f"# ocarina_model table at {corner}, from the model bench's block runs"]
    for key in TABLE_KEYS:
        value = float(table[key])
        if not np.isfinite(value):
            raise MeasureError(f"table entry {key} is {value}")
        lines.append(f"{key} {value:.6g}")
    return "\n".join(lines) + "\n"


# The model in Icarus

READ_LINE = re.compile(
    r"read code=(?P<code>\d+) word=(?P<word>\d+) clk_ns=(?P<clk>[-\d.]+) q_after_ns=(?P<after>[-\d.]+) "
    r"q=(?P<q>[0-9a-fxz]{4}) expected=(?P<expected>[0-9a-f]{4}) access_ns=(?P<access>[-\d.]+) "
    r"split_mv=(?P<split>[-\d.]+)"
)
DONE_LINE = re.compile(r"done reads=(?P<reads>\d+) contentions=(?P<contentions>\d+)")


def model_reads(text):
    """The testbench's read lines and its closing line; any other line that is not Icarus' own
    $finish note is an error."""
    reads = []
    done = None
    for line in text.splitlines():
        line = line.strip()
        if not line or re.fullmatch(r"\S+:\d+: \$finish called at \d+ \(\d+\w+\)", line):
            continue
        match = READ_LINE.fullmatch(line)
        if match:
            reads.append({
                "code": int(match["code"]), "word": int(match["word"]), "clk_ns": float(match["clk"]),
                "q_after_ns": float(match["after"]), "q": match["q"], "expected": match["expected"],
                "access_ns": float(match["access"]), "split_mv": float(match["split"]),
            })
            continue
        match = DONE_LINE.fullmatch(line)
        if match and done is None:
            done = {"reads": int(match["reads"]), "contentions": int(match["contentions"])}
            continue
        raise MeasureError(f"unexpected testbench line: {line!r}")
    if done is None:
        raise MeasureError("the testbench did not finish")
    if done["reads"] != len(reads):
        raise MeasureError(f"the testbench reports {done['reads']} reads but printed {len(reads)}")
    return reads, done


def model_figures(reads, done):
    """Access from the model's Q and split at each code, the smallest split step and the reads
    whose Q was not the word written."""
    figures = {"read_errors": sum(read["q"] != read["expected"] for read in reads),
               "model_contentions": done["contentions"]}
    splits = {}
    for code in CODES:
        at_code = [read for read in reads if read["code"] == code]
        changed = [read for read in at_code if read["q_after_ns"] > 0]
        if not changed:
            raise MeasureError(f"the model's Q does not change in any read at code {code}")
        access = [read["q_after_ns"] for read in changed]
        if max(access) - min(access) > MODEL_AGREEMENT_NS:
            raise MeasureError(f"the model's CLK to Q at code {code} varies from {min(access)} to {max(access)} ns")
        for read in changed:
            if abs(read["q_after_ns"] - read["access_ns"]) > MODEL_AGREEMENT_NS:
                raise MeasureError(f"at code {code} Q changes {read['q_after_ns']} ns after CLK, "
                                   f"but the model reports {read['access_ns']} ns")
        split = {read["split_mv"] for read in at_code}
        if len(split) != 1:
            raise MeasureError(f"the model's split at code {code} is not one value: {sorted(split)}")
        figures[f"access_code{code}_ns"] = float(np.mean(access))
        splits[code] = split.pop()
        figures[f"split_code{code}_mv"] = splits[code]
    figures["split_step_min_mv"] = min(splits[code + 1] - splits[code] for code in CODES[:-1])
    return figures


# Transistor read of the whole macro

def macro_read(waves, vdd, plan, trip, bits=16):
    """The slowest CLK to Q of the bits that change in the reads, and the stages of that read."""
    names = ["clk", "wl_en", "sae", "rwl", "rbl"] + [f"q{bit}" for bit in range(bits)]
    names += sorted({f"wl{cycle.word}" for cycle, _ in plan.reads()})
    waves = vectors(waves, names, "transistor read")
    half = vdd / 2
    accesses = []
    bits_correct = 0
    for cycle, previous in plan.reads():
        start, stop = cycle.start_ns * NS, cycle.stop_ns * NS
        what = f"in the read of word {cycle.word} ({cycle.start_ns:g} ns)"
        clock = cross(waves, "clk", half, "rise", start - 1 * NS, stop, what)
        sample = stop - 1 * NS
        for bit in range(bits):
            want = (cycle.data >> bit) & 1
            level = float(np.interp(sample, waves["time"], waves[f"q{bit}"]))
            if (want and level > 0.8 * vdd) or (not want and level < 0.2 * vdd):
                bits_correct += 1
            if want == (previous >> bit) & 1:
                continue
            change = cross(waves, f"q{bit}", half, "rise" if want else "fall", clock, sample, what)
            accesses.append((change - clock, cycle, clock, change))
    if not accesses:
        raise MeasureError("no Q bit changes in the transistor read")
    access, cycle, clock, change = max(accesses, key=lambda item: item[0])

    what = f"in the slowest read, word {cycle.word}"
    stop = cycle.stop_ns * NS
    enable = cross(waves, "wl_en", half, "rise", clock, stop, what)
    replica_line = cross(waves, "rwl", half, "rise", enable, stop, what)
    word_line = cross(waves, f"wl{cycle.word}", half, "rise", enable, stop, what)
    replica_trip = cross(waves, "rbl", trip, "fall", replica_line, stop, what)
    sense = cross(waves, "sae", half, "rise", replica_trip, stop, what)
    return {
        "transistor_access_ns": access / NS,
        "transistor_bits_correct": bits_correct,
        "transistor_clk_to_wl_en_ns": (enable - clock) / NS,
        "transistor_wl_en_to_rwl_ns": (replica_line - enable) / NS,
        "transistor_rep_ns": (replica_trip - replica_line) / NS,
        "transistor_det_ns": (sense - replica_trip) / NS,
        "transistor_lead_ns": (word_line - replica_line) / NS,
        "transistor_sae_to_q_ns": (change - sense) / NS,
    }


def access_error_pct(model_ns, transistor_ns):
    if transistor_ns <= 0:
        raise MeasureError(f"transistor access {transistor_ns} ns is not positive")
    return abs(model_ns - transistor_ns) / transistor_ns * 100
