import json
import re
from pathlib import Path

import pytest
from conftest import (extracted_capacitors, extracted_devices, kit_parameter, overlap_length, oxide, read_ci_table,
                      require_extracted, run_direct, si, tt_deck_header)

import characterize
import ngspice

REPO = Path(__file__).resolve().parents[2]
CASES = REPO / "tests" / "cases" / "characterize"
EXTRACTED = REPO / "build" / "extracted"  # signoff extract writes it from the built GDS
CELLS = ("INV_X1", "FA_HYB22_X1", "TIEHI")
FA_DOC = REPO / "doc" / "fa_hyb22.md"

SLEW = 40e-12  # s
LIGHTEST_LOAD = 1e-15  # F
TT_VDD = 1.2  # V

# Relative bounds go to pytest.approx with abs=0, because its default also allows 1e-12, which
# passes any figure in farads.
CAPACITANCE_TOLERANCE = 0.35  # of the hand figure
EDGE_TOLERANCE = 0.01
ENERGY_FACTOR = 1.5  # either way, so that a doubled figure fails
LEAKAGE_TOLERANCE = 0.02

# The schematic figure has no wiring and the extracted S, CIN and X nodes add their own. Coupling
# to a net that moves against CI (CIN, S with A = B) counts up to twice, and CI's couplings to
# those nets come to about 1.1 fF, so 15 % of the expected 12 fF covers them and still fails a
# lost wiring share or a doubled figure.
CI_TOLERANCE = 0.15


# EXTRACTED CELLS

def netlist(cell):
    return EXTRACTED / f"{cell}.spice"


@pytest.fixture(scope="session", autouse=True)
def extracted():
    require_extracted(REPO, CELLS)


def wiring_on(path, net):
    return sum(farads for first, second, farads in extracted_capacitors(path) if net in (first, second))


# ARCS

def test_inverter_arcs():
    arcs = characterize.arcs_of("INV_X1")
    assert [(arc.related, arc.output, arc.edge, arc.sides, arc.other_outputs) for arc in arcs] == [
        ("A", "Y", "rise", {}, ()), ("A", "Y", "fall", {}, ())]


def test_mux_arcs():
    arcs = characterize.arcs_of("MUX2_TG_X1")
    select = [arc.sides for arc in arcs if arc.related == "S" and arc.edge == "rise"]
    assert select == [{"D0": 0, "D1": 1}, {"D0": 1, "D1": 0}]
    data = [arc.sides for arc in arcs if arc.related == "D0" and arc.edge == "fall"]
    assert data == [{"D1": 0, "S": 0}, {"D1": 1, "S": 0}]
    assert len(arcs) == 12


def test_adder_arcs():
    arcs = characterize.arcs_of("FA_HYB22_X1")
    sum_sides = [arc.sides for arc in arcs if (arc.related, arc.output, arc.edge) == ("A", "S", "rise")]
    assert sum_sides == [{"B": 0, "CI": 0}, {"B": 0, "CI": 1}, {"B": 1, "CI": 0}, {"B": 1, "CI": 1}]
    carry_sides = [arc.sides for arc in arcs if (arc.related, arc.output, arc.edge) == ("A", "CO", "fall")]
    assert carry_sides == [{"B": 0, "CI": 1}, {"B": 1, "CI": 0}]
    assert {arc.other_outputs for arc in arcs if arc.output == "S"} == {("CO",)}
    assert len(arcs) == 36


@pytest.mark.parametrize("text, bits, value", [
    ("A|B&C", {"A": 1, "B": 0, "C": 0}, 1),
    ("(A|B)&C", {"A": 1, "B": 0, "C": 0}, 0),
    ("!A^B", {"A": 0, "B": 1}, 0),
    ("A&B^C", {"A": 1, "B": 1, "C": 1}, 0),
    ("!(A&B)", {"A": 1, "B": 1}, 0),
], ids=["or below and", "parentheses", "not binds first", "xor above and", "not of group"])
def test_function_precedence(text, bits, value):
    assert characterize.Function(text, characterize.FunctionParser(text).parse()).value(bits) == value


@pytest.mark.parametrize("function", ["A&|B", "(A&B", "A&B)", "A+B", ""],
                         ids=["two operators", "open", "close", "plus", "empty"])
