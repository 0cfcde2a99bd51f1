import numpy as np
import pytest

from ocarina.measure import MeasureError
from ocarina.measure import model
from ocarina import model_stimulus as stimulus
from ocarina.model_stimulus import CODES, DEFAULT_CODE, LogicPlan, MacroReadPlan, Pins, ReplicaPlan

VDD = 1.8
EDGE = 0.02


class Wave:
    """Piecewise-linear waveform in ns, built in time order from 20 ps edges centred on events."""

    def __init__(self, level):
        self.points = [(0.0, level)]

    def to(self, middle, level, width=EDGE):
        assert middle - width / 2 >= self.points[-1][0], "edges must be added in time order"
        self.points += [(middle - width / 2, self.points[-1][1]), (middle + width / 2, level)]

    def sample(self, time_ns):
        times, levels = zip(*self.points)
        return np.interp(time_ns, times, levels)


def sampled(waves, stop_ns, step_ns=0.001):
    time = np.arange(0.0, stop_ns + step_ns / 2, step_ns)
    found = {"time": time * 1e-9}
    for name, wave in waves.items():
        found[name] = wave.sample(time)
    return found


# Replica run with known stage delays in ns

def replica_delays(code, data):
    return {
        "enable": 0.2, "rwl": 0.3, "lead": 0.15 + 0.001 * code, "rep": 0.04 + 0.01 * code,
        "det": 0.23 + 0.005 * code, "sae_to_q": 0.40 if data else 0.45, "sae_low": 0.5,
    }


def replica_waves(plan, delays=replica_delays, read_current=120e-6, c_bl=40e-15, c_rbl=15e-15):
    names = ["clk", "wl_en", "pre_n", "sae", "q", "wl5", "wl6", "rwl", "rbl", "bl", "blb", "cell_q", "cell_qb"]
    waves = {name: Wave(0.0) for name in names}
    for name in ("rbl", "bl", "blb", "cell_qb"):
        waves[name] = Wave(VDD)
    waves["probe_in"] = Wave(VDD)
    waves["probe_in"].points += [(10.0, VDD), (70.0, 0.0)]
    waves["probe_out"] = Wave(0.0)
    waves["probe_out"].to(40.0, VDD)

    for cycle in plan.cycles[:-1]:
        start = cycle.start_ns
        clock = start + 1.0
        waves["pre_n"].to(start, VDD)
        waves["clk"].to(clock, VDD)
        enable = clock + 0.2
        waves["wl_en"].to(enable, VDD)
        if cycle.kind == "write":
            line = enable + 0.45
            waves[f"wl{cycle.word}"].to(line, VDD)
            if cycle is plan.flip_write():
                waves["cell_q"].to(enable + 0.5, VDD, width=0.1)
                waves["cell_qb"].to(enable + 0.5, 0.0, width=0.1)
            waves[f"wl{cycle.word}"].to(clock + 4.1, 0.0)
            waves["wl_en"].to(clock + 4.05, 0.0)
            waves["clk"].to(clock + 4.0, 0.0)
            waves["pre_n"].to(start + 6.0, 0.0)
            continue
        timing = delays(cycle.code, cycle.data)
        replica_line = enable + timing["rwl"]
        trip = replica_line + timing["rep"]
        sense = trip + timing["det"]
        waves["rwl"].to(replica_line, VDD)
        waves[f"wl{cycle.word}"].to(replica_line + timing["lead"], VDD)
        # rbl falls linearly through the 0.9 V trip point
        waves["rbl"].to(trip, 0.0, width=2 * timing["rep"] * 0.9)
        waves["bl" if cycle.data == 0 else "blb"].to(sense, VDD - 0.5, width=0.2)
        waves["sae"].to(sense, VDD)
        if cycle.measured or cycle.data != plan.cycles[plan.cycles.index(cycle) - 1].data:
            waves["q"].to(sense + timing["sae_to_q"], VDD if cycle.data else 0.0)
        waves["wl_en"].to(sense + 0.2, 0.0)
        waves["rwl"].to(sense + 0.25, 0.0)
        waves[f"wl{cycle.word}"].to(sense + 0.25, 0.0)
        waves["clk"].to(clock + 4.0, 0.0)
        waves["pre_n"].to(start + 6.0, 0.0)
        waves["sae"].to(start + 6.0 + timing["sae_low"], 0.0)
        waves["rbl"].to(start + 6.5, VDD, width=0.3)
        waves["bl" if cycle.data == 0 else "blb"].to(start + 6.5, VDD, width=0.3)

    # charge step, with a small droop of its own on each line
    times = plan.charge()
    for name, capacitance in (("bl", c_bl), ("rbl", c_rbl)):
        step = times["charge"] / capacitance
        wave = waves[name]
        wave.points += [(times["before_ns"] - 0.2, VDD), (times["pulse_ns"], VDD - 0.002)]
        wave.points += [(times["after_ns"], VDD - 0.002 - step - 0.002 * (times["after_ns"] - times["pulse_ns"])
                         / (times["pulse_ns"] - times["before_ns"]))]

    found = sampled(waves, plan.stop_ns)
    found["read_current"] = np.full_like(found["time"], read_current)
    found["read_q"] = np.zeros_like(found["time"])
    return found


