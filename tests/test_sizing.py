import math

import numpy as np
import pytest

from ocarina.sizing import (Chain, DelayModel, TableError, Tables, choose_replica_m, grid_widths,
                            integrate_time, interpolate, on_grid, precharge_time, replica_delay,
                            size_chain, size_for_time, size_nfet_pair, size_precharge,
                            size_sense_pair, size_write_driver, smallest_m, split_at_sae, trim_range,
                            write_time)
from ocarina.tables import CORNERS

# a 20 fF bitline, 50 uA of read current, trip at 0.9 V
C_BL = 20e-15
I_READ = 50e-6
TRIP = 0.9


def delay_rows(cell, scales, intrinsic_ps, slope_ps_per_ff):
    """Table rows whose delay is intrinsic + slope * load / scale."""
    return [{"cell": cell, "scale": float(scale), "load_ff": float(load),
             "t_rise_ps": intrinsic_ps + slope_ps_per_ff * load / scale,
             "t_fall_ps": intrinsic_ps + 2 * slope_ps_per_ff * load / scale}
            for scale in scales for load in (5, 10, 20, 50, 100, 200)]


def approx(expected, rel=1e-9, abs=0.0):
    # pytest.approx allows 1e-12 absolute by default, more than a whole value in farads or seconds
    return pytest.approx(expected, rel=rel, abs=abs)


class FakeTables:
    """Flat 1 fF/um gates, linear delays, and flat I-V curves at every corner."""

    def __init__(self, c_bl=C_BL, stack_ua=200.0, pfet_ua=100.0):
        self.rows = delay_rows("inv", (1, 2, 4, 8, 16), 10.0, 1.0) + delay_rows("nand2", (1, 2, 4), 10.0, 1.0)
        self.c_bl_value = c_bl
        self.iv_rows = [{"vds_v": vds, "id_nfet_ua_per_um": 2 * stack_ua, "id_nfet_stack_ua_per_um": stack_ua,
                         "id_pfet_ua_per_um": pfet_ua} for vds in np.linspace(0, 2.0, 21)]

    def delay(self, corner):
        return self.rows

    def gate_cap_per_um(self, device, corner, length):
        return 1e-15

    def c_bl(self, corner):
        return self.c_bl_value

    def iv(self, corner):
        return self.iv_rows


class Pelgrom:
    def __init__(self, coefficient):
        self.coefficient = coefficient

    def sigma(self, width, length):
        return self.coefficient / math.sqrt(width * length)


# replica

def test_replica_delay_by_hand():
    # unit delay m C dV / I = 360 ps at m = 1, divided by k = 8 - code
    assert replica_delay(4, C_BL, TRIP, I_READ) == approx(360e-12)
    assert replica_delay(4, C_BL, TRIP, I_READ, code=0) == approx(180e-12)
    assert replica_delay(4, C_BL, TRIP, I_READ, code=7) == approx(1440e-12)
    assert replica_delay(8, C_BL, TRIP, I_READ) == approx(720e-12)


def test_replica_delay_rises_with_code():
    delays = [replica_delay(4, C_BL, TRIP, I_READ, code) for code in range(8)]
    assert all(later > earlier for earlier, later in zip(delays, delays[1:]))


@pytest.mark.parametrize("code, current", [(8, I_READ), (-1, I_READ), (4, 0.0), (4, -1e-6)])
def test_replica_delay_rejects_bad_inputs(code, current):
    with pytest.raises(ValueError):
        replica_delay(4, C_BL, TRIP, current, code)


def test_trim_range_by_hand():
    # 1440 ps at code 7 less 180 ps at code 0
    assert trim_range(4, C_BL, TRIP, I_READ) == approx(1.26e-9)
    assert trim_range(1, C_BL, TRIP, I_READ) == approx(0.315e-9)


@pytest.mark.parametrize("t_det, code, m", [
    (350e-12, 4, 4),
    (400e-12, 4, 5),
    (400e-12, 0, 9),
    (50e-12, 4, 1),
])
def test_choose_replica_m_by_hand(t_det, code, m):
    # 90 ps per bitline at code 4, 45 ps at code 0
    assert choose_replica_m(t_det, C_BL, TRIP, I_READ, code) == m


def test_choose_replica_m_out_of_reach():
    with pytest.raises(TableError, match="no replica multiple"):
        choose_replica_m(1e-6, C_BL, TRIP, I_READ)