def test_garbled_function_names_file_and_cell(tmp_path, function):
    path = tmp_path / "functions.toml"
    path.write_text(f'[INV_X1]\nY = "!A"\n\n[BAD_X1]\nY = "{function}"\n')
    assert len(characterize.arcs_of("INV_X1", path)) == 2
    with pytest.raises(ngspice.SpiceError, match=rf"{re.escape(str(path))}: \[BAD_X1\] Y ="):
        characterize.arcs_of("BAD_X1", path)


# INV_X1, ALL PIN MEASURES

@pytest.fixture(scope="module")
def inverter(tmp_path_factory, pdk_root):
    root = tmp_path_factory.mktemp("char")
    pins = characterize.measure_cell(netlist("INV_X1"), "INV_X1", "tt", characterize.FUNCTIONS, SLEW,
                                     LIGHTEST_LOAD, root, pdk_root)
    print(f"\nINV_X1 tt: {json.dumps(pins)}")
    return root, pins


def test_pins_file(inverter):
    root, pins = inverter
    path = root / "INV_X1" / "tt" / characterize.PINS_FILE
    written = json.loads(path.read_text())
    assert written == pins
    assert sorted(written) == ["capacitance_f", "cell", "corner", "leakage_w", "load_f", "slew_s"]
    assert written["corner"] == {"name": "tt", "section": "mos_tt", "vdd": TT_VDD, "temperature": 25}
    assert list(written["capacitance_f"]) == ["A"] and sorted(written["capacitance_f"]["A"]) == ["fall", "rise"]
    assert [state["when"] for state in written["leakage_w"]] == ["!A", "A"]
    assert written["slew_s"] == SLEW and written["load_f"] == LIGHTEST_LOAD
    assert not list(path.parent.glob("*.partial"))


def test_tie_cell_has_leakage_alone(tmp_path, pdk_root):
    pins = characterize.measure_cell(netlist("TIEHI"), "TIEHI", "tt", characterize.FUNCTIONS, SLEW,
                                     LIGHTEST_LOAD, tmp_path, pdk_root)
    print(f"\nTIEHI tt: {json.dumps(pins)}")
    assert pins["capacitance_f"] == {}
    assert [state["when"] for state in pins["leakage_w"]] == [""]
    assert pins["leakage_w"][0]["value"] > 0
    assert sorted(path.name for path in (tmp_path / "TIEHI" / "tt" / characterize.PINS_FOLDER).glob("*.sp")) == [
        "leakage.sp"]


# gate area times the oxide capacitance, and the wiring on A
def test_inverter_capacitance_against_hand_figure(inverter, pdk_root):
    _, pins = inverter
    gates = 0.0
    for instance in extracted_devices(netlist("INV_X1")):
        device = "nmos" if instance.model.endswith("nmos") else "pmos"
        values = instance.values
        gates += si(values["w"]) * si(values["l"]) * oxide(pdk_root, device)
    wiring = wiring_on(netlist("INV_X1"), "A")
    hand = gates + wiring
    measured = max(pins["capacitance_f"]["A"].values())
    print(f"\nINV_X1 A: {measured * 1e15:.3f} fF measured, hand {hand * 1e15:.3f} fF "
          f"(gates {gates * 1e15:.3f}, wiring {wiring * 1e15:.3f})")
    assert measured == pytest.approx(hand, rel=CAPACITANCE_TOLERANCE, abs=0)


def direct_leakage(folder, pdk_root):
    deck = folder / "leakage.sp"
    deck.write_text("\n".join([
        *tt_deck_header("* INV_X1 leakage, both input levels", pdk_root, netlist("INV_X1")),
        "XLOW LOWIN LOWOUT LOWVDD 0 INV_X1",
        "XHIGH HIGHIN HIGHOUT HIGHVDD 0 INV_X1",
        f"VLOWVDD LOWVDD 0 {TT_VDD}",
        f"VHIGHVDD HIGHVDD 0 {TT_VDD}",
        "VLOWIN LOWIN 0 0",
        f"VHIGHIN HIGHIN 0 {TT_VDD}",
        ".control",
        "set num_threads=1",
        "op",
        "print -i(VLOWVDD)",
        "print -i(VHIGHVDD)",
        ".endc",
        ".end",
        "",
    ]))
    output = run_direct(folder, deck.name, pdk_root)
    found = dict(re.findall(r"^-i\((vlowvdd|vhighvdd)\)\s*=\s*(\S+)", output, re.MULTILINE | re.I))
    assert len(found) == 2, output
    return {"!A": TT_VDD * float(found["vlowvdd"]), "A": TT_VDD * float(found["vhighvdd"])}


