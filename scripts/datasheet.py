#!/usr/bin/env python3
"""Fill the generated tables of doc/datasheet.md and the README's replica timing, and draw the plots, from one signoff run."""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

# run as a plain script from any folder
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ocarina import phases  # noqa: E402
from ocarina.measure.snm import read_curves  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]
CODES = range(8)
DEFAULT_CODE = 4
# six offset sigmas at the 12 mV limit
LATCH_SPLIT_LEAST_MV = 72.0
FIGURE_LINE = re.compile(r"^\s*(?P<name>[A-Za-z_]\w*)\s*=\s*(?P<value>[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?)\b")
SAMPLE_FOLDER = re.compile(r"^(?P<corner>\w+?)_sample_(?P<sample>\d+)$")


class DatasheetError(Exception):
    pass


# Reading a run

def read_figures(folder):
    """Every `name = number` line of a run's logs; a name printed twice keeps its last value."""
    figures = {}
    # a deck writes run.log, a command bench command.log
    logs = [folder / "run.log", folder / "command.log", folder / "post.log"]
    if not logs[0].is_file() and not logs[1].is_file():
        raise DatasheetError(f"{folder}: neither run.log nor command.log is there")
    for log in logs:
        if not log.is_file():
            continue
        for line in log.read_text(encoding="latin-1").splitlines():
            match = FIGURE_LINE.match(line)
            if match:
                figures[match.group("name")] = float(match.group("value"))
    return figures


def figure(figures, name, where):
    if name not in figures:
        raise DatasheetError(f"{where}: figure {name} was not printed")
    value = figures[name]
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: figure {name} is {value}")
    return value


def bench_figures(spec, bench, corner):
    folder = spec / bench / corner
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: no run of {bench} at {corner}")
    return read_figures(folder)


def sample_values(spec, bench, name):
    """{corner: [value of each sample]} from the mismatch runs of a bench."""
    folder = spec / bench
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: no runs of {bench}")
    values = {}
    for run in sorted(folder.iterdir()):
        match = SAMPLE_FOLDER.match(run.name)
        if match:
            corner = match.group("corner")
            values.setdefault(corner, []).append(figure(read_figures(run), name, run))
    if not values:
        raise DatasheetError(f"{folder}: no sample runs")
    return values


