import os
import subprocess
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
import pytest

from ocarina import pattern
from ocarina.measure import MeasureError
from ocarina.measure.edges import crossings, first_crossing, last_crossing
from ocarina.measure.macro import VECTORS, load, measure, measure_energy
from ocarina.waveform import RawFileError, write_raw

ROOT = Path(__file__).resolve().parent.parent
RESTORE_NS = 0.5
READS = [cycle.index for cycle in pattern.cycles() if cycle.kind == "read"]
WRITES = [cycle.index for cycle in pattern.cycles() if cycle.kind == "write"]

# steady branch currents in A, each column's own and each block's
BRANCH_CURRENTS = {f"i(xcol{column}:vdd)": 2e-6 for column in range(pattern.BITS)}
BRANCH_CURRENTS |= {f"i(xcol{column}:vdda)": 0.5e-6 for column in range(pattern.BITS)}
BRANCH_CURRENTS |= {"i(xrep:vdd)": 3e-6, "i(xrep:vdda)": 1e-6, "i(xrowdec:vdd)": 4e-6, "i(xctrl:vdd)": 10e-6}


@dataclass(frozen=True)
class Timing:
    """50% points in ns after the cycle's clock edge, and the read bitline slope in V/ns."""

    precharge_off: float = 0.3
    enable: float = 0.5
    drive: float = 0.6
    replica_line: float = 0.8
    word_line: float = 1.0
    replica_bitline: float = 1.2
    sense: float = 1.6
    access: float = 2.4
    slope: float = 0.25
    word_line_off: float = 25.15
    drive_off: float = 25.2
    precharge_on: float = 25.3
    sense_off: float = 26.0
    word_line_stop: float = 0.4


class Wave:
    """Piecewise-linear waveform built from ramps in time order."""

    def __init__(self, level):
        self.points = [(0.0, level)]

    def level(self):
        return self.points[-1][1]

    def ramp(self, start, stop, level):
        assert start >= self.points[-1][0], "ramps must be added in time order"
        self.points += [(start, self.level()), (stop, level)]

    def step(self, middle, level):
        self.ramp(middle - pattern.EDGE_NS / 2, middle + pattern.EDGE_NS / 2, level)

    def discharge(self, start, stop, slope):
        floor_time = start + self.level() / slope
        if floor_time < stop:
            self.ramp(start, floor_time, 0.0)
        else:
            self.ramp(start, stop, self.level() - slope * (stop - start))


