import json
import re
import time
from pathlib import Path

import pytest
from conftest import inverter_edge_run, require_extracted

import characterize
import ngspice

REPO = Path(__file__).resolve().parents[2]
CASES = REPO / "tests" / "cases" / "characterize"
NETLIST = REPO / "build" / "extracted" / "INV_X1.spice"  # signoff extract writes it from the built GDS

SLEWS = [10e-12 * 2 ** index for index in range(7)]  # s
LOADS = [1e-15 * 2 ** index for index in range(7)]  # F, each the double of the last
SMALL_LOADS = [0.1e-15 * (index + 1) for index in range(7)]  # F
MIDDLE = 3
TOLERANCE = 0.02

# tt, typed here so that the corner reading is checked too
TT_SECTION = "mos_tt"
TT_VDD = 1.2  # V
TT_TEMPERATURE = 25  # C
DIRECT_STEP = 0.5e-12  # s
DIRECT_START = 100e-12  # s
ENERGY_TOLERANCE = 0.05
ENERGY_FLOOR = 0.05e-15  # J, the fall of an inverter's output draws almost nothing from VDD
DRIVE_PAST = 1.25  # on max_capacitance, which is rounded down to two digits


# EXTRACTED INV_X1

@pytest.fixture(scope="session", autouse=True)
def extracted():
    require_extracted(REPO, ["INV_X1"])


# INV_X1, A RISE TO Y

@pytest.fixture(scope="module")
def inverter(tmp_path_factory, pdk_root):
    root = tmp_path_factory.mktemp("char")
    started = time.perf_counter()
    table = characterize.characterize(NETLIST, "INV_X1", "tt", characterize.Arc("A", "Y", "rise"),
                                      SLEWS, LOADS, pdk_root, root)
    elapsed = time.perf_counter() - started

    print()
    for label, values in (("delay", table.delay), ("slew", table.slew)):
        print(f"INV_X1 tt A rise to Y {label}, ps (rows 10 to 640 ps input slew, columns 1 to 64 fF)")
        for row in values:
            print("  " + " ".join(f"{value * 1e12:8.2f}" for value in row))
    print(f"INV_X1 tt A_rise_Y, 49 points: {elapsed:.2f} s")
    return table


def direct_run(folder, pdk_root, slew, load):
    stop = DIRECT_START + slew / 0.6 + 2e-9
    high, middle, low = 0.8 * TT_VDD, 0.5 * TT_VDD, 0.2 * TT_VDD
    output = inverter_edge_run(folder, "direct.sp", pdk_root, NETLIST, "rise", DIRECT_START, slew, load, stop,
                               DIRECT_STEP, [
                                   f".meas tran delay TRIG v(A) VAL={middle} RISE=1 TARG v(Y) VAL={middle} FALL=1",
                                   f".meas tran slew TRIG v(Y) VAL={high} FALL=1 TARG v(Y) VAL={low} FALL=1"])
    found = dict(re.findall(r"^(delay|slew)\s*=\s*(\S+)", output, re.MULTILINE))
    assert sorted(found) == ["delay", "slew"], output
    return float(found["delay"]), float(found["slew"])


def test_inverter_matches_direct_run(inverter, tmp_path, pdk_root):
    delay, slew = direct_run(tmp_path, pdk_root, SLEWS[MIDDLE], LOADS[MIDDLE])
    table_delay, table_slew = inverter.delay[MIDDLE][MIDDLE], inverter.slew[MIDDLE][MIDDLE]
    print(f"\nINV_X1 {SLEWS[MIDDLE] * 1e12:g} ps, {LOADS[MIDDLE] * 1e15:g} fF: "
          f"delay {table_delay * 1e12:.3f} ps, direct {delay * 1e12:.3f} ps; "
          f"slew {table_slew * 1e12:.3f} ps, direct {slew * 1e12:.3f} ps")
    assert table_delay == pytest.approx(delay, rel=TOLERANCE, abs=0)
    assert table_slew == pytest.approx(slew, rel=TOLERANCE, abs=0)


