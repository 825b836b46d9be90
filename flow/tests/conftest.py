import os
import sys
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
def inverter_edge_run(folder, name, pdk_root, netlist, edge, start, slew, load, stop, step, measures):
    import ngspice

    vdd = 1.2
    begin, end = (0, vdd) if edge == "rise" else (vdd, 0)
    deck = Path(folder) / name
    deck.write_text("\n".join([
        f"* INV_X1 A {edge}, one point",
        f".lib {ngspice.kit_file(pdk_root, ngspice.MODEL_LIBRARY)} mos_tt",
        ".temp 25",
        f".include {netlist}",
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
