import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ocarina.measure import MeasureError
from ocarina.measure.snm import butterfly_lobes, measure

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def write_curves(folder, vin, va, vb):
    lines = ["v-sweep v(va) v(vb)"]
    lines += [f"{a:.9e} {b:.9e} {c:.9e}" for a, b, c in zip(vin, va, vb)]
    (folder / "snm_curves.txt").write_text("\n".join(lines) + "\n")


def run_measure(folder, vdd, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(vdd))
    return measure()


def step_curves(vdd, threshold_a, threshold_b):
    """Ideal step inverters on a shared grid, each step sampled twice."""
    grid = np.linspace(0, vdd, 101)
    away = (np.abs(grid - threshold_a) > 1e-9) & (np.abs(grid - threshold_b) > 1e-9)
    vin = np.sort(np.concatenate((grid[away], [threshold_a] * 2, [threshold_b] * 2)))
    va = np.where(vin < threshold_a, vdd, 0.0)
    vb = np.where(vin < threshold_b, vdd, 0.0)
    # the first sample at each threshold carries the high level
    va[np.flatnonzero(vin == threshold_a)[0]] = vdd
    vb[np.flatnonzero(vin == threshold_b)[0]] = vdd
    return vin, va, vb


def ramp_inverter(vin, vdd, low, high):
    """Full swing, falling linearly between low and high."""
    return np.clip(vdd * (high - vin) / (high - low), 0, vdd)


def brute_force_lobes(vin, va, vb, steps=1500):
    """Largest squares found by direct search, for comparison."""
    def curve_a(x):
        return np.interp(x, vin, va)

    def curve_b(y):
        return np.interp(y, vin, vb)

    def largest(fits):
        low, high = 0.0, vin[-1]
        if not fits(0.0):
            return 0.0
        for _ in range(50):
            middle = (low + high) / 2
            low, high = (middle, high) if fits(middle) else (low, middle)
        return low

    lobe_a = lobe_b = 0.0
    for corner in np.linspace(0, vin[-1], steps):
        # upper-left lobe: lower-left corner on B, upper-right corner under A
        x0 = curve_b(corner)
        lobe_a = max(lobe_a, largest(lambda side: corner + side <= curve_a(x0 + side)))
        # lower-right lobe: lower-left corner on A, upper-right corner left of B
        y0 = curve_a(corner)
        lobe_b = max(lobe_b, largest(lambda side: corner + side <= curve_b(y0 + side)))
    return lobe_a, lobe_b


# known answers

def test_ideal_steps_give_half_the_supply(tmp_path, monkeypatch):
    vin, va, vb = step_curves(1.8, 0.9, 0.9)
    write_curves(tmp_path, vin, va, vb)
    figures = run_measure(tmp_path, 1.8, monkeypatch)
    assert figures["read_snm_mv"] == pytest.approx(900.0, abs=1e-6)
    assert figures["snm_lobe_a_mv"] == pytest.approx(900.0, abs=1e-6)
    assert figures["snm_lobe_b_mv"] == pytest.approx(900.0, abs=1e-6)


def test_piecewise_linear_inverters_by_hand():
    # Gain 5 between 0.4 and 0.6 V on a 1 V supply: the square sits in the corner
    # of each lobe with side 0.4 V.
    vin = np.linspace(0, 1, 101)
    curve = ramp_inverter(vin, 1.0, 0.4, 0.6)
    lobe_a, lobe_b = butterfly_lobes(vin, curve, curve)
    assert lobe_a == pytest.approx(0.4, abs=1e-9)
    assert lobe_b == pytest.approx(0.4, abs=1e-9)


def test_unequal_steps_in_both_orders(tmp_path, monkeypatch):
    # Steps at 0.5 and 0.3 V on 1 V: the lobes are rectangles with squares 0.5 and 0.3.
    vin, va, vb = step_curves(1.0, 0.5, 0.3)
    write_curves(tmp_path, vin, va, vb)
    figures = run_measure(tmp_path, 1.0, monkeypatch)
    assert figures["snm_lobe_a_mv"] == pytest.approx(500.0, abs=1e-6)
    assert figures["snm_lobe_b_mv"] == pytest.approx(300.0, abs=1e-6)
    assert figures["read_snm_mv"] == pytest.approx(300.0, abs=1e-6)

    write_curves(tmp_path, vin, vb, va)
    figures = run_measure(tmp_path, 1.0, monkeypatch)
    assert figures["snm_lobe_a_mv"] == pytest.approx(300.0, abs=1e-6)
    assert figures["snm_lobe_b_mv"] == pytest.approx(500.0, abs=1e-6)
    assert figures["read_snm_mv"] == pytest.approx(300.0, abs=1e-6)