def test_inverter_output_falls(inverter):
    assert inverter.output_edge == "fall"
    assert inverter.corner == characterize.Corner("tt", TT_SECTION, TT_VDD, TT_TEMPERATURE)


def test_double_load_is_slower(inverter):
    for row in range(len(SLEWS)):
        for column in range(1, len(LOADS)):
            assert inverter.delay[row][column] > inverter.delay[row][column - 1], (row, column)
            assert inverter.slew[row][column] > inverter.slew[row][column - 1], (row, column)


def test_inverter_table_file(inverter):
    folder = inverter.folder
    assert folder.parts[-3:] == ("INV_X1", "tt", "A_rise_Y")
    written = json.loads((folder / characterize.TABLE_FILE).read_text())
    assert written["arc"]["output_edge"] == "fall"
    assert written["delay_s"] == inverter.delay
    assert written["slew_s"] == inverter.slew
    assert written["input_slew_s"] == SLEWS and written["load_f"] == LOADS
    assert written["energy_j"] == inverter.energy
    assert not list(folder.glob("*.partial"))


# FAILURES THAT MUST BE REPORTED

# The deck's measure of Y's middle at one point asks for a level above VDD, which Y never reaches.
def test_missing_measure_fails_and_leaves_no_table(tmp_path, pdk_root, monkeypatch):
    arc = characterize.Arc("A", "Y", "rise")
    folder = characterize.job_folder(tmp_path, "INV_X1", "tt", arc)
    folder.mkdir(parents=True)
    (folder / characterize.TABLE_FILE).write_text("{}\n")
    write_deck = characterize.write_deck

    def patched(*arguments):
        deck = write_deck(*arguments)
        text = deck.read_text()
        line = "meas tran t_mid_3_3 when v(Y)=0.6 cross=last"
        assert line in text
        deck.write_text(text.replace(line, "meas tran t_mid_3_3 when v(Y)=2.4 cross=last"))
        return deck

    monkeypatch.setattr(characterize, "write_deck", patched)
    with pytest.raises(ngspice.SpiceError, match=r"no t_mid at grid point slew 3 \(80 ps\), load 3") as caught:
        characterize.characterize(NETLIST, "INV_X1", "tt", arc, SLEWS, SMALL_LOADS, pdk_root, tmp_path)
    assert "failed" in str(caught.value)
    assert not (folder / characterize.TABLE_FILE).exists()
    assert not list(folder.glob("*.partial"))


def test_ngspice_exit_status_fails(tmp_path, pdk_root):
    deck = tmp_path / "broken.sp"
    deck.write_text("* broken\n.include nowhere.spice\n.end\n")
    with pytest.raises(ngspice.SpiceError, match=f"{re.escape(str(deck))}: ngspice exited with status 1"):
        ngspice.run_deck(deck, pdk_root)


def test_garbled_netlist_names_file_and_line():
    path = CASES / "garbled.spice"
    with pytest.raises(ngspice.SpiceError) as caught:
        characterize.read_netlist(path, "INV_X1")
    assert f"{path}:9:" in str(caught.value)
    assert "Cw4" in str(caught.value)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ngspice.SpiceError, match="cannot read the extracted netlist"):
        characterize.read_netlist(tmp_path / "INV_X1.spice", "INV_X1")


def test_other_cell_name_fails():
    with pytest.raises(ngspice.SpiceError, match=rf"{re.escape(str(NETLIST))}: no .subckt INV_X4"):
        characterize.read_netlist(NETLIST, "INV_X4")


@pytest.mark.parametrize("text, message", [
    ("t_in_0_0 = 1.0e-10\nt_mid_0_0 = soon\n", r"measures.txt:2: unparsed measure line"),
    ("t_in_0_0 = 1.0e-10\nError: no such vector t_mid_0_0\n", r"measures.txt:2: unparsed measure line"),
    ("t_in_0_0 = nan\n", r"measures.txt:1: measure is not a number"),
    ("t_in_0_0 = 1.0e-10\nt_in_0_0 = 1.0e-10\n", r"measures.txt:2: t_in of point 0_0 given twice"),
    ("t_in_7_0 = 1.0e-10\n", r"measures.txt:1: no point 7_0 in this job"),
    ("t_in_0_0 = 1.0e-10\n", r"no t_mid at grid point slew 0 \(10 ps\), load 0 \(1 fF\)"),
], ids=["garbled value", "error line", "nan", "twice", "outside grid", "missing measure"])
def test_bad_measures_file_fails(tmp_path, text, message):
    path = tmp_path / characterize.MEASURES_FILE
    path.write_text(text)
    with pytest.raises(ngspice.SpiceError, match=message):
        characterize.read_points(path, None, characterize.grid_points(characterize.Arc("A", "Y", "rise"), "fall",
                                                                      SLEWS, LOADS))


