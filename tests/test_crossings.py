import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("crossings", ROOT / "scripts" / "crossings.py")
crossings = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(crossings)

HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
ACCESS = "Read access, clock to data out, default trim code"
SPLIT = "Bitline split at sense enable, default trim code"


def write_run(base, case, bench, rows, figures="x=1"):
    folder = base / case.name / bench / "spec"
    folder.mkdir(parents=True)
    (folder / "table.md").write_text(HEADER + "".join(rows))
    where = " ".join([case.corner] + case.at())
    (base / case.name / f"{bench}.log").write_text(f"{bench} {where}: {figures}\nrow a, met\nNot a sign-off.\n")


def test_command_sets_every_condition():
    case = crossings.CASES[1]
    words = crossings.command(case, "macro")
    assert words[:4] == ["signoff", "sim", "signoff/ocarina.toml", "macro"]
    assert words[words.index("--corner") + 1] == "ff_hot"
    settings = [words[index + 1] for index, word in enumerate(words) if word == "--at"]
    assert settings == ["temp=85", "vdd=1.62", "vdda=1.62"]
    assert words[-2:] == ["--out", "build/crossings/ff_hot_low/macro"]


def test_array_supply_only_where_the_deck_has_one():
    case = crossings.CASES[0]
    texts = {"offset": "vsup vdd 0 {vdd}\n", "write": "vsup vdda 0 {vdda}\n"}
    offset = crossings.command(case, "offset", texts)
    write = crossings.command(case, "write", texts)
    assert [word for word in offset if word.startswith("vdd")] == ["vdd=1.62"]
    assert [word for word in write if word.startswith("vdd")] == ["vdd=1.62", "vdda=1.62"]


def test_every_crossing_has_its_nearest_corner():
    nearest = {case.name: (case.corner, case.temp, case.vdd) for case in crossings.CASES}
    assert nearest == {
        "ss_hot_low": ("ss_cold", 85, 1.62),
        "ff_hot_low": ("ff_hot", 85, 1.62),
        "ff_cold_high": ("ff_hot", -20, 1.98),
        "sf_hot": ("sf_cold", 85, 1.62),
        "fs_cold": ("fs_hot", -20, 1.62),
    }
    assert all(case.vdda == case.vdd for case in crossings.CASES)


def test_met_and_missed_rows(tmp_path):
    case = crossings.CASES[0]
    write_run(tmp_path, case, "macro", [
        f"| {ACCESS} | at most 4.0 | 2.6 | ns | ss_cold | 1.9 | 2.6 | met on the schematic |\n",
        f"| {SPLIT} | at least 100 | 80.5 | mV | ss_cold | 80.5 | 95 | missed on the schematic |\n",
    ], "read_access_ns=2.6, bitline_split_mv=80.5, t_sae_q_ns=0.41")
    rows = {ACCESS: crossings.Row("read_access", figure="macro.read_access_ns"),
            SPLIT: crossings.Row("bitline_split", figure="macro.bitline_split_mv")}
    lines, failures = crossings.gather(case, "macro", rows, tmp_path)
    assert failures == 1
    assert [line[2] for line in lines] == ["read_access", "bitline_split", "t_sae_q_ns"]
    assert lines[2][3:6] == ["0.41", "", "figure only"]
    assert lines[0][3:6] == ["2.6 ns", "at most 4.0", "met on the schematic"]
    assert lines[1][5] == "**FAILS**: missed on the schematic"
    assert "--at temp=85 --at vdd=1.62 --at vdda=1.62" in lines[1][6]


def test_unmeasured_row_fails(tmp_path):
    case = crossings.CASES[2]
    write_run(tmp_path, case, "hold", [f"| {ACCESS} | at most 4.0 |  | ns |  |  |  | not measured |\n"])
    lines, failures = crossings.gather(case, "hold", {}, tmp_path)
    assert failures == 1
    assert len(lines) == 2
    assert lines[0][3] == "none"
    assert lines[0][5] == "**FAILS**: not measured"


