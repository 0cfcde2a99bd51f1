"""Function, read timing, bitline split and swing, write droop, precharge margins and energy per supply branch
from the macro bench."""

import re

import numpy as np

from ocarina import pattern
from ocarina.measure import MeasureError, result_dir, run, supply_voltage
from ocarina.measure.edges import crossings, first_crossing
from ocarina.waveform import read_raw

RAW_FILE = "macro.raw"
NS = 1e-9

CONTROL_VECTORS = ["clk", "sae", "wl_en", "rwl", "rbl", "pre_n", "wr_en"]
VECTORS = (
    CONTROL_VECTORS
    + [f"wl{word}" for word in range(pattern.WORDS)]
    + [f"q{bit}" for bit in range(pattern.BITS)]
    + [f"bl{bit}" for bit in range(pattern.BITS)]
    + [f"blb{bit}" for bit in range(pattern.BITS)]
)
STROBES = [f"wl{word}" for word in range(pattern.WORDS)] + ["wr_en"]

# supply nodes and the current each source delivers, then one probe per supply terminal,
# which ngspice names xcol0:vdd#branch and writes as i(xcol0:vdd)
SUPPLIES = {"vdd": ("supply_vdd", "drawn_vdd"), "vdda": ("supply_vdda", "drawn_vdda")}
SUPPLY_VECTORS = [name for pair in SUPPLIES.values() for name in pair]
PROBE = re.compile(r"i\((?P<instance>x\w+):(?P<terminal>\w+)\)|(?P<instance_>x\w+):(?P<terminal_>\w+)#branch")
BRANCHES = ["array", "columns", "replica", "rowdec", "logic"]
BLOCK_BRANCHES = {
    ("xrep", "vdd"): "replica",
    ("xrep", "vdda"): "replica",
    ("xrowdec", "vdd"): "rowdec",
    ("xctrl", "vdd"): "logic",
}
# The branches and the supply sources meet at one node each, so they agree to solver precision.
BRANCH_SUM_TOLERANCE = 1e-3


def load(path):
    """Time and every bench vector, accepting ngspice's v(name) and i(name) for name."""
    raw = read_raw(path)
    waves = {"time": raw["time"]}
    for name in VECTORS + SUPPLY_VECTORS:
        found = [key for key in (name, f"v({name})", f"i({name})") if key in raw]
        if not found:
            raise MeasureError(f"{path}: vector {name} is missing")
        if len(found) > 1:
            raise MeasureError(f"{path}: vector {name} appears both as {found[0]} and {found[1]}")
        waves[name] = raw[found[0]]

    # probes by instance and terminal
    waves["probes"] = {}
    for key in raw:
        match = PROBE.fullmatch(key)
        if match:
            instance = match.group("instance") or match.group("instance_")
            terminal = match.group("terminal") or match.group("terminal_")
            if (instance, terminal) in waves["probes"]:
                raise MeasureError(f"{path}: probe {instance}:{terminal} appears twice")
            waves["probes"][instance, terminal] = raw[key]
    return waves


class _Cycle:
    """Crossing searches confined to one clock cycle."""

    def __init__(self, waves, vdd, cycle):
        self.waves = waves
        self.half = vdd / 2
        self.cycle = cycle
        edge = pattern.rising_edge_ns(cycle.index) * NS
        # Rises of this cycle are searched from a quarter period before its clock
        # edge, and every search ends where the next clock edge begins.
        self.start = edge - pattern.PERIOD_NS / 4 * NS
        self.stop = (pattern.rising_edge_ns(cycle.index + 1) - pattern.EDGE_NS / 2) * NS
        self.clock = self.find("clk", "rise", self.start, edge + pattern.PERIOD_NS / 4 * NS)
        self.sense = None

    def name(self):
        text = f"cycle {self.cycle.index} ({self.cycle.kind}"
        return text + (f" word {self.cycle.word})" if self.cycle.word is not None else ")")

    def find(self, vector, direction, start=None, stop=None):
        start = self.start if start is None else start
        stop = self.stop if stop is None else stop
        time = first_crossing(self.waves["time"], self.waves[vector], self.half, direction, start, stop)
        if time is None:
            verb = "rise" if direction == "rise" else "fall"
            raise MeasureError(f"{vector} does not {verb} through vdd/2 in {self.name()}")
        return time