def test_smallest_m():
    assert smallest_m(lambda m: m * m >= 50) == 8
    assert smallest_m(lambda m: True) == 1
    with pytest.raises(TableError):
        smallest_m(lambda m: m > 10, limit=10)


def test_split_at_sae_by_hand():
    # 2.5 V/ns for 100 ps
    assert split_at_sae(I_READ, C_BL, 60e-12, 40e-12, 1.8) == approx(0.25)
    assert split_at_sae(I_READ, C_BL, 120e-12, 80e-12, 1.8) == approx(0.5)
    assert split_at_sae(I_READ, C_BL, 1e-9, 0.0, 1.8) == approx(1.8, rel=1e-12)


def test_split_of_one_replica_bitline_is_the_trip():
    # one bitline and one cell: the replica trips when a bitline has fallen by dV_trip
    t_rep = replica_delay(1, C_BL, TRIP, I_READ, code=7)
    assert split_at_sae(I_READ, C_BL, t_rep, 0.0, 1.8) == approx(TRIP)


# grid and fits

@pytest.mark.parametrize("width, expected", [(0.123, 0.42), (0.42, 0.42), (1.0, 1.0), (1.001, 1.01),
                                             (2.345, 2.35), (10.0, 10.0)])
def test_on_grid(width, expected):
    assert on_grid(width) == approx(expected, abs=1e-9)


def test_grid_widths():
    assert np.allclose(grid_widths(0.45), [0.42, 0.43, 0.44, 0.45])
    assert len(grid_widths(64.0)) == 6359


def test_interpolate_extends_both_ends():
    values = interpolate([0.0, 1.5, 2.5, 4.0], [1.0, 2.0, 3.0], [10.0, 20.0, 40.0])
    assert np.allclose(values, [0.0, 15.0, 30.0, 60.0])


def test_integrate_time_constant_current():
    # 20 fF moved 1.7 V by 100 uA, in either direction
    assert integrate_time(C_BL, 1.8, 0.1, lambda v: np.full_like(v, 100e-6)) == approx(340e-12)
    assert integrate_time(C_BL, 0.0, 1.75, lambda v: np.full_like(v, 100e-6)) == approx(350e-12)


def test_integrate_time_resistor():
    # 10 kOhm on 20 fF, 1.8 V down to 0.1 V: tau ln 18
    time = integrate_time(C_BL, 1.8, 0.1, lambda v: v / 10e3)
    assert time == approx(0.2e-9 * math.log(18), rel=1e-4)


def test_integrate_time_without_current_is_infinite():
    assert integrate_time(C_BL, 1.8, 0.1, lambda v: v - 0.5) == math.inf


# delay model and chains

def test_delay_model_at_equal_fanout():
    model = DelayModel(delay_rows("inv", (1, 2, 4), 10.0, 1.0) + delay_rows("nand2", (1, 2), 10.0, 1.0))
    # 30 fF on x3 is a fanout of 10 fF
    assert model.delay("inv", "rise", 3.0, 30e-15) == approx(20e-12)
    assert model.delay("inv", "fall", 3.0, 30e-15) == approx(30e-12)
    # beyond the table in load and in scale
    assert model.delay("inv", "rise", 1.0, 400e-15) == approx(410e-12)
    assert model.delay("inv", "rise", 16.0, 160e-15) == approx(20e-12)
    assert model.delay("nand2", "rise", 0.5, 10e-15) == approx(30e-12)


def test_delay_model_blends_in_log_scale():
    # x1 gives 10 ps + fanout, x2 gives 20 ps + fanout; x1.414 is halfway
    rows = (delay_rows("inv", (1,), 10.0, 1.0) + delay_rows("inv", (2,), 20.0, 1.0)
            + delay_rows("nand2", (1, 2), 10.0, 1.0))
    model = DelayModel(rows)
    assert model.delay("inv", "rise", math.sqrt(2), math.sqrt(2) * 10e-15) == approx(25e-12)
    assert model.delay("inv", "rise", 2.0, 20e-15) == approx(30e-12)
    assert model.delay("inv", "rise", 8.0, 80e-15) == approx(30e-12)


def test_delay_model_needs_both_cells():
    with pytest.raises(TableError, match="nand2"):
        DelayModel(delay_rows("inv", (1, 2), 10.0, 1.0))


