import time
from pathlib import Path

import pytest

import ngspice
import schematic_bench as bench

REPO = Path(__file__).resolve().parents[2]
CELLS = REPO / "cells"
CASES = REPO / "tests" / "cases" / "schematic"


# EXPECTED FUNCTIONS

def inverter(code):
    return {"Y": 1 - code["A"]}


def buffer(code):
    return {"Y": code["A"]}


def full_adder(code):
    total = code["A"] + code["B"] + code["CI"]
    return {"S": total % 2, "CO": total // 2}


def multiplexer(code):
    return {"Y": code["D1"] if code["S"] else code["D0"]}


TRUTH = {
    "INV_X1": (inverter, None),
    "FA_MIR28_X1": (full_adder, None),
    "FA_HYB22_X1": (full_adder, None),
    "MUX2_TG_X1": (multiplexer, ("S", "D1", "D0")),
}


# BENCH

def run_bench(name, function, order, folder, pdk_root):
    cell = bench.read_cdl(CELLS / f"{name}.cdl")
    order, codes = bench.input_codes(cell, order)
    levels = bench.simulate(cell, codes, folder, pdk_root)
    return cell, bench.check(cell, order, codes, levels, function)


# TRUTH TABLES

@pytest.mark.parametrize("name", list(TRUTH))
def test_truth_table(name, tmp_path, pdk_root):
    started = time.perf_counter()
    function, order = TRUTH[name]
    cell, report = run_bench(name, function, order, tmp_path, pdk_root)
    elapsed = time.perf_counter() - started

    print()
    print(report.table())
    print(f"{name}: {len(report.rows)} codes in {elapsed:.2f} s")
    assert len(report.rows) == 2 ** len(cell.inputs)
    assert not report.mismatches, "\n".join(report.mismatches)


# FAILURES THAT MUST BE REPORTED

def test_garbled_cdl_names_file_and_line():
    path = CASES / "garbled_device.cdl"
    with pytest.raises(ngspice.SpiceError) as caught:
        bench.read_cdl(path)
    assert f"{path}:4:" in str(caught.value)
    assert "MN0" in str(caught.value)


def test_wrong_function_is_a_mismatch(tmp_path, pdk_root):
    started = time.perf_counter()
    cell, report = run_bench("INV_X1", buffer, None, tmp_path, pdk_root)
    elapsed = time.perf_counter() - started

    print()
    print(report.table())
    print(f"INV_X1 against a buffer: {elapsed:.2f} s")
    assert len(report.mismatches) == 2
    assert all(line.startswith("INV_X1 A=") and ": Y = " in line for line in report.mismatches)


@pytest.mark.parametrize("text, message", [
    ("m_y_0 = 1.2e+00\nm_y_1 = near zero\n", "unparsed value line"),
    ("m_y_0 = 1.2e+00\nm_y_1 =\n", "unparsed value line"),
    ("m_y_0 = 1.2e+00\n", "no measurement of Y for code 1"),
], ids=["garbled value", "empty value", "missing code"])
def test_bad_levels_file_fails(tmp_path, text, message):
    path = tmp_path / bench.LEVELS_FILE
    path.write_text(text)
    with pytest.raises(ngspice.SpiceError, match=message):
        bench.read_levels(path, ["Y"], 2)
