#!/usr/bin/env python3
"""Run each block's shortest bench and the macro bench at the crossings of the specification's ranges,
then write doc/crossings.md from signoff's own tables."""

import argparse
import shlex
import subprocess
import sys
import threading
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ocarina.measure.balance import spice_value  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/ocarina.toml"
OUT = Path("build/crossings")
REPORT = Path("doc/crossings.md")

# longest first, so that three runs at once finish together
BENCHES = ["macro", "standby", "phases", "replica", "hold", "offset", "snm", "write"]

# Memory of each bench in macro-sized runs (2.6 GiB). Standby holds the array and the whole macro.
WEIGHTS = {"macro": 1, "standby": 2, "phases": 1}


@dataclass(frozen=True)
class Case:
    name: str
    about: str
    corner: str
    temp: float
    vdd: float
    vdda: float
    wire_cap: str | None = None

    def at(self):
        return [f"temp={self.temp:g}", f"vdd={self.vdd:g}", f"vdda={self.vdda:g}"]


CASES = [
    Case("ss_hot_low", "ss, 85 C, 1.62 V", "ss_cold", 85, 1.62, 1.62),
    Case("ff_hot_low", "ff, 85 C, 1.62 V", "ff_hot", 85, 1.62, 1.62),
    Case("ff_cold_high", "ff, -20 C, 1.98 V", "ff_hot", -20, 1.98, 1.98),
    Case("sf_hot", "sf, 85 C, 1.62 V", "sf_cold", 85, 1.62, 1.62),
    Case("fs_cold", "fs, -20 C, 1.62 V", "fs_hot", -20, 1.62, 1.62),
]

# Extracted wire capacitance against the transistors. Every capacitor of the column's C-only
# extraction is scaled by the kit's field-oxide capacitance factor of the passive corner (sw_fox_cap
# in its cap_high and cap_low parameter sets, 1 +/- 0.19), and a copy of the configuration points
# the column at the scaled netlist. Only the benches that hold the column are run.
WIRE_CASES = [
    Case("ff_wire_high", "ff, 85 C, 1.98 V, extracted wire capacitance high", "ff_hot", 85, 1.98, 1.98, "high"),
    Case("ss_wire_low", "ss, -20 C, 1.62 V, extracted wire capacitance low", "ss_cold", -20, 1.62, 1.62, "low"),
]
WIRE_FACTORS = {"high": 1.19, "low": 0.81}
WIRE_BENCHES = ["macro", "replica", "offset"]
EXTRACTED = Path("build/extracted/ocarina_column.spice")
COLUMN_CELL = '[[cell]]\nname = "ocarina_column"\nlayout = "build/layout/{cell}.gds"\n'


class CrossingError(Exception):
    pass


def decks(config=ROOT / CONFIG):
    return {bench["name"]: ROOT / bench["deck"] for bench in tomllib.loads(Path(config).read_text()).get("bench", [])
            if "deck" in bench}


def case_config(case):
    return str(OUT / case.name / "ocarina.toml") if case.wire_cap else CONFIG


def scale_capacitors(text, factor):
    """The netlist with the value of every capacitor multiplied by factor."""
    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if fields and fields[0][0] in "Cc":
            value = spice_value(fields[3]) if len(fields) >= 4 else None
            if value is None:
                raise CrossingError(f"line {number}: capacitor without a value: {line!r}")
            fields[3] = f"{value * factor:.6g}"
            line = " ".join(fields)
        lines.append(line)
    return "\n".join(lines) + "\n"


def wire_config(config_text, netlist):
    """The configuration with the column taken from the given extracted netlist."""
    if config_text.count(COLUMN_CELL) != 1:
        raise CrossingError(f"{CONFIG} does not give the column its layout in one [[cell]] entry")
    return config_text.replace(COLUMN_CELL, COLUMN_CELL + f'extracted = "{netlist}"\n')


def prepare_wire(case):
    """Extract the column, scale its capacitors for the case and write its configuration."""
    subprocess.run(["signoff", "extract", "signoff/ocarina_column.toml"], cwd=ROOT, check=True,
                   stdout=subprocess.DEVNULL)
    folder = ROOT / OUT / case.name
    folder.mkdir(parents=True, exist_ok=True)
    netlist = OUT / case.name / "ocarina_column.spice"
    (ROOT / netlist).write_text(scale_capacitors((ROOT / EXTRACTED).read_text(), WIRE_FACTORS[case.wire_cap]))
    (ROOT / case_config(case)).write_text(wire_config((ROOT / CONFIG).read_text(), netlist))


def command(case, bench, deck_texts=None):
    """signoff sim at the crossing. signoff refuses a setting that the deck never uses, so the array
    supply is set only for benches that have one."""
    if deck_texts is None:
        deck_texts = {name: path.read_text() for name, path in decks().items()}
    words = ["signoff", "sim", case_config(case), bench, "--corner", case.corner, "-j", "1"]
    for setting in case.at():
        if setting.startswith("vdda=") and "{vdda" not in deck_texts[bench]:
            continue
        words += ["--at", setting]
    return words + ["--out", str(OUT / case.name / bench)]