def test_missing_run_fails(tmp_path):
    lines, failures = crossings.gather(crossings.CASES[3], "snm", {}, tmp_path)
    assert failures == 1
    assert "cannot read" in lines[0][5]


def test_bench_without_rows_gives_its_figures(tmp_path):
    case = crossings.CASES[4]
    write_run(tmp_path, case, "replica", [], "t_rep_code4_ps=239.84, split_code4_mv=1957.5")
    lines, failures = crossings.gather(case, "replica", {}, tmp_path)
    assert failures == 0
    assert [line[2:4] for line in lines] == [["t_rep_code4_ps", "239.84"], ["split_code4_mv", "1957.5"]]


@pytest.mark.parametrize("text, message", [
    ("Not a sign-off.\n", "no figures printed"),
    ("offset tt: ngspice had not finished after 30 minutes\n", "no figures printed"),
    ("offset tt: sa_offset_mv=1.2, sigma\n", "garbled figure"),
    ("offset tt: a=1, =3\n", "garbled figure"),
    ("offset tt: a=1, b=\n", "garbled figure"),
])
def test_garbled_log_fails(tmp_path, text, message):
    path = tmp_path / "offset.log"
    path.write_text(text)
    with pytest.raises(crossings.CrossingError, match=message):
        crossings.printed_figures(path, "offset")


def test_failed_run_keeps_its_rows(tmp_path):
    case = crossings.CASES[2]
    write_run(tmp_path, case, "standby", [f"| {ACCESS} | at most 400 |  | nA |  |  |  | not measured |\n"],
              "ngspice had not finished after 30 minutes")
    lines, failures = crossings.gather(case, "standby", {}, tmp_path)
    assert failures == 1
    assert len(lines) == 1
    assert lines[0][5] == "**FAILS**: not measured, ngspice had not finished after 30 minutes"


def test_sampled_figures_keep_their_spread():
    text = "offset tt temp=85: sa_offset_mv=-20.1..19.3(sigma 8.4), other=1\n"
    figures = crossings.printed_figures_text(text, "offset")
    assert figures == [("sa_offset_mv", "-20.1..19.3(sigma 8.4)"), ("other", "1")]


@pytest.mark.parametrize("text, message", [
    ("", "no table"),
    ("| Row | Limit |\n|---|---|\n| a | b |\n", "header"),
    (HEADER.replace("|---|", "| x |", 1) + "| a | b | c | d | e | f | g | h |\n", "rule"),
    (HEADER + "| a | b | c |\n", "line 3 has 3 cells"),
    (HEADER, "no rows"),
])
def test_garbled_table_fails(tmp_path, text, message):
    path = tmp_path / "table.md"
    path.write_text(text)
    with pytest.raises(crossings.CrossingError, match=message):
        crossings.table_rows(path)


def test_report_counts_failures_with_the_wire_cases(tmp_path):
    case = crossings.CASES[0]
    write_run(tmp_path, case, "write", [f"| {ACCESS} | at most 4.0 | 2.1 | ns | ss_cold | 2.1 | 2.1 | met |\n"],
              "write_trip_mv=2.1")
    report = tmp_path / "crossings.md"
    failures = crossings.report({ACCESS: crossings.Row("read_access", figure="write.write_trip_mv")}, tmp_path, report)

    # every other run of every crossing, the wire cases too, is missing here
    runs = len(crossings.CASES) * len(crossings.BENCHES) + len(crossings.WIRE_CASES) * len(crossings.WIRE_BENCHES)
    assert failures == runs - 1
    text = report.read_text()
    assert "| ss, 85 C, 1.62 V | write | read_access | 2.1 ns | at most 4.0 | met |" in text
    for wire in crossings.WIRE_CASES:
        assert f"| {wire.about} | macro | every figure |" in text