@pytest.mark.parametrize("arc, message", [
    (characterize.Arc("A", "Y", "up"), "neither rise nor fall"),
    (characterize.Arc("A", "Y", "rise", {"B": 0}), "B is no port of INV_X1"),
    (characterize.Arc("VDD", "Y", "rise"), "VDD is a supply"),
], ids=["edge", "side", "supply"])
def test_bad_arc_fails(arc, message):
    with pytest.raises(ngspice.SpiceError, match=message):
        characterize.check_arc(arc, characterize.read_netlist(NETLIST, "INV_X1"))


def test_six_slews_fail():
    with pytest.raises(ngspice.SpiceError, match="6 input slews given"):
        characterize.check_grid(SLEWS[:6], LOADS)


def test_unknown_corner_fails():
    with pytest.raises(ngspice.SpiceError, match="0 \\[\\[corner\\]\\] tables named 'ff'"):
        characterize.read_corner("ff")


def test_wrong_kit_fails(tmp_path):
    with pytest.raises(ngspice.SpiceError, match="kit file not found"):
        characterize.characterize(NETLIST, "INV_X1", "tt", characterize.Arc("A", "Y", "rise"),
                                  SLEWS, LOADS, tmp_path / "nokit", tmp_path / "char")


# INTERNAL ENERGY AGAINST A SECOND SIMULATION
# A fixed 2 ns window after the ramp, with the energy that charged the load taken off where the
# supply charged it, on both output edges so that a swapped edge or a doubled figure fails.

def direct_energy(folder, pdk_root, edge, slew, load):
    stop = DIRECT_START + slew / 0.6 + 2e-9
    output = inverter_edge_run(folder, f"energy_{edge}.sp", pdk_root, NETLIST, edge, DIRECT_START, slew, load, stop,
                               DIRECT_STEP, [f".meas tran charge INTEG i(VPOWER) FROM={DIRECT_START} TO={stop}",
                                             f".meas tran settled FIND i(VPOWER) AT={stop}"])
    found = dict(re.findall(r"^(charge|settled)\s*=\s*(\S+)", output, re.MULTILINE))
    assert sorted(found) == ["charge", "settled"], output
    drawn = -float(found["charge"]) + float(found["settled"]) * (stop - DIRECT_START)
    joules = TT_VDD * drawn
    return joules - load * TT_VDD ** 2 if edge == "fall" else joules  # the output rises on a falling A


@pytest.fixture(scope="module")
def inverter_rise(tmp_path_factory, pdk_root):
    root = tmp_path_factory.mktemp("char_fall")
    return characterize.characterize(NETLIST, "INV_X1", "tt", characterize.Arc("A", "Y", "fall"),
                                     SLEWS, LOADS, pdk_root, root)


@pytest.mark.parametrize("column", [0, MIDDLE, 6], ids=["1 fF", "8 fF", "64 fF"])
def test_energy_against_direct_run(inverter, inverter_rise, tmp_path, pdk_root, column):
    for edge, table in (("rise", inverter), ("fall", inverter_rise)):
        direct = direct_energy(tmp_path, pdk_root, edge, SLEWS[MIDDLE], LOADS[column])
        measured = table.energy[MIDDLE][column]
        print(f"\nINV_X1 A {edge}, {SLEWS[MIDDLE] * 1e12:g} ps, {LOADS[column] * 1e15:g} fF: internal energy "
              f"{measured * 1e15:.3f} fJ, fixed window {direct * 1e15:.3f} fJ")
        assert measured == pytest.approx(direct, rel=ENERGY_TOLERANCE, abs=ENERGY_FLOOR)


