"""Run ngspice decks against the sky130A kit in a run folder under build/."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
SECTIONS = ("tt", "ss", "ff", "sf", "fs")
DONE = "ocarina_deck_done"

SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"

# ngspice reports many failures as text and still exits 0, so its output is
# scanned as well as its exit code.
ERROR_PATTERNS = [
    re.compile(pattern, re.IGNORECASE)
    for pattern in (
        r"\berror\b",
        r"\bfatal\b",
        r"timestep too small",
        r"simulation\(s\) aborted",
        r"no such vector",
        r"unknown subckt",
        r"could not find",
        r"unable to find",
        r"cannot open",
        r"can't open",
        r"not found",
        r"meas.* failed",
    )
]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE_LINE = re.compile(rf"^\s*([A-Za-z_][\w.]*)\s*=\s*({NUMBER})(?:\s|$)")


class SpiceError(RuntimeError):
    pass


def kit_library():
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    path = pdk_root / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise SpiceError(f"kit model library not found: {path}")
    return path


def write_deck(run_dir, name, title, section, netlist, control):
    if section not in SECTIONS:
        raise SpiceError(f"unknown model section {section!r}, expected one of {SECTIONS}")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / ".spiceinit").write_text(SPICEINIT)
    text = "\n".join(
        [
            f"* {title}",
            f".lib {kit_library()} {section}",
            netlist.strip(),
            ".control",
            "set wr_singlescale",
            "set wr_vecnames",
            control.strip(),
            f"echo {DONE}",
            ".endc",
            ".end",
            "",
        ]
    )
    deck = run_dir / f"{name}.sp"
    deck.write_text(text)
    return deck


def check_output(deck, returncode, stdout, stderr):
    lines = (stdout + "\n" + stderr).splitlines()
    bad = [line.strip() for line in lines if any(p.search(line) for p in ERROR_PATTERNS)]
    if returncode != 0 or bad or DONE not in stdout:
        detail = "\n".join(bad[:10]) or stderr.strip()[-2000:] or "deck did not finish"
        raise SpiceError(f"ngspice failed on {deck} (exit {returncode}):\n{detail}")


def run(run_dir, name, title, section, netlist, control):
    deck = write_deck(run_dir, name, title, section, netlist, control)
    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(deck.parent))
    try:
        result = subprocess.run(
            ["ngspice", "-b", deck.name],
            cwd=deck.parent,
            env=environment,
            capture_output=True,
            text=True,
        )
    except FileNotFoundError as exc:
        raise SpiceError("ngspice is not on PATH") from exc
    (deck.parent / f"{name}.log").write_text(result.stdout + result.stderr)
    check_output(deck, result.returncode, result.stdout, result.stderr)
    return result.stdout


def values(text):
    found = {}
    for line in text.splitlines():
        match = VALUE_LINE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    return found


def read_wrdata(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"ngspice wrote no data file {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise SpiceError(f"no data rows in {path}")
    header = lines[0]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise SpiceError(f"{path}:{number}: expected {len(header)} fields, got {len(fields)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as exc:
            raise SpiceError(f"{path}:{number}: unparsed line") from exc
    return header, rows