@pytest.fixture(scope="module")
def replica_run():
    plan = ReplicaPlan()
    return plan, replica_waves(plan)


def test_replica_table_known_answer(replica_run):
    plan, waves = replica_run
    table, figures = model.replica_table(waves, VDD, plan)
    for code in CODES:
        expected = replica_delays(code, 1)
        assert table[f"rep_ns_{code}"] == pytest.approx(expected["rep"], abs=0.002)
        assert table[f"det_ns_{code}"] == pytest.approx(expected["det"], abs=0.002)
        assert table[f"lead_ns_{code}"] == pytest.approx(expected["lead"], abs=0.002)
    assert table["dv_det_v"] == pytest.approx(0.9, abs=0.01)
    assert table["wl_en_to_rwl_ns"] == pytest.approx(0.3, abs=0.002)
    assert table["sae_to_q_ns"] == pytest.approx(0.45, abs=0.002)
    assert table["pre_on_to_sae_low_ns"] == pytest.approx(0.5, abs=0.002)
    assert table["write_ns"] == pytest.approx(0.5, abs=0.002)
    assert figures["c_bl_ff"] == pytest.approx(40, rel=0.01)
    assert figures["c_rbl_ff"] == pytest.approx(15, rel=0.01)
    assert table["load_ratio"] == pytest.approx(15 / 40, rel=0.01)
    assert table["slew_v_per_ns"] == pytest.approx(120e-6 / 40e-15 * 1e-9, rel=0.01)


def test_replica_table_takes_the_slower_q_edge_either_way():
    plan = ReplicaPlan()

    def falling_fast(code, data):
        return replica_delays(code, data) | {"sae_to_q": 0.45 if data else 0.40}

    table, _ = model.replica_table(replica_waves(plan, falling_fast), VDD, plan)
    assert table["sae_to_q_ns"] == pytest.approx(0.45, abs=0.002)


def test_replica_table_refuses_a_missing_vector_or_a_short_run(replica_run):
    plan, waves = replica_run
    with pytest.raises(MeasureError, match="sae"):
        model.replica_table({key: value for key, value in waves.items() if key != "sae"}, VDD, plan)
    cut = {key: value[: len(value) // 2] for key, value in waves.items()}
    with pytest.raises(MeasureError, match="ends at"):
        model.replica_table(cut, VDD, plan)


def test_replica_table_refuses_a_read_cell_that_flipped(replica_run):
    plan, waves = replica_run
    flipped = dict(waves, read_q=np.full_like(waves["time"], VDD))
    with pytest.raises(MeasureError, match="read-current cell"):
        model.replica_table(flipped, VDD, plan)


def test_capacitance_takes_off_the_droop():
    times = {"before_ns": 1.0, "pulse_ns": 2.0, "after_ns": 3.0, "charge": 10e-15}
    # 1 mV of droop a ns, then 10 fC into 20 fF
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0]) * 1e-9
    waves = {"time": time, "bl": np.array([1.801, 1.8, 1.799, 1.799 - 0.001 - 0.5, 1.29])}
    assert model.capacitance(waves, "bl", times) == pytest.approx(20e-15)
    rising = {"time": time, "bl": np.array([1.8, 1.8, 1.8, 1.9, 1.9])}
    with pytest.raises(MeasureError, match="does not fall"):
        model.capacitance(rising, "bl", times)


# Logic run