class Queue:
    """Runs handed out so that at most a given number of macro-sized runs are in flight, a large bench
    counting for more; a worker takes the first waiting run that fits."""

    def __init__(self, work, units):
        self.waiting = list(work)
        self.free = units
        self.condition = threading.Condition()

    def take(self):
        with self.condition:
            while self.waiting:
                fitting = [item for item in self.waiting if WEIGHTS.get(item[1], 0) <= self.free]
                if fitting:
                    self.waiting.remove(fitting[0])
                    self.free -= WEIGHTS.get(fitting[0][1], 0)
                    return fitting[0]
                self.condition.wait()
            return None

    def give(self, item):
        with self.condition:
            self.free += WEIGHTS.get(item[1], 0)
            self.condition.notify_all()


def run(case, bench):
    folder = ROOT / OUT / case.name
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / f"{bench}.log", "w") as log:
        result = subprocess.run(command(case, bench), cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    return result.returncode


def worker(queue):
    finished = []
    for _ in range(len(BENCHES) * (len(CASES) + len(WIRE_CASES))):
        item = queue.take()
        if item is None:
            break
        try:
            code = run(*item)
        finally:
            queue.give(item)
        print(f"{item[0].name} {item[1]}: signoff exit {code}", flush=True)
        finished.append(item)
    return finished


# signoff's tables

def table_rows(path, allow_empty=False):
    """Rows of a spec/table.md that signoff wrote, as {column: cell}."""
    try:
        lines = [line.strip() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise CrossingError(f"{path}: cannot read ({error.strerror})") from None
    if len(lines) < 2:
        raise CrossingError(f"{path}: no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    expected = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
    if header != expected:
        raise CrossingError(f"{path}: header {header} is not {expected}")
    if set(lines[1].replace("|", "").strip()) - set("-: "):
        raise CrossingError(f"{path}: second line is not a table rule")
    rows = []
    for number, line in enumerate(lines[2:], start=3):
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if not line.startswith("|") or len(cells) != len(header):
            raise CrossingError(f"{path}: line {number} has {len(cells)} cells, not {len(header)}")
        rows.append(dict(zip(header, cells)))
    if not rows and not allow_empty:
        raise CrossingError(f"{path}: table has no rows")
    return rows


def passed(status):
    return status.startswith("met")


@dataclass(frozen=True)
class Row:
    name: str
    corners: tuple = ()
    stretch: bool = False
    figure: str = ""


def configured_rows(config=ROOT / CONFIG):
    """Each row by its about text, over the configuration and what it includes."""
    rows = {}
    pending = [Path(config)]
    while pending:
        path = pending.pop()
        data = tomllib.loads(path.read_text())
        include = data.get("include", [])
        for name in [include] if isinstance(include, str) else include:
            pending.append(ROOT / name)
        for spec in data.get("spec", []):
            rows[spec["about"]] = Row(spec["name"], tuple(spec.get("corners", ())), spec.get("stretch", False),
                                      spec["figure"])
    return rows


def printed_figures(path, bench):
    """Figures of a signoff sim log as (name, value as printed), from its 'BENCH WHERE: a=1, b=2' lines."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CrossingError(f"{path}: cannot read ({error.strerror})") from None
    try:
        return printed_figures_text(text, bench)
    except CrossingError as error:
        raise CrossingError(f"{path}: {error}") from None


def failure_messages(path, bench):
    """What a failed run printed in place of its figures."""
    try:
        text = Path(path).read_text()
    except OSError:
        return []
    return [payload.split("; see ")[0] for payload in payloads(text, bench) if not is_figures(payload)]


def payloads(text, bench):
    """The part after 'BENCH WHERE: ' of each of a bench's summary lines."""
    return [line.split(": ", 1)[1] for line in text.splitlines() if line.startswith(bench + " ") and ": " in line]


def is_figures(payload):
    """A payload of figures starts 'name=value'; a failed run prints a message instead."""
    name, equals, _ = payload.split(", ")[0].partition("=")
    return bool(equals) and name.isidentifier()


def printed_figures_text(text, bench):
    figures = []
    for payload in payloads(text, bench):
        if not is_figures(payload):
            continue
        for item in payload.split(", "):
            name, equals, value = item.partition("=")
            if not equals or not name.isidentifier() or not value:
                raise CrossingError(f"garbled figure {item!r}")
            figures.append((name, value))
    if not figures:
        raise CrossingError("no figures printed")
    return figures


def verdict(case, row, status):
    """Status text for the report, and whether it counts as a failure."""
    if row.corners and case.corner not in row.corners:
        return f"printed only, the row holds at {', '.join(row.corners)} (signoff: {status})", False
    if passed(status):
        return status, False
    if row.stretch and not status.startswith("not measured"):
        return f"**misses the stretch row**: {status}", False
    return f"**FAILS**: {status}", True


def gather(case, bench, rows, base):
    """Report lines of one run, one for each row and one for each figure that no row judges,
    and how many of them fail."""
    shown = f"`{shlex.join(command(case, bench))}`"
    try:
        table = table_rows(base / case.name / bench / "spec" / "table.md", allow_empty=True)
        log = base / case.name / f"{bench}.log"
        try:
            printed = printed_figures(log, bench)
        except CrossingError:
            if not table:
                raise
            printed = []
        messages = failure_messages(log, bench)
    except CrossingError as error:
        message = str(error).replace(f"{ROOT}/", "")
        return [[case.about, bench, "every figure", "", "", f"**FAILS**: {message}", shown]], 1
    lines = []
    failures = 0
    judged = set()
    for cells in table:
        row = rows.get(cells["Row"], Row(cells["Row"]))
        judged.add(row.figure)
        value = f"{cells['Worst']} {cells['Unit']}".strip() if cells["Worst"] else "none"
        status = cells["Status"]
        if status.startswith("not measured") and messages:
            status = f"not measured, {messages[0]}"
        status, failed = verdict(case, row, status)
        failures += failed
        lines.append([case.about, bench, row.name, value, cells["Limit"], status, shown])
    for name, value in printed:
        if f"{bench}.{name}" not in judged:
            lines.append([case.about, bench, name, value, "", "figure only", shown])
    return lines, failures


def pending_rows(path):
    """Names of the project's rows that signoff/pending lists."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CrossingError(f"{path}: cannot read ({error.strerror})") from None
    names = set()
    for line in text.splitlines():
        key = line.split("#", 1)[0].split()
        if key and key[0].startswith("ocarina:spec:"):
            names.add(key[0].removeprefix("ocarina:spec:"))
    return names


def report(rows, base=ROOT / OUT, path=ROOT / REPORT, pending=ROOT / "signoff" / "pending"):
    lines = []
    failures = 0
    for case in CASES:
        for bench in BENCHES:
            found, failed = gather(case, bench, rows, base)
            lines += found
            failures += failed
    for case in WIRE_CASES:
        for bench in WIRE_BENCHES:
            found, failed = gather(case, bench, rows, base)
            lines += found
            failures += failed

    table = ["| Crossing | Bench | Row or figure | Value | Limit | Status | Command |", "|---|---|---|---|---|---|---|"]
    table += ["| " + " | ".join(line) + " |" for line in lines]
    text = [
        "# Crossings",
        "",
        "Each block's shortest bench and the macro bench were run outside CI at the crossings of the",
        "specification's supply and temperature ranges that no corner covers, and with the column's",
        "extracted wire capacitance at its high and low corners, by `make crossings`",
        "(scripts/crossings.py). The column is simulated from its extraction and the other blocks from",
        "their schematics. Values and statuses are",
        "signoff's own, from spec/table.md of each run, and a figure that no row judges is shown as the",
        "run printed it. A run that gave no table or no figures fails as a whole.",
        "A row that the specification states at fewer corners is printed only where the nearest corner",
        "is not one of them, and a missed stretch row gates nothing.",
        "",
        f"{failures} row results fail:" if failures else "Every row is met at every crossing.",
        "",
    ]
    failing = [line for line in lines if line[5].startswith("**FAILS**")]
    if failing:
        listed = pending_rows(pending)
        text += [f"- {line[0]}, {line[1]}, {line[2]}: {line[5].removeprefix('**FAILS**: ')}"
                 + ("; the row is on the pending list with its reason" if line[2] in listed else "")
                 for line in failing] + [""]
    stretch = [line for line in lines if line[5].startswith("**misses the stretch row**")]
    if stretch:
        text += ["Stretch rows missed, which gate nothing:", ""]
        text += [f"- {line[0]}, {line[1]}, {line[2]}: {line[3]} against {line[4]}" for line in stretch] + [""]
    text += table
    path.write_text("\n".join(text) + "\n")
    return failures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=3, help="signoff runs at once")
    parser.add_argument("--macro-runs", type=int, default=3, help="macro-sized runs at once")
    parser.add_argument("--report-only", action="store_true", help="gather the runs already in build/crossings")
    parser.add_argument("--benches", default=",".join(BENCHES), help="benches to run, with commas between them")
    arguments = parser.parse_args()

    if not arguments.report_only:
        if arguments.macro_runs < max(WEIGHTS.values()):
            parser.error(f"--macro-runs must be at least {max(WEIGHTS.values())}")
        chosen = arguments.benches.split(",")
        unknown = sorted(set(chosen) - set(BENCHES))
        if unknown:
            parser.error(f"no crossing bench {', '.join(unknown)}")
        work = [(case, bench) for bench in BENCHES for case in CASES if bench in chosen]
        for case in WIRE_CASES:
            prepare_wire(case)
            work += [(case, bench) for bench in WIRE_BENCHES if bench in chosen]
        queue = Queue(work, arguments.macro_runs)
        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            list(pool.map(worker, [queue] * arguments.jobs))

    failures = report(configured_rows())
    print(f"wrote {REPORT}, {failures} failing row results")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
