"""Figures of the stock flow, read from its reports, and the routed netlist's wire capacitance."""

import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from ocarina.measure import MeasureError
from ocarina.measure.flow import delay_chain, folders, instances, measure_folder, route_violations, slacks

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CONVERTER = ROOT / "scripts" / "verilog_to_spice.py"
CHECKS = (CASES / "flow_checks.rpt").read_text()
FINAL = (CASES / "flow_final.v").read_text()
ROUTE = {"detailedroute__route__drc_errors__iter:0": 2, "detailedroute__route__drc_errors": 0}
REPORT = {"finish__design__instance__area__stdcell": 566.794, "finish__design__core__area": 1594.03}


def work_folder(tmp_path, checks=CHECKS, final=FINAL, route=ROUTE, report=REPORT):
    paths = folders(tmp_path)
    for path in paths.values():
        path.mkdir(parents=True)
    if checks is not None:
        (paths["reports"] / "6_ocarina_checks.rpt").write_text(checks)
    if final is not None:
        (paths["results"] / "6_final.v").write_text(final)
    if route is not None:
        (paths["logs"] / "5_2_route.json").write_text(json.dumps(route))
    if report is not None:
        (paths["logs"] / "6_report.json").write_text(json.dumps(report))
    return tmp_path


# Slack

def test_slacks_by_corner():
    found = slacks(CHECKS)
    assert found[("setup", "slow")] == 0.9437
    assert found[("setup", "fast")] == 0.6983
    assert found[("hold", "slow")] == 0.6529
    assert found[("hold", "fast")] == 0.76


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_slack_is_the_least_corner(tmp_path, order):
    first, second = order
    text = (f"setup_slack_ns {first} = -0.2000\nhold_slack_ns {first} = 0.3000\n"
            f"setup_slack_ns {second} = 0.5000\nhold_slack_ns {second} = 0.1000\nconstraints = clean\n")
    figures = measure_folder(work_folder(tmp_path, checks=text))
    assert figures["setup_slack_ns"] == -0.2
    assert figures["hold_slack_ns"] == 0.1
    assert figures[f"setup_slack_{first}_ns"] == -0.2


@pytest.mark.parametrize("text, message", [
    (CHECKS.replace("hold_slack_ns fast = 0.7600\n", ""), "hold at fast"),
    (CHECKS.replace("constraints = clean\n", ""), "no clean constraint check"),
    (CHECKS + "setup_slack_ns slow = 1.0000\n", "given twice"),
    (CHECKS + "worst slack max 0.70\n", "unparsed line"),
    (CHECKS.replace("= 0.9437", "= nan"), "unparsed line"),
    ("", "no clean constraint check"),
], ids=["missing_corner", "unchecked", "twice", "garbled", "not_a_number", "empty"])
def test_slacks_reject(text, message):
    with pytest.raises(MeasureError, match=message):
        slacks(text)


# Routing

def test_route_violations_after_the_last_iteration():
    assert route_violations(ROUTE) == 0
    assert route_violations({"detailedroute__route__drc_errors": 7}) == 7


@pytest.mark.parametrize("metrics", [{}, {"detailedroute__route__drc_errors": "0"},
                                     {"detailedroute__route__drc_errors": -1}])
def test_route_violations_reject(metrics):
    with pytest.raises(MeasureError):
        route_violations(metrics)


# Delay chain

def test_instances_of_the_final_netlist():
    cells = instances(FINAL)
    names = [name for _, name, _ in cells]
    assert len(cells) == 9
    assert "address_latch[1].latch" in names
    pins = dict((name, pins) for _, name, pins in cells)
    assert pins["delay_1"] == {"A": "\\act_chain[0]", "X": "\\act_chain[1]"}
    assert pins["_8_"] == {"HI": "sel"}


def test_delay_chain_whole():
    assert delay_chain(instances(FINAL)) == ["delay_2", "delay_1", "delay_0"]


@pytest.mark.parametrize("edit, length", [
    (("sky130_fd_sc_hd__clkdlybuf4s50_1 delay_1", "sky130_fd_sc_hd__dlygate4sd1_1 delay_1"), 1),
    (("sky130_fd_sc_hd__clkdlybuf4s50_1 delay_0 (.A(act)", "sky130_fd_sc_hd__clkdlybuf4s50_1 held_0 (.A(act)"), 2),
    ((".B(act_dly),", ".B(\\act_chain[1] ),"), 2),
    ((".B(act_dly),", ".B(act),"), 0),
], ids=["resized", "renamed", "bypassed", "skipped"])
def test_delay_chain_shortened(edit, length):
    text = FINAL.replace(*edit)
    assert text != FINAL
    assert len(delay_chain(instances(text))) == length


def test_delay_chain_needs_the_latch_gate():
    with pytest.raises(MeasureError, match="latch_gate"):
        delay_chain(instances(FINAL.replace("or2_4 latch_gate", "or2_4 other_gate")))


def test_instances_reject_empty_module():
    with pytest.raises(MeasureError):
        instances("module ocarina_ctrl (CLK);\n input CLK;\nendmodule\n")


# Whole folder

