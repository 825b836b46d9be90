import re
import time
from pathlib import Path

import pytest
from conftest import (MOS_PARAMETERS, extracted_capacitors, extracted_devices, kit_parameter, mos_parameters,
                      overlap_length, oxide, require_extracted, run_direct, si, tt_deck_header)

import characterize
import ngspice

REPO = Path(__file__).resolve().parents[2]
CELL = "MUX2_TG_X1"
NETLIST = REPO / "build" / "extracted" / f"{CELL}.spice"  # signoff extract writes it from the built GDS

SLEWS = characterize.TABLE_SLEWS
LOADS = [1e-15 * 2 ** index for index in range(7)]  # F
ROW = SLEWS.index(80e-12)
TT_VDD = 1.2  # V

# With S = 0 the TG of X0 and X3 passes D0 to Y, and the select inverter's pMOS holds sn at VDD,
# so every capacitance from D0 or Y to VDD, the NWell or sn returns its charge to VDD as they rise.
SIDES = {"D1": 0, "S": 0}
SWITCHED = {"D0", "Y"}
HELD_AT_VDD = {"VDD", "sn"}

# The hand figure leaves out the channel of X3, whose gate is sn and which turns off as D0 rises,
# and the table's point ends before the last of the tail.
ENERGY_FACTOR = 1.3  # either way, so that a doubled, halved or opposite figure fails
JUNCTION_TOLERANCE = 0.1
WIRING_TOLERANCE = 0.01

DIRECT_START = 100e-12  # s
DIRECT_WINDOW = 2e-9  # s after the ramp
DIRECT_STEP = 0.5e-12  # s
PATHS = ("NWELL", "PULLUP", "WIRING")  # the split VDD: pMOS bulks, VDD at a device's source or drain, wiring


@pytest.fixture(scope="session", autouse=True)
def extracted():
    require_extracted(REPO, [CELL])


# KIT JUNCTION PARAMETERS
# A plain number of the device's PSP model card, which kit_parameter does not read.

def model_value(pdk_root, device, name):
    text = mos_parameters(pdk_root)
    start = re.search(rf"\.model\s+sg13g2_lv_{device}_psp\s", text)
    assert start, f"model sg13g2_lv_{device}_psp not found in {MOS_PARAMETERS}"
    match = re.compile(rf"\b{name}\s*=\s*([-+.\deE]+)\s").search(text, start.end())
    assert match, f"{name} of sg13g2_lv_{device}_psp not found in {MOS_PARAMETERS}"
    return float(match.group(1))


# The depletion charge of one pMOS diffusion from a reverse bias of VDD down to none: bottom area,
# STI-edge perimeter and gate edge, each integrated over the kit's C(V) = CJOR (1 + V / VBIR)^-P.
# With SWJUNCAP = 3 the gate edge is W and the rest of the drawn perimeter borders STI.
def junction_charge(pdk_root, area, perimeter, width, vdd):
    assert model_value(pdk_root, "pmos", "swjuncap") == 3
    charge = 0.0
    for part, size in (("bot", area), ("sti", perimeter - width), ("gat", width)):
        zero_bias = kit_parameter(pdk_root, "pmos", f"cjor{part}")
        built_in = model_value(pdk_root, "pmos", f"vbir{part}")
        grading = model_value(pdk_root, "pmos", f"p{part}")
        charge += size * zero_bias * built_in / (1 - grading) * ((1 + vdd / built_in) ** (1 - grading) - 1)
    return charge


# CHARGE RETURNED TO VDD

def returned_charge(pdk_root, vdd):
    parts = {"pMOS junctions": 0.0, "overlaps to sn": 0.0, "wiring to VDD": 0.0, "wiring to sn": 0.0}
    for device in extracted_devices(NETLIST):
        kind = "nmos" if device.model.endswith("nmos") else "pmos"
        for side, node in (("d", device.drain), ("s", device.source)):
            if node not in SWITCHED:
                continue
            if kind == "pmos" and device.bulk == "VDD":
                parts["pMOS junctions"] += junction_charge(pdk_root, si(device.values[f"a{side}"]),
                                                           si(device.values[f"p{side}"]), si(device.values["w"]),
                                                           vdd)
            if device.gate in HELD_AT_VDD:
                overlap = overlap_length(pdk_root, kind, float(device.values["pre_layout"]))
                parts["overlaps to sn"] += overlap * si(device.values["w"]) * oxide(pdk_root, kind, "toxovo") * vdd
    for first, second, farads in extracted_capacitors(NETLIST):
        for node in HELD_AT_VDD:
            if node in (first, second) and {first, second} & SWITCHED:
                parts[f"wiring to {node}"] += farads * vdd
    return parts


# The whole gate charge at full drive of each nMOS gated by sn, more than its channel can give up.
# A pMOS gated at VDD has no channel.
def channel_bound(pdk_root, vdd):
    bound = 0.0
    for device in extracted_devices(NETLIST):
        if device.model.endswith("nmos") and device.gate in HELD_AT_VDD and {device.drain, device.source} & SWITCHED:
            bound += si(device.values["w"]) * si(device.values["l"]) * oxide(pdk_root, "nmos") * vdd
    return bound


# ENERGY OF D0 RISE AND FALL TO Y

@pytest.fixture(scope="module")
def pass_energy(tmp_path_factory, pdk_root):
    root = tmp_path_factory.mktemp("pass")
    energy = {}
    for edge in characterize.EDGES:
        started = time.perf_counter()
        table = characterize.characterize(NETLIST, CELL, "tt", characterize.Arc("D0", "Y", edge, SIDES),
                                          SLEWS, LOADS, pdk_root, root)
        print(f"\n{table.arc.name} tt, 49 points: {time.perf_counter() - started:.2f} s")
        energy[edge] = table.energy[ROW][0]
    return energy