def macro_waves(vdd=1.8, timing=Timing(), changes=None, slopes=None, stuck=(), strays=(),
                sae_inverted=False, currents=None, droops=None):
    """Every bench vector over the whole pattern, in volts and seconds.

    changes maps a cycle index to Timing fields that differ in that cycle, slopes maps
    (cycle index, column) to a read slope, stuck lists (cycle index, bit) pairs whose
    Q keeps its old level in that read, strays lists (cycle index, vector, rise, fall)
    pulses on lines that the cycle does not drive, and droops maps (cycle index, column)
    to (volts, start, stop), a dip of the bitline that a write leaves undriven.
    """
    changes = changes or {}
    slopes = slopes or {}
    droops = droops or {}
    waves = {name: Wave(0.0) for name in VECTORS}
    for name in ["rbl"] + [f"bl{bit}" for bit in range(pattern.BITS)] + [f"blb{bit}" for bit in range(pattern.BITS)]:
        waves[name] = Wave(vdd)

    def restore(wave, start):
        wave.ramp(start, start + RESTORE_NS, vdd)

    for cycle in pattern.cycles():
        edge = pattern.rising_edge_ns(cycle.index)
        own = replace(timing, **changes.get(cycle.index, {}))
        waves["clk"].step(edge, vdd)
        waves["clk"].step(pattern.falling_edge_ns(cycle.index), 0.0)
        for index, name, rise, fall in strays:
            if index == cycle.index:
                waves[name].step(edge + rise, vdd)
                waves[name].step(edge + fall, 0.0)
        if cycle.kind == "idle":
            continue

        # precharge off for the whole access
        waves["pre_n"].step(edge + own.precharge_off, vdd)
        waves["pre_n"].step(edge + own.precharge_on, 0.0)
        word_line = waves[f"wl{cycle.word}"]

        if cycle.kind == "write":
            waves["wl_en"].step(edge + own.enable, vdd)
            waves["wl_en"].step(edge + own.word_line_off - 0.1, 0.0)
            waves["wr_en"].step(edge + own.drive, vdd)
            waves["wr_en"].step(edge + own.drive_off, 0.0)
            word_line.step(edge + own.word_line, vdd)
            word_line.step(edge + own.word_line_off, 0.0)
            for bit in range(pattern.BITS):
                pulled = waves[f"blb{bit}" if (cycle.data >> bit) & 1 else f"bl{bit}"]
                pulled.ramp(edge + own.drive, edge + own.drive + 0.5, 0.0)
                restore(pulled, edge + own.precharge_on)
                if (cycle.index, bit) in droops:
                    volts, start, stop = droops[cycle.index, bit]
                    left = waves[f"bl{bit}" if (cycle.data >> bit) & 1 else f"blb{bit}"]
                    left.ramp(edge + start, edge + (start + stop) / 2, vdd - volts)
                    left.ramp(edge + (start + stop) / 2, edge + stop, vdd)
            continue

        # read: wordlines drop 0.4 ns after sense enable
        off = edge + own.sense + own.word_line_stop
        waves["wl_en"].step(edge + own.enable, vdd)
        waves["wl_en"].step(edge + own.sense + 0.2, 0.0)
        for line, rise in ((waves["rwl"], own.replica_line), (word_line, own.word_line)):
            line.step(edge + rise, vdd)
            line.step(off, 0.0)
        replica = edge + own.replica_line
        waves["rbl"].ramp(replica, replica + 2 * (own.replica_bitline - own.replica_line), 0.0)
        restore(waves["rbl"], edge + own.precharge_on)
        waves["sae"].step(edge + own.sense, vdd)
        waves["sae"].step(edge + own.sense_off, 0.0)

        for column in range(pattern.BITS):
            stored = (cycle.data >> column) & 1
            falling = waves[f"blb{column}" if stored else f"bl{column}"]
            falling.discharge(edge + own.word_line, off, slopes.get((cycle.index, column), own.slope))
            restore(falling, edge + own.precharge_on)

        for bit in range(pattern.BITS):
            q = waves[f"q{bit}"]
            level = vdd * ((cycle.data >> bit) & 1)
            if (cycle.index, bit) not in stuck and level != q.level():
                q.step(edge + own.access, level)

    # every vector is exact on the union of all breakpoints
    grid = np.unique(np.concatenate([[time for time, _ in wave.points] for wave in waves.values()]
                                    + [[pattern.stop_time_ns()]]))
    vectors = {"time": grid * 1e-9}
    for name, wave in waves.items():
        times, levels = zip(*wave.points)
        vectors[name] = np.interp(grid, times, levels)
    if sae_inverted:
        vectors["sae"] = vdd - vectors["sae"]
    add_supplies(vectors, vdd, BRANCH_CURRENTS if currents is None else currents)
    return vectors


def add_supplies(vectors, vdd, currents):
    """Supply nodes, branch currents and the source currents that feed them."""
    time = vectors["time"]
    for supply in ("vdd", "vdda"):
        vectors[f"v(supply_{supply})"] = np.full_like(time, vdd)
        vectors[f"i(drawn_{supply})"] = np.zeros_like(time)
    for name, current in currents.items():
        level = current(time) if callable(current) else np.full_like(time, current)
        vectors[name] = level
        supply = "vdda" if ":vdda" in name else "vdd"
        vectors[f"i(drawn_{supply})"] = vectors[f"i(drawn_{supply})"] + level


def pulse(start_ns, stop_ns, amperes):
    def current(time):
        return np.where((time >= start_ns * 1e-9) & (time <= stop_ns * 1e-9), amperes, 0.0)
    return current