def logic_waves(plan, enable=0.22, off=0.25, on=1.5):
    waves = {name: Wave(0.0) for name in ("clk", "wl_en", "pre_n")}
    for cycle in plan.cycles:
        rising = cycle.start_ns
        falling = rising + plan.HIGH_NS
        waves["clk"].to(rising, VDD)
        waves["wl_en"].to(rising + enable, VDD)
        waves["pre_n"].to(rising + off, VDD)
        waves["clk"].to(falling, 0.0)
        waves["wl_en"].to(falling + enable, 0.0)
        waves["pre_n"].to(falling + on, 0.0)
    return sampled(waves, plan.stop_ns)


def test_logic_table_known_answer():
    plan = LogicPlan()
    table = model.logic_table(logic_waves(plan), VDD, plan)
    assert table["clk_to_wl_en_ns"] == pytest.approx(0.22, abs=0.001)
    assert table["clk_to_pre_off_ns"] == pytest.approx(0.25, abs=0.001)
    assert table["clk_to_pre_on_ns"] == pytest.approx(1.5, abs=0.001)


def test_logic_table_refuses_a_missing_edge():
    plan = LogicPlan()
    waves = logic_waves(plan)
    waves["wl_en"] = np.zeros_like(waves["time"])
    with pytest.raises(MeasureError, match="wl_en does not rise"):
        model.logic_table(waves, VDD, plan)


# The table

def full_table():
    return {key: 0.1 + index * 0.01 for index, key in enumerate(model.TABLE_KEYS)}


def test_table_text_has_every_key_once():
    text = model.table_text(full_table(), "tt")
    lines = [line for line in text.splitlines() if not line.startswith("#")]
    assert [line.split()[0] for line in lines] == model.TABLE_KEYS
    assert len(model.TABLE_KEYS) == 10 + 4 * 8
    assert "clk_to_wl_en_ns 0.1\n" in text


def test_table_text_refuses_missing_unknown_or_nan_entries():
    table = full_table()
    del table["det_ns_3"]
    with pytest.raises(MeasureError, match="det_ns_3"):
        model.table_text(table, "tt")
    with pytest.raises(MeasureError, match="unknown"):
        model.table_text(full_table() | {"det_ns_8": 0.2}, "tt")
    with pytest.raises(MeasureError, match="nan"):
        model.table_text(full_table() | {"write_ns": float("nan")}, "tt")


# The model's reads

def model_output(access=None, split=None, q_after=None, contentions=0):
    access = access or {code: 1.2 + 0.01 * code for code in CODES}
    split = split or {code: 280.0 + 20 * code for code in CODES}
    lines = []
    for code in CODES:
        for offset, data in ((0, 0x5555), (1, 0xAAAA)):
            after = access[code] if q_after is None else q_after
            lines.append(f"read code={code} word={2 * code + offset} clk_ns={225 + 200 * code + 50 * offset:.4f} "
                         f"q_after_ns={after:.4f} q={data:04x} expected={data:04x} access_ns={access[code]:.4f} "
                         f"split_mv={split[code]:.3f}")
    lines.append(f"done reads=16 contentions={contentions}")
    lines.append("benches/model_tb.sv:84: $finish called at 1705000 (1ps)")
    return "\n".join(lines) + "\n"


def test_model_figures_known_answer():
    figures = model.model_figures(*model.model_reads(model_output()))
    assert figures["access_code4_ns"] == pytest.approx(1.24)
    assert figures["split_code7_mv"] == pytest.approx(420.0)
    assert figures["split_step_min_mv"] == pytest.approx(20.0)
    assert figures["read_errors"] == 0


@pytest.mark.parametrize("step_at", [1, 5])
def test_split_step_finds_the_smallest_rise_wherever_it_is(step_at):
    split = {code: 300.0 + 30 * code for code in CODES}
    for code in CODES:
        if code >= step_at:
            split[code] -= 35.0
    figures = model.model_figures(*model.model_reads(model_output(split=split)))
    assert figures["split_step_min_mv"] == pytest.approx(-5.0)


def test_model_reads_counts_wrong_words():
    text = model_output().replace("q=aaaa expected=aaaa", "q=xxxx expected=aaaa", 1)
    figures = model.model_figures(*model.model_reads(text))
    assert figures["read_errors"] == 1