def test_chain_delays_by_hand():
    # inverter input 1.26 fF a unit, NAND2 1.68 fF
    chain = Chain(["nand2", "inv"], ["fall", "rise"], [1.0, 2.0], 50.4e-15, FakeTables(), "tt")
    assert chain.input_cap(0) == approx(1.68e-15)
    assert chain.input_cap(1) == approx(2.52e-15)
    first, second = chain.stage_delays()
    assert first == approx((10 + 2 * 2.52) * 1e-12)
    assert second == approx((10 + 50.4 / 2) * 1e-12)
    assert chain.total() == approx(first + second, rel=1e-12)


@pytest.mark.parametrize("edges, scale", [(["rise", "rise"], 4.0), (["fall", "rise"], 2 * math.sqrt(2))])
def test_two_stage_chain_sizes_by_hand(edges, scale):
    # 16 unit loads: 20 + 1.26 (a s + 16 / s) ps, with a = 1 for a rising first output and
    # 2 for a falling one, least at s = sqrt(16 / a)
    chain = Chain(["inv", "inv"], edges, [1.0, 1.0], 16 * 1.26e-15, FakeTables(), "tt")
    size_chain(chain, free=[1], base_nfet=0.42)
    assert chain.scales[1] == approx(scale, abs=0.03)
    assert chain.total() == approx((20 + 2 * 1.26 * 16 / scale) * 1e-12, rel=1e-4)


def test_three_stage_chain_sizes_by_fanout_four():
    chain = Chain(["inv"] * 3, ["rise", "rise", "rise"], [1.0, 1.0, 1.0], 64 * 1.26e-15, FakeTables(), "tt")
    size_chain(chain, free=[1, 2], base_nfet=0.42)
    assert chain.scales[1] == approx(4.0, abs=0.05)
    assert chain.scales[2] == approx(16.0, abs=0.1)
    assert chain.total() == approx(3 * (10 + 5.04) * 1e-12, rel=1e-4)


# write driver and precharge

def test_precharge_time_by_hand():
    # 20 fF up 1.75 V on 100 uA/um
    tables = FakeTables()
    assert precharge_time(tables, "tt", 1.0) == approx(350e-12)
    assert precharge_time(tables, "tt", 2.0) == approx(175e-12)
    assert precharge_time(tables, "ss_cold", 1.0) == approx(20e-15 * 1.57 / 100e-6)


def test_write_time_by_hand():
    # 200 uA/um of stack against 0.42 um of 100 uA/um pull-up, 20 fF down 1.7 V
    time, pullup = write_time(FakeTables(), "tt", 1.0)
    assert pullup == approx(42e-6)
    assert time == approx(20e-15 * 1.7 / 158e-6)
    time, _ = write_time(FakeTables(), "tt", 2.0)
    assert time == approx(20e-15 * 1.7 / 358e-6)


def test_write_time_against_a_stronger_pullup_is_infinite():
    time, _ = write_time(FakeTables(pfet_ua=500.0), "tt", 0.42)
    assert time == math.inf


def test_size_write_driver_by_hand():
    # 20 fF down to 100 mV in 1 ns on 50 uA/um less 42 uA: 1.592 um at ff_hot, 1.448 um at sf_cold
    result = size_write_driver(FakeTables(stack_ua=50.0))
    assert result["worst"] == "ff_hot"
    assert result["w_um"] == approx(1.60)
    assert result["named"] == "sf_cold"
    assert result["named_w_um"] == approx(1.45)
    assert result["pullup"]["sf_cold"] == approx(42e-6)
    assert not result["held_by_pullup"]


def test_size_for_time_by_hand():
    factors = {"tt": 1.0, "ss_cold": 2.2, "ff_hot": 0.8, "sf_cold": 1.9, "fs_hot": 1.2}
    assert set(factors) == set(CORNERS)
    result = size_for_time(lambda name, width: factors[name] * 1e-9 / width, 4.1e-9, "sf_cold")
    assert result["w_um"] == approx(0.54)
    assert result["worst"] == "ss_cold"
    assert result["named_w_um"] == approx(0.47)
    assert result["times"]["tt"] == approx(1e-9 / 0.54)


def test_size_for_time_out_of_reach():
    with pytest.raises(TableError, match="no width"):
        size_for_time(lambda name, width: 1.0, 1e-9, "tt")


