#!/usr/bin/env python3
"""Fill the generated tables of doc/datasheet.md and draw its plots from one signoff run."""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

# run as a plain script from any folder
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ocarina.measure.snm import read_curves  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]
CODES = range(8)
DEFAULT_CODE = 4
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


def timing_block(spec, commit):
    rows = []
    for corner in CORNERS:
        table = read_table(spec / "model" / corner)
        read_default, write_high, low = clock_phases(table, DEFAULT_CODE)
        read_slowest = clock_phases(table, max(CODES))[0]
        rows.append([corner] + [f"{value:.2f}" for value in (read_default, read_slowest, write_high, low)])
    table = markdown_table(["Corner", "CLK high, read, code 4 (ns)", "CLK high, read, code 7 (ns)",
                            "CLK high, write (ns)", "CLK low (ns)"], rows)
    return "\n\n".join([
        "A read needs CLK high until SAE has risen, from CLK through `wl_en`, the replica wordline, "
        "the replica's discharge and the detector. A shorter high time loses the read, and Q keeps "
        "its old value. A write needs CLK high until the cell has flipped. CLK low must bring "
        "precharge back through the logic's delay chain and restore the replica bitline, so that SAE "
        "is low before the next rising edge. The figures below are sums of the model's table, which "
        f"the model bench measured from block runs at each corner (signoff run of {commit}), with no "
        "margin. Every transistor bench of the whole macro runs at 20 MHz with 25 ns high and 25 ns "
        "low, which is the timing verified on the whole macro. Allow at least 1 ns over these "
        "figures, and more for a clock with jitter.",
        table,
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
            + [f"{figure(macro, 'bitline_split_mv', corner):.0f}", f"{figure(macro, 'supply_current_ua', corner):.1f}"])
        energy.append([corner] + [f"{figure(macro, f'energy_{block}_pj', corner):.2f}" for block in (
            "array", "columns", "replica", "rowdec", "logic", "total")])
    return "\n\n".join([
        "The whole macro on transistors with the extracted column (macro bench, signoff run of "
        f"{commit}), at the default code and 20 MHz. The read access is the worst of the 32 reads "
        "of the pattern, from CLK to Q at half the supply, and the split is the worst column's "
        "bitline split at SAE. The stage delays are those of that read. The supply current is the "
        "average over 32 alternating reads and writes of the checkerboard, and the specification "
        "holds it at tt only.",
        markdown_table(["Corner", "Read access (ns)", "CLK to wl_en", "wl_en to WL", "RWL to RBL trip",
                        "RBL trip to SAE", "SAE to Q", "Split (mV)", "Supply current (uA)"], access),
        "Energy a cycle by supply branch, averaged over the same alternating reads and writes (pJ). "
        "The columns' branch holds the precharge, write drivers, sense and output latches, and the "
        "array's the cells.",
        markdown_table(["Corner", "Array", "Columns", "Replica", "Row decoder", "Logic", "Total"], energy),
        standby_text(spec, commit),
    ])


def standby_text(spec, commit):
    standby = bench_figures(spec, "standby", "ff_hot")
    array = figure(standby, "standby_leakage_na", "ff_hot")
    cells = figure(standby, "cell_leakage_na", "ff_hot")
    macro = figure(standby, "macro_standby_na", "ff_hot")
    return (f"Deselected with CLK low at ff_hot (1.98 V, 85 C), the macro draws {macro / 1e3:.1f} uA, of "
            f"which the array (the 16 columns and the replica) draws {array:.0f} nA and the cells alone "
            f"{cells:.0f} nA (standby bench, signoff run of {commit}). The specification's stretch row "
            "asks for 400 nA of array leakage, which this design does not meet.")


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


def trim_block(spec, commit):
    split_rows = []
    access_rows = []
    for corner in CORNERS:
        replica = bench_figures(spec, "replica", corner)
        model = bench_figures(spec, "model", corner)
        split_rows.append([corner] + [f"{figure(replica, f'split_code{code}_mv', corner):.0f}" for code in CODES])
        access_rows.append([corner] + [f"{figure(model, f'access_code{code}_ns', corner):.2f}" for code in CODES])
    header = ["Corner"] + [f"Code {code}" for code in CODES]
    return "\n\n".join([
        "Bitline split at SAE (mV), replica bench on transistors with the extracted column, read 10 "
        f"after the supply ramp (signoff run of {commit}):",
        markdown_table(header, split_rows),
        f"Read access (ns) for each code, from the model (model bench, signoff run of {commit}):",
        markdown_table(header, access_rows),
    ])


# Plots

def plot_all(spec, rows, commit, folder):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    style = {"figsize": (5.6, 3.6), "dpi": 110}
    made = []

    # split and access against code
    for name, bench, key, label in (
            ("split", "replica", "split_code{code}_mv", "Bitline split at SAE (mV)"),
            ("access", "model", "access_code{code}_ns", "Read access (ns)")):
        figure_, axes = pyplot.subplots(**style)
        for corner in CORNERS:
            values = bench_figures(spec, bench, corner)
            axes.plot(list(CODES), [figure(values, key.format(code=code), corner) for code in CODES],
                      marker="o", label=corner)
        if name == "split":
            for corner in CORNERS:
                model = bench_figures(spec, "model", corner)
                axes.plot(list(CODES), [figure(model, f"split_code{code}_mv", corner) for code in CODES],
                          linestyle=":", color="grey", linewidth=0.8)
            source = "replica bench, transistors with the extracted column; dotted: model"
        else:
            for corner in CORNERS:
                model = bench_figures(spec, "model", corner)
                axes.plot([DEFAULT_CODE], [figure(model, "transistor_access_ns", corner)], marker="x",
                          color="black", linestyle="none")
            source = "model bench; crosses: the transistor read at the default code"
        axes.set_xlabel("TRIM code")
        axes.set_ylabel(label)
        axes.grid(alpha=0.3)
        axes.legend(fontsize=7)
        axes.set_title(f"signoff run of {commit}: {source}", fontsize=7)
        figure_.tight_layout()
        made.append(save(figure_, folder / f"datasheet_{name}_code.png", pyplot))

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
    plots = plot_all(spec, rows, commit, arguments.plots)
    arguments.doc.write_text(text)
    for path in [arguments.doc] + plots:
        print(f"datasheet: wrote {path}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, default=Path("build/signoff/ocarina"), help="signoff's folder of signoff/ocarina.toml")
    parser.add_argument("--commit", required=True, help="the commit that the run built")
    parser.add_argument("--doc", type=Path, default=Path("doc/datasheet.md"))
    parser.add_argument("--plots", type=Path, default=Path("doc"))
    arguments = parser.parse_args()
    try:
        write(arguments)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
