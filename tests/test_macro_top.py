import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("macro_top", ROOT / "scripts" / "macro_top.py")
macro_top = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(macro_top)

MACRO = (ROOT / "spice" / "ocarina_sram16x16.sp").read_text()
BLOCK_FILES = ["spice/ocarina_column.sp", "spice/ocarina_replica.sp", "spice/ocarina_rowdec.sp",
               "build/flow/ocarina_ctrl.spice"]

SMALL = """* small macro
.subckt ocarina_sram16x16 vdd vss vdda a y
xone a mid vdd vss inverter
xtwo mid y vdd vdda vss split_inverter
cmid mid vss 2f
.ends ocarina_sram16x16
"""


def port_lists():
    ports = {}
    for name in BLOCK_FILES:
        path = ROOT / name
        if not path.exists():
            pytest.skip(f"{name} is built by make build")
        for line in macro_top.logical_lines(path.read_text()):
            words = line.split()
            if words[0].lower() == ".subckt":
                ports[words[1]] = [word.lower() for word in words[2:] if "=" not in word]
    return ports


def test_small_macro_by_hand():
    lines, probes = macro_top.top_level(SMALL)
    assert lines == ["xone a mid vdd 0 inverter", "xtwo mid y vdd vdda 0 split_inverter", "cmid mid 0 2f"]
    assert probes == ["i(xone,3)", "i(xtwo,3)", "i(xtwo,4)"]


def test_array_supplies_apart():
    lines, probes = macro_top.top_level(MACRO, array_apart=True)
    plain, plain_probes = macro_top.top_level(MACRO)
    assert probes == plain_probes
    for line, before in zip(lines, plain):
        words, old = line.split(), before.split()
        if words[-1] in ("ocarina_column", "ocarina_replica"):
            assert words[-4:-1] == [old[-4] + "_arr", old[-3] + "_arr", "0"]
            assert words[:-4] == old[:-4]
        else:
            assert words == old
    assert sum(line.split()[-1] == "ocarina_column" for line in lines) == 16


def test_array_apart_needs_an_array():
    with pytest.raises(macro_top.NetlistError, match="no instance of ocarina_column"):
        macro_top.top_level(SMALL, array_apart=True)


def test_macro_keeps_its_wiring():
    lines, probes = macro_top.top_level(MACRO)
    _, body = macro_top.macro_body(MACRO)
    assert len(lines) == len(body)
    for line, words in zip(lines, body):
        assert line.split() == ["0" if word == "vss" else word for word in words]
    assert len(probes) == 4 + 2 * 16


def test_every_supply_terminal_is_written_by_the_bench():
    ports = port_lists()
    lines, probes = macro_top.top_level(MACRO)
    models = {line.split()[0]: line.split()[-1] for line in lines if line.startswith("x")}
    names = set()
    for probe in probes:
        instance, position = re.fullmatch(r"i\((\w+),(\d+)\)", probe).groups()
        names.add(f"{instance}:{ports[models[instance]][int(position) - 1]}#branch")
    bench = (ROOT / "benches" / "macro.sp").read_text()
    written = next(line for line in bench.splitlines() if line.startswith("write macro.raw")).split()
    assert names == {word for word in written if "#branch" in word}


def test_macro_nets_stay_apart_from_the_bench_nets():
    ports, body = macro_top.macro_body(MACRO)
    inner = {word for words in body for word in words[slice(*macro_top.node_span(words))]} - set(ports)
    bench = (ROOT / "benches" / "macro.sp").read_text()
    elements = [line.split() for line in bench.splitlines() if line[:1].lower() in ("x", "v", "c", "r")]
    assert not inner & {word for words in elements for word in words[1:]}


@pytest.mark.parametrize("text, message", [
    ("* nothing\n", "no subcircuit ocarina_sram16x16"),
    (SMALL.replace(".ends ocarina_sram16x16\n", ""), "has no .ends"),
    (SMALL.replace("cmid mid vss 2f", "mbad mid a vss vss nfet"), "only subcircuit instances"),
    (SMALL.replace("cmid mid vss 2f", "cdecap vdd vss 2f"), "can't be probed"),
    (SMALL.replace(" vdda a y", " a y"), "has no port vdda"),
    (SMALL + SMALL, "defined twice"),
    (SMALL.replace("xone a mid vdd vss inverter\nxtwo mid y vdd vdda vss split_inverter\ncmid mid vss 2f\n", ""),
     "is empty"),
])
def test_garbled_macro_fails(text, message):
    with pytest.raises(macro_top.NetlistError, match=message):
        macro_top.top_level(text)


def test_command_fails_cleanly_on_a_missing_netlist(tmp_path):
    result = subprocess.run([sys.executable, "scripts/macro_top.py", str(tmp_path / "none.sp"), str(tmp_path / "out.inc")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stderr.startswith("error:")
    assert not (tmp_path / "out.inc").exists()
