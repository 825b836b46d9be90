import time
from pathlib import Path

import pytest

import ci_charge
import ngspice
import schematic_bench as bench

REPO = Path(__file__).resolve().parents[2]
CELLS = REPO / "cells"

REFERENCE = 10e-15  # F
TOLERANCE = 0.05
S_LOADS = (1e-15, 6e-15)  # F
CO_LOAD = 1e-15  # F


# HAND CALCULATION

def test_bare_capacitor_gives_its_value(tmp_path, pdk_root):
    started = time.perf_counter()
    result = ci_charge.reference(REFERENCE, tmp_path, pdk_root)
    elapsed = time.perf_counter() - started

    print()
    for edge in ci_charge.EDGES:
        print(f"bare {REFERENCE * 1e15:g} fF, {edge}: {result.capacitance[edge] * 1e15:.4f} fF")
    print(f"bare capacitor: {elapsed:.2f} s")
    for edge in ci_charge.EDGES:
        assert result.capacitance[edge] == pytest.approx(REFERENCE, rel=TOLERANCE), edge


# FA_HYB22_X1

def test_fa_hyb22_ci_charge(tmp_path, pdk_root):
    started = time.perf_counter()
    load_sets = [{"S": load, "CO": CO_LOAD} for load in S_LOADS]
    results = ci_charge.cell_charge(CELLS / "FA_HYB22_X1.cdl", "CI", load_sets, tmp_path, pdk_root)
    elapsed = time.perf_counter() - started

    print()
    print(ci_charge.table(results, ["S", "CO"]))
    for load in S_LOADS:
        loaded = [result for result in results if result.case.loads["S"] == load]
        largest = max(max(result.capacitance.values()) for result in loaded)
        print(f"S {load * 1e15:g} fF: largest {largest * 1e15:.3f} fF")
    print(f"FA_HYB22_X1 CI charge, {len(results)} cases: {elapsed:.2f} s")

    sides = [f"A={a} B={b}" for a in (0, 1) for b in (0, 1)]
    assert [result.case.label for result in results] == sides * len(S_LOADS)
    for result in results:
        for edge, farads in result.capacitance.items():
            assert farads > 0, f"{result.case.label}, S {result.case.loads['S'] * 1e15:g} fF, {edge}"


# FAILURES THAT MUST BE REPORTED

@pytest.mark.parametrize("text, message", [
    ("q_0_rise = 1.2e-14\nq_0_fall = about zero\n", "unparsed charge line"),
    ("q_0_rise = 1.2e-14\nq_0_fall =\n", "unparsed charge line"),
    ("q_0_rise = 1.2e-14\nError: no such vector q_0_fall\n", "unparsed charge line"),
    ("q_0_rise = 1.2e-14\nq_0_fall = nan\n", "not a number"),
    ("q_0_rise = 1.2e-14\n", "no fall charge for case 0"),
    ("q_0_rise = 1.2e-14\nq_0_fall = -1.2e-14\nq_1_rise = 1.2e-14\n", "no case 1"),
], ids=["garbled value", "empty value", "error line", "nan", "missing edge", "extra case"])
def test_bad_charges_file_fails(tmp_path, text, message):
    path = tmp_path / ci_charge.CHARGES_FILE
    path.write_text(text)
    with pytest.raises(ngspice.SpiceError, match=message):
        ci_charge.read_charges(path, 1)


def test_missing_charges_file_fails(tmp_path):
    with pytest.raises(ngspice.SpiceError, match="ngspice wrote no charges"):
        ci_charge.read_charges(tmp_path / ci_charge.CHARGES_FILE, 1)


def test_wrong_kit_fails(tmp_path):
    with pytest.raises(ngspice.SpiceError, match="kit file not found"):
        ci_charge.reference(REFERENCE, tmp_path / "run", tmp_path / "nokit")
