import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import datasheet  # noqa: E402
from datasheet import DatasheetError  # noqa: E402


def write_run(folder, run_log, post_log=None):
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(run_log)
    if post_log is not None:
        (folder / "post.log").write_text(post_log)
    return folder


def test_figures_from_both_logs(tmp_path):
    folder = write_run(
        tmp_path / "macro" / "tt",
        "Doing analysis at TEMP = 25.000000\nvdd_current         =  -6.666159e-05 from=  1.0e-06\n"
        "split_code4_mv = 5.35e+02\n",
        "read_access_ns = 1.2932\nbits_correct = 512\n",
    )
    figures = datasheet.read_figures(folder)
    assert figures["split_code4_mv"] == pytest.approx(535.0)
    assert figures["read_access_ns"] == pytest.approx(1.2932)
    assert figures["bits_correct"] == 512
    assert figures["vdd_current"] == pytest.approx(-6.666159e-05)
    assert "Doing" not in figures


def test_missing_run_log_fails(tmp_path):
    (tmp_path / "tt").mkdir()
    with pytest.raises(DatasheetError, match="neither run.log nor command.log"):
        datasheet.read_figures(tmp_path / "tt")


def test_figures_of_a_command_bench(tmp_path):
    folder = tmp_path / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("access_error_pct = 0.4\nsplit_code0_mv = 286.1\n")
    figures = datasheet.read_figures(folder)
    assert figures == {"access_error_pct": 0.4, "split_code0_mv": 286.1}


def test_figure_not_printed_fails(tmp_path):
    folder = write_run(tmp_path / "model" / "tt", "access_code4_ns = 1.3\n")
    figures = datasheet.read_figures(folder)
    with pytest.raises(DatasheetError, match="access_code5_ns"):
        datasheet.figure(figures, "access_code5_ns", "tt")


def test_garbled_value_is_not_a_figure(tmp_path):
    folder = write_run(tmp_path / "model" / "tt", "access_code4_ns = nan\nsplit_code4_mv = abc\n")
    figures = datasheet.read_figures(folder)
    with pytest.raises(DatasheetError):
        datasheet.figure(figures, "access_code4_ns", "tt")
    with pytest.raises(DatasheetError):
        datasheet.figure(figures, "split_code4_mv", "tt")


def test_sigma_with_n_minus_one():
    assert datasheet.sample_sigma([1.0, 3.0]) == pytest.approx(2 ** 0.5)
    assert datasheet.sample_sigma([2.0, 4.0, 4.0, 4.0, 5.0, 5.0, 7.0, 9.0]) == pytest.approx(2.13809, rel=1e-5)
    with pytest.raises(DatasheetError):
        datasheet.sample_sigma([1.0])


def test_worst_in_both_orders():
    assert datasheet.worst({"tt": 9.5, "ff_hot": 9.7}, larger_is_worse=True) == "ff_hot"
    assert datasheet.worst({"ff_hot": 9.7, "tt": 9.5}, larger_is_worse=True) == "ff_hot"
    assert datasheet.worst({"sf_cold": 326.0, "tt": 409.0}, larger_is_worse=False) == "sf_cold"
    assert datasheet.worst({"tt": 409.0, "sf_cold": 326.0}, larger_is_worse=False) == "sf_cold"
    with pytest.raises(DatasheetError):
        datasheet.worst({}, larger_is_worse=True)


def test_samples_by_corner(tmp_path):
    for corner, sample, value in [("tt", 1, 2.0), ("tt", 2, -2.0), ("ff_hot", 1, 5.0)]:
        write_run(tmp_path / "offset" / f"{corner}_sample_{sample}", f"sa_offset_mv = {value}\n")
    write_run(tmp_path / "offset" / "tt", "sa_offset_mv = 0.05\n")
    values = datasheet.sample_values(tmp_path, "offset", "sa_offset_mv")
    assert sorted(values["tt"]) == [-2.0, 2.0]
    assert values["ff_hot"] == [5.0]