def within(value, hand):
    return 1 / ENERGY_FACTOR < value / hand < ENERGY_FACTOR


def test_pass_energy_against_returned_charge(pass_energy, pdk_root):
    parts = returned_charge(pdk_root, TT_VDD)
    hand = -TT_VDD * sum(parts.values())
    measured, opposite = pass_energy["rise"], pass_energy["fall"]
    print(f"\n{CELL} D0 to Y with D1 = 0, S = 0, at {SLEWS[ROW] * 1e12:g} ps and {LOADS[0] * 1e15:g} fF: "
          f"internal energy {measured * 1e15:.3f} fJ rising, {opposite * 1e15:.3f} fJ falling; "
          f"hand {hand * 1e15:.3f} fJ from {sum(parts.values()) * 1e15:.3f} fC returned to VDD ("
          + ", ".join(f"{name} {charge * 1e15:.3f} fC" for name, charge in parts.items()) + ")")
    assert all(charge > 0 for charge in parts.values()), parts
    assert within(measured, hand)
    assert not within(2 * measured, hand) and not within(measured / 2, hand)
    assert not within(opposite, hand)


# CHARGE BY PATH, A SECOND SIMULATION
# The cell's VDD is split into one source for the pMOS bulks, one for VDD at a device's source or
# drain (the select inverter's pMOS, which holds sn) and one for the wiring to VDD.

def split_netlist(folder):
    lines = []
    for line in NETLIST.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            assert words[1:] == [CELL, "D0", "D1", "S", "Y", "VDD", "VSS"], line
            line = f".subckt {CELL}_SPLIT D0 D1 S Y VSS {' '.join(PATHS)}"
        elif words and words[0].lower() == ".ends":
            line = f".ends {CELL}_SPLIT"
        elif words and words[0].startswith("X"):
            nodes = ["PULLUP" if node == "VDD" else node for node in words[1:4]]
            nodes.append("NWELL" if words[4] == "VDD" else words[4])
            line = " ".join([words[0], *nodes, *words[5:]])
        elif words and words[0].upper().startswith("CW"):
            line = " ".join([words[0], *("WIRING" if node == "VDD" else node for node in words[1:3]), *words[3:]])
        lines.append(line)
    text = "\n".join(lines) + "\n"
    assert not re.search(r"\bVDD\b", text.split("\n", 2)[2]), "VDD left in the split netlist"
    path = Path(folder) / f"{CELL}_split.spice"
    path.write_text(text)
    return path


def charge_by_path(folder, pdk_root, edge):
    begin, end = (0, TT_VDD) if edge == "rise" else (TT_VDD, 0)
    ramp = characterize.ramp_time(SLEWS[ROW])
    stop = DIRECT_START + ramp + DIRECT_WINDOW
    deck = Path(folder) / f"paths_{edge}.sp"
    deck.write_text("\n".join([
        *tt_deck_header(f"* {CELL} D0 {edge} with D1 = 0, S = 0, VDD split by path", pdk_root,
                        split_netlist(folder)),
        f"XDUT D0 D1 S Y 0 {' '.join(PATHS)} {CELL}_SPLIT",
        *(f"V{path} {path} 0 {TT_VDD}" for path in PATHS),
        "VS S 0 0",
        "VD1 D1 0 0",
        f"VD0 D0 0 PWL(0 {begin} {DIRECT_START} {begin} {DIRECT_START + ramp} {end})",
        f"CY Y 0 {LOADS[0]}",
        f".tran {DIRECT_STEP} {stop}",
        *(f".meas tran {path} INTEG i(V{path}) FROM={DIRECT_START} TO={stop}" for path in PATHS),
        ".control",
        "set num_threads=1",
        ".endc",
        ".end",
        "",
    ]))
    output = run_direct(folder, deck.name, pdk_root)
    found = dict(re.findall(r"^(nwell|pullup|wiring)\s*=\s*(\S+)", output, re.MULTILINE | re.IGNORECASE))
    assert len(found) == len(PATHS), output
    # ngspice gives a source's current into its positive node, so charge into VDD is the integral
    return {path: float(found[path.lower()]) for path in PATHS}


def test_returned_charge_by_path(tmp_path, pdk_root):
    parts = returned_charge(pdk_root, TT_VDD)
    returned = charge_by_path(tmp_path, pdk_root, "rise")
    drawn = charge_by_path(tmp_path, pdk_root, "fall")
    print(f"\n{CELL} D0 to Y with D1 = 0, S = 0, at {SLEWS[ROW] * 1e12:g} ps and {LOADS[0] * 1e15:g} fF over "
          f"{DIRECT_WINDOW * 1e9:g} ns, charge returned to VDD on the rise (drawn on the fall): "
          + ", ".join(f"{path} {returned[path] * 1e15:.3f} fC ({-drawn[path] * 1e15:.3f} fC)" for path in PATHS)
          + f", total {sum(returned.values()) * 1e15:.3f} fC; hand "
          + ", ".join(f"{name} {charge * 1e15:.3f} fC" for name, charge in parts.items())
          + f", channel bound {channel_bound(pdk_root, TT_VDD) * 1e15:.3f} fC")

    assert returned["NWELL"] == pytest.approx(parts["pMOS junctions"], rel=JUNCTION_TOLERANCE, abs=0)
    assert returned["WIRING"] == pytest.approx(parts["wiring to VDD"], rel=WIRING_TOLERANCE, abs=0)
    through_sn = parts["overlaps to sn"] + parts["wiring to sn"]
    assert through_sn < returned["PULLUP"] < through_sn + channel_bound(pdk_root, TT_VDD)
    for path in PATHS:
        assert drawn[path] < 0 < returned[path], path
