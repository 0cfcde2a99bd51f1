import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ocarina import phases
from ocarina.measure import MeasureError
from ocarina.measure.phases import VECTORS, load, measure
from ocarina.waveform import RawFileError, write_raw

ROOT = Path(__file__).resolve().parent.parent
STEP_NS = 0.005
CLOCK_DELAY_NS = 0.1
PRECHARGE_ON_NS = 1.0
SENSE_NS = 2.0


class Wave:
    """Piecewise-linear waveform from (time in ns, level) corners in time order."""

    def __init__(self, level):
        self.points = [(0.0, level)]

    def level(self):
        return self.points[-1][1]

    def ramp(self, start, stop, level):
        assert start >= self.points[-1][0], "ramps must be added in time order"
        self.points += [(start, self.level()), (stop, level)]

    def step(self, middle, level):
        self.ramp(middle - phases.EDGE_NS / 2, middle + phases.EDGE_NS / 2, level)

    def sample(self, time_ns):
        times, levels = zip(*self.points)
        return np.interp(time_ns, times, levels)


def phase_waves(vdd=1.8, restore_ns=2.0, floors=None, slow=None, stuck=(), clock_edges=None):
    """Every bench vector, in volts and seconds.

    floors maps (cycle index, column) to the low bitline's lowest level (0 V unless given), slow
    maps (cycle index, column) to a restore time that replaces restore_ns, and stuck lists
    (cycle index, bit) pairs whose Q keeps its old level in that read.
    """
    floors = floors or {}
    slow = slow or {}
    time_ns = np.arange(0.0, phases.stop_time_ns() + STEP_NS / 2, STEP_NS)

    clock = Wave(0.0)
    edges = clock_edges if clock_edges is not None else range(phases.CYCLE_COUNT + 1)
    for index in edges:
        clock.step(phases.rising_edge_ns(index) + CLOCK_DELAY_NS, vdd)
        if index < phases.CYCLE_COUNT:
            clock.step(phases.falling_edge_ns(index) + CLOCK_DELAY_NS, 0.0)

    precharge = Wave(0.0)
    outputs = [Wave(0.0) for _ in range(phases.BITS)]
    lines = {(side, column): Wave(vdd) for side in ("bl", "blb") for column in range(phases.BITS)}
    for cycle in phases.cycles():
        if cycle.kind == "idle":
            continue
        edge = phases.rising_edge_ns(cycle.index) + CLOCK_DELAY_NS
        precharge_on = phases.falling_edge_ns(cycle.index) + CLOCK_DELAY_NS + PRECHARGE_ON_NS
        precharge.step(edge + 0.3, vdd)
        precharge.step(precharge_on, 0.0)
        for column in range(phases.BITS):
            side = "blb" if (cycle.data >> column) & 1 else "bl"
            line = lines[side, column]
            line.ramp(edge + 1.0, edge + 2.0, floors.get((cycle.index, column), 0.0))
            restore = slow.get((cycle.index, column), restore_ns)
            line.ramp(precharge_on, precharge_on + restore, vdd)
        if cycle.kind == "read":
            for bit in range(phases.BITS):
                if (cycle.index, bit) not in stuck:
                    outputs[bit].step(edge + SENSE_NS, vdd * ((cycle.data >> bit) & 1))

    vectors = {"time": time_ns * 1e-9, "clk": clock.sample(time_ns), "pre_n": precharge.sample(time_ns)}
    for bit in range(phases.BITS):
        vectors[f"q{bit}"] = outputs[bit].sample(time_ns)
    for column in range(phases.BITS):
        vectors[f"bl{column}"] = lines["bl", column].sample(time_ns)
        vectors[f"blb{column}"] = lines["blb", column].sample(time_ns)
    return vectors


def run_measure(tmp_path, monkeypatch, vdd=1.8, **options):
    write_raw(tmp_path / "phases.raw", phase_waves(vdd, **options))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(vdd))
    return measure()


@pytest.mark.parametrize("vdd", [1.62, 1.98])
def test_nominal_run_by_hand(tmp_path, monkeypatch, vdd):
    figures = run_measure(tmp_path, monkeypatch, vdd)
    assert figures["phases_bits_correct"] == 96
    assert figures["phases_bits_read"] == 96
    assert figures["bitline_edge_min_mv"] == pytest.approx(vdd * 1e3)
    assert figures["restore_unfinished"] == 0
    # linear restore from 0 V over 2 ns, to 50 mV short of the supply
    assert figures["restore_max_ns"] == pytest.approx(2.0 * (vdd - 0.05) / vdd, abs=0.01)


def test_each_edge_is_printed(tmp_path, monkeypatch):
    figures = run_measure(tmp_path, monkeypatch)
    edges = [name for name in figures if name.startswith("bitline_edge") and name != "bitline_edge_min_mv"]
    assert edges == [f"bitline_edge{index}_mv" for index in range(phases.CYCLE_COUNT + 1)]


