import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[2]
SCRIPT = REPO / "flow" / "block_report.py"
CASES = REPO / "tests" / "cases" / "block_report"


def run(report, pending="pending_none"):
    return subprocess.run([sys.executable, str(SCRIPT), str(CASES / report), "--corners", "tt", "ss",
                           "--pending", str(CASES / pending), "--block", "add8"],
                          capture_output=True, text=True)


# PASSING REPORTS

def test_clean_report_prints_each_corner():
    result = run("clean.rpt")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0].startswith("add8 tt: worst setup slack 1.0541 ns,")
    assert lines[1].startswith("add8 ss: worst setup slack 0.2113 ns,")


def test_negative_slack_with_its_row_passes():
    result = run("negative_ss.rpt", "pending_ss")
    assert result.returncode == 0, result.stderr
    assert "worst setup slack -0.8627 ns" in result.stdout
    assert "pending as todo:timing:add8:ss" in result.stdout


# FAILING REPORTS

@pytest.mark.parametrize("report, pending, expected", [
    ("max_capacitance.rpt", "pending_none", "max_capacitance.rpt:46: corner tt fails the max capacitance check at 1 pin"),
    ("max_slew.rpt", "pending_none", "max_slew.rpt:54: corner ss fails the max slew check at 1 pin"),
    ("no_ss.rpt", "pending_none", "no_ss.rpt: no section for corner ss"),
    ("garbled.rpt", "pending_none", "garbled.rpt:54: cannot read this line of corner ss's section"),
    ("absent.rpt", "pending_none", "absent.rpt: cannot read the final report"),
    ("negative_ss.rpt", "pending_none", "negative_ss.rpt:39: corner ss's worst setup slack is -0.8627 ns"),
    ("clean.rpt", "pending_ss", "pending_ss:8: todo:timing:add8:ss stands while corner ss's worst setup slack is 0.2113 ns"),
])
def test_failure_names_file_and_line(report, pending, expected):
    result = run(report, pending)
    assert result.returncode == 1
    assert expected in result.stderr


@pytest.mark.parametrize("report, line", [("worst_first.rpt", 46), ("worst_last.rpt", 48)])
def test_worst_violator_in_either_order(report, line):
    result = run(report)
    assert result.returncode == 1
    assert f"{report}:{line}: corner tt fails the max capacitance check at 2 pins, the worst buf_ci/Y with slack -0.0232" \
        in result.stderr


# INSTANCES KEPT AS WRITTEN
# The failing netlists are written from the kept one, so that only the one instance differs.

def run_netlist(final):
    return subprocess.run([sys.executable, str(SCRIPT), str(CASES / "clean.rpt"), "--corners", "tt", "ss",
                           "--pending", str(CASES / "pending_none"), "--block", "add8",
                           "--netlist", str(CASES / "written.v"), "--final", str(final)],
                          capture_output=True, text=True)


def swapped(text):
    line = " FA_HYB22_X1 hyb1 (.A(A[1]),\n"
    assert text.count(line) == 1
    return text.replace(line, " FA_MIR28_X1 hyb1 (.A(A[1]),\n")


def missing(text):
    start = text.index(" FA_HYB22_X1 hyb1 ")
    return text[:start] + text[text.index(" TIELO", start):]


def test_instances_kept_pass():
    result = run_netlist(CASES / "final_kept.v")
    assert result.returncode == 0, result.stderr


@pytest.mark.parametrize("edit, expected", [
    (swapped, "final.v:18: instance hyb1 is a FA_MIR28_X1, written as a FA_HYB22_X1 at "),
    (missing, "written.v:12: instance hyb1 (FA_HYB22_X1) is not in "),
    (lambda text: "", "final.v: no instance found"),
], ids=["swapped", "missing", "no instance"])
def test_changed_instance_fails(tmp_path, edit, expected):
    final = tmp_path / "final.v"
    final.write_text(edit((CASES / "final_kept.v").read_text()))
    result = run_netlist(final)
    assert result.returncode == 1
    assert expected in result.stderr


def test_missing_final_netlist_fails(tmp_path):
    result = run_netlist(tmp_path / "absent.v")
    assert result.returncode == 1
    assert "absent.v: cannot read the netlist" in result.stderr