def measure_waves(waves, vdd):
    """Figures of one macro run, from its vectors in volts and seconds."""
    time = waves["time"]
    half = vdd / 2
    last_sample = pattern.sample_time_ns(pattern.CYCLE_COUNT - 1) * NS
    if time[-1] < last_sample:
        raise MeasureError(f"run ends at {time[-1] / NS:.1f} ns, before the last read is sampled at {last_sample / NS:.1f} ns")

    bits_correct = 0
    splits = []
    accesses = []
    reads = {}
    previous = 0
    for cycle, _, expected in pattern.reads():
        window = _Cycle(waves, vdd, cycle)
        reads[cycle.index] = window

        # bits sampled before the next edge
        sample = pattern.sample_time_ns(cycle.index) * NS
        for bit in range(pattern.BITS):
            level = np.interp(sample, time, waves[f"q{bit}"])
            want = (expected >> bit) & 1
            if (want and level > 0.8 * vdd) or (not want and level < 0.2 * vdd):
                bits_correct += 1

        # split at the first SAE rise
        sense = first_crossing(time, waves["sae"], half, "rise", window.clock, window.stop)
        if sense is None:
            raise MeasureError(f"sae does not rise through vdd/2 in {window.name()}")
        window.sense = sense
        for column in range(pattern.BITS):
            split = abs(np.interp(sense, time, waves[f"bl{column}"]) - np.interp(sense, time, waves[f"blb{column}"]))
            splits.append(split)

        # access of the bits that must change
        for bit in range(pattern.BITS):
            want = (expected >> bit) & 1
            if want == (previous >> bit) & 1:
                continue
            direction = "rise" if want else "fall"
            change = first_crossing(time, waves[f"q{bit}"], half, direction, window.clock, sample)
            if change is not None:
                accesses.append((change - window.clock, cycle.index, bit, change))
        previous = expected

    if not accesses:
        raise MeasureError("no Q output changes through vdd/2 in any read")

    # stages of the slowest read
    access, index, bit, change = max(accesses, key=lambda item: item[0])
    worst = reads[index]
    word_line = f"wl{worst.cycle.word}"
    enable = worst.find("wl_en", "rise", worst.clock)
    line = worst.find(word_line, "rise", worst.clock)
    replica_line = worst.find("rwl", "rise", worst.clock)
    replica_bitline = worst.find("rbl", "fall", replica_line)

    # precharge against wordline and write drivers
    leads = []
    trails = []
    for cycle in pattern.cycles():
        window = reads.get(cycle.index) or _Cycle(waves, vdd, cycle)

        # A wordline other than the addressed one, or wr_en in a read, that crosses
        # vdd/2 fights the precharge just as much, so every line counts.
        rises = []
        falls = []
        for strobe in STROBES:
            for moment in (window.start, window.stop):
                if np.interp(moment, time, waves[strobe]) > half:
                    raise MeasureError(f"{strobe} is above vdd/2 at {moment / NS:.2f} ns in {window.name()}")
            rises.extend(crossings(time, waves[strobe], half, "rise", window.start, window.stop))
            falls.extend(crossings(time, waves[strobe], half, "fall", window.start, window.stop))

        # precharge stays on through an idle cycle
        if cycle.kind == "idle":
            if rises:
                raise MeasureError(f"a wordline or wr_en rises in {window.name()} with precharge on")
            continue

        precharge_off = window.find("pre_n", "rise")
        precharge_on = window.find("pre_n", "fall", precharge_off)
        window.find(f"wl{cycle.word}", "rise")
        if cycle.kind == "write":
            window.find("wr_en", "rise")
        leads.append(min(rises) - precharge_off)
        trails.append(precharge_on - max(falls))

    lead = min(leads)
    trail = min(trails)
    return swing_and_droop(waves, vdd, reads) | {
        "bits_correct": int(bits_correct),
        "read_access_ns": access / NS,
        "read_access_cycle": int(index),
        "bitline_split_mv": 1e3 * min(splits),
        "bitline_split_max_mv": 1e3 * max(splits),
        "t_clk_wlen_ns": (enable - worst.clock) / NS,
        "t_wlen_wl_ns": (line - enable) / NS,
        "t_rwl_lead_ns": (line - replica_line) / NS,
        "t_rwl_rbl_ns": (replica_bitline - replica_line) / NS,
        "t_rbl_sae_ns": (worst.sense - replica_bitline) / NS,
        "t_sae_q_ns": (change - worst.sense) / NS,
        "precharge_lead_margin_ps": lead / 1e-12,
        "precharge_trail_margin_ps": trail / 1e-12,
        "precharge_margin_ps": min(lead, trail) / 1e-12,
    }