def grid_with(vectors, *times_ns):
    """The same waves resampled on a grid that holds the given times exactly."""
    extra = np.array(times_ns) * 1e-9
    time = np.unique(np.concatenate([vectors["time"], extra, extra - 1e-15, extra + 1e-15]))
    return {"time": time} | {name: np.interp(time, vectors["time"], values)
                             for name, values in vectors.items() if name != "time"}


def run_measure(folder, vectors, monkeypatch, vdd=1.8, binary=True):
    write_raw(folder / "macro.raw", vectors, binary=binary)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(vdd))
    return measure()


# level crossings

def test_crossing_is_interpolated():
    time = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 0.5, 1.5, 0.0]
    assert crossings(time, values, 0.75, "rise") == pytest.approx([1.25])
    assert crossings(time, values, 0.75, "fall") == pytest.approx([2.5])
    assert crossings(time, values, 0.75) == pytest.approx([1.25, 2.5])


def test_crossings_keep_to_the_window():
    time = np.arange(8.0)
    values = [0, 1, 0, 1, 0, 1, 0, 1]
    assert crossings(time, values, 0.5, "rise", 1.0, 5.0) == pytest.approx([2.5, 4.5])
    assert crossings(time, values, 0.5, "rise", 0.6, 4.5) == pytest.approx([2.5, 4.5])
    assert first_crossing(time, values, 0.5, "fall", 2.0) == pytest.approx(3.5)
    assert last_crossing(time, values, 0.5, "fall", stop=5.0) == pytest.approx(3.5)
    assert first_crossing(time, values, 0.5, "rise", 6.6, 7.0) is None


def test_touching_the_level_rises_and_falls():
    time = [0.0, 1.0, 2.0]
    values = [0.0, 0.9, 0.0]
    assert crossings(time, values, 0.9, "rise") == pytest.approx([1.0])
    assert crossings(time, values, 0.9, "fall") == pytest.approx([1.0])


def test_unknown_direction_fails():
    with pytest.raises(ValueError, match="direction"):
        crossings([0.0, 1.0], [0.0, 1.0], 0.5, "up")


# known answers

@pytest.mark.parametrize("vdd", [1.8, 1.62])
def test_nominal_pattern_by_hand(tmp_path, monkeypatch, vdd):
    figures = run_measure(tmp_path, macro_waves(vdd), monkeypatch, vdd)
    assert figures["bits_correct"] == 512

    # 0.25 V/ns for 0.6 ns between wordline and SAE
    assert figures["bitline_split_mv"] == pytest.approx(150.0, abs=0.01)
    assert figures["bitline_split_max_mv"] == pytest.approx(150.0, abs=0.01)

    assert figures["read_access_ns"] == pytest.approx(2.4, abs=1e-6)
    assert figures["t_clk_wlen_ns"] == pytest.approx(0.5, abs=1e-6)
    assert figures["t_wlen_wl_ns"] == pytest.approx(0.5, abs=1e-6)
    assert figures["t_rwl_lead_ns"] == pytest.approx(0.2, abs=1e-6)
    assert figures["t_rwl_rbl_ns"] == pytest.approx(0.4, abs=1e-6)
    assert figures["t_rbl_sae_ns"] == pytest.approx(0.4, abs=1e-6)
    assert figures["t_sae_q_ns"] == pytest.approx(0.8, abs=1e-6)

    # writes: wr_en 0.3 ns after pre_n rises, pre_n falls 0.1 ns after wr_en
    assert figures["precharge_lead_margin_ps"] == pytest.approx(300.0, abs=0.01)
    assert figures["precharge_trail_margin_ps"] == pytest.approx(100.0, abs=0.01)
    assert figures["precharge_margin_ps"] == pytest.approx(100.0, abs=0.01)


def test_swing_and_droop_by_hand(tmp_path, monkeypatch):
    figures = run_measure(tmp_path, macro_waves(), monkeypatch)

    # 0.25 V/ns from the wordline's rise at 1.0 ns to its fall at 2.0 ns
    assert figures["read_swing_mv"] == pytest.approx(250.0, abs=0.01)
    assert figures["wl_fall_after_sae_ps"] == pytest.approx(400.0, abs=0.01)
    assert figures["write_droop_mv"] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("order", [(0.5, 0.3), (0.3, 0.5)])
