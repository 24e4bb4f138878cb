# ============================================================================
# test_seqpower.py  OpenSTA power script on a four-cell netlist
# ============================================================================

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest


ROOT    = Path(__file__).resolve().parent.parent
SCRIPT  = ROOT / "flow" / "sequencer_power.tcl"
LIBERTY = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.ref" / \
          "sky130_fd_sc_hd" / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"

VDD       = 1.8
PERIOD    = 41.666e-9
SPAN      = 49 * 20.833e-9
FIGURE    = re.compile(r"sequencer_uw_mode0 = ([0-9]+\.[0-9]{2})")
TOTAL     = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", re.MULTILINE)

# Wire capacitance of the cell-driven nets in netlist.spef and their
# transitions per second: the clock leaf at the clock's rate, q_int and q
# at their twelve changes in the VCD.
WIRES = {"clk_leaf": (4e-15, 2 / PERIOD),
         "q_int":    (6e-15, 12 / SPAN),
         "q":        (4e-15, 12 / SPAN)}


def run_power(case, tmp_path, spef="netlist.spef", vcd="activity.vcd"):
    assert shutil.which("sta"), "OpenSTA (sta) is not on PATH"
    assert LIBERTY.is_file(), f"missing Liberty {LIBERTY}"
    env = dict(os.environ,
               SEQUENCER_MODE="0",
               SEQUENCER_LIBERTY=str(LIBERTY),
               SEQUENCER_NETLIST=str(case / "netlist.v"),
               SEQUENCER_SPEF=str(case / spef) if spef else "",
               SEQUENCER_VCD=str(case / vcd),
               SEQUENCER_REPORT=str(tmp_path / "power.rpt"),
               SEQUENCER_FIGURE=str(tmp_path / "power.txt"))
    return subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(SCRIPT)],
                          env=env, capture_output=True, text=True, timeout=120)


def report_watts(tmp_path):
    """Internal, switching, leakage and total power of the report."""
    match = TOTAL.search((tmp_path / "power.rpt").read_text())
    assert match, "no Total line in the report"
    return [float(value) for value in match.groups()]


@pytest.fixture
def case(cases):
    return cases / "seqpower"


@pytest.fixture
def work(case, tmp_path):
    for name in ("netlist.v", "netlist.spef", "activity.vcd"):
        shutil.copy(case / name, tmp_path / name)
    return tmp_path


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_figure_is_the_report_total(case, tmp_path):
    result = run_power(case, tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    match = FIGURE.fullmatch((tmp_path / "power.txt").read_text().strip())
    assert match
    assert float(match[1]) == pytest.approx(report_watts(tmp_path)[3] * 1e6, abs=0.005)


# The ha_1 carry drives nothing, so it has no D_NET and must still pass.
# Internal power moves too, with the slews, so only switching is compared.
def test_parasitics_add_their_switching_power(case, tmp_path):
    with_wires = run_power(case, tmp_path)
    assert with_wires.returncode == 0, with_wires.stdout + with_wires.stderr
    routed = report_watts(tmp_path)[1]

    without = run_power(case, tmp_path, spef="")
    assert without.returncode == 0, without.stdout + without.stderr
    bare = report_watts(tmp_path)[1]

    expected = sum(0.5 * capacitance * VDD ** 2 * rate for capacitance, rate in WIRES.values())
    assert routed - bare == pytest.approx(expected, rel=1e-3)


# ----------------------------------------------------------------------------
# Refused inputs
# ----------------------------------------------------------------------------

def test_net_without_parasitics_fails(work):
    text = (work / "netlist.spef").read_text()
    start = text.index("*D_NET q_int")
    end = text.index("*END", start) + len("*END")
    (work / "netlist.spef").write_text(text[:start] + text[end:])
    result = run_power(work, work)
    assert result.returncode != 0
    assert "driver without parasitics: flop/Q" in result.stdout + result.stderr
    assert not (work / "power.txt").exists()


def test_missing_spef_fails(case, tmp_path):
    result = run_power(case, tmp_path, spef="absent.spef")
    assert result.returncode != 0
    assert "missing SPEF" in result.stdout + result.stderr


def test_wrong_scope_fails(work):
    text = (work / "activity.vcd").read_text()
    (work / "activity.vcd").write_text(text.replace("$scope module dut $end", "$scope module top $end"))
    result = run_power(work, work)
    assert result.returncode != 0
    assert "without VCD activity" in result.stdout + result.stderr