def test_pending_rows_are_the_project_rows_listed():
    names = crossings.pending_rows(Path(__file__).parent / "cases" / "crossings_pending.txt")
    assert names == {"replica_split_default", "model_access"}


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(crossings.CrossingError, match="cannot read"):
        crossings.pending_rows(tmp_path / "pending")


def test_capacitors_scale_and_nothing_else():
    netlist = "* extracted\n.subckt col a b\nX0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15\nC0 a b 2e-16\nc1 a 0 0.5f\n.ends\n"
    scaled = crossings.scale_capacitors(netlist, 1.19).splitlines()
    assert scaled[2] == "X0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15"
    assert scaled[3] == "C0 a b 2.38e-16"
    assert float(scaled[4].split()[3]) == pytest.approx(0.595e-15)
    assert float(crossings.scale_capacitors("C0 a b 1e-15\n", 0.81).split()[3]) == pytest.approx(0.81e-15)


@pytest.mark.parametrize("line", ["C0 a b", "C0 a b fish"])
def test_garbled_capacitor_fails(line):
    with pytest.raises(crossings.CrossingError):
        crossings.scale_capacitors(line + "\n", 1.19)


def test_wire_config_points_the_column_at_the_netlist():
    text = (crossings.ROOT / crossings.CONFIG).read_text()
    changed = crossings.wire_config(text, "build/crossings/x/ocarina_column.spice")
    assert 'extracted = "build/crossings/x/ocarina_column.spice"' in changed
    assert changed.replace('extracted = "build/crossings/x/ocarina_column.spice"\n', "") == text
    with pytest.raises(crossings.CrossingError):
        crossings.wire_config(text.replace('name = "ocarina_column"', 'name = "other"'), "x")


def test_rows_come_from_the_configuration():
    rows = crossings.configured_rows()
    assert rows[ACCESS] == crossings.Row("read_access", figure="macro.read_access_ns")
    assert rows["Precharge off ahead of the first wordline or write-driver rise, least over all accesses"].name == \
        "precharge_lead"
    current = next(row for row in rows.values() if row.name == "supply_current")
    assert current.corners == ("tt",)
    assert next(row for row in rows.values() if row.name == "read_access_stretch").stretch


@pytest.mark.parametrize("row, status, shown, failed", [
    (crossings.Row("supply_current", ("tt",)), "missed on the schematic",
     "printed only, the row holds at tt (signoff: missed on the schematic)", False),
    (crossings.Row("standby_leakage", ("ff_hot",), True), "missed on the schematic",
     "**misses the stretch row**: missed on the schematic", False),
    (crossings.Row("read_access_stretch", (), True), "met on the schematic (stretch)",
     "met on the schematic (stretch)", False),
    (crossings.Row("bitline_split"), "missed on the schematic", "**FAILS**: missed on the schematic", True),
    (crossings.Row("standby_leakage", ("ff_hot",), True), "not measured: ngspice had not finished",
     "**FAILS**: not measured: ngspice had not finished", True),
    (crossings.Row("function", ("ss_cold", "ff_hot")), "not measured", "**FAILS**: not measured", True),
])
def test_verdict_of_each_kind_of_row(row, status, shown, failed):
    case = crossings.CASES[1]
    assert crossings.verdict(case, row, status) == (shown, failed)


def test_small_runs_go_ahead_of_a_large_one_that_does_not_fit():
    case = crossings.CASES[0]
    queue = crossings.Queue([(case, "macro"), (case, "macro"), (case, "standby"), (case, "snm")], 3)
    assert queue.take() == (case, "macro")
    assert queue.take() == (case, "macro")

    # one unit left: standby needs two, so snm goes first
    assert queue.take() == (case, "snm")
    started = []
    waiting = crossings.threading.Thread(target=lambda: started.append(queue.take()))
    waiting.start()
    waiting.join(timeout=0.2)
    assert not started
    queue.give((case, "macro"))
    waiting.join(timeout=5)
    assert started == [(case, "standby")]
    assert queue.free == 0
    assert queue.take() is None