def test_unrestored_bitline_at_the_closing_edge(tmp_path, monkeypatch):
    # The last access restores over 8 ns from 0 V, so at the closing edge, 4 ns after precharge
    # turns on, its bitline is at half the supply.
    last = phases.CYCLE_COUNT - 1
    figures = run_measure(tmp_path, monkeypatch, slow={(last, 3): 8.0})
    assert figures["bitline_edge_min_mv"] == pytest.approx(1800 * 4.0 / 8.0, abs=2)
    assert figures[f"bitline_edge{phases.CYCLE_COUNT}_mv"] == pytest.approx(900, abs=2)
    assert figures[f"bitline_edge{last}_mv"] == pytest.approx(1800)
    assert figures["restore_unfinished"] == 1


@pytest.mark.parametrize("order", [(1.0, 1.5), (1.5, 1.0)])
def test_slower_of_two_restores(tmp_path, monkeypatch, order):
    slow = {(3, 2): order[0], (4, 9): order[1]}
    figures = run_measure(tmp_path, monkeypatch, restore_ns=0.5, slow=slow)
    assert figures["restore_max_ns"] == pytest.approx(1.5 * 1.75 / 1.8, abs=0.01)


@pytest.mark.parametrize("columns", [(0, 15), (15, 0)])
def test_lowest_of_two_columns_at_an_edge(tmp_path, monkeypatch, columns):
    # Two columns restore slowly in the last access, one to 0.9 V at the closing edge and the
    # other, from a higher floor, to 1.35 V; the lower counts whichever column it is in.
    last = phases.CYCLE_COUNT - 1
    floors = {(last, columns[1]): 0.9}
    slow = {(last, columns[0]): 8.0, (last, columns[1]): 8.0}
    figures = run_measure(tmp_path, monkeypatch, floors=floors, slow=slow)
    assert figures["bitline_edge_min_mv"] == pytest.approx(900, abs=2)


@pytest.mark.parametrize("stuck, correct", [([(3, 0)], 95), ([(3, 0), (8, 15), (10, 7)], 93)])
def test_wrong_bits_cost_one_each(tmp_path, monkeypatch, stuck, correct):
    assert run_measure(tmp_path, monkeypatch, stuck=stuck)["phases_bits_correct"] == correct


def test_mid_level_q_is_wrong(tmp_path, monkeypatch):
    vectors = phase_waves()
    sample = phases.sample_time_ns(3) * 1e-9
    vectors["q0"] = np.where(np.abs(vectors["time"] - sample) < 0.5e-9, 0.9, vectors["q0"])
    write_raw(tmp_path / "phases.raw", vectors)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert measure()["phases_bits_correct"] == 95


def test_missing_clock_edge_fails(tmp_path, monkeypatch):
    with pytest.raises(MeasureError, match="clk rises 11 times"):
        run_measure(tmp_path, monkeypatch, clock_edges=range(phases.CYCLE_COUNT))


def test_missing_vector_fails(tmp_path, monkeypatch):
    vectors = phase_waves()
    del vectors["blb7"]
    write_raw(tmp_path / "phases.raw", vectors)
    with pytest.raises(MeasureError, match="blb7 is missing"):
        load(tmp_path / "phases.raw")


def test_short_run_fails(tmp_path, monkeypatch):
    vectors = phase_waves()
    keep = vectors["time"] < 250e-9
    write_raw(tmp_path / "phases.raw", {name: values[keep] for name, values in vectors.items()})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(MeasureError, match="before the last read"):
        measure()


def test_garbled_file_fails(tmp_path):
    (tmp_path / "phases.raw").write_bytes(b"Title: x\nNo. Variables: two\n")
    with pytest.raises(RawFileError):
        load(tmp_path / "phases.raw")


def test_command_line_fails_without_a_run(tmp_path):
    result = subprocess.run(
        [sys.executable, "-m", "ocarina.measure.phases"],
        cwd=ROOT, env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8", "PATH": ""},
        capture_output=True, text=True,
    )
    assert result.returncode == 1
    assert "phases.raw" in result.stderr
    assert "=" not in result.stdout


def test_vectors_match_the_deck():
    deck = (ROOT / "benches" / "phases.sp").read_text()
    written = next(line for line in deck.splitlines() if line.startswith("write phases.raw"))
    assert set(VECTORS) <= set(written.split()[2:])


def test_stimulus_matches_generator(tmp_path):
    output = tmp_path / "phases_stimulus.inc"
    subprocess.run([sys.executable, "scripts/make_stimulus.py", "--phases", str(output)], cwd=ROOT, check=True)
    assert output.read_text() == (ROOT / "benches" / "phases_stimulus.inc").read_text()


def test_reads_cover_both_orders():
    sequence = phases.cycles()
    kinds = [cycle.kind for cycle in sequence]
    assert kinds.count("read") == 6
    # a read after a write, and reads after reads of the opposite data
    pairs = list(zip(sequence, sequence[1:]))
    assert any(first.kind == "write" and second.kind == "read" for first, second in pairs)
    assert any(first.kind == "read" and second.kind == "read" and first.data == phases.inverse(second.data)
               for first, second in pairs)