def test_inverter_leakage_against_direct_run(inverter, tmp_path, pdk_root):
    _, pins = inverter
    direct = direct_leakage(tmp_path, pdk_root)
    for state in pins["leakage_w"]:
        print(f"\nINV_X1 leakage {state['when']}: {state['value'] * 1e12:.3f} pW, "
              f"direct {direct[state['when']] * 1e12:.3f} pW")
        assert state["value"] > 0
        assert state["value"] == pytest.approx(direct[state["when"]], rel=LEAKAGE_TOLERANCE, abs=0)


# INV_X1 INTERNAL ENERGY AGAINST ITS SWITCHED CAPACITANCE
# The supply charges Y's own capacitance once a cycle: its wiring, the drain junctions at zero
# bias and the gate-drain overlap. Short-circuit current comes on top.

@pytest.fixture(scope="module")
def inverter_energy(tmp_path_factory, pdk_root):
    root = tmp_path_factory.mktemp("energy")
    slews = [10e-12 * 2 ** index for index in range(7)]
    loads = [LIGHTEST_LOAD * 2 ** index for index in range(7)]
    row = slews.index(SLEW)
    energy = {}
    for edge in ("rise", "fall"):
        table = characterize.characterize(netlist("INV_X1"), "INV_X1", "tt", characterize.Arc("A", "Y", edge),
                                          slews, loads, pdk_root, root)
        energy[table.output_edge] = table.energy[row][0]
    return energy


def test_inverter_energy_against_switched_capacitance(inverter_energy, pdk_root):
    device_capacitance = 0.0
    for instance in extracted_devices(netlist("INV_X1")):
        device = "nmos" if instance.model.endswith("nmos") else "pmos"
        values = instance.values
        bottom = kit_parameter(pdk_root, device, "cjorbot")  # F/m2
        wall = kit_parameter(pdk_root, device, "cjorsti")  # F/m
        overlap_oxide = oxide(pdk_root, device, "toxovo")
        overlap = overlap_length(pdk_root, device, float(values["pre_layout"]))
        device_capacitance += si(values["ad"]) * bottom + si(values["pd"]) * wall
        device_capacitance += overlap * si(values["w"]) * overlap_oxide
    wiring = wiring_on(netlist("INV_X1"), "Y")
    hand = (device_capacitance + wiring) * TT_VDD ** 2
    measured = inverter_energy["rise"] + inverter_energy["fall"]
    print(f"\nINV_X1 A to Y energy at {SLEW * 1e12:g} ps and {LIGHTEST_LOAD * 1e15:g} fF: "
          f"rise {inverter_energy['rise'] * 1e15:.3f} fJ, fall {inverter_energy['fall'] * 1e15:.3f} fJ, "
          f"sum {measured * 1e15:.3f} fJ; hand {hand * 1e15:.3f} fJ (devices {device_capacitance * 1e15:.3f} fF, "
          f"wiring {wiring * 1e15:.3f} fF)")
    assert hand / ENERGY_FACTOR < measured < hand * ENERGY_FACTOR


# FA_HYB22_X1 A BY EDGE AGAINST A DIRECT RUN
# A's rising edge draws about 1.9 times its falling edge, so unlike INV_X1 (0.2 %) a swapped
# rise and fall cannot pass the 1 % bound.

DIRECT_START = 100e-12  # s
DIRECT_WINDOW = 1e-9  # s of charge after the ramp starts
DIRECT_STEP = 0.5e-12  # s