# DRIVE AGAINST A SECOND SIMULATION
# At max_capacitance the stage adds at most max_transition to an 80 ps input, and a quarter more
# load takes it past.

@pytest.fixture(scope="module")
def inverter_drive(tmp_path_factory, pdk_root):
    root = tmp_path_factory.mktemp("drive")
    drive = characterize.measure_drive(NETLIST, "INV_X1", "tt", pdk_root, root)
    print(f"\nINV_X1 tt drive: {json.dumps(drive['outputs'])}")
    return root, drive


def direct_slew(folder, pdk_root, edge, slew, load):
    stop = DIRECT_START + slew / 0.6 + 6e-9
    output_edge = "FALL" if edge == "rise" else "RISE"
    first, second = (0.8, 0.2) if output_edge == "FALL" else (0.2, 0.8)
    output = inverter_edge_run(folder, f"slew_{edge}.sp", pdk_root, NETLIST, edge, DIRECT_START, slew, load, stop,
                               DIRECT_STEP, [f".meas tran slew TRIG v(Y) VAL={first * TT_VDD} {output_edge}=1 "
                                             f"TARG v(Y) VAL={second * TT_VDD} {output_edge}=1"])
    found = re.findall(r"^slew\s*=\s*(\S+)", output, re.MULTILINE)
    assert len(found) == 1, output
    return float(found[0])


def test_drive_against_direct_run(inverter_drive, tmp_path, pdk_root):
    root, drive = inverter_drive
    limit = drive["outputs"]["Y"]["max_capacitance_f"]
    added = {}
    for load in (limit, limit * DRIVE_PAST):
        added[load] = max(direct_slew(tmp_path, pdk_root, edge, characterize.DRIVE_SLEW, load)
                          for edge in ("rise", "fall")) - characterize.DRIVE_SLEW
        print(f"\nINV_X1 {load * 1e15:.1f} fF: the stage adds {added[load] * 1e12:.1f} ps to an 80 ps input")
    assert added[limit] <= characterize.MAX_TRANSITION
    assert added[limit * DRIVE_PAST] > characterize.MAX_TRANSITION
    assert json.loads((root / "INV_X1" / "tt" / characterize.DRIVE_FILE).read_text()) == drive


def test_table_loads_from_drive(inverter_drive, tmp_path, pdk_root):
    root, drive = inverter_drive
    status = characterize.main([str(NETLIST), "INV_X1", "tt", "--related", "A", "--output", "Y", "--edge", "fall",
                                "--slews", ",".join(f"{slew:g}" for slew in SLEWS),
                                "--drive-file", str(root / "INV_X1" / "tt" / characterize.DRIVE_FILE),
                                "--root", str(tmp_path)])
    assert status == 0
    written = json.loads((tmp_path / "INV_X1" / "tt" / "A_fall_Y" / characterize.TABLE_FILE).read_text())
    limit = drive["outputs"]["Y"]["max_capacitance_f"]
    assert written["load_f"] == characterize.load_index(limit) and written["load_f"][-1] == limit
    assert written["slew_s"][MIDDLE][-1] - SLEWS[MIDDLE] <= characterize.MAX_TRANSITION


# The search stops after its count of rounds and names the arcs it did not settle.
def test_drive_search_gives_up(tmp_path, pdk_root, monkeypatch):
    monkeypatch.setattr(characterize, "DRIVE_ROUNDS", 0)
    with pytest.raises(ngspice.SpiceError, match="INV_X1 tt: the drive search found no load .* in 1 rounds for A_"):
        characterize.measure_drive(NETLIST, "INV_X1", "tt", pdk_root, tmp_path)
    assert not (tmp_path / "INV_X1" / "tt" / characterize.DRIVE_FILE).exists()


@pytest.mark.parametrize("loads", [(90e-15, 70e-15), (70e-15, 90e-15)], ids=["second least", "first least"])
def test_drive_takes_least_arc(loads):
    arcs = [characterize.Arc("A", "Y", "rise"), characterize.Arc("A", "Y", "fall")]
    limits = characterize.output_limits([(arc, load, 6.35e-10) for arc, load in zip(arcs, loads)])
    least = loads.index(min(loads))
    assert limits["Y"]["arc"] == arcs[least].name
    assert limits["Y"]["max_capacitance_f"] == pytest.approx(70e-15, rel=1e-9, abs=0)