def test_larger_swing_of_two_reads(tmp_path, monkeypatch, order):
    slopes = dict(zip(((READS[2], 4), (READS[27], 11)), order))
    figures = run_measure(tmp_path, macro_waves(slopes=slopes), monkeypatch)
    assert figures["read_swing_mv"] == pytest.approx(500.0, abs=0.01)


def test_swing_stops_at_the_rail(tmp_path, monkeypatch):
    figures = run_measure(tmp_path, macro_waves(slopes={(READS[5], 0): 3.0}), monkeypatch)
    assert figures["read_swing_mv"] == pytest.approx(1800.0, abs=0.01)


@pytest.mark.parametrize("order", [(0.1, 0.7), (0.7, 0.1)])
def test_latest_wordline_fall_of_two_reads(tmp_path, monkeypatch, order):
    changes = {read: {"word_line_stop": stop} for read, stop in zip((READS[1], READS[30]), order)}
    figures = run_measure(tmp_path, macro_waves(changes=changes), monkeypatch)
    assert figures["wl_fall_after_sae_ps"] == pytest.approx(700.0, abs=0.01)


def test_wordline_falling_ahead_of_sae(tmp_path, monkeypatch):
    timing = Timing(word_line_stop=-0.15, sense=1.8)
    figures = run_measure(tmp_path, macro_waves(timing=timing), monkeypatch)
    assert figures["wl_fall_after_sae_ps"] == pytest.approx(-150.0, abs=0.01)

    # 0.25 V/ns from 1.0 to 1.65 ns
    assert figures["read_swing_mv"] == pytest.approx(162.5, abs=0.01)


@pytest.mark.parametrize("order", [(0.04, 0.09), (0.09, 0.04)])
def test_larger_droop_of_two_writes(tmp_path, monkeypatch, order):
    places = ((WRITES[3], 6), (WRITES[22], 13))
    droops = {place: (volts, 1.0, 3.0) for place, volts in zip(places, order)}
    figures = run_measure(tmp_path, macro_waves(droops=droops), monkeypatch)
    assert figures["write_droop_mv"] == pytest.approx(90.0, abs=0.01)


def test_droop_counts_only_while_wr_en_is_high(tmp_path, monkeypatch):
    # wr_en falls through vdd/2 at 25.2 ns, where the first dip starts and the second is deepest
    droops = {(WRITES[7], 3): (0.3, 25.2, 26.2)}
    figures = run_measure(tmp_path, macro_waves(droops=droops), monkeypatch)
    assert figures["write_droop_mv"] == pytest.approx(0.0, abs=0.01)
    droops = {(WRITES[7], 3): (0.3, 24.7, 25.7)}
    figures = run_measure(tmp_path, macro_waves(droops=droops), monkeypatch)
    assert figures["write_droop_mv"] == pytest.approx(300.0, abs=0.01)


def test_write_without_wr_en_fall_fails(tmp_path, monkeypatch):
    vectors = macro_waves()
    edge = pattern.rising_edge_ns(WRITES[4]) * 1e-9
    inside = (vectors["time"] > edge + 1e-9) & (vectors["time"] < edge + 45e-9)
    vectors["wr_en"][inside] = 1.8
    with pytest.raises(MeasureError):
        run_measure(tmp_path, vectors, monkeypatch)


def test_ngspice_names_in_ascii(tmp_path, monkeypatch):
    vectors = macro_waves()
    named = {(f"v({name})" if name in VECTORS else name): values for name, values in vectors.items()}
    figures = run_measure(tmp_path, named, monkeypatch, binary=False)
    assert figures["bits_correct"] == 512
    assert figures["bitline_split_mv"] == pytest.approx(150.0, abs=0.01)
    assert figures["read_access_ns"] == pytest.approx(2.4, abs=1e-6)