def lowest(time, values, start, stop):
    """Least value over [start, stop], interpolated at both ends."""
    inside = (time > start) & (time < stop)
    ends = np.interp([start, stop], time, values)
    return float(min(ends.min(), values[inside].min() if inside.any() else ends.min()))


def swing_and_droop(waves, vdd, reads):
    """Worst read swing and wordline fall after SAE over the reads, worst write droop over the writes."""
    time = waves["time"]
    swings = []
    falls = []
    for window in reads.values():
        # a read's own cycle, from its clock edge to the next
        for column in range(pattern.BITS):
            low = min(lowest(time, waves[f"{line}{column}"], window.clock, window.stop) for line in ("bl", "blb"))
            swings.append(vdd - low)

        # The wordline may fall before SAE rises, so its fall is searched from its rise.
        line = f"wl{window.cycle.word}"
        rise = window.find(line, "rise", window.clock)
        falls.append(window.find(line, "fall", rise) - window.sense)

    # the bitline that the write driver leaves alone, bl when the bit is 1, while wr_en is high
    droops = []
    for cycle in pattern.cycles():
        if cycle.kind != "write":
            continue
        window = _Cycle(waves, vdd, cycle)
        start = window.find("wr_en", "rise")
        stop = window.find("wr_en", "fall", start)
        for column in range(pattern.BITS):
            line = "bl" if (cycle.data >> column) & 1 else "blb"
            droops.append(vdd - lowest(time, waves[f"{line}{column}"], start, stop))
    if not droops:
        raise MeasureError("the pattern holds no write")
    return {
        "read_swing_mv": 1e3 * max(swings),
        "wl_fall_after_sae_ps": max(falls) / 1e-12,
        "write_droop_mv": 1e3 * max(droops),
    }


def window_integral(time, values, start, stop):
    """Trapezoidal integral of values over [start, stop], interpolated at both ends."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {start / NS:.1f} to {stop / NS:.1f} ns is not inside the run")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    levels = np.concatenate([[np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]])
    return float(np.sum((levels[1:] + levels[:-1]) * np.diff(points)) / 2)


def branch_of(instance, terminal):
    if terminal not in SUPPLIES:
        raise MeasureError(f"probe {instance}:{terminal} is on no supply")
    if re.fullmatch(r"xcol\d+", instance):
        return "array" if terminal == "vdda" else "columns"
    if (instance, terminal) not in BLOCK_BRANCHES:
        raise MeasureError(f"probe {instance}:{terminal} belongs to no known branch")
    return BLOCK_BRANCHES[instance, terminal]


def measure_energy(waves):
    """Energy a cycle of each supply branch in pJ, over the supply-current window."""
    time = waves["time"]
    start, stop = (edge * NS for edge in pattern.current_window_ns())
    cycles = round((stop - start) / (pattern.PERIOD_NS * NS))

    def energy(supply, current):
        return window_integral(time, waves[SUPPLIES[supply][0]] * current, start, stop) / cycles / 1e-12

    totals = dict.fromkeys(BRANCHES, 0.0)
    columns = {"vdd": set(), "vdda": set()}
    for (instance, terminal), current in waves["probes"].items():
        totals[branch_of(instance, terminal)] += energy(terminal, current)
        if instance.startswith("xcol"):
            columns[terminal].add(int(instance[4:]))

    # every column and every block probed
    for terminal, found in columns.items():
        if found != set(range(pattern.BITS)):
            missing = sorted(set(range(pattern.BITS)) - found)
            extra = sorted(found - set(range(pattern.BITS)))
            raise MeasureError(f"{terminal} probes of columns {missing} are missing and of {extra} unexpected")
    for (instance, terminal), branch in BLOCK_BRANCHES.items():
        if (instance, terminal) not in waves["probes"]:
            raise MeasureError(f"probe {instance}:{terminal} of the {branch} branch is missing")

    supplied = sum(energy(supply, waves[current]) for supply, (_, current) in SUPPLIES.items())
    branches = sum(totals.values())
    if abs(branches - supplied) > BRANCH_SUM_TOLERANCE * abs(supplied):
        raise MeasureError(f"branches draw {branches:.4f} pJ a cycle but the supplies deliver {supplied:.4f} pJ")
    figures = {f"energy_{branch}_pj": totals[branch] for branch in BRANCHES}
    figures["energy_total_pj"] = supplied
    return figures


def measure():
    vdd = supply_voltage()
    waves = load(result_dir() / RAW_FILE)
    return measure_waves(waves, vdd) | measure_energy(waves)


if __name__ == "__main__":
    run(measure)