def read_rows(values_csv):
    """{(row, where): (value, netlist)} from signoff's spec/values.csv."""
    try:
        with open(values_csv, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise DatasheetError(f"{values_csv}: cannot read ({error.strerror})") from None
    table = {}
    for number, row in enumerate(rows, 2):
        try:
            table[(row["row"], row["where"])] = (float(row["value"]), row["netlist"])
        except (KeyError, TypeError, ValueError):
            raise DatasheetError(f"{values_csv}: line {number} is not row,where,value,unit,netlist") from None
    if not table:
        raise DatasheetError(f"{values_csv}: no rows")
    return table


def row_value(rows, row, where):
    if (row, where) not in rows:
        raise DatasheetError(f"values.csv has no {row} at {where}")
    return rows[(row, where)][0]


def sample_sigma(values):
    """Standard deviation of the samples, with n - 1 in the denominator."""
    if len(values) < 2:
        raise DatasheetError(f"{len(values)} samples give no sigma")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def worst(values, larger_is_worse):
    """The key of the worst value of a {key: value} map, the first of equals."""
    if not values:
        raise DatasheetError("nothing to pick a worst from")
    pick = max if larger_is_worse else min
    target = pick(values.values())
    return next(key for key, value in values.items() if value == target)


# Tables

def markdown_table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def replace_block(text, name, body):
    begin = re.compile(rf"^<!-- begin generated {name}:.*-->$", re.M)
    end = re.compile(rf"^<!-- end generated {name} -->$", re.M)
    start, stop = begin.search(text), end.search(text)
    if not start or not stop or stop.start() < start.end():
        raise DatasheetError(f"datasheet has no block {name}")
    return text[:start.end()] + "\n" + body.strip() + "\n" + text[stop.start():]


def run_label(commit, bench, corner, netlist):
    return f"signoff run of {commit}, {bench} bench, {corner}, {netlist}"


def read_table(folder):
    """The model's table of one corner, {key: value}, as the model bench wrote it."""
    path = folder / "model_table.txt"
    if not path.is_file():
        raise DatasheetError(f"{path}: the model's table is missing")
    table = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        try:
            key, value = words[0], float(words[1])
        except (IndexError, ValueError):
            raise DatasheetError(f"{path}: line {number} is not a key and a number") from None
        if len(words) != 2 or not math.isfinite(value):
            raise DatasheetError(f"{path}: line {number} is not a key and a number")
        table[key] = value
    return table


def clock_phases(table, code):
    """Least CLK high for a read at a code and for a write, and least CLK low, in ns.

    A read needs SAE up before CLK falls. A write needs the cell flipped before the wordline
    falls. CLK low must bring precharge back through the delay chain and restore the replica
    bitline, so that SAE is low before the next rising edge.
    """
    def entry(key):
        if key not in table:
            raise DatasheetError(f"the model's table has no {key}")
        return table[key]

    read_high = (entry("clk_to_wl_en_ns") + entry("wl_en_to_rwl_ns") + entry(f"rep_ns_{code}")
                 + entry(f"det_ns_{code}"))
    write_high = entry("clk_to_wl_en_ns") + entry("write_ns")
    low = entry("clk_to_pre_on_ns") + entry("pre_on_to_sae_low_ns")
    return read_high, write_high, low


def corner_supplies(limits=Path(__file__).resolve().parent.parent / "signoff" / "ocarina.limits.toml"):
    """{corner: vdd} from the locked limits."""
    try:
        corners = tomllib.loads(limits.read_text())["corner"]
        return {corner["name"]: float(corner["vdd"]) for corner in corners}
    except (OSError, KeyError, TypeError, ValueError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{limits}: no corner supplies ({error})") from None


def row_limit(name, key, limits=Path(__file__).resolve().parent.parent / "signoff" / "ocarina.limits.toml"):
    """A locked row's bound, min or max."""
    try:
        rows = tomllib.loads(limits.read_text())["spec"]
        return float(next(row[key] for row in rows if row["name"] == name))
    except (OSError, KeyError, TypeError, ValueError, StopIteration, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{limits}: no {key} for row {name} ({error})") from None


def timing_block(spec, commit):
    vdd = corner_supplies()
    bench_rows = []
    short = []
    for corner in CORNERS:
        run = bench_figures(spec, "phases", corner)
        bits = figure(run, "phases_bits_correct", corner)
        read = figure(run, "phases_bits_read", corner)
        lowest = figure(run, "bitline_edge_min_mv", corner)
        restore = f"{figure(run, 'restore_max_ns', corner):.2f}" if "restore_max_ns" in run else "none timed"
        if bits < read:
            short.append(corner)
        bench_rows.append([corner, f"{bits:.0f} of {read:.0f}", f"{vdd[corner] * 1e3 - lowest:.0f}", restore,
                           f"{figure(run, 'restore_unfinished', corner):.0f}"])
    model_rows = []
    for corner in CORNERS:
        table = read_table(spec / "model" / corner)
        read_default, write_high, low = clock_phases(table, DEFAULT_CODE)
        read_slowest = clock_phases(table, max(CODES))[0]
        model_rows.append([corner] + [f"{value:.2f}" for value in (read_default, read_slowest, write_high, low)])
    if short:
        limits = (f"CLK must stay high for at least {phases.CLOCK_HIGH_NS:.1f} ns and low for at least "
                  f"{phases.CLOCK_LOW_NS:.1f} ns, except at {' and '.join(short)}: there the phases bench read "
                  "bits wrongly at exactly those times, so no least high and low time is stated for "
                  f"{'that corner' if len(short) == 1 else 'those corners'}; the macro bench's 25 ns phases "
                  "hold at every corner.")
    else:
        limits = (f"CLK must stay high for at least {phases.CLOCK_HIGH_NS:.1f} ns and low for at least "
                  f"{phases.CLOCK_LOW_NS:.1f} ns, over the whole supply, temperature and process range.")
    return "\n\n".join([
        limits + " The phases "
        "bench runs the whole macro with the extracted column and the logic's extracted kit cells at "
        "exactly those times at each corner: "
        "an idle cycle, writes of both data into two words, a read after a write, and reads after "
        "reads of opposite data in the same columns. The lowest bitline is the lower of bl and blb "
        "over the 16 columns at each rising edge of CLK, the restore runs from precharge turning on "
        f"to the lowest bitline coming within 50 mV of the supply (signoff run of {commit}):",
        markdown_table(["Corner", "Bits correct", "Lowest bitline at an edge, below the supply (mV)",
                        "Longest restore (ns)", "Accesses not restored by the next edge"], bench_rows),
        "A read needs CLK high until SAE has risen, and a write until the cell has flipped; in a write "
        "the wordline waits for wr_en, which the model's sums below leave out. CLK low must "
        "bring precharge back through the logic's delay chain, restore the bitlines and the replica "
        "bitline, and let SAE fall before the next rising edge. The sums of the model's table below, "
        f"from the model bench's block runs (signoff run of {commit}), show how much of each phase "
        "those paths use, with no margin:",
        markdown_table(["Corner", "CLK high, read, code 4 (ns)", "CLK high, read, code 7 (ns)",
                        "CLK high, write (ns)", "CLK low (ns)"], model_rows),
        "The inputs A, D, CEN and WEN must be held for 1 ns after CLK rises. The input latches "
        "close on that edge, and the stock flow's static timing of the logic (`doc/flow.md`) "
        "assumes that hold at the pins.",
    ])


def transistor_block(spec, rows, commit):
    access = []
    energy = []
    for corner in CORNERS:
        macro = bench_figures(spec, "macro", corner)
        access.append([corner] + [f"{figure(macro, name, corner):.2f}" for name in (
            "read_access_ns", "t_clk_wlen_ns", "t_wlen_wl_ns", "t_rwl_rbl_ns", "t_rbl_sae_ns", "t_sae_q_ns")]
            + [f"{figure(macro, 'bitline_split_mv', corner):.0f}", f"{figure(macro, 'read_swing_mv', corner):.0f}",
               f"{figure(macro, 'wl_fall_after_sae_ps', corner):.0f}", f"{figure(macro, 'write_droop_mv', corner):.0f}",
               f"{figure(macro, 'supply_current_ua', corner):.1f}"])
        energy.append([corner] + [f"{figure(macro, f'energy_{block}_pj', corner):.2f}" for block in (
            "array", "columns", "replica", "rowdec", "logic", "total")])
    return "\n\n".join([
        "The whole macro on transistors with the extracted column and the logic's kit cells "
        "extracted from the kit's layouts (macro bench, signoff run of "
        f"{commit}), at the default code and 20 MHz. The read access is the worst of the 32 reads "
        "of the pattern, from CLK to Q at half the supply, and the split is the worst column's "
        "bitline split at SAE. The stage delays are those of that read. The read swing is the low "
        "bitline's lowest point below the supply in any read, the wordline's fall is taken after "
        "SAE in the worst read, and the write droop is the undriven bitline's lowest point below the "
        "supply in any write. The supply current is the "
        "average over 32 alternating reads and writes of the checkerboard, and the specification "
        "holds it at tt only.",
        markdown_table(["Corner", "Read access (ns)", "CLK to wl_en", "wl_en to WL", "RWL to RBL trip",
                        "RBL trip to SAE", "SAE to Q", "Split (mV)", "Read swing (mV)", "WL fall after SAE (ps)",
                        "Write droop (mV)", "Supply current (uA)"], access),
        "Energy a cycle by supply branch, averaged over the same alternating reads and writes (pJ). "
        "The columns' branch holds the precharge, write drivers, sense and output latches, and the "
        "array's the cells. The logic's branch includes its kit cells' own junctions and wiring."
        + supply_current_note(spec),
        markdown_table(["Corner", "Array", "Columns", "Replica", "Row decoder", "Logic", "Total"], energy),
        standby_text(spec, commit),
    ])


def supply_current_note(spec):
    """A sentence on the supply-current row where it is missed at tt, else nothing."""
    current = figure(bench_figures(spec, "macro", "tt"), "supply_current_ua", "tt")
    limit = row_limit("supply_current", "max")
    if current <= limit:
        return ""
    return (f" At tt the supply current, {current:.1f} uA, is above the specification's "
            f"{limit:.0f} uA; the miss is listed in signoff/pending as ocarina:spec:supply_current.")


def standby_text(spec, commit):
    rows = []
    for corner in CORNERS:
        standby = bench_figures(spec, "standby", corner)
        hold = bench_figures(spec, "hold", corner)
        rows.append([corner] + [f"{figure(standby, name, corner):.1f}" for name in (
            "cell_leakage_na", "standby_leakage_na", "macro_standby_na")]
            + [f"{figure(hold, name, corner):.1f}" for name in ("hold_deselected_na", "hold_write_na",
                                                                 "hold_write_excess_na")])
    return "\n\n".join([
        "Current at rest (nA). Deselected with CLK low after a reset, the standby bench takes the "
        "whole macro's current and the array's (the 16 columns and the replica) once it has "
        "settled. The hold bench holds one column, the replica and the row decoder, and measures "
        "their current deselected and then over the last 50 us of a write held for 100 us with CLK "
        f"high (signoff run of {commit}, extracted column):",
        markdown_table(["Corner", "Cells", "Array", "Macro", "Hold deck, deselected", "Hold deck, held write",
                        "Held-write excess"], rows),
    ])


def cell_block(spec, rows, commit):
    cell = []
    for corner in CORNERS:
        snm = [row_value(rows, "read_snm", f"{corner} temp={temp}") for temp in (-20, 85)]
        trip = [row_value(rows, "write_trip", f"{corner} temp={temp}") for temp in (-20, 85)]
        cell.append([corner] + [f"{value:.0f}" for value in snm + trip])
    samples = sample_values(spec, "offset", "sa_offset_mv")
    offset = []
    for corner in CORNERS:
        if corner not in samples:
            raise DatasheetError(f"no offset samples at {corner}")
        values = samples[corner]
        nominal = figure(bench_figures(spec, "offset", corner), "sa_offset_mv", corner)
        offset.append([corner, f"{sample_sigma(values):.2f}", f"{sum(values) / len(values):.2f}",
                       str(len(values)), f"{nominal:.2f}"])
    return "\n\n".join([
        "Read static noise margin and write trip of the bit cell's schematic at -20 and 85 C at each "
        f"corner, without local mismatch (snm and write benches, signoff run of {commit}). The write "
        "trip is the highest level of the low bitline at which the cell flips.",
        markdown_table(["Corner", "Read SNM, -20 C (mV)", "Read SNM, 85 C (mV)", "Write trip, -20 C (mV)",
                        "Write trip, 85 C (mV)"], cell),
        "Sense-amplifier offset of the extracted column, with the bitlines pulled apart by charge "
        f"and a bisection on that split (offset bench, signoff run of {commit}). Sigma is over the fixed-seed mismatch samples, with n - 1; the nominal offset is "
        "the same bench without mismatch. The trim does not act on the offset.",
        markdown_table(["Corner", "Sigma (mV)", "Mean (mV)", "Samples", "Without mismatch (mV)"], offset),
    ])


def model_block(spec, commit):
    rows = []
    split_rows = []
    for corner in CORNERS:
        model = bench_figures(spec, "model", corner)
        replica = bench_figures(spec, "replica", corner)
        rows.append([corner, f"{figure(model, f'access_code{DEFAULT_CODE}_ns', corner):.3f}",
                     f"{figure(model, 'transistor_access_ns', corner):.3f}",
                     f"{figure(model, 'access_error_pct', corner):.1f}"])
        split_rows.append([corner] + [
            f"{figure(model, f'split_code{code}_mv', corner):.0f} / {figure(replica, f'split_code{code}_mv', corner):.0f}"
            for code in CODES])
    return "\n\n".join([
        f"Read access at the default code (model bench, signoff run of {commit}). The transistor read "
        "is the whole macro with the extracted column, two reads that change every bit of Q, and the "
        "access is the slower of them:",
        markdown_table(["Corner", "Model (ns)", "Transistors (ns)", "Error (%)"], rows),
        "Bitline split at SAE for each code, the model's against the replica bench's transistors "
        f"(mV, model / transistors, the same signoff run of {commit}):",
        markdown_table(["Corner"] + [f"Code {code}" for code in CODES], split_rows),
    ])


def barred_codes(latch_splits, least_mv):
    """Codes whose latch split is under least_mv at any corner, with the corner of their least split.

    latch_splits maps each corner to {code: latch split in mV}."""
    if not latch_splits:
        raise DatasheetError("no latch splits to judge the codes by")
    codes = set(next(iter(latch_splits.values())))
    for corner, splits in latch_splits.items():
        if set(splits) != codes:
            raise DatasheetError(f"{corner}: latch splits of codes {sorted(splits)} against {sorted(codes)}")
    barred = {}
    for code in sorted(codes):
        corner = min(latch_splits, key=lambda name: latch_splits[name][code])
        if latch_splits[corner][code] < least_mv:
            barred[code] = (corner, latch_splits[corner][code])
    return barred


def trim_block(spec, commit):
    split_rows = []
    swing_rows = []
    access_rows = []
    latch_splits = {}
    for corner in CORNERS:
        replica = bench_figures(spec, "replica", corner)
        model = bench_figures(spec, "model", corner)
        latch_splits[corner] = {code: figure(replica, f"latch_split_code{code}_mv", corner) for code in CODES}
        split_rows.append([corner] + [
            f"{latch_splits[corner][code]:.0f} / {figure(replica, f'split_code{code}_mv', corner):.0f}"
            for code in CODES])
        swing_rows.append([corner] + [f"{figure(replica, f'swing_code{code}_mv', corner):.0f}" for code in CODES])
        access_rows.append([corner] + [f"{figure(model, f'access_code{code}_ns', corner):.2f}" for code in CODES])
    header = ["Corner"] + [f"Code {code}" for code in CODES]
    barred = barred_codes(latch_splits, LATCH_SPLIT_LEAST_MV)
    if barred:
        bar = ("The procedure bars " + ", ".join(
            f"code {code} ({split:.0f} mV at {corner})" for code, (corner, split) in barred.items())
            + f", whose latch split is under {LATCH_SPLIT_LEAST_MV:.0f} mV at some corner.")
    else:
        bar = f"No code has a latch split under {LATCH_SPLIT_LEAST_MV:.0f} mV at any corner, so the procedure bars none."
    least = min(CORNERS, key=lambda corner: latch_splits[corner][0])
    bar += (f" The least latch split at code 0 is {latch_splits[least][0]:.0f} mV ({least}), "
            f"{latch_splits[least][0] / 12.0:.1f} offset sigmas at the 12 mV limit.")
    return "\n\n".join([
        "Split at the latch nodes and on the bitlines (mV, latch / bitline), replica bench on "
        "transistors with the extracted column, read 10 after the supply ramp (signoff run of "
        f"{commit}). The latch split is taken where SAE reaches 30% of the supply and the tail "
        "begins to conduct, and it is what the latch resolves:",
        markdown_table(header, split_rows),
        bar,
        "Read swing for each code, the low bitline's lowest point below the supply in the same read "
        f"(mV, replica bench, signoff run of {commit}):",
        markdown_table(header, swing_rows),
        f"Read access (ns) for each code, from the model (model bench, signoff run of {commit}):",
        markdown_table(header, access_rows),
    ])


TABLE_HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"


def signoff_table(path):
    """The rows of signoff's spec/table.md, header included, checked for its columns."""
    try:
        lines = [line for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read ({error.strerror})") from None
    if len(lines) < 3 or lines[0].strip() != TABLE_HEADER:
        raise DatasheetError(f"{path}: not signoff's table of rows")
    for number, line in enumerate(lines[2:], 3):
        if not line.startswith("|") or line.count("|") != TABLE_HEADER.count("|"):
            raise DatasheetError(f"{path}: line {number} is not a row of the table")
    return lines


def results_block(spec, column_spec, commit):
    return "\n\n".join([
        f"signoff's own tables of the run of {commit}, `signoff/ocarina.toml` first and then "
        "`signoff/ocarina_column.toml`. The worst value is over every corner that a row holds:",
        "\n".join(signoff_table(spec / "table.md")),
        "\n".join(signoff_table(column_spec / "table.md")),
    ])


def replica_timing_block(spec, commit):
    """The README's replica timing tables: codes 0, 4 and 7 at each corner, then each corner's
    capacitances and row figures."""
    codes = (0, DEFAULT_CODE, max(CODES))
    code_rows = []
    corner_rows = []
    for corner in CORNERS:
        replica = bench_figures(spec, "replica", corner)
        for code in codes:
            code_rows.append([corner, str(code)] + [f"{figure(replica, name.format(code=code), corner):.0f}" for name in (
                "t_lead_code{code}_ps", "t_rep_code{code}_ps", "t_det_code{code}_ps", "split_code{code}_mv",
                "latch_split_code{code}_mv", "swing_code{code}_mv")])
        corner_rows.append([corner, f"{figure(replica, 'c_bl_ff', corner):.1f}", f"{figure(replica, 'c_rbl_ff', corner):.1f}",
                            f"{figure(replica, 'm', corner):.2f}", f"{figure(replica, 'split_step_min_mv', corner):.1f}",
                            f"{figure(replica, 'det_lead_margin_ps', corner):.1f}", f"{figure(replica, 'iso_lead_ps', corner):.1f}",
                            f"{figure(replica, 'drift_worst_ps', corner):.1f}"])
    return "\n\n".join([
        f"Read 10 after the supply ramp, replica bench on the extracted column (signoff run of {commit}):",
        markdown_table(["Corner", "Code", "t_lead (ps)", "t_rep (ps)", "t_det (ps)", "Bitline split (mV)",
                        "Latch split (mV)", "Read swing (mV)"], code_rows),
        markdown_table(["Corner", "C_BL (fF)", "C_RBL (fF)", "m", "Smallest split step (mV)",
                        "t_det - t_lead, codes 0 and 7 (ps)", "iso lead (ps)", "Drift (ps)"], corner_rows),
    ])


# Plots

def plot_all(spec, rows, commit, folder):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    style = {"figsize": (5.6, 3.6), "dpi": 110}
    made = []

    # latch and bitline split against code
    figure_, axes = pyplot.subplots(**style)
    for index, corner in enumerate(CORNERS):
        replica = bench_figures(spec, "replica", corner)
        colour = f"C{index}"
        axes.plot(list(CODES), [figure(replica, f"latch_split_code{code}_mv", corner) for code in CODES],
                  marker="o", color=colour, label=corner)
        axes.plot(list(CODES), [figure(replica, f"split_code{code}_mv", corner) for code in CODES],
                  linestyle="--", linewidth=0.8, color=colour)
    axes.axhline(LATCH_SPLIT_LEAST_MV, color="black", linewidth=0.8, linestyle=":")
    axes.set_xlabel("TRIM code")
    axes.set_ylabel("Split (mV)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    axes.set_title(f"signoff run of {commit}: replica bench, extracted column\n"
                   f"solid: latch split, dashed: bitline split at SAE, dotted: {LATCH_SPLIT_LEAST_MV:.0f} mV",
                   fontsize=7)
    figure_.tight_layout()
    made.append(save(figure_, folder / "datasheet_split_code.png", pyplot))

    # access against code
    figure_, axes = pyplot.subplots(**style)
    for corner in CORNERS:
        model = bench_figures(spec, "model", corner)
        axes.plot(list(CODES), [figure(model, f"access_code{code}_ns", corner) for code in CODES],
                  marker="o", label=corner)
        axes.plot([DEFAULT_CODE], [figure(model, "transistor_access_ns", corner)], marker="x",
                  color="black", linestyle="none")
    axes.set_xlabel("TRIM code")
    axes.set_ylabel("Read access (ns)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    axes.set_title(f"signoff run of {commit}: model bench; crosses: the transistor read at the default code",
                   fontsize=7)
    figure_.tight_layout()
    made.append(save(figure_, folder / "datasheet_access_code.png", pyplot))

    # offset at the corner of the largest sigma
    samples = sample_values(spec, "offset", "sa_offset_mv")
    sigmas = {corner: sample_sigma(samples[corner]) for corner in CORNERS if corner in samples}
    corner = worst(sigmas, larger_is_worse=True)
    figure_, axes = pyplot.subplots(**style)
    axes.hist(samples[corner], bins=10, color="tab:blue", edgecolor="black")
    axes.set_xlabel("Offset (mV)")
    axes.set_ylabel("Samples")
    axes.set_title(f"signoff run of {commit}: offset bench, {corner}, extracted column, "
                   f"sigma {sigmas[corner]:.2f} mV over {len(samples[corner])} samples", fontsize=7)
    figure_.tight_layout()
    made.append(save(figure_, folder / "datasheet_offset.png", pyplot))

    # butterfly at the corner and temperature of the least read SNM
    snm = {}
    for corner in CORNERS:
        for temp in (-20, 85):
            snm[(corner, temp)] = row_value(rows, "read_snm", f"{corner} temp={temp}")
    corner, temp = worst(snm, larger_is_worse=False)
    vin, va, vb = read_curves(spec / "snm" / f"{corner}_temp_{temp}" / "snm_curves.txt")
    figure_, axes = pyplot.subplots(figsize=(4.2, 4.2), dpi=110)
    axes.plot(vin, va, label="q against qb")
    axes.plot(vb, vin, label="qb against q, mirrored")
    axes.set_aspect("equal")
    axes.set_xlabel("V (V)")
    axes.set_ylabel("V (V)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    axes.set_title(f"signoff run of {commit}: snm bench, {corner} at {temp} C,\n"
                   f"schematic cell, read SNM {snm[(corner, temp)]:.0f} mV", fontsize=7)
    figure_.tight_layout()
    made.append(save(figure_, folder / "datasheet_butterfly.png", pyplot))
    return made


def save(figure_, path, pyplot):
    # no timestamp in the file, so that an unchanged plot is an unchanged file
    figure_.savefig(path, metadata={"Software": None})
    pyplot.close(figure_)
    return path


def write(arguments):
    spec = arguments.run / "spec"
    rows = read_rows(spec / "values.csv")
    commit = arguments.commit
    text = arguments.doc.read_text()
    text = replace_block(text, "timing", timing_block(spec, commit))
    text = replace_block(text, "transistors", transistor_block(spec, rows, commit))
    text = replace_block(text, "cell", cell_block(spec, rows, commit))
    text = replace_block(text, "model", model_block(spec, commit))
    text = replace_block(text, "trim", trim_block(spec, commit))
    readme = replace_block(arguments.readme.read_text(), "replica timing", replica_timing_block(spec, commit))
    readme = replace_block(readme, "results", results_block(spec, arguments.column_run / "spec", commit))
    plots = plot_all(spec, rows, commit, arguments.plots)
    arguments.doc.write_text(text)
    arguments.readme.write_text(readme)
    for path in [arguments.doc, arguments.readme] + plots:
        print(f"datasheet: wrote {path}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, default=Path("build/signoff/ocarina"), help="signoff's folder of signoff/ocarina.toml")
    parser.add_argument("--commit", required=True, help="the commit that the run built")
    parser.add_argument("--doc", type=Path, default=Path("doc/datasheet.md"))
    parser.add_argument("--plots", type=Path, default=Path("doc"))
    parser.add_argument("--readme", type=Path, default=Path("README.md"))
    parser.add_argument("--column-run", type=Path, default=Path("build/signoff/ocarina_column"),
                        help="signoff's folder of signoff/ocarina_column.toml")
    arguments = parser.parse_args()
    try:
        write(arguments)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
