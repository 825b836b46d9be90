import functools
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))


# KIT
# Every bench and readback test needs the kit, so a missing one fails them all.
@pytest.fixture(scope="session")
def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set; the tests need the kit's models and rule tables")
    if not (Path(root) / "ihp-sg13g2").is_dir():
        pytest.fail(f"{root}: no ihp-sg13g2 kit here")
    return root


# A second simulation written in a test: the deck in folder, run in batch mode through the
# project's runner, must exit cleanly with no error line; its log is returned
def run_direct(folder, deck_name, pdk_root):
    import ngspice

    return ngspice.run(Path(folder) / deck_name, pdk_root).read_text()


# One edge on INV_X1's A at tt, for a second simulation written in a test. The ramp starts at
# start, and the measures follow the .tran, which batch mode runs after the control block.
# The first lines of a second simulation at tt: its title, the kit's lv MOS corner and the netlists.
def tt_deck_header(title, pdk_root, *includes, vdd=None):
    import ngspice

    lines = [title, f".lib {ngspice.kit_file(pdk_root, ngspice.MODEL_LIBRARY)} mos_tt", ".temp 25"]
    if vdd is not None:
        lines.append(f".param vdd={vdd}")
    return lines + [f".include {path}" for path in includes]


def inverter_edge_run(folder, name, pdk_root, netlist, edge, start, slew, load, stop, step, measures):
    vdd = 1.2
    begin, end = (0, vdd) if edge == "rise" else (vdd, 0)
    deck = Path(folder) / name
    deck.write_text("\n".join([
        *tt_deck_header(f"* INV_X1 A {edge}, one point", pdk_root, netlist),
        "XDUT A Y VDD VSS INV_X1",
        f"VPOWER VDD 0 {vdd}",
        "VGROUND VSS 0 0",
        f"VA A 0 PWL(0 {begin} {start} {begin} {start + slew / 0.6} {end})",
        f"CY Y 0 {load}",
        f".tran {step} {stop}",
        *measures,
        ".control",
        "set num_threads=1",
        ".endc",
        ".end",
        "",
    ]))
    return run_direct(folder, name, pdk_root)


# EXTRACTED NETLISTS
# make extract writes them as file targets before pytest runs, so a test never extracts again:
# a newer netlist would make the next make characterise the cell once more.
def require_extracted(repo, cells):
    for cell in cells:
        gds = Path(repo) / "build" / "gds" / f"{cell}.gds"
        netlist = Path(repo) / "build" / "extracted" / f"{cell}.spice"
        if not netlist.exists() or not gds.exists() or netlist.stat().st_mtime < gds.stat().st_mtime:
            pytest.fail(f"{netlist} is missing or older than {gds}; run make extract first")


# EXTRACTED NETLISTS
# Magic writes a device as X name drain gate source bulk model key=value ..., and a wiring
# capacitor as Cw name first second farads.

@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    values: dict  # instance parameters, as written


def extracted_devices(path):
    found = []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        words = line.split()
        if words and words[0].startswith("X") and len(words) > 5 and words[5].startswith("sg13_lv_"):
            if not all("=" in word for word in words[6:]):
                raise ValueError(f"{path}:{number}: a device parameter without a value")
            values = dict(word.split("=", 1) for word in words[6:])
            found.append(Device(words[0], *words[1:6], values))
    if not found:
        raise ValueError(f"{path}: no sg13_lv device")
    return found


def extracted_capacitors(path):
    found = []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        words = line.split()
        if not words or not words[0].upper().startswith("C"):
            continue
        if len(words) < 4:
            raise ValueError(f"{path}:{number}: a capacitor line with no value")
        found.append((words[1], words[2], si(words[3])))
    if not found:
        raise ValueError(f"{path}: no capacitor found")
    return found


# KIT MOS PARAMETERS FOR HAND FIGURES

MOS_PARAMETERS = "libs.tech/ngspice/models/sg13g2_moslv_parm.lib"
EPSILON_0 = 8.8541878e-12  # F/m