def test_split_doubles_with_slope(tmp_path, monkeypatch):
    single = run_measure(tmp_path, macro_waves(timing=Timing(slope=0.25)), monkeypatch)
    double = run_measure(tmp_path, macro_waves(timing=Timing(slope=0.5)), monkeypatch)
    assert single["bitline_split_mv"] == pytest.approx(150.0, abs=0.01)
    assert double["bitline_split_mv"] == pytest.approx(300.0, abs=0.01)
    assert double["bitline_split_mv"] / single["bitline_split_mv"] == pytest.approx(2.0, rel=1e-6)


@pytest.mark.parametrize("case", [
    {"sae_inverted": True},
    {"changes": {read: {"sense": 1.9} for read in READS}},
], ids=["inverted", "late"])
def test_swapped_or_late_sae_changes_the_split(tmp_path, monkeypatch, case):
    try:
        figures = run_measure(tmp_path, macro_waves(**case), monkeypatch)
    except MeasureError:
        return
    assert abs(figures["bitline_split_mv"] - 150.0) > 10.0


def test_late_sae_by_hand(tmp_path, monkeypatch):
    figures = run_measure(tmp_path, macro_waves(timing=Timing(sense=2.0)), monkeypatch)
    assert figures["bitline_split_mv"] == pytest.approx(250.0, abs=0.01)


def test_sae_falling_in_one_read_fails_or_moves(tmp_path, monkeypatch):
    # SAE falls where it should rise in one read only, rising again at the end of it
    vectors = macro_waves()
    edge = pattern.rising_edge_ns(READS[5]) * 1e-9
    inside = (vectors["time"] > edge) & (vectors["time"] < edge + 30e-9)
    vectors["sae"][inside] = 1.8 - vectors["sae"][inside]
    try:
        figures = run_measure(tmp_path, vectors, monkeypatch)
    except MeasureError:
        return
    assert abs(figures["bitline_split_mv"] - 150.0) > 10.0


@pytest.mark.parametrize("places", [
    ((READS[3], 2), (READS[3], 9)),
    ((READS[3], 2), (READS[20], 9)),
], ids=["same-read", "two-reads"])
@pytest.mark.parametrize("order", [(0.2, 0.1), (0.1, 0.2)])
def test_smaller_split_of_two_columns(tmp_path, monkeypatch, places, order):
    slopes = dict(zip(places, order))
    figures = run_measure(tmp_path, macro_waves(slopes=slopes), monkeypatch)
    assert figures["bitline_split_mv"] == pytest.approx(60.0, abs=0.01)
    assert figures["bitline_split_max_mv"] == pytest.approx(150.0, abs=0.01)


@pytest.mark.parametrize("order", [(3.1, 2.8), (2.8, 3.1)])
def test_larger_access_of_two_reads(tmp_path, monkeypatch, order):
    reads = (READS[2], READS[25])
    changes = {read: {"access": access, "sense": access - 1.1} for read, access in zip(reads, order)}
    figures = run_measure(tmp_path, macro_waves(changes=changes), monkeypatch)
    slowest = reads[order.index(3.1)]
    assert figures["read_access_ns"] == pytest.approx(3.1, abs=1e-6)
    assert figures["read_access_cycle"] == slowest

    # stages belong to the slow read, SAE at 2.0 ns
    assert figures["t_rbl_sae_ns"] == pytest.approx(0.8, abs=1e-6)
    assert figures["t_sae_q_ns"] == pytest.approx(1.1, abs=1e-6)
    stages = (figures["t_clk_wlen_ns"] + figures["t_wlen_wl_ns"] - figures["t_rwl_lead_ns"]
              + figures["t_rwl_rbl_ns"] + figures["t_rbl_sae_ns"] + figures["t_sae_q_ns"])
    assert stages == pytest.approx(figures["read_access_ns"], abs=1e-6)