def test_size_precharge_by_hand():
    # 21 fF up vdd - 50 mV in 5 ns on 2 uA/um: 4.053 um at ff_hot's 1.98 V, 3.297 um at ss_cold
    result = size_precharge(FakeTables(c_bl=21e-15, pfet_ua=2.0))
    assert result["worst"] == "ff_hot"
    assert result["w_um"] == approx(4.06)
    assert result["named"] == "ss_cold"
    assert result["named_w_um"] == approx(3.30)


# sense pair matching

def test_nfet_pair_by_hand():
    # sqrt(2) 3.4 mV um / sqrt(W 0.25 um) <= 8 mV needs W >= 1.445 um
    pair = size_nfet_pair(Pelgrom(3.4e-3), length=0.25)
    assert (pair["w_um"], pair["l_um"], pair["fingers"]) == (1.45, 0.25, 1)
    assert 7.9e-3 < pair["offset"] <= 8e-3


def test_nfet_pair_at_its_drawn_length():
    # at L = 0.3 um the same bound needs W >= 2 (3.4 mV um)^2 / (8 mV)^2 / 0.3 um = 1.204 um
    assert size_nfet_pair(Pelgrom(3.4e-3))["w_um"] == 1.21


class NarrowPenalty(Pelgrom):
    """Pelgrom with the kit's extra mismatch for narrow devices, 1 + 0.245/W."""

    def sigma(self, width, length):
        return super().sigma(width, length) * (0.035 * 7 / width + 0.965)


def test_fingers_cost_nothing_under_pelgrom():
    assert size_nfet_pair(Pelgrom(3.4e-3), fingers=2)["w_um"] == approx(1.21, abs=0.01)


def test_narrow_fingers_need_more_width():
    whole = size_nfet_pair(NarrowPenalty(3.4e-3))
    fingered = size_nfet_pair(NarrowPenalty(3.4e-3), fingers=2)
    assert fingered["w_um"] > whole["w_um"] * 1.1
    assert fingered["fingers"] == 2 and fingered["offset"] <= 8e-3


def test_sense_pair_splits_area_by_coefficient():
    # least area puts W L in proportion to A: 0.75 and 1.25 um2 at L = 0.25 um
    pair = size_sense_pair(Pelgrom(3e-3), Pelgrom(5e-3), length=0.25)
    assert pair["w_n_um"] == approx(3.0, abs=0.02)
    assert pair["w_p_um"] == approx(5.0, abs=0.02)
    assert 7.9e-3 < pair["offset"] <= 8e-3


# tables

def write_bitline(folder, rows):
    lines = ["corner,i_read_ua,c_cell_ff,c_bl_ff"] + rows
    (folder / "bitline.csv").write_text("\n".join(lines) + "\n")


def test_tables_units(tmp_path):
    write_bitline(tmp_path, [f"{name},50.0,0.9,20.0" for name in CORNERS])
    (tmp_path / "gmid_nfet_01v8_tt.csv").write_text(
        "l_um,vgs_v,id_ua_per_um,cgg_ff_per_um\n0.15,0.5,1.0,1.0\n0.15,1.0,10.0,2.0\n0.18,0.5,1.0,5.0\n")
    tables = Tables(tmp_path)
    assert tables.i_read("tt") == approx(50e-6)
    assert tables.c_bl("ss_cold") == approx(20e-15)
    assert tables.gate_cap_per_um("nfet_01v8", "tt", 0.15) == approx(1.5e-15)
    with pytest.raises(TableError, match="no sweep"):
        tables.gate_cap_per_um("nfet_01v8", "tt", 0.18)


@pytest.mark.parametrize("rows, message", [
    ([f"{name},50.0,0.9,20.0" for name in CORNERS if name != "ff_hot"], "no row for corner ff_hot"),
    ([f"{name},50.0,0.9,{'x' if name == 'tt' else '20.0'}" for name in CORNERS], "unparsed c_bl_ff"),
    ([f"{name},{'-5' if name == 'tt' else '50.0'},0.9,20.0" for name in CORNERS], "not physical"),
    ([], "holds no rows"),
])
def test_bad_bitline_table_fails(tmp_path, rows, message):
    write_bitline(tmp_path, rows)
    with pytest.raises(TableError, match=message):
        Tables(tmp_path)


def test_missing_tables_fail(tmp_path):
    with pytest.raises(TableError, match="missing table"):
        Tables(tmp_path)