def si(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    text = text.lower()
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


@functools.cache
def mos_parameters(pdk_root):
    import ngspice

    return ngspice.kit_file(pdk_root, MOS_PARAMETERS).read_text()


def kit_parameter(pdk_root, device, name):
    match = re.search(rf"\b{name}\s*=\s*'([-+.\deE]+)\*sg13g2_lv_{device}_{name}'", mos_parameters(pdk_root))
    assert match, f"{name} of sg13g2_lv_{device} not found in {MOS_PARAMETERS}"
    return float(match.group(1))


# oxide capacitance per area, F/m2, of the channel (toxo) or of the gate overlap (toxovo)
def oxide(pdk_root, device, thickness="toxo"):
    return 3.9 * EPSILON_0 / kit_parameter(pdk_root, device, thickness)


# The kit shortens the overlap of a drawn device (pre_layout = 1) for extracted ones.
def overlap_length(pdk_root, device, pre_layout):
    text = mos_parameters(pdk_root)
    start = re.search(rf"toxo\s*=\s*'[^']*sg13g2_lv_{device}_toxo'", text).start()
    match = re.compile(r"\blov\s*=\s*'([-+.\deE]+)\s*-\(\(1-pre_layout\)\*([-+.\deE]+)\s*\)\s*'").search(text, start)
    assert match, f"lov of sg13g2_lv_{device} not found in {MOS_PARAMETERS}"
    return float(match.group(1)) - (1 - pre_layout) * float(match.group(2))


# SCHEMATIC CI CHARGE TABLE
# The design note on FA_HYB22_X1 gives CI's charge at schematic level in a table of A, B and
# one column for each S load and CI edge, in fF.

CI_TABLE_STATES = [(a, b) for a in (0, 1) for b in (0, 1)]
CI_TABLE_LOADS = (1, 6)  # fF on S


class TableError(Exception):
    pass


def table_cells(line):
    line = line.strip()
    if not line.startswith("|"):
        return None
    return [cell.strip() for cell in line.strip("|").split("|")]


def is_ci_table_header(cells):
    return cells is not None and cells[:2] == ["A", "B"] and len(cells) > 2 and cells[2].startswith("S ")


# {(A, B): {(S load in fF, CI edge): F}}
def read_ci_table(path):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise TableError(f"{path}: cannot read the CI charge table: {error}") from None
    headers = [number for number, line in enumerate(lines, start=1) if is_ci_table_header(table_cells(line))]
    if not headers:
        raise TableError(f"{path}: no CI charge table (a header of A, B and 'S 1 fF, rise (fF)' columns)")
    if len(headers) > 1:
        raise TableError(f"{path}:{headers[1]}: a second CI charge table")

    header = headers[0]
    names = table_cells(lines[header - 1])
    columns = [(load, edge) for load in CI_TABLE_LOADS for edge in ("rise", "fall")]
    expected = ["A", "B", *(f"S {load:g} fF, {edge} (fF)" for load, edge in columns)]
    if names != expected:
        raise TableError(f"{path}:{header}: the CI charge table's columns are {' | '.join(names)}, "
                         f"where {' | '.join(expected)} is expected")
    separator = table_cells(lines[header]) if header < len(lines) else None
    if separator is None or len(separator) != len(names) or not all(re.fullmatch(r":?-+:?", cell)
                                                                    for cell in separator):
        raise TableError(f"{path}:{header + 1}: no separator row under the CI charge table's header")

    table = {}
    for number in range(header + 2, len(lines) + 1):
        cells = table_cells(lines[number - 1])
        if cells is None:
            break
        if len(cells) != len(names):
            raise TableError(f"{path}:{number}: {len(cells)} cells where the header names {len(names)}")
        if cells[0] not in ("0", "1") or cells[1] not in ("0", "1"):
            raise TableError(f"{path}:{number}: A and B must be 0 or 1, not '{cells[0]}' and '{cells[1]}'")
        state = (int(cells[0]), int(cells[1]))
        if state in table:
            raise TableError(f"{path}:{number}: A={state[0]} B={state[1]} given twice")
        row = {}
        for column, text in zip(columns, cells[2:]):
            try:
                femtofarads = float(text)
            except ValueError:
                raise TableError(f"{path}:{number}: '{text}' is not a figure in fF") from None
            if not math.isfinite(femtofarads) or femtofarads <= 0:
                raise TableError(f"{path}:{number}: '{text}' is not a positive figure in fF")
            row[column] = femtofarads * 1e-15
        table[state] = row

    for state in CI_TABLE_STATES:
        if state not in table:
            raise TableError(f"{path}:{header}: the CI charge table has no row for A={state[0]} B={state[1]}")
    return table