@pytest.mark.parametrize("changes, lead, trail", [
    ({}, 300.0, 100.0),
    ({WRITES[5]: {"precharge_off": 0.55}}, 50.0, 100.0),
    ({WRITES[20]: {"drive_off": 25.28}}, 300.0, 20.0),
    ({WRITES[4]: {"precharge_off": 0.45}, WRITES[24]: {"precharge_off": 0.5}}, 100.0, 100.0),
    ({WRITES[4]: {"precharge_off": 0.5}, WRITES[24]: {"precharge_off": 0.45}}, 100.0, 100.0),
    ({WRITES[6]: {"precharge_on": 25.27}, WRITES[26]: {"precharge_on": 25.24}}, 300.0, 40.0),
    ({WRITES[6]: {"precharge_on": 25.24}, WRITES[26]: {"precharge_on": 25.27}}, 300.0, 40.0),
    ({READS[7]: {"precharge_off": 1.2}}, -200.0, 100.0),
    ({WRITES[9]: {"precharge_on": 25.12}}, 300.0, -80.0),
    ({READS[9]: {"word_line": 0.38}}, 80.0, 100.0),
], ids=["nominal", "lead", "trail", "leads", "leads-swapped", "trails", "trails-swapped",
        "negative-lead", "negative-trail", "read-lead"])
def test_precharge_margins_by_hand(tmp_path, monkeypatch, changes, lead, trail):
    figures = run_measure(tmp_path, macro_waves(changes=changes), monkeypatch)
    assert figures["precharge_lead_margin_ps"] == pytest.approx(lead, abs=0.01)
    assert figures["precharge_trail_margin_ps"] == pytest.approx(trail, abs=0.01)
    assert figures["precharge_margin_ps"] == pytest.approx(min(lead, trail), abs=0.01)


@pytest.mark.parametrize("strays, lead, trail", [
    ([(WRITES[5], "wl3", 0.1, 0.9)], -200.0, 100.0),
    ([(READS[6], "wl12", 1.0, 25.35)], 300.0, -50.0),
    ([(READS[3], "wr_en", 0.2, 0.7)], -100.0, 100.0),
], ids=["early-wordline", "late-wordline", "write-in-read"])
def test_unaddressed_lines_count(tmp_path, monkeypatch, strays, lead, trail):
    figures = run_measure(tmp_path, macro_waves(strays=strays), monkeypatch)
    assert figures["precharge_lead_margin_ps"] == pytest.approx(lead, abs=0.01)
    assert figures["precharge_trail_margin_ps"] == pytest.approx(trail, abs=0.01)


def test_wordline_left_high_fails(tmp_path, monkeypatch):
    vectors = macro_waves(strays=[(WRITES[8], "wl2", 30.0, 51.0)])
    with pytest.raises(MeasureError, match="wl2 is above vdd/2"):
        run_measure(tmp_path, vectors, monkeypatch)


def test_addressed_wordline_missing_fails(tmp_path, monkeypatch):
    vectors = macro_waves()
    edge = pattern.rising_edge_ns(WRITES[5]) * 1e-9
    vectors["wl5"][(vectors["time"] > edge) & (vectors["time"] < edge + 40e-9)] = 0.0
    with pytest.raises(MeasureError, match="wl5 does not rise through vdd/2 in cycle 5 \\(write word 5\\)"):
        run_measure(tmp_path, vectors, monkeypatch)


def test_wordline_in_the_idle_cycle_fails(tmp_path, monkeypatch):
    idle = next(cycle.index for cycle in pattern.cycles() if cycle.kind == "idle")
    vectors = macro_waves(strays=[(idle, "wl7", 1.0, 3.0)])
    with pytest.raises(MeasureError, match=f"rises in cycle {idle} \\(idle\\)"):
        run_measure(tmp_path, vectors, monkeypatch)


@pytest.mark.parametrize("stuck, correct", [
    ({(READS[4], 5)}, 511),
    ({(READS[-1], 0)}, 511),
    ({(READS[4], 5), (READS[20], 12)}, 510),
])
def test_wrong_bits_cost_one_each(tmp_path, monkeypatch, stuck, correct):
    figures = run_measure(tmp_path, macro_waves(stuck=stuck), monkeypatch)
    assert figures["bits_correct"] == correct


def test_q_after_the_sample_is_wrong(tmp_path, monkeypatch):
    # every bit of one read changes 0.5 ns before the next edge, after the sample
    figures = run_measure(tmp_path, macro_waves(changes={READS[4]: {"access": 49.5}}), monkeypatch)
    assert figures["bits_correct"] == 512 - 16