def test_measure_folder(tmp_path):
    figures = measure_folder(work_folder(tmp_path), seconds=51)
    assert figures["setup_slack_ns"] == 0.6983
    assert figures["hold_slack_ns"] == 0.6529
    assert figures["route_violations"] == 0
    assert figures["delay_cells"] == 3
    assert figures["cells"] == 9
    assert figures["cell_area_um2"] == pytest.approx(566.794)
    assert figures["run_s"] == 51


@pytest.mark.parametrize("missing", ["checks", "final", "route", "report"])
def test_measure_folder_missing_file(tmp_path, missing):
    with pytest.raises(MeasureError):
        measure_folder(work_folder(tmp_path, **{missing: None}))


def test_measure_folder_missing_area(tmp_path):
    with pytest.raises(MeasureError, match="core__area"):
        measure_folder(work_folder(tmp_path, report={"finish__design__instance__area__stdcell": 1.0}))


def test_command_fails_without_reports(tmp_path):
    result = subprocess.run([sys.executable, "-m", "ocarina.measure.flow", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "error:" in result.stderr
    assert "=" not in result.stdout


# Routed wire capacitance

SMALL = r"""
module top(a, y);
  input [1:0] a;
  output y;
  wire \inner[0].net ;
  wire alias;
  sky130_fd_sc_hd__nand2_1 \gate[0].nand  (.A(a[1]), .B(1'h1), .Y(\inner[0].net ));
  assign alias = \inner[0].net ;
  sky130_fd_sc_hd__inv_1 out (.A(alias), .Y(y));
  sky130_fd_sc_hd__conb_1 tie (.HI());
endmodule
"""


# A small SPEF written here for the wire-load tests: two inputs, one output and one inner net with
# a coupling capacitor, in picofarads.
SMALL_SPEF = r"""*SPEF "ieee 1481-1999"
*DESIGN "top"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER []
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM

*NAME_MAP
*1 a[0]
*2 a[1]
*3 y
*4 inner\[0\]\.net
*5 gate\[0\]\.nand

*PORTS
*1 I
*2 I
*3 O

*D_NET *1 0.0005
*CONN
*P *1 I
*CAP
1 *1 0.0005
*END

*D_NET *2 0.0012
*CONN
*P *2 I
*I *5:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 *2 0.0012
*END

*D_NET *3 0.002
*CONN
*P *3 O
*CAP
1 *3 0.002
*END

*D_NET *4 0.0007
*CONN
*I *5:Y O *D sky130_fd_sc_hd__nand2_1
*CAP
1 *4 0.0004
2 *4 *1 0.0003
*END
"""


def convert(tmp_path, spef_text, verilog=SMALL, extra=("--open", "sky130_fd_sc_hd__conb_1:HI",
                                                     "--open", "sky130_fd_sc_hd__conb_1:LO")):
    cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    source = tmp_path / "netlist.v"
    source.write_text(verilog)
    spef = tmp_path / "netlist.spef"
    spef.write_text(spef_text)
    output = tmp_path / "netlist.spice"
    result = subprocess.run([sys.executable, str(CONVERTER), "--spef", str(spef), *extra,
                             str(source), str(cells), str(output)], capture_output=True, text=True)
    return result, output


def test_wire_caps_from_spef(tmp_path):
    result, output = convert(tmp_path, SMALL_SPEF)
    assert result.returncode == 0, result.stderr
    lines = output.read_text().splitlines()
    caps = {line.split()[1]: float(line.split()[3]) for line in lines if line.startswith("cwire_")}
    assert caps == pytest.approx({"A0": 0.5e-15, "A1": 1.2e-15, "Y": 2.0e-15, "alias": 0.7e-15})
    assert "xtie VSS VSS VDD VDD open_tie_HI open_tie_LO sky130_fd_sc_hd__conb_1" in lines
    assert lines[-1] == ".ends top"


def test_wire_caps_in_femtofarads(tmp_path):
    text = SMALL_SPEF.replace("*C_UNIT 1 PF", "*C_UNIT 1 FF")
    result, output = convert(tmp_path, text)
    assert result.returncode == 0, result.stderr
    assert "cwire_Y Y VSS 2.0000e-18" in output.read_text().splitlines()


@pytest.mark.parametrize("edit, message", [
    (("*D_NET *3 0.002", "*D_NET *9 0.002"), "name map"),
    (("*3 y\n", "*3 z\n"), "not in the netlist"),
    (("*C_UNIT 1 PF\n", ""), "before \\*C_UNIT"),
    (("*D_NET *2 0.0012", "*D_NET *2 lots"), "not a number"),
    (("*D_NET *1 0.0005", "*D_NET *2 0.0005"), "twice"),
], ids=["unmapped", "unknown_net", "no_unit", "garbled", "twice"])
def test_wire_caps_reject(tmp_path, edit, message):
    text = SMALL_SPEF.replace(*edit)
    result, output = convert(tmp_path, text)
    assert result.returncode != 0
    assert message.replace("\\", "") in result.stderr
    assert not output.exists()


def test_wire_caps_cover_every_node(tmp_path):
    text = SMALL_SPEF
    text = text[:text.index("*D_NET *4")]
    result, output = convert(tmp_path, text)
    assert result.returncode != 0
    assert "no capacitance for nodes ['alias']" in result.stderr


def test_open_pin_must_be_listed(tmp_path):
    result, output = convert(tmp_path, SMALL_SPEF, extra=())
    assert result.returncode != 0
    assert "instance tie: pin HI" in result.stderr
