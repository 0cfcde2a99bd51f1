import subprocess
import sys
from pathlib import Path

import pytest

from ocarina.measure import MeasureError
from ocarina.measure.balance import balance, coupling_balance, measure, spice_value

ROOT = Path(__file__).resolve().parent.parent


def netlist(*capacitors, cell="ocarina_column"):
    lines = ["* extracted", f".subckt {cell} wl0 vdd vss"]
    lines += list(capacitors)
    lines += [f".ends {cell}"]
    return "\n".join(lines) + "\n"


BALANCED = netlist(
    "C0 bl vss 4.0e-15",
    "C1 bl blb 1.0e-15",
    "C2 blb vss 4f",
    "C3 sa vdd 2.5f",
    "C4 sab vdd 2.0f",
    "C5 sab wl0 0.5f",
    "C6 sa sab 0.25f",
    "C7 sa sae 0.1f",
    "C8 sae sab 100a",
    "C9 iso sa 0.08f",
    "C10 sab iso 80a",
)


def test_known_answer():
    figures = balance(BALANCED)
    assert figures["c_bl_ff"] == pytest.approx(5.0)
    assert figures["c_blb_ff"] == pytest.approx(5.0)
    assert figures["c_sa_ff"] == pytest.approx(2.93)
    assert figures["c_sab_ff"] == pytest.approx(2.93)
    assert figures["bl_blb_mismatch_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["sa_sab_mismatch_pct"] == pytest.approx(0.0, abs=1e-9)


def test_one_percent():
    figures = balance(netlist("C0 bl vss 10.05f", "C1 blb vss 9.95f", "C2 sa vss 5f", "C3 sab vss 5f"))
    assert figures["bl_blb_mismatch_pct"] == pytest.approx(1.0)


def test_factor_of_two():
    figures = balance(netlist("C0 bl vss 2f", "C1 blb vss 4f", "C2 sa vss 3f", "C3 sab vss 3f"))
    assert figures["c_blb_ff"] == pytest.approx(2 * figures["c_bl_ff"])
    assert figures["bl_blb_mismatch_pct"] == pytest.approx(200 / 3)
    assert figures["sa_sab_mismatch_pct"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("first, second", [(6.0, 6.3), (6.3, 6.0)])
def test_unequal_in_both_orders(first, second):
    figures = balance(netlist("C0 bl vss 10f", "C1 blb vss 10f",
                              f"C2 sa vss {first}f", f"C3 sab vss {second}f"))
    assert figures["sa_sab_mismatch_pct"] == pytest.approx(0.3 / 6.15 * 100)
    assert figures["bl_blb_mismatch_pct"] == pytest.approx(0.0, abs=1e-9)


def test_continuation_and_units():
    text = netlist("C0 bl vss", "+ 3f", "C1 blb vss 3e-15 m=1", "C2 sa vss 1.5fF", "C3 sab vss 0.0015p")
    figures = balance(text)
    assert figures["c_bl_ff"] == pytest.approx(3.0)
    assert figures["c_sab_ff"] == pytest.approx(1.5)
    assert spice_value("2meg") == pytest.approx(2e6)
    assert spice_value("fast") is None


def test_other_cells_ignored():
    text = BALANCED + netlist("C9 bl vss 100f", cell="other")
    assert balance(text)["c_bl_ff"] == pytest.approx(5.0)


def test_missing_net_fails():
    with pytest.raises(MeasureError, match="sab"):
        balance(netlist("C0 bl vss 2f", "C1 blb vss 2f", "C2 sa vss 3f"))


@pytest.mark.parametrize("line", ["C0 bl vss", "C0 bl vss two", "C0 bl vss -1f", "C0 bl vss 1f2"])
def test_garbled_capacitor_fails(line):
    with pytest.raises(MeasureError, match="line"):
        balance(netlist(line, "C1 blb vss 2f", "C2 sa vss 3f", "C3 sab vss 3f"))


def test_no_cell_fails():
    with pytest.raises(MeasureError, match="ocarina_column"):
        balance(netlist("C0 bl vss 2f", cell="ocarina_replica"))


def test_no_capacitor_fails():
    with pytest.raises(MeasureError, match="no capacitor"):
        balance(netlist("X0 bl wl0 q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18"))


def test_coupling_known_answer():
    figures = coupling_balance(BALANCED)
    assert figures["c_sa_sae_af"] == pytest.approx(100.0)
    assert figures["c_sab_sae_af"] == pytest.approx(100.0)
    assert figures["c_sa_iso_af"] == pytest.approx(80.0)
    assert figures["sae_coupling_mismatch_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["iso_coupling_mismatch_pct"] == pytest.approx(0.0, abs=1e-9)


def test_coupling_factor_of_two_and_sums():
    figures = coupling_balance(netlist("C0 sa sae 40a", "C1 sae sa 60a", "C2 sab sae 200a", "C3 sab vss 5f",
                                       "C4 iso sa 90a", "C5 iso sab 90a", "C6 sae vss 1f"))
    assert figures["c_sa_sae_af"] == pytest.approx(100.0)
    assert figures["c_sab_sae_af"] == pytest.approx(200.0)
    assert figures["sae_coupling_mismatch_pct"] == pytest.approx(200 / 3)
    assert figures["iso_coupling_mismatch_pct"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("to_sa, to_sab", [(82, 103), (103, 82)])
def test_coupling_unequal_in_both_orders(to_sa, to_sab):
    figures = coupling_balance(netlist(f"C0 sa sae {to_sa}a", f"C1 sab sae {to_sab}a",
                                       f"C2 sa iso {to_sab}a", f"C3 sab iso {to_sa}a"))
    assert figures["sae_coupling_mismatch_pct"] == pytest.approx(21 / 92.5 * 100)
    assert figures["iso_coupling_mismatch_pct"] == pytest.approx(21 / 92.5 * 100)
    assert figures["c_sa_sae_af"] == pytest.approx(to_sa)
    assert figures["c_sa_iso_af"] == pytest.approx(to_sab)


def test_coupling_one_side_only():
    figures = coupling_balance(netlist("C0 sa sae 50a", "C1 sa iso 50a", "C2 sab iso 50a"))
    assert figures["c_sab_sae_af"] == pytest.approx(0.0)
    assert figures["sae_coupling_mismatch_pct"] == pytest.approx(200.0)


@pytest.mark.parametrize("aggressor", ["sae", "iso"])
def test_missing_coupling_fails(aggressor):
    lines = [f"C{index} {net} {other} 50a" for index, (net, other) in
             enumerate((net, other) for net in ("sa", "sab") for other in ("sae", "iso") if other != aggressor)]
    with pytest.raises(MeasureError, match=aggressor):
        coupling_balance(netlist(*lines, "C9 bl vss 1f"))


def test_command_prints_figures(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(BALANCED)
    result = subprocess.run([sys.executable, "-m", "ocarina.measure.balance"], cwd=ROOT, capture_output=True,
                            text=True, env={"SIGNOFF_NETLIST": str(path), "PATH": "/usr/bin:/bin"})
    assert result.returncode == 0, result.stderr
    assert "bl_blb_mismatch_pct = 0.0000" in result.stdout.splitlines()
    assert "c_sa_ff = 2.9300" in result.stdout.splitlines()
    assert "sae_coupling_mismatch_pct = 0.0000" in result.stdout.splitlines()
    assert "c_sab_iso_af = 80.0000" in result.stdout.splitlines()


@pytest.mark.parametrize("content", [None, "", "C0 bl vss 2f\n"])
def test_command_fails_on_missing_or_empty_netlist(tmp_path, content):
    path = tmp_path / "cells.spice"
    if content is not None:
        path.write_text(content)
    result = subprocess.run([sys.executable, "-m", "ocarina.measure.balance"], cwd=ROOT, capture_output=True,
                            text=True, env={"SIGNOFF_NETLIST": str(path), "PATH": "/usr/bin:/bin"})
    assert result.returncode != 0
    assert "error:" in result.stderr


def test_unset_netlist_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(MeasureError, match="SIGNOFF_NETLIST"):
        measure()