def test_rows_from_values_csv(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nread_snm,sf_cold temp=85,326.451,mV,schematic\n")
    rows = datasheet.read_rows(path)
    assert datasheet.row_value(rows, "read_snm", "sf_cold temp=85") == pytest.approx(326.451)
    with pytest.raises(DatasheetError):
        datasheet.row_value(rows, "read_snm", "tt temp=85")
    path.write_text("row,where,value,unit,netlist\nread_snm,tt temp=85,high,mV,schematic\n")
    with pytest.raises(DatasheetError, match="line 2"):
        datasheet.read_rows(path)


def test_block_replaced_between_markers():
    text = ("intro\n<!-- begin generated trim: scripts/datasheet.py -->\nold\n<!-- end generated trim -->\n"
            "after\n")
    result = datasheet.replace_block(text, "trim", "| a |\n")
    assert "old" not in result
    assert result.index("| a |") < result.index("<!-- end generated trim -->")
    assert result.endswith("after\n")
    with pytest.raises(DatasheetError):
        datasheet.replace_block(text, "timing", "x")


def test_clock_phases_from_the_table(tmp_path):
    folder = tmp_path / "model" / "tt"
    folder.mkdir(parents=True)
    lines = ["# tt", "clk_to_wl_en_ns 0.2", "wl_en_to_rwl_ns 0.3", "write_ns 0.5", "clk_to_pre_on_ns 1.1",
             "pre_on_to_sae_low_ns 0.4"]
    lines += [f"rep_ns_{code} {0.01 * (code + 1)}" for code in range(8)]
    lines += [f"det_ns_{code} 0.25" for code in range(8)]
    (folder / "model_table.txt").write_text("\n".join(lines) + "\n")
    table = datasheet.read_table(folder)
    read_high, write_high, low = datasheet.clock_phases(table, 4)
    assert read_high == pytest.approx(0.2 + 0.3 + 0.05 + 0.25)
    assert write_high == pytest.approx(0.7)
    assert low == pytest.approx(1.5)
    assert datasheet.clock_phases(table, 7)[0] == pytest.approx(0.83)


def test_table_garbled_or_short_fails(tmp_path):
    folder = tmp_path / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "model_table.txt").write_text("clk_to_wl_en_ns fast\n")
    with pytest.raises(DatasheetError, match="line 1"):
        datasheet.read_table(folder)
    (folder / "model_table.txt").write_text("clk_to_wl_en_ns 0.2\n")
    with pytest.raises(DatasheetError, match="write_ns|wl_en_to_rwl_ns"):
        datasheet.clock_phases(datasheet.read_table(folder), 4)
    (folder / "model_table.txt").unlink()
    with pytest.raises(DatasheetError, match="missing"):
        datasheet.read_table(folder)


def test_codes_barred_by_their_least_latch_split():
    splits = {"tt": {0: 80.0, 1: 95.0, 2: 120.0}, "fs_hot": {0: 47.0, 1: 71.9, 2: 90.0}}
    barred = datasheet.barred_codes(splits, 72.0)
    assert barred == {0: ("fs_hot", 47.0), 1: ("fs_hot", 71.9)}
    reordered = {"fs_hot": splits["fs_hot"], "tt": splits["tt"]}
    assert datasheet.barred_codes(reordered, 72.0) == barred
    assert datasheet.barred_codes({"tt": {0: 72.0}}, 72.0) == {}


def test_barred_codes_need_every_code_at_every_corner():
    with pytest.raises(DatasheetError, match="codes"):
        datasheet.barred_codes({"tt": {0: 80.0, 1: 90.0}, "fs_hot": {0: 50.0}}, 72.0)
    with pytest.raises(DatasheetError):
        datasheet.barred_codes({}, 72.0)


def test_corner_supplies_from_the_limits(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "tt"\nvdd = 1.8\n[[corner]]\nname = "ss_cold"\nvdd = 1.62\n')
    assert datasheet.corner_supplies(path) == {"tt": 1.8, "ss_cold": 1.62}
    path.write_text('[[corner]]\nname = "tt"\n')
    with pytest.raises(DatasheetError):
        datasheet.corner_supplies(path)
    with pytest.raises(DatasheetError):
        datasheet.corner_supplies(tmp_path / "missing.toml")


def test_signoff_table_read_and_checked(tmp_path):
    path = tmp_path / "table.md"
    header = datasheet.TABLE_HEADER
    path.write_text(f"{header}\n|---|---|---|---|---|---|---|---|\n| Read access | at most 4 | 2.5 | ns | ss_cold | 1.2 | 2.5 | met |\n")
    lines = datasheet.signoff_table(path)
    assert lines[0] == header and lines[2].startswith("| Read access")
    path.write_text(f"{header}\n|---|---|---|---|---|---|---|---|\n| Read access | at most 4 | 2.5 |\n")
    with pytest.raises(DatasheetError, match="line 3"):
        datasheet.signoff_table(path)
    path.write_text("| Row | Value |\n|---|---|\n| a | 1 |\n")
    with pytest.raises(DatasheetError, match="not signoff"):
        datasheet.signoff_table(path)
    with pytest.raises(DatasheetError):
        datasheet.signoff_table(tmp_path / "missing.md")