def test_mid_level_q_is_wrong(tmp_path, monkeypatch):
    vectors = macro_waves()
    sample = pattern.sample_time_ns(READS[4]) * 1e-9
    near = np.abs(vectors["time"] - sample) < 2e-9
    vectors["q3"][near] = 0.9
    figures = run_measure(tmp_path, vectors, monkeypatch)
    assert figures["bits_correct"] == 511


# energy per supply branch

@pytest.mark.parametrize("vdd", [1.8, 1.62])
def test_energy_by_hand(tmp_path, monkeypatch, vdd):
    figures = run_measure(tmp_path, macro_waves(vdd), monkeypatch, vdd)

    # microamperes times volts times 50 ns, in pJ
    for branch, microamperes in [("columns", 32), ("array", 8), ("replica", 4), ("rowdec", 4), ("logic", 10)]:
        assert figures[f"energy_{branch}_pj"] == pytest.approx(microamperes * vdd * 0.05, rel=1e-9)
    assert figures["energy_total_pj"] == pytest.approx(58 * vdd * 0.05, rel=1e-9)


def test_energy_doubles_with_current(tmp_path, monkeypatch):
    doubled = dict(BRANCH_CURRENTS, **{"i(xctrl:vdd)": 20e-6})
    single = run_measure(tmp_path, macro_waves(), monkeypatch)
    double = run_measure(tmp_path, macro_waves(currents=doubled), monkeypatch)
    assert double["energy_logic_pj"] / single["energy_logic_pj"] == pytest.approx(2.0, rel=1e-9)
    assert double["energy_columns_pj"] == pytest.approx(single["energy_columns_pj"], rel=1e-9)
    assert double["energy_total_pj"] - single["energy_total_pj"] == pytest.approx(0.9, rel=1e-9)


@pytest.mark.parametrize("start, stop, added", [
    (500.0, 510.0, 0.0),
    (1500.0, 1510.0, 1.8 * 1e-3 * 10e-9 / 32 / 1e-12),
    (995.0, 1005.0, 1.8 * 1e-3 * 5e-9 / 32 / 1e-12),
    (2600.0, 2610.0, 0.0),
], ids=["before", "inside", "straddling", "after"])
def test_energy_counts_the_window_only(tmp_path, start, stop, added):
    vectors = grid_with(macro_waves(), start, stop, 1000.0, 2600.0)
    add_supplies(vectors, 1.8, dict(BRANCH_CURRENTS, **{"i(xrowdec:vdd)": pulse(start, stop, 1e-3)}))
    figures = measure_energy(load_vectors(vectors, tmp_path))
    assert figures["energy_rowdec_pj"] == pytest.approx(added, rel=1e-3, abs=1e-6)
    assert figures["energy_logic_pj"] == pytest.approx(0.9, rel=1e-9)


def load_vectors(vectors, tmp_path):
    write_raw(tmp_path / "macro.raw", vectors)
    return load(tmp_path / "macro.raw")


def test_branches_short_of_the_supply_fail(tmp_path, monkeypatch):
    vectors = macro_waves()
    vectors["i(drawn_vdd)"] = vectors["i(drawn_vdd)"] * 1.01
    with pytest.raises(MeasureError, match="branches draw"):
        run_measure(tmp_path, vectors, monkeypatch)


def test_reversed_supply_current_fails(tmp_path, monkeypatch):
    vectors = macro_waves()
    vectors["i(drawn_vdda)"] = -vectors["i(drawn_vdda)"]
    with pytest.raises(MeasureError, match="branches draw"):
        run_measure(tmp_path, vectors, monkeypatch)


@pytest.mark.parametrize("name, message", [
    ("i(xcol7:vdda)", "vdda probes of columns \\[7\\] are missing"),
    ("i(xctrl:vdd)", "probe xctrl:vdd of the logic branch is missing"),
    ("v(supply_vdd)", "vector supply_vdd is missing"),
    ("i(drawn_vdda)", "vector drawn_vdda is missing"),
])
def test_missing_energy_vector_fails(tmp_path, monkeypatch, name, message):
    vectors = macro_waves()
    del vectors[name]
    with pytest.raises(MeasureError, match=message):
        run_measure(tmp_path, vectors, monkeypatch)


