from pathlib import Path

import pytest
from conftest import extracted_capacitors, extracted_devices, require_extracted

REPO = Path(__file__).resolve().parents[2]
CELLS = ("FA_HYB22_X1", "FA_MIR28_X1")

# The router's cost leaves out the capacitance of what it does not draw (contact stubs, gate
# poly) and counts every sidewall up to 0.8 um apart with no shielding, so it runs within about
# 15 % of Magic's figure on the adders; 25 % still fails a halved or doubled estimate.
TOLERANCE = 0.25


def router_estimate(path):
    fields = path.read_text().split()
    if len(fields) != 3 or fields[:2] != ["wiring_aF", "="] or not fields[2].isdigit():
        raise ValueError(f"{path}: expected one line 'wiring_aF = N'")
    return int(fields[2]) * 1e-18


def extracted_wiring(path):
    return sum(farads for _, _, farads in extracted_capacitors(path))


@pytest.mark.parametrize("cell", CELLS)
def test_router_estimate_matches_extraction(cell):
    require_extracted(REPO, [cell])
    estimate = router_estimate(REPO / "build" / "gds" / f"{cell}.wiring")
    extracted = extracted_wiring(REPO / "build" / "extracted" / f"{cell}.spice")
    print(f"{cell}: router {estimate * 1e15:.2f} fF, Magic {extracted * 1e15:.2f} fF")
    assert abs(estimate - extracted) <= TOLERANCE * extracted


def test_garbled_estimate_fails(tmp_path):
    path = tmp_path / "CELL.wiring"
    path.write_text("wiring_aF = twelve\n")
    with pytest.raises(ValueError, match="CELL.wiring"):
        router_estimate(path)


def test_missing_estimate_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        router_estimate(tmp_path / "CELL.wiring")


def test_netlist_without_capacitors_fails(tmp_path):
    path = tmp_path / "CELL.spice"
    path.write_text(".subckt CELL A Y VDD VSS\n.ends\n")
    with pytest.raises(ValueError, match="no capacitor"):
        extracted_wiring(path)


@pytest.mark.parametrize("reader, line, message", [
    (extracted_capacitors, "Cw0 A Y", r"CELL.spice:2: a capacitor line with no value"),
    (extracted_devices, "X0 Y A VSS VSS sg13_lv_nmos ad=0.17p w", r"CELL.spice:2: a device parameter without a value"),
], ids=["capacitor", "device"])
def test_garbled_netlist_line_fails(tmp_path, reader, line, message):
    path = tmp_path / "CELL.spice"
    path.write_text(f".subckt CELL A Y VDD VSS\n{line}\nCw1 A VSS 1e-16\n.ends\n")
    with pytest.raises(ValueError, match=message):
        reader(path)


def test_netlist_without_devices_fails(tmp_path):
    path = tmp_path / "CELL.spice"
    path.write_text(".subckt CELL A Y VDD VSS\nCw0 A Y 1e-16\n.ends\n")
    with pytest.raises(ValueError, match="no sg13_lv device"):
        extracted_devices(path)
