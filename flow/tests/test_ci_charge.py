import re
import time
from pathlib import Path

import pytest
from conftest import CI_TABLE_STATES, TableError, read_ci_table

import ci_charge
import ngspice
import schematic_bench as bench

REPO = Path(__file__).resolve().parents[2]
CELLS = REPO / "cells"
FA_DOC = REPO / "doc" / "fa_hyb22.md"

REFERENCE = 10e-15  # F
TOLERANCE = 0.05  # relative with abs=0, because pytest.approx otherwise also allows 1e-12 F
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
        assert result.capacitance[edge] == pytest.approx(REFERENCE, rel=TOLERANCE, abs=0), edge


# FA_HYB22_X1 AGAINST THE DESIGN NOTE'S TABLE
# The run repeats to its last printed digit, and the table keeps three decimals, 0.01 % of its
# smallest figure. 0.2 % leaves room for another ngspice build and still fails a swap of the two
# A = B rows, whose nearest figures lie 0.25 % apart (S at 6 fF, rising).

TABLE_TOLERANCE = 0.002


def table_figure(table, result, edge):
    state = (result.case.sides["A"], result.case.sides["B"])
    return table.get(state, {}).get((round(result.case.loads["S"] * 1e15, 6), edge))


def table_misses(results, table, tolerance):
    misses = []
    for result in results:
        for edge, farads in result.capacitance.items():
            where = f"{result.case.label}, S {result.case.loads['S'] * 1e15:g} fF, {edge}"
            expected = table_figure(table, result, edge)
            if expected is None:
                misses.append(f"{where}: no figure in the table")
            elif farads != pytest.approx(expected, rel=tolerance, abs=0):
                misses.append(f"{where}: {farads * 1e15:.3f} fF, table {expected * 1e15:.3f} fF")
    return misses


def test_fa_hyb22_ci_charge(tmp_path, pdk_root):
    table = read_ci_table(FA_DOC)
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
    deviation = max(abs(farads / table_figure(table, result, edge) - 1)
                    for result in results for edge, farads in result.capacitance.items())
    print(f"largest deviation from the table: {deviation * 100:.4f} %, bound {TABLE_TOLERANCE * 100:g} %")
    print(f"FA_HYB22_X1 CI charge, {len(results)} cases: {elapsed:.2f} s")

    sides = [f"A={a} B={b}" for a in (0, 1) for b in (0, 1)]
    assert [result.case.label for result in results] == sides * len(S_LOADS)
    misses = table_misses(results, table, TABLE_TOLERANCE)
    assert not misses, f"{FA_DOC}: the CI charge table differs from the run\n" + "\n".join(misses)


# the table's own figures as a run, one of them moved just inside or just past the bound
@pytest.mark.parametrize("scale, missed", [
    (1 + 0.0019, False), (1 + 0.0021, True), (1 - 0.0019, False), (1 - 0.0021, True),
], ids=["just inside above", "just past above", "just inside below", "just past below"])
def test_table_bound(scale, missed):
    table = read_ci_table(FA_DOC)
    results = []
    for load in S_LOADS:
        for a, b in CI_TABLE_STATES:
            case = ci_charge.Case(f"A={a} B={b}", [], {"A": a, "B": b}, {"S": load, "CO": CO_LOAD})
            results.append(ci_charge.Result(case, {}))
            results[-1].capacitance = {edge: table_figure(table, results[-1], edge) for edge in ci_charge.EDGES}
    results[5].capacitance["fall"] *= scale
    misses = table_misses(results, table, TABLE_TOLERANCE)
    assert [miss.split(":")[0] for miss in misses] == (["A=0 B=1, S 6 fF, fall"] if missed else [])


def test_table_without_a_figure_misses():
    table = read_ci_table(FA_DOC)
    case = ci_charge.Case("A=0 B=0", [], {"A": 0, "B": 0}, {"S": 2e-15, "CO": CO_LOAD})
    result = ci_charge.Result(case, {"rise": 5e-15, "fall": 5e-15})
    assert table_misses([result], table, TABLE_TOLERANCE) == [
        "A=0 B=0, S 2 fF, rise: no figure in the table", "A=0 B=0, S 2 fF, fall: no figure in the table"]


# TABLE READER

def table_lines():
    lines = FA_DOC.read_text().splitlines()
    header = next(index for index, line in enumerate(lines) if line.startswith("| A | B | S 1 fF"))
    return lines, header


def test_table_of_the_design_note():
    table = read_ci_table(FA_DOC)
    assert sorted(table) == CI_TABLE_STATES
    assert all(sorted(row) == [(1, "fall"), (1, "rise"), (6, "fall"), (6, "rise")] for row in table.values())


def replace_in(line, old, new):
    assert old in line, line
    return line.replace(old, new, 1)


# each edit of the design note's own table, by its header's index, and the error with its line
def no_table(lines, header):
    return lines[:header] + lines[header + 6:], ": no CI charge table"


def garbled_figure(lines, header):
    lines[header + 3] = replace_in(lines[header + 3], "| 0 | 1 | ", "| 0 | 1 | x")
    return lines, rf":{header + 4}: 'x\d+\.\d+' is not a figure in fF"


def short_row(lines, header):
    lines[header + 5] = lines[header + 5].rsplit("|", 2)[0] + "|"
    return lines, rf":{header + 6}: 5 cells where the header names 6"


def zero_figure(lines, header):
    cells = lines[header + 2].split("|")
    cells[3] = " 0.000 "
    lines[header + 2] = "|".join(cells)
    return lines, rf":{header + 3}: '0\.000' is not a positive figure in fF"


def bad_state(lines, header):
    lines[header + 2] = replace_in(lines[header + 2], "| 0 | 0 |", "| 0 | 2 |")
    return lines, rf":{header + 3}: A and B must be 0 or 1"


def missing_row(lines, header):
    del lines[header + 4]
    return lines, rf":{header + 1}: the CI charge table has no row for A=1 B=0"


def row_twice(lines, header):
    lines[header + 4] = lines[header + 3]
    return lines, rf":{header + 5}: A=0 B=1 given twice"


def garbled_header(lines, header):
    lines[header] = replace_in(lines[header], "S 6 fF, fall (fF)", "S 6 fF fall")
    return lines, rf":{header + 1}: the CI charge table's columns are"


def no_separator(lines, header):
    del lines[header + 1]
    return lines, rf":{header + 2}: no separator row"


def second_table(lines, header):
    return lines + [""] + lines[header:header + 6], rf":{len(lines) + 2}: a second CI charge table"


@pytest.mark.parametrize("edit", [no_table, garbled_figure, short_row, zero_figure, bad_state, missing_row,
                                  row_twice, garbled_header, no_separator, second_table],
                         ids=lambda edit: edit.__name__.replace("_", " "))
def test_bad_table_fails(tmp_path, edit):
    lines, header = table_lines()
    lines, message = edit(lines, header)
    path = tmp_path / "fa_hyb22.md"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(TableError, match=re.escape(str(path)) + message):
        read_ci_table(path)


def test_missing_table_file_fails(tmp_path):
    path = tmp_path / "fa_hyb22.md"
    with pytest.raises(TableError, match=re.escape(str(path)) + ": cannot read the CI charge table"):
        read_ci_table(path)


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
