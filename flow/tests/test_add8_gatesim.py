import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[2]
NETLIST = REPO / "blocks" / "add8" / "add8.v"
BENCH = REPO / "blocks" / "add8" / "add8_tb.v"
MODELS = REPO / "verilog"
SWAPPED_BIT = 3
SEL3 = "  MUX2_TG_X1 sel3 (.D0(s_hyb[3]), .D1(s_mir[3]), .S(ci_in), .Y(s_sel[3]));"
SEL3_SWAPPED = "  MUX2_TG_X1 sel3 (.D0(s_mir[3]), .D1(s_hyb[3]), .S(ci_in), .Y(s_sel[3]));"  # a deliberate test bug

# the cells that add8 instantiates, each of which needs its model in verilog/
CELLS = ["BUF_X2", "TIELO", "TIEHI", "FA_HYB22_X1", "FA_MIR28_X1", "MUX2_TG_X1", "INV_X1", "INV_X4"]
FIXED = 64  # operand pairs of the bench's fixed list, each with CI = 0 and 1
RANDOM = 200  # the bench's default count of random vectors
SEED = 1  # the bench's default seed
TOO_SHORT_PS = 100  # a settle window far below the slowest path

# -gspecify: Icarus drops specify blocks, and with them every cell delay, unless told otherwise.
# The bench's timescale is the one that add8.v inherits; add8 has no delays of its own.
COMPILE_FLAGS = ["-g2012", "-gspecify", "-Wall", "-Wno-timescale"]

SUMMARY = re.compile(r"^add8_tb: (?P<vectors>\d+) vectors \((?P<fixed>\d+) fixed, (?P<random>\d+) random, "
                     r"seed (?P<seed>-?\d+), (?P<exhaustive>\d+) exhaustive\), (?P<errors>\d+) errors, "
                     r"worst settle (?P<worst>\d+) ps of (?P<settle>\d+) ps$", re.MULTILINE)
MISMATCH = re.compile(r"^MISMATCH vector (\d+): A=(\w\w) B=(\w\w) CI=(\w) "
                      r"got CO=(\w) S=(\w\w) expected CO=(\w) S=(\w\w)$", re.MULTILINE)


# TOOLS
# A missing simulator fails the test: a gate-level check that skips proves nothing.

def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH; the gate-level test of add8 needs Icarus Verilog")
    return path


# COMPILE AND RUN

def models(leave_out=None):
    paths = sorted(MODELS.glob("*.v"))
    found = {path.stem for path in paths}
    missing = [cell for cell in CELLS if cell not in found]
    assert not missing, f"no Verilog model in {MODELS} for {', '.join(missing)}"
    return [path for path in paths if path.stem != leave_out]


def compile_bench(folder, netlist=NETLIST, cell_models=None):
    iverilog = tool("iverilog")
    cell_models = models() if cell_models is None else cell_models
    image = Path(folder) / "add8.vvp"
    command = [iverilog, *COMPILE_FLAGS, "-o", str(image), str(BENCH), str(netlist)]
    command += [str(path) for path in cell_models]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    return image, result.returncode, result.stdout + result.stderr


def compiled(folder, netlist=NETLIST):
    image, returncode, output = compile_bench(folder, netlist)
    assert returncode == 0, f"iverilog failed:\n{output}"
    assert "warning" not in output.lower(), f"iverilog warned:\n{output}"
    assert image.is_file(), f"iverilog wrote no {image}"
    return image


class Run:
    def __init__(self, returncode, output):
        self.returncode = returncode
        self.output = output
        found = SUMMARY.findall(output)
        if len(found) != 1:
            pytest.fail(f"{len(found)} summary lines in the vvp output, not 1:\n{output}")
        self.summary = {key: int(value) for key, value in SUMMARY.search(output).groupdict().items()}
        self.mismatches = MISMATCH.findall(output)
        self.lines = output.splitlines()


def simulate(folder, image, *plusargs):
    result = subprocess.run([tool("vvp"), "-n", str(image), *plusargs], cwd=folder, capture_output=True, text=True)
    run = Run(result.returncode, result.stdout + result.stderr)
    print(next(line for line in run.lines if line.startswith("add8_tb: ") and " vectors " in line))
    return run


# ADD8 AGAINST A + B + CI