@pytest.mark.parametrize("name, message", [
    ("i(xcol3:vss)", "on no supply"),
    ("i(xbuffer:vdd)", "no known branch"),
    ("i(xcol16:vdd)", "of \\[16\\] unexpected"),
    ("xcol4:vdd#branch", "probe xcol4:vdd appears twice"),
])
def test_unexpected_probe_fails(tmp_path, monkeypatch, name, message):
    vectors = macro_waves()
    vectors[name] = np.zeros_like(vectors["time"])
    with pytest.raises(MeasureError, match=message):
        run_measure(tmp_path, vectors, monkeypatch)


# inputs that must fail

def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(RawFileError, match="macro.raw: cannot read"):
        measure()


def test_missing_vector_fails(tmp_path, monkeypatch):
    vectors = macro_waves()
    del vectors["blb7"]
    with pytest.raises(MeasureError, match="vector blb7 is missing"):
        run_measure(tmp_path, vectors, monkeypatch)


def test_repeated_vector_fails(tmp_path, monkeypatch):
    vectors = macro_waves()
    vectors["v(sae)"] = vectors["sae"]
    with pytest.raises(MeasureError, match="sae appears both"):
        run_measure(tmp_path, vectors, monkeypatch)


def test_empty_file_fails(tmp_path, monkeypatch):
    (tmp_path / "macro.raw").write_bytes(b"")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(RawFileError, match="empty"):
        measure()


def garble(path, how):
    data = path.read_bytes()
    if how == "header":
        data = data.replace(b"Flags: real", b"Flags real", 1)
    elif how == "points":
        data = data.replace(b"No. Points: ", b"No. Points: x", 1)
    elif how == "truncated":
        data = data[:-1000]
    elif how == "variable":
        data = data.replace(b"\t3\twl_en\t", b"\tthree\twl_en\t", 1)
    path.write_bytes(data)


@pytest.mark.parametrize("how, message", [
    ("header", "unexpected header line"),
    ("points", "is not an integer"),
    ("truncated", "truncated"),
    ("variable", "garbled variable line 3"),
])
def test_garbled_file_fails(tmp_path, monkeypatch, how, message):
    write_raw(tmp_path / "macro.raw", macro_waves())
    garble(tmp_path / "macro.raw", how)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(RawFileError, match=message):
        measure()


def test_short_run_fails(tmp_path, monkeypatch):
    vectors = macro_waves()
    keep = vectors["time"] < pattern.sample_time_ns(READS[-1]) * 1e-9 - 1e-9
    with pytest.raises(MeasureError, match="before the last read"):
        run_measure(tmp_path, {name: values[keep] for name, values in vectors.items()}, monkeypatch)


def test_sae_that_never_rises_fails(tmp_path, monkeypatch):
    vectors = macro_waves()
    vectors["sae"][:] = 0.0
    with pytest.raises(MeasureError, match="sae does not rise"):
        run_measure(tmp_path, vectors, monkeypatch)


def test_unset_supply_fails(tmp_path, monkeypatch):
    write_raw(tmp_path / "macro.raw", macro_waves())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(MeasureError, match="SIGNOFF_VDD"):
        measure()


# command line

def run_command(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD="1.8")
    return subprocess.run([sys.executable, "-m", "ocarina.measure.macro"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_command_prints_figures(tmp_path):
    write_raw(tmp_path / "macro.raw", macro_waves())
    result = run_command(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert figures["bits_correct"] == "512"
    assert float(figures["bitline_split_mv"]) == pytest.approx(150.0, abs=0.01)
    assert float(figures["precharge_margin_ps"]) == pytest.approx(100.0, abs=0.01)
    assert float(figures["energy_total_pj"]) == pytest.approx(5.22, abs=1e-4)


def test_command_fails_cleanly_on_a_garbled_file(tmp_path):
    write_raw(tmp_path / "macro.raw", macro_waves())
    garble(tmp_path / "macro.raw", "truncated")
    result = run_command(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("error:")
    assert len(result.stderr.strip().splitlines()) == 1