def test_model_reads_refuse_garbled_or_unfinished_output():
    text = model_output()
    with pytest.raises(MeasureError, match="unexpected"):
        model.model_reads(text.replace("split_mv=", "split="))
    with pytest.raises(MeasureError, match="did not finish"):
        model.model_reads("\n".join(line for line in text.splitlines() if not line.startswith("done")))
    with pytest.raises(MeasureError, match="printed 15"):
        model.model_reads("\n".join(text.splitlines()[1:]))


def test_model_figures_refuse_a_q_that_does_not_change_or_disagrees():
    with pytest.raises(MeasureError, match="does not change"):
        model.model_figures(*model.model_reads(model_output(q_after=-1.0)))
    with pytest.raises(MeasureError, match="reports"):
        model.model_figures(*model.model_reads(model_output(q_after=1.5)))


# Transistor read

def macro_waves(plan, access, trip=0.9):
    """access(cycle, bit) gives CLK to Q in ns for each bit that changes."""
    names = ["clk", "wl_en", "sae", "rwl", "rbl", "wl5", "wl10"] + [f"q{bit}" for bit in range(16)]
    waves = {name: Wave(VDD if name == "rbl" else 0.0) for name in names}
    for cycle in plan.cycles:
        clock = cycle.start_ns
        waves["clk"].to(clock, VDD)
        waves["wl_en"].to(clock + 0.2, VDD)
        if cycle.kind == "read":
            waves["rwl"].to(clock + 0.5, VDD)
            waves[f"wl{cycle.word}"].to(clock + 0.65, VDD)
            waves["rbl"].to(clock + 0.56, 0.0, width=0.12 * VDD / (VDD - trip))
            waves["sae"].to(clock + 0.8, VDD)
            waves["rwl"].to(clock + 1.0, 0.0)
            waves[f"wl{cycle.word}"].to(clock + 1.0, 0.0)
            waves["rbl"].to(clock + 2.0, VDD)
            waves["sae"].to(clock + 27.0, 0.0)
        waves["wl_en"].to(clock + 1.1, 0.0)
        waves["clk"].to(clock + 25.0, 0.0)
    previous = 0
    for cycle, before in plan.reads():
        assert before == previous
        for bit in range(16):
            want = (cycle.data >> bit) & 1
            if want != (previous >> bit) & 1:
                waves[f"q{bit}"].to(cycle.start_ns + access(cycle, bit), VDD if want else 0.0)
        previous = cycle.data
    return sampled(waves, plan.stop_ns, step_ns=0.002)


def test_macro_read_takes_the_slowest_changing_bit():
    plan = MacroReadPlan()

    def access(cycle, bit):
        return 1.3 if (cycle.word, bit) == (10, 3) else 1.2

    figures = model.macro_read(macro_waves(plan, access), VDD, plan, 0.9)
    assert figures["transistor_access_ns"] == pytest.approx(1.3, abs=0.003)
    assert figures["transistor_bits_correct"] == 32
    assert figures["transistor_clk_to_wl_en_ns"] == pytest.approx(0.2, abs=0.003)
    assert figures["transistor_wl_en_to_rwl_ns"] == pytest.approx(0.3, abs=0.003)
    assert figures["transistor_rep_ns"] == pytest.approx(0.06, abs=0.003)
    assert figures["transistor_det_ns"] == pytest.approx(0.24, abs=0.003)
    assert figures["transistor_lead_ns"] == pytest.approx(0.15, abs=0.003)
    assert figures["transistor_sae_to_q_ns"] == pytest.approx(0.5, abs=0.003)

    def access_first(cycle, bit):
        return 1.3 if (cycle.word, bit) == (5, 0) else 1.2

    figures = model.macro_read(macro_waves(plan, access_first), VDD, plan, 0.9)
    assert figures["transistor_access_ns"] == pytest.approx(1.3, abs=0.003)


def test_macro_read_refuses_a_q_that_never_changes():
    plan = MacroReadPlan()
    waves = macro_waves(plan, lambda cycle, bit: 1.2)
    waves["q7"] = np.zeros_like(waves["time"])
    with pytest.raises(MeasureError, match="q7 does not rise"):
        model.macro_read(waves, VDD, plan, 0.9)


def test_access_error_is_relative_to_the_transistors_either_way():
    assert model.access_error_pct(1.1, 1.0) == pytest.approx(10.0)
    assert model.access_error_pct(0.9, 1.0) == pytest.approx(10.0)
    assert model.access_error_pct(1.0, 1.1) == pytest.approx(100 / 11)
    with pytest.raises(MeasureError):
        model.access_error_pct(1.0, 0.0)