def test_ngspice_curves_by_hand(tmp_path, monkeypatch):
    # tests/cases/snm_pwl_inverters.sp: ramps 0.72 to 1.08 V and 0.54 to 0.90 V on 1.8 V
    text = (CASES / "snm_pwl_inverters.txt").read_text()
    (tmp_path / "snm_curves.txt").write_text(text)
    figures = run_measure(tmp_path, 1.8, monkeypatch)
    assert figures["snm_lobe_a_mv"] == pytest.approx(750.0, abs=1e-3)
    assert figures["snm_lobe_b_mv"] == pytest.approx(570.0, abs=1e-3)
    assert figures["read_snm_mv"] == pytest.approx(570.0, abs=1e-3)

    # the same half-cells swapped
    table = np.loadtxt(CASES / "snm_pwl_inverters.txt", skiprows=1)
    write_curves(tmp_path, table[:, 0], table[:, 2], table[:, 1])
    figures = run_measure(tmp_path, 1.8, monkeypatch)
    assert figures["snm_lobe_a_mv"] == pytest.approx(570.0, abs=1e-3)
    assert figures["snm_lobe_b_mv"] == pytest.approx(750.0, abs=1e-3)
    assert figures["read_snm_mv"] == pytest.approx(570.0, abs=1e-3)


def test_smooth_curves_match_direct_search():
    vin = np.linspace(0, 1.8, 721)
    va = 0.9 * (1 - np.tanh(6 * (vin - 0.85)))
    # a read-disturbed half-cell: weaker gain and a raised low level
    vb = 0.15 + 0.75 * (1 - np.tanh(4 * (vin - 0.7)))
    lobe_a, lobe_b = butterfly_lobes(vin, va, vb)
    check_a, check_b = brute_force_lobes(vin, va, vb)
    assert lobe_a != pytest.approx(lobe_b, abs=0.02)
    assert lobe_a == pytest.approx(check_a, abs=2e-3)
    assert lobe_b == pytest.approx(check_b, abs=2e-3)


def test_twice_the_swing_doubles_the_margin():
    vin = np.linspace(0, 1, 101)
    curve = ramp_inverter(vin, 1.0, 0.3, 0.65)
    single = butterfly_lobes(vin, curve, curve)
    double = butterfly_lobes(2 * vin, 2 * curve, 2 * curve)
    assert double[0] == pytest.approx(2 * single[0], rel=1e-9)
    assert double[1] == pytest.approx(2 * single[1], rel=1e-9)
    assert single[0] > 0.2


def test_half_supply_sweep_fails(tmp_path, monkeypatch):
    vin, va, vb = step_curves(0.9, 0.45, 0.45)
    write_curves(tmp_path, vin, va, vb)
    with pytest.raises(MeasureError, match="vin runs"):
        run_measure(tmp_path, 1.8, monkeypatch)


def test_single_crossing_is_zero():
    # Gain below 1 everywhere: the curves cross once and the cell is not bistable.
    vin = np.linspace(0, 1, 101)
    curve = 1 - 0.8 * vin
    assert butterfly_lobes(vin, curve, curve) == (0.0, 0.0)

    # a strong half-cell against one whose low level never falls below 0.6 V
    strong = ramp_inverter(vin, 1.0, 0.3, 0.55)
    upset = np.maximum(strong, 0.6)
    assert butterfly_lobes(vin, strong, upset) == (0.0, 0.0)
    assert butterfly_lobes(vin, upset, strong) == (0.0, 0.0)


# inputs that must fail

def test_missing_file_fails(tmp_path, monkeypatch):
    with pytest.raises(MeasureError, match="cannot read"):
        run_measure(tmp_path, 1.8, monkeypatch)


def test_empty_file_fails(tmp_path, monkeypatch):
    (tmp_path / "snm_curves.txt").write_text("")
    with pytest.raises(MeasureError, match="empty"):
        run_measure(tmp_path, 1.8, monkeypatch)


def test_header_only_fails(tmp_path, monkeypatch):
    (tmp_path / "snm_curves.txt").write_text("v-sweep v(va) v(vb)\n")
    with pytest.raises(MeasureError, match="data rows"):
        run_measure(tmp_path, 1.8, monkeypatch)


@pytest.mark.parametrize("line", ["0.5 1.2", "0.5 1.2 0.3 0.1", "0.5 1.2 garbage", "0.5 nan 0.3"])
def test_garbled_line_fails(tmp_path, monkeypatch, line):
    vin, va, vb = step_curves(1.8, 0.9, 0.9)
    write_curves(tmp_path, vin, va, vb)
    path = tmp_path / "snm_curves.txt"
    lines = path.read_text().splitlines()
    lines[40] = line
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="line 41"):
        run_measure(tmp_path, 1.8, monkeypatch)


def test_rising_curve_fails():
    vin = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError, match="half-cell A"):
        butterfly_lobes(vin, 2 * vin, 1 - vin)


# command line

def run_command(folder, vdd):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(vdd))
    return subprocess.run([sys.executable, "-m", "ocarina.measure.snm"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_command_prints_figures(tmp_path):
    (tmp_path / "snm_curves.txt").write_text((CASES / "snm_pwl_inverters.txt").read_text())
    result = run_command(tmp_path, 1.8)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["read_snm_mv"]) == pytest.approx(570.0, abs=1e-3)
    assert set(figures) == {"read_snm_mv", "snm_lobe_a_mv", "snm_lobe_b_mv"}


def test_command_fails_cleanly(tmp_path):
    result = run_command(tmp_path, 1.8)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("error:")
    assert len(result.stderr.strip().splitlines()) == 1