# One edge on A from its settled level, with every state of B and CI as its own copy of the cell
def adder_edge_run(folder, pdk_root, edge):
    begin, end = (0, TT_VDD) if edge == "rise" else (TT_VDD, 0)
    ramp_end = DIRECT_START + SLEW / 0.6
    stop = DIRECT_START + DIRECT_WINDOW
    states = [{"B": b, "CI": ci} for b in (0, 1) for ci in (0, 1)]
    lines = [*tt_deck_header(f"* FA_HYB22_X1 A {edge}, every state of B and CI", pdk_root, netlist("FA_HYB22_X1")),
             f"VPOWER VDD 0 {TT_VDD}",
             "VGROUND VSS 0 0"]
    for index, state in enumerate(states):
        lines += [f"X{index} A{index} B{index} CI{index} S{index} CO{index} VDD VSS FA_HYB22_X1",
                  f"VA{index} A{index} 0 PWL(0 {begin} {DIRECT_START} {begin} {ramp_end} {end})",
                  f"VB{index} B{index} 0 {state['B'] * TT_VDD}",
                  f"VCI{index} CI{index} 0 {state['CI'] * TT_VDD}",
                  f"CS{index} S{index} 0 {LIGHTEST_LOAD}",
                  f"CCO{index} CO{index} 0 {LIGHTEST_LOAD}"]
    lines.append(f".tran {DIRECT_STEP} {stop}")
    lines += [f".meas tran charge{index} INTEG i(VA{index}) FROM={DIRECT_START} TO={stop}"
              for index in range(len(states))]
    lines += [".control", "set num_threads=1", ".endc", ".end", ""]
    deck = Path(folder) / f"adder_{edge}.sp"
    deck.write_text("\n".join(lines))

    output = run_direct(folder, deck.name, pdk_root)
    found = dict(re.findall(r"^charge(\d)\s*=\s*(\S+)", output, re.MULTILINE))
    assert sorted(found) == [str(index) for index in range(len(states))], output
    swing = end - begin
    return [(state, -float(found[str(index)]) / swing) for index, state in enumerate(states)]


def test_adder_capacitance_by_edge_against_direct_run(tmp_path, pdk_root):
    pins = characterize.measure_cell(netlist("FA_HYB22_X1"), "FA_HYB22_X1", "tt", characterize.FUNCTIONS, SLEW,
                                     LIGHTEST_LOAD, tmp_path / "char", pdk_root)
    measured = pins["capacitance_f"]["A"]
    direct = {}
    print()
    for edge in ("rise", "fall"):
        folder = tmp_path / edge
        folder.mkdir()
        figures = adder_edge_run(folder, pdk_root, edge)
        for state, farads in figures:
            print(f"FA_HYB22_X1 A {edge} direct, B={state['B']} CI={state['CI']}: {farads * 1e15:.4f} fF")
        state, direct[edge] = max(figures, key=lambda entry: entry[1])
        print(f"FA_HYB22_X1 A {edge}: {measured[edge] * 1e15:.4f} fF, direct {direct[edge] * 1e15:.4f} fF "
              f"at B={state['B']} CI={state['CI']}")

    for edge in ("rise", "fall"):
        assert measured[edge] == pytest.approx(direct[edge], rel=EDGE_TOLERANCE, abs=0), edge

    # the edges lie further apart than the bound
    assert measured["rise"] != pytest.approx(direct["fall"], rel=EDGE_TOLERANCE, abs=0)
    assert measured["fall"] != pytest.approx(direct["rise"], rel=EDGE_TOLERANCE, abs=0)


# FA_HYB22_X1, CI AGAINST THE SCHEMATIC CHARGE TABLE

# the largest figure of each edge, with S at 1 fF
def schematic_ci_largest():
    table = read_ci_table(FA_DOC)
    return {edge: max(row[1, edge] for row in table.values()) for edge in ("rise", "fall")}


# The rising edge draws more than the falling one, so a swapped edge fails too.
def test_adder_ci_against_schematic_table(tmp_path, pdk_root):
    subcircuit = characterize.read_netlist(netlist("FA_HYB22_X1"), "FA_HYB22_X1")
    functions = characterize.read_functions(characterize.FUNCTIONS, "FA_HYB22_X1")
    corner = characterize.read_corner("tt")
    capacitance, figures = characterize.measure_capacitance(subcircuit, functions, corner, SLEW, LIGHTEST_LOAD,
                                                           tmp_path, pdk_root)

    schematic = schematic_ci_largest()
    wiring = wiring_on(netlist("FA_HYB22_X1"), "CI")
    (state, edge), measured = characterize.largest(figures["CI"])
    print(f"\nFA_HYB22_X1 CI, S at 1 fF: {measured * 1e15:.3f} fF at A={state['A']} B={state['B']} {edge}; "
          f"schematic {schematic['rise'] * 1e15:.3f} fF plus wiring {wiring * 1e15:.3f} fF")
    for (sides, input_edge), farads in figures["CI"]:
        print(f"  A={sides['A']} B={sides['B']} {input_edge}: {farads * 1e15:.3f} fF")
    assert max(capacitance["CI"].values()) == measured
    assert state["A"] == state["B"] and edge == "rise"
    for edge in ("rise", "fall"):
        expected = schematic[edge] + wiring
        print(f"  {edge}: {capacitance['CI'][edge] * 1e15:.3f} fF, schematic plus wiring {expected * 1e15:.3f} fF")
        assert capacitance["CI"][edge] == pytest.approx(expected, rel=CI_TOLERANCE, abs=0)