@pytest.mark.parametrize("value, rounded", [(118.2e-15, 110e-15), (99.99e-15, 99e-15), (100e-15, 100e-15),
                                            (8.27e-15, 8.2e-15)])
def test_round_down(value, rounded):
    assert characterize.round_down(value) == pytest.approx(rounded, rel=1e-9, abs=0)
    assert characterize.round_down(value) <= value


def test_load_index():
    loads = characterize.load_index(64e-15)
    assert loads == pytest.approx(LOADS, rel=1e-9, abs=0) and loads[-1] == 64e-15
    assert characterize.load_index(1.1e-15)[-1] == 1.1e-15
    with pytest.raises(ngspice.SpiceError, match="is not above the lightest load"):
        characterize.load_index(1e-15)


# DRIVE FILE READING
# Each case breaks one thing in a good drive file of INV_X1 at tt.

DRIVE_CASE = REPO / "tests" / "cases" / "liberty" / "char" / "INV_X1" / "tt" / characterize.DRIVE_FILE


def edited_drive(edit):
    def write(path):
        data = json.loads(DRIVE_CASE.read_text())
        edit(data)
        path.write_text(json.dumps(data))
    return write


def drive_text(text):
    return lambda path: path.write_text(text)


def test_drive_file_reads():
    drive = characterize.read_drive(DRIVE_CASE, "INV_X1", characterize.read_corner("tt"), ["Y"])
    assert drive == {"Y": 64e-15}


@pytest.mark.parametrize("write, message", [
    (drive_text(""), "cannot read the drive figures"),
    (drive_text('{"cell": "INV_X1", "corner": '), "cannot read the drive figures"),
    (drive_text("[]"), "garbled drive figures, not an object"),
    (edited_drive(lambda data: data.update(cell="INV_X4")), "drive of INV_X4 at tt, not INV_X1 at tt"),
    (edited_drive(lambda data: data["corner"].update(name="ss")), "drive of INV_X1 at ss, not INV_X1 at tt"),
    (edited_drive(lambda data: data["corner"].update(vdd=1.08)), "corner vdd 1.08, the limits say 1.2"),
    (edited_drive(lambda data: data.update(input_slew_s=80.1e-12)),
     "input_slew_s is 8.01e-11, the characterisation takes 8e-11"),
    (edited_drive(lambda data: data.pop("max_transition_s")),
     "max_transition_s is None, the characterisation takes 6.4e-10"),
    (edited_drive(lambda data: data.pop("outputs")), "garbled drive figures, no outputs"),
    (edited_drive(lambda data: data.update(outputs={"Z": data["outputs"]["Y"]})), "no max_capacitance_f for Y"),
    (edited_drive(lambda data: data["outputs"]["Y"].update(max_capacitance_f="big")),
     "max_capacitance_f of Y is 'big', not a positive number"),
    (edited_drive(lambda data: data["outputs"]["Y"].update(max_capacitance_f=0.0)),
     "max_capacitance_f of Y is 0.0, not a positive number"),
], ids=["empty", "truncated", "not an object", "other cell", "other corner", "other vdd", "slew past",
        "no max_transition", "no outputs", "no output", "not a number", "zero"])
def test_bad_drive_file_fails(tmp_path, write, message):
    path = tmp_path / characterize.DRIVE_FILE
    write(path)
    with pytest.raises(ngspice.SpiceError, match=re.escape(f"{path}: {message}")):
        characterize.read_drive(path, "INV_X1", characterize.read_corner("tt"), ["Y"])


def test_missing_drive_file_fails(tmp_path):
    path = tmp_path / characterize.DRIVE_FILE
    with pytest.raises(ngspice.SpiceError, match=re.escape(f"{path}: missing, cannot read the drive figures")):
        characterize.read_drive(path, "INV_X1", characterize.read_corner("tt"), ["Y"])
