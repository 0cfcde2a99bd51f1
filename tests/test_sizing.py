import math

import numpy as np
import pytest

from ocarina.sizing import (Chain, DelayModel, TableError, Tables, choose_replica_m, driver_stages,
                            extra_drains, grid_widths, integrate_time, interpolate, on_grid,
                            precharge_time, rbl_base, replica_share, replica_split, size_chain,
                            size_for_time, size_nfet_pair, size_precharge, size_sense_pair,
                            size_write_driver, solve_fanout, stack_sag, trip_point, write_time)
from ocarina.tables import CORNERS

# a 20 fF bitline, 50 uA of read current
C_BL = 20e-15
I_READ = 50e-6


def delay_rows(cell, scales, intrinsic_ps, slope_ps_per_ff):
    """Table rows whose delay is intrinsic + slope * load / scale."""
    return [{"cell": cell, "scale": float(scale), "load_ff": float(load),
             "t_rise_ps": intrinsic_ps + slope_ps_per_ff * load / scale,
             "t_fall_ps": intrinsic_ps + 2 * slope_ps_per_ff * load / scale}
            for scale in scales for load in (5, 10, 20, 50, 100, 200)]


def approx(expected, rel=1e-9, abs=0.0):
    # pytest.approx allows 1e-12 absolute by default, more than a whole value in farads or seconds
    return pytest.approx(expected, rel=rel, abs=abs)


def square_law(vgs, threshold=0.5):
    """100 uA/um/V^2 above threshold, the same for both devices."""
    return 100.0 * max(0.0, vgs - threshold) ** 2


class FakeTables:
    """Flat 1 fF/um gates, linear delays, flat I-V curves and square-law devices at every corner."""

    def __init__(self, c_bl=C_BL, stack_ua=200.0, pfet_ua=100.0, c_cell=0.3e-15):
        self.rows = delay_rows("inv", (1, 2, 4, 8, 16), 10.0, 1.0) + delay_rows("nand2", (1, 2, 4), 10.0, 1.0)
        self.c_bl_value = c_bl
        self.c_cell_value = c_cell
        self.iv_rows = [{"vds_v": vds, "id_nfet_ua_per_um": 2 * stack_ua, "id_nfet_stack_ua_per_um": stack_ua,
                         "id_pfet_ua_per_um": pfet_ua} for vds in np.linspace(0, 2.0, 21)]
        sweep = np.round(np.arange(0, 2.001, 0.01), 6)
        self.gmid_rows = {device: [{"l_um": 0.15, "vgs_v": sign * vgs, "id_ua_per_um": square_law(vgs),
                                    "cgg_ff_per_um": 1.0} for vgs in sweep]
                          for device, sign in (("nfet_01v8", 1), ("pfet_01v8", -1))}

    def gmid(self, device, corner):
        return self.gmid_rows[device]

    def c_cell(self, corner):
        return self.c_cell_value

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

def test_replica_share_by_hand():
    # 0.8 V of detector swing on one bitline's worth of rbl, shared by k = 8 - code cells
    assert replica_share(1.0, 0.8, 1.0) == approx(0.2)
    assert replica_share(1.0, 0.8, 1.0, code=0) == approx(0.1)
    assert replica_share(1.0, 0.8, 1.0, code=7) == approx(0.8)
    assert replica_share(0.5, 0.8, 1.25, code=4) == approx(0.125)


def test_replica_split_adds_the_chain_term():
    # 5 V/ns for the 20 ps by which t_det exceeds t_lead
    assert replica_split(1.0, 0.8, 1.0, 5e9, 200e-12, 180e-12) == approx(0.3)
    assert replica_split(1.0, 0.8, 1.0, 5e9, 180e-12, 200e-12, code=0) == approx(0.0, abs=1e-12)


def test_replica_split_rises_with_code():
    splits = [replica_split(0.7, 0.85, 1.05, 6e9, 200e-12, 185e-12, code) for code in range(8)]
    assert all(later > earlier for earlier, later in zip(splits, splits[1:]))


@pytest.mark.parametrize("code", [8, -1])
def test_replica_share_rejects_bad_codes(code):
    with pytest.raises(ValueError):
        replica_share(1.0, 0.8, 1.0, code)


def test_choose_replica_m_by_hand():
    # 200 mV at k = 4 from 0.8 V with a sag of 1.25 needs m = 0.8
    assert choose_replica_m(0.8, 1.25) == approx(0.8)
    assert choose_replica_m(0.8, 1.0, share=0.1, code=0) == approx(1.0)
    with pytest.raises(ValueError):
        choose_replica_m(0.0, 1.0)


def test_extra_drains_by_hand():
    assert extra_drains(20e-15, 15e-15, 0.3e-15) == 17
    assert extra_drains(15.3e-15, 15e-15, 0.3e-15) == 1
    assert extra_drains(12e-15, 15e-15, 0.3e-15) == 0
    with pytest.raises(TableError, match="extra access drains"):
        extra_drains(100e-15, 0.0, 0.3e-15, limit=64)


def test_solve_fanout_by_hand():
    assert solve_fanout(lambda factor: (10 + 20 * factor) * 1e-12, 40e-12) == approx(1.5, rel=1e-9)
    with pytest.raises(TableError, match="no copy load"):
        solve_fanout(lambda factor: (10 + 20 * factor) * 1e-12, 200e-12)


def test_trip_point_by_hand():
    # equal square-law devices: (v - 0.5)^2 = (w_p / w_n)(1.3 - v)^2 at vdd = 1.8 V
    tables = FakeTables()
    assert trip_point(tables, "tt", 1.0, 1.0) == approx(0.9, abs=1e-3)
    assert trip_point(tables, "tt", 1.0, 4.0) == approx(3.1 / 3, abs=1e-3)
    assert trip_point(tables, "ss_cold", 1.0, 4.0) == approx((0.5 + 2 * 1.12) / 3, abs=1e-3)


def test_stack_sag_by_hand():
    assert stack_sag(FakeTables(), "tt", 0.9) == approx(1.0)
    tables = FakeTables()
    tables.iv_rows = [{"vds_v": vds, "id_nfet_ua_per_um": vds, "id_nfet_stack_ua_per_um": vds,
                       "id_pfet_ua_per_um": vds} for vds in np.linspace(0, 2.0, 201)]
    # a current in proportion to the drain level: the mean of 1.8 / v over 0.9 to 1.8 V, 2 ln 2
    assert stack_sag(tables, "tt", 0.9) == approx(2 * math.log(2), rel=2e-3)


def test_driver_stages_by_hand():
    # unit inverter input 1.26 fF; a falling first stage costs 10 + 2 load/scale ps, a rising one 10 + load/scale
    first, second = driver_stages(FakeTables(), "tt", [1.0, 4.0], 160e-15)
    assert first == approx((10 + 2 * 4 * 1.26) * 1e-12)
    assert second == approx((10 + 40 / 4) * 1e-12)
    _, loaded = driver_stages(FakeTables(), "tt", [1.0, 4.0], 160e-15, fanout=1.5)
    assert loaded == approx((10 + 60 / 4) * 1e-12)


def test_rbl_base_by_hand():
    # 16 drains of 0.3 fF, 50 um of route, a 0.84 um precharge drain, a 0.42/1.68 um detector on 1 fF/um
    assert rbl_base(FakeTables(), "tt") == approx((4.8 + 7.5 + 0.6 + 2.1) * 1e-15)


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
