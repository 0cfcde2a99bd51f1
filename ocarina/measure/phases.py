"""Bits read and bitline levels at the clock edges of the least-phase bench."""

import numpy as np

from ocarina import phases
from ocarina.measure import MeasureError, result_dir, run, supply_voltage
from ocarina.measure.edges import crossings, first_crossing
from ocarina.waveform import read_raw

RAW_FILE = "phases.raw"
NS = 1e-9
COLUMNS = phases.BITS

VECTORS = (
    ["clk", "pre_n"]
    + [f"q{bit}" for bit in range(phases.BITS)]
    + [f"bl{column}" for column in range(COLUMNS)]
    + [f"blb{column}" for column in range(COLUMNS)]
)

# The clock pin lags its source by the kit buffer, well under a nanosecond.
EDGE_TOLERANCE_NS = 1.0

# A bitline counts as restored within this of the supply.
RESTORED_MV = 50.0


def load(path):
    raw = read_raw(path)
    waves = {"time": raw["time"]}
    for name in VECTORS:
        found = [key for key in (name, f"v({name})") if key in raw]
        if not found:
            raise MeasureError(f"{path}: vector {name} is missing")
        if len(found) > 1:
            raise MeasureError(f"{path}: vector {name} appears both as {found[0]} and {found[1]}")
        waves[name] = raw[found[0]]
    return waves


def lowest_bitline(waves):
    """The lower of bl and blb over every column, at each time point."""
    lines = [waves[f"bl{column}"] for column in range(COLUMNS)] + [waves[f"blb{column}"] for column in range(COLUMNS)]
    return np.min(np.vstack(lines), axis=0)


def clock_edges(waves, vdd):
    """Rising edges of the clock pin, one for each cycle and the closing one, in seconds."""
    edges = crossings(waves["time"], waves["clk"], vdd / 2, "rise")
    expected = [phases.rising_edge_ns(index) for index in range(phases.CYCLE_COUNT + 1)]
    if len(edges) != len(expected):
        raise MeasureError(f"clk rises {len(edges)} times, the stimulus has {len(expected)} rising edges")
    for edge, want in zip(edges, expected):
        if abs(edge / NS - want) > EDGE_TOLERANCE_NS:
            raise MeasureError(f"clk rises at {edge / NS:.2f} ns, the stimulus edge is at {want:.2f} ns")
    return edges


def measure_waves(waves, vdd):
    time = waves["time"]
    last_sample = phases.sample_time_ns(phases.CYCLE_COUNT - 1) * NS
    if time[-1] < last_sample:
        raise MeasureError(f"run ends at {time[-1] / NS:.1f} ns, before the last read is sampled at {last_sample / NS:.1f} ns")

    # Q of every read, sampled where the next edge begins
    bits_correct = 0
    for cycle, expected in phases.reads():
        sample = phases.sample_time_ns(cycle.index) * NS
        for bit in range(phases.BITS):
            level = np.interp(sample, time, waves[f"q{bit}"])
            want = (expected >> bit) & 1
            if (want and level > 0.8 * vdd) or (not want and level < 0.2 * vdd):
                bits_correct += 1

    # lowest bitline at each rising edge
    lowest = lowest_bitline(waves)
    edges = clock_edges(waves, vdd)
    figures = {"phases_bits_correct": bits_correct, "phases_bits_read": phases.bits_read()}
    levels = []
    for index, edge in enumerate(edges):
        level = float(np.interp(edge, time, lowest))
        levels.append(level)
        figures[f"bitline_edge{index}_mv"] = 1e3 * level
    figures["bitline_edge_min_mv"] = 1e3 * min(levels)

    # Precharge restore, from pre_n falling after each access to the lowest bitline coming within
    # RESTORED_MV of the supply, searched up to the next rising edge. An access whose bitlines
    # are not back by then is counted, not timed.
    restores = []
    unfinished = 0
    target = vdd - RESTORED_MV / 1e3
    for cycle in phases.cycles():
        if cycle.kind == "idle":
            continue
        start = phases.falling_edge_ns(cycle.index) * NS
        stop = edges[cycle.index + 1]
        precharge_on = first_crossing(time, waves["pre_n"], vdd / 2, "fall", start, stop)
        restored = None
        if precharge_on is not None:
            if np.interp(precharge_on, time, lowest) >= target:
                restored = precharge_on
            else:
                restored = first_crossing(time, lowest, target, "rise", precharge_on, stop)
        if restored is None:
            unfinished += 1
        else:
            restores.append(restored - precharge_on)
    figures["restore_unfinished"] = unfinished
    if restores:
        figures["restore_max_ns"] = max(restores) / NS
    return figures


def measure():
    vdd = supply_voltage()
    return measure_waves(load(result_dir() / RAW_FILE), vdd)


if __name__ == "__main__":
    run(measure)