# PICK OF THE LARGEST

@pytest.mark.parametrize("entries", [
    [("A=0", 1.0e-15), ("A=1", 3.0e-15)],
    [("A=1", 3.0e-15), ("A=0", 1.0e-15)],
], ids=["ascending", "descending"])
def test_largest_over_side_states(entries):
    assert characterize.largest(entries) == ("A=1", 3.0e-15)


def test_largest_of_nothing_fails():
    with pytest.raises(ngspice.SpiceError, match="no side state"):
        characterize.largest([])


# FAILURES THAT MUST BE REPORTED

# The charge measure of the falling edge integrates the current of a source that is not there.
def test_missing_measure_fails_and_leaves_no_pins(tmp_path, pdk_root, monkeypatch):
    folder = tmp_path / "INV_X1" / "tt"
    folder.mkdir(parents=True)
    (folder / characterize.PINS_FILE).write_text("{}\n")
    transient_control = characterize.transient_control

    def patched(names, measures, results):
        measures = [re.sub(r"i\(\w+\)", "i(VNOWHERE)", line) if " q_0_fall " in line else line for line in measures]
        return transient_control(names, measures, results)

    monkeypatch.setattr(characterize, "transient_control", patched)
    with pytest.raises(ngspice.SpiceError, match=r"capacitance.txt: no q_0_fall"):
        characterize.measure_cell(netlist("INV_X1"), "INV_X1", "tt", characterize.FUNCTIONS, SLEW,
                                  LIGHTEST_LOAD, tmp_path, pdk_root)
    assert not (folder / characterize.PINS_FILE).exists()
    assert not list(folder.glob("*.partial"))


def test_garbled_netlist_fails(tmp_path, pdk_root):
    path = CASES / "garbled.spice"
    with pytest.raises(ngspice.SpiceError, match=rf"{re.escape(str(path))}:9:"):
        characterize.measure_cell(path, "INV_X1", "tt", characterize.FUNCTIONS, SLEW, LIGHTEST_LOAD,
                                  tmp_path, pdk_root)


@pytest.mark.parametrize("text, message", [
    ("q_0_rise = -3.4e-15\nq_0_fall = soon\n", r"capacitance.txt:2: unparsed measure line"),
    ("q_0_rise = -3.4e-15\nError: no such vector q_0_fall\n", r"capacitance.txt:2: unparsed measure line"),
    ("q_0_rise = nan\n", r"capacitance.txt:1: measure is not a number"),
    ("q_0_rise = -3.4e-15\nq_0_rise = -3.4e-15\n", r"capacitance.txt:2: q_0_rise given twice"),
    ("q_9_rise = -3.4e-15\n", r"capacitance.txt:1: q_9_rise is no measure of this deck"),
    ("q_0_rise = -3.4e-15\n", r"capacitance.txt: no q_0_fall"),
], ids=["garbled value", "error line", "nan", "twice", "unknown", "missing"])
def test_bad_measures_file_fails(tmp_path, text, message):
    path = tmp_path / "capacitance.txt"
    path.write_text(text)
    with pytest.raises(ngspice.SpiceError, match=message):
        characterize.read_measures(path, None, ["q_0_rise", "q_0_fall"])



# COMMAND LINE

def test_command_line_measure(tmp_path, pdk_root, capsys):
    status = characterize.main([str(netlist("INV_X1")), "INV_X1", "tt", "--measure", "--slew", str(SLEW),
                                "--lightest-load", str(LIGHTEST_LOAD), "--root", str(tmp_path)])
    path = tmp_path / "INV_X1" / "tt" / characterize.PINS_FILE
    assert status == 0
    assert capsys.readouterr().out.strip() == str(path)
    assert json.loads(path.read_text())["cell"] == "INV_X1"


def test_command_line_measure_needs_slew_and_load(tmp_path, capsys):
    with pytest.raises(SystemExit):
        characterize.main([str(netlist("INV_X1")), "INV_X1", "tt", "--measure", "--root", str(tmp_path)])
    assert "--slew --lightest-load required with --measure" in capsys.readouterr().err