def test_add8_matches_sum(tmp_path):
    run = simulate(tmp_path, compiled(tmp_path))
    summary = run.summary
    assert run.returncode == 0, run.output
    assert summary["errors"] == 0 and not run.mismatches, run.output
    assert "add8_tb: PASS" in run.lines and "add8_tb: FAIL" not in run.lines
    assert (summary["fixed"], summary["random"], summary["seed"]) == (FIXED, RANDOM, SEED)
    assert summary["vectors"] == FIXED + RANDOM and summary["exhaustive"] == 0
    # the cell delays took effect; the slowest settle is printed above, not bounded here
    assert summary["worst"] > 0, "no output settled later than its inputs: the specify delays are not in force"


# FAILURES THAT MUST BE REPORTED

def test_short_settle_reports_errors(tmp_path):
    run = simulate(tmp_path, compiled(tmp_path), f"+settle_ps={TOO_SHORT_PS}")
    assert run.summary["settle"] == TOO_SHORT_PS
    assert run.returncode != 0
    assert run.summary["errors"] > 0 and len(run.mismatches) == run.summary["errors"]
    assert "add8_tb: FAIL" in run.lines


def test_swapped_mux_reports_errors_in_its_bit(tmp_path):
    # the planted netlist is add8.v with D0 and D1 of sel3 exchanged, so it fails for that reason alone
    original = NETLIST.read_text()
    assert original.splitlines().count(SEL3) == 1, f"{NETLIST} no longer wires sel{SWAPPED_BIT} as the test expects"
    swapped = tmp_path / "add8_mux_swapped.v"
    swapped.write_text(original.replace(SEL3, SEL3_SWAPPED))

    run = simulate(tmp_path, compiled(tmp_path, swapped))
    assert run.returncode != 0
    assert run.summary["errors"] > 0 and len(run.mismatches) == run.summary["errors"]
    assert "add8_tb: FAIL" in run.lines
    for _, _, _, _, got_co, got_s, expected_co, expected_s in run.mismatches:
        assert got_co == expected_co
        assert int(got_s, 16) ^ int(expected_s, 16) == 1 << SWAPPED_BIT


@pytest.mark.parametrize("cell", CELLS)
def test_missing_model_fails_compile(tmp_path, cell):
    image, returncode, output = compile_bench(tmp_path, cell_models=models(leave_out=cell))
    assert returncode != 0
    assert f"Unknown module type: {cell}" in output, output


def test_implicit_net_fails_compile(tmp_path):
    netlist = tmp_path / "add8_typo.v"
    netlist.write_text(NETLIST.read_text().replace(".D0(s_hyb[3])", ".D0(s_hby3)", 1))
    image, returncode, output = compile_bench(tmp_path, netlist)
    assert "implicit definition of wire 's_hby3'" in output
    with pytest.raises(AssertionError, match="iverilog warned"):
        compiled(tmp_path, netlist)


@pytest.mark.parametrize("text", [
    "",
    "add8_tb: PASS\n",
    "add8_tb: 264 vectors (64 fixed, 200 random, seed 1), no errors, worst settle 1856 ps of 5000 ps\n",
    "add8_tb: 264 vectors (64 fixed, 200 random, seed 1), 0 errors, worst settle 1856 ps of 5000 ps\n" * 2,
], ids=["empty", "no_summary", "garbled_summary", "two_summaries"])
def test_unparsed_summary_fails(text):
    with pytest.raises(pytest.fail.Exception, match="summary lines in the vvp output"):
        Run(0, text)


def test_missing_simulator_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(pytest.fail.Exception, match="iverilog is not on PATH"):
        compile_bench(tmp_path)


# NO REGISTER
# signoff's crossings check cannot run on a design without a register, so this stands in for it:
# every instance of add8.v is a cell whose outputs are functions of its inputs alone.

INSTANCE = re.compile(r"^\s*(\w+)\s+(\w+)\s*\(", re.MULTILINE)
FUNCTIONS = REPO / "cells" / "functions.toml"
LIBERTY = REPO / "lib" / "omnislice_typ_1p20V_25C.lib"


def registers_in(netlist_text):
    functions = tomllib.loads(FUNCTIONS.read_text())
    sequential = re.findall(r"^\s*(?:ff|latch)\s*\(", LIBERTY.read_text(), re.MULTILINE)
    assert not sequential, f"{LIBERTY} holds a flip-flop or latch group"
    masters = [master for master, _ in INSTANCE.findall(netlist_text) if master not in ("module", "input", "output", "wire")]
    assert masters, "no instance found"
    return sorted({master for master in masters if master not in functions})


def test_add8_holds_no_register():
    assert registers_in(NETLIST.read_text()) == []


def test_unknown_master_is_named():
    text = NETLIST.read_text() + "\nmodule extra (input D, output Q);\n  DFF_X1 reg0 (.D(D), .Q(Q));\nendmodule\n"
    assert registers_in(text) == ["DFF_X1"]