# Plans and sources

def test_pins_write_centred_edges_and_follow_the_ramp():
    pins = Pins({"clk": 0, "cen": 1})
    pins.set(100.0, clk=1, cen=0)
    pins.set(110.0, clk=0)
    assert pins.points("clk") == [(0.0, 0), (99.95, 0), (100.05, 1), (109.95, 1), (110.05, 0)]
    assert pins.points("cen") == [(0.0, 0), (50.0, 1), (99.95, 1), (100.05, 0)]
    assert pins.source_lines("clk")[0] == "v_clk clk_src 0 pwl("
    assert "99.95n 0 100.05n {vdd}" in pins.text()
    with pytest.raises(ValueError, match="overlaps"):
        pins.set(110.05, clk=1)
    with pytest.raises(KeyError):
        pins.set(120.0, wen=1)


def test_replica_plan_measures_both_q_edges_at_every_code():
    plan = ReplicaPlan()
    for code in CODES:
        reads = plan.reads(code)
        assert len(reads) == 2
        assert {cycle.data for cycle in reads} == {0, 1}
    assert plan.flip_write().word == 5 and plan.flip_write().data == 1
    assert plan.cycles[0].data == 0
    assert plan.cycles[-1].kind == "charge"
    assert DEFAULT_CODE in CODES


def test_macro_read_plan_changes_every_bit_in_both_reads():
    plan = MacroReadPlan()
    (first, before_first), (last, before_last) = plan.reads()
    assert before_first == 0
    assert first.data == stimulus.seeded_word(10) == 0xFFFF
    assert last.data == stimulus.seeded_word(5) == 0x0000
    assert last.data ^ before_last == 0xFFFF
    assert [cycle.kind for cycle in plan.cycles] == ["read", "read"]


# Cell seeds on the extraction and on the schematic

BITCELL = """.subckt ocarina_bitcell bl blb wl vdda vss
xpu_l q  qb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xpg_l bl  wl q  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
xpg_r blb wl qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
.ends ocarina_bitcell
"""


def column(lines):
    return ".subckt ocarina_column wl0 wl1 bl blb vdda vss\n" + "\n".join(lines) + "\n.ends ocarina_column\n" + BITCELL


def test_storage_node_follows_the_netlist():
    extracted = column([f"X{row} xcell{row}_q wl{row} bl vss nfet w=0.42 l=0.18" for row in range(16)]
                       + [f"C{row} xcell{row}_qb vss 1e-16" for row in range(16)])
    schematic = column([f"xcell{row} bl blb wl{row} vdda vss ocarina_bitcell" for row in range(16)])
    assert stimulus.storage_node(extracted, "xcol3", 5, "qb") == "xcol3.xcell5_qb"
    assert stimulus.storage_node(schematic, "xcol3", 5, "qb") == "xcol3.xcell5.qb"
    lines = stimulus.seed_lines(extracted, ["xcol0", "xcol1"])
    assert len(lines) == 4
    assert lines[0].startswith(".ic v(xcol0.xcell0_q)=0.3 v(xcol0.xcell1_qb)=0.3")


def test_storage_node_refuses_a_netlist_without_the_cell():
    with pytest.raises(stimulus.NetlistError, match="cell 5"):
        stimulus.storage_node(column(["xcell4 bl blb wl4 vdda vss ocarina_bitcell"]), "xcol", 5, "q")
    with pytest.raises(stimulus.NetlistError, match="no subcircuit ocarina_column"):
        stimulus.storage_node(BITCELL, "xcol", 5, "q")


def test_replica_sag_known_answer():
    # S 3.2 V/ns, t_rep 62 ps at k = 4, m 0.372, dV_det 0.882 V
    assert model.replica_sag(3.2, 0.062, 4, 0.372, 0.882) == pytest.approx(2.41875, rel=1e-5)
    # a replica cell at the read current throughout gives 1
    assert model.replica_sag(2.0, 0.4 * 0.8 / (2.0 * 8), 8, 0.4, 0.8) == pytest.approx(1.0)
    with pytest.raises(MeasureError):
        model.replica_sag(3.2, -0.01, 4, 0.372, 0.882)
