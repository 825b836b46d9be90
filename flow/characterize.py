import argparse
import json
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass, field
from itertools import product
from pathlib import Path

import ngspice
from whole_file import write_whole

REPO = Path(__file__).resolve().parents[1]
LIMITS = REPO / "signoff" / "omnislice.limits.toml"
FUNCTIONS = REPO / "cells" / "functions.toml"
ROOT = REPO / "build" / "char"

GRID = 7  # input slews, and loads
TABLE_SLEWS = [10e-12 * 2 ** index for index in range(GRID)]  # s, 20 to 80 %, of every library table
LIGHTEST_LOAD = 1e-15  # F, first load of every output's index
STEP = 1e-12  # s, transient print step of every job
MAX_STEP = 4e-12  # s, largest internal step; on two arcs tried against a fixed 1 ps step, no entry moved by 0.4 ps
START = 50e-12  # s, input ramp start
SETTLE = 500e-12  # s after the ramp, before the load's share; 300 ps left FA_HYB22_X1 A to S at ss unsettled
WEAKEST_DRIVE = 30e3  # ohm, the load's share of the window; FA_HYB22_X1 A to S at ss needs about 22 kohm
SETTLED = 0.05  # of VDD from the final rail, where a point may end
SUPPLY_SETTLED = 10e-6  # A either way on VDD, where a point may end
SLEW_LOW = 0.2  # of VDD
SLEW_HIGH = 0.8  # of VDD
RAIL_MARGIN = 0.1  # of VDD, an output level counts as a rail within this
EDGES = ("rise", "fall")
SUPPLY_PORTS = ("VDD", "VSS")

# DRIVE
MAX_TRANSITION = TABLE_SLEWS[-1]  # s, also each input's max_transition
DRIVE_SLEW = 80e-12  # s, input slew at which max_capacitance is found
DRIVE_FIRST_LOADS = (16e-15, 64e-15)  # F, the secant's first two points
DRIVE_ROUNDS = 8  # decks after the first, before the search gives up
DRIVE_BAND = 0.01  # of max_transition below it, where a load is taken
DRIVE_DIGITS = 2  # significant digits kept, rounded down

DECK_FILE = "arc.sp"
MEASURES_FILE = "measures.txt"
TABLE_FILE = "table.json"
DRIVE_FILE = "drive.json"
DRIVE_FOLDER = "drive"  # beside the arc folders; no arc name can take it
MEASURES = ("t_in", "t_mid", "t_low", "t_high", "v_start", "v_end", "t_end", "i_start", "q_vdd")

PINS_FILE = "pins.json"
PINS_FOLDER = "pins"  # beside the arc folders; no arc name can take it
MEASURE_SETTLE = 1e-9  # s from one input edge to the next, the window of each charge

# a cell, corner, arc or grid that cannot be characterised
class CharacterisationError(ngspice.SpiceError):
    pass


@dataclass
class Corner:
    name: str
    section: str  # of the kit's MOS model library
    vdd: float  # V
    temperature: float  # C


@dataclass
class Subcircuit:
    name: str
    ports: list[str]
    path: Path
    line: int


@dataclass
class Arc:
    related: str
    output: str
    edge: str  # of the related input
    sides: dict[str, int] = field(default_factory=dict)
    other_outputs: tuple[str, ...] = ()  # left unloaded

    @property
    def name(self):
        sides = "".join(f"_{port}{bit}" for port, bit in self.sides.items())
        return f"{self.related}_{self.edge}_{self.output}{sides}"


@dataclass
class Table:
    cell: str
    corner: Corner
    arc: Arc
    slews: list[float]  # s, rows
    loads: list[float]  # F, columns
    output_edge: str
    delay: list[list[float]]  # s
    slew: list[list[float]]  # s
    energy: list[list[float]]  # J, internal
    folder: Path

    def as_json(self):
        return {
            "cell": self.cell,
            "corner": corner_json(self.corner),
            "arc": {"related": self.arc.related, "output": self.arc.output, "input_edge": self.arc.edge,
                    "output_edge": self.output_edge, "sides": self.arc.sides,
                    "other_outputs": list(self.arc.other_outputs)},
            "input_slew_s": self.slews,
            "load_f": self.loads,
            "delay_s": self.delay,
            "slew_s": self.slew,
            "energy_j": self.energy,
        }


def corner_json(corner):
    return {"name": corner.name, "section": corner.section, "vdd": corner.vdd, "temperature": corner.temperature}


# CORNER

def read_corner(name, limits=LIMITS):
    limits = Path(limits)
    try:
        with limits.open("rb") as stream:
            tables = tomllib.load(stream).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CharacterisationError(f"{limits}: cannot read the corner tables: {error}") from None

    found = [table for table in tables if table.get("name") == name]
    if len(found) != 1:
        known = " ".join(str(table.get("name")) for table in tables)
        raise CharacterisationError(f"{limits}: {len(found)} [[corner]] tables named '{name}' (corners: {known})")
    table = found[0]
    for key in ("process", "vdd", "temp"):
        if key not in table:
            raise CharacterisationError(f"{limits}: [[corner]] '{name}' has no {key}")
    return Corner(name, f"mos_{table['process']}", float(table["vdd"]), float(table["temp"]))


# NETLIST READING

NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)(e[-+]?\d+)?[a-z]*", re.IGNORECASE)
PARAMETER = re.compile(r"[A-Za-z_]\w*=\S+")


def read_netlist(path, cell):
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CharacterisationError(f"{path}: cannot read the extracted netlist: {error}") from None

    def fail(line, message):
        raise CharacterisationError(f"{path}:{line}: {message}")

    statements = ngspice.spice_statements(text, path, comments=False)

    found = {}
    inside = None
    for number, statement in statements:
        words = statement.split()
        head = words[0].lower()

        if head == ".subckt":
            if inside:
                fail(number, f".subckt inside .subckt {inside.name}")
            if len(words) < 2 or "=" in words[1]:
                fail(number, ".subckt without a name")
            if any("=" in word for word in words[2:]):
                fail(number, f"parameters on .subckt {words[1]} are not supported")
            if words[1].lower() in found:
                fail(number, f".subckt {words[1]} is defined twice")
            inside = Subcircuit(words[1], words[2:], path, number)
            continue
        if head == ".ends":
            if not inside:
                fail(number, ".ends without .subckt")
            found[inside.name.lower()] = inside
            inside = None
            continue
        if head == ".end":
            break
        if not inside:
            fail(number, f"statement outside .subckt: '{statement}'")

        positional = []
        for index, word in enumerate(words[1:], start=1):
            if "=" not in word:
                positional.append(word)
                continue
            if not all(PARAMETER.fullmatch(rest) for rest in words[index:]):
                fail(number, f"garbled parameters on {words[0]}: '{' '.join(words[index:])}'")
            break
        kind = head[0]
        if kind == "x" and len(positional) < 2:
            fail(number, f"instance {words[0]} needs nodes and a subcircuit name")
        elif kind == "m" and len(positional) != 5:
            fail(number, f"device {words[0]} needs drain, gate, source, bulk and a model")
        elif kind in "cr" and (len(positional) != 3 or not NUMBER.fullmatch(positional[2])):
            fail(number, f"{words[0]} needs two nodes and a value, not '{' '.join(positional)}'")
        elif kind not in "xmcr":
            fail(number, f"unexpected element or directive '{words[0]}' in .subckt {inside.name}")

    if inside:
        raise CharacterisationError(f"{path}:{inside.line}: .subckt {inside.name} has no .ends")
    if cell.lower() not in found:
        names = " ".join(subcircuit.name for subcircuit in found.values()) or "none"
        raise CharacterisationError(f"{path}: no .subckt {cell} (subcircuits: {names})")
    return found[cell.lower()]


# ARC AND GRID

def check_arc(arc, subcircuit):
    where = f"{subcircuit.path}:{subcircuit.line}"
    ports = {port.upper(): port for port in subcircuit.ports}
    if arc.edge not in EDGES:
        raise CharacterisationError(f"arc {arc.name}: input edge '{arc.edge}' is neither rise nor fall")

    signals = [arc.related, arc.output, *arc.sides, *arc.other_outputs]
    for port in signals:
        if port.upper() not in ports:
            raise CharacterisationError(f"{where}: {port} is no port of {subcircuit.name}")
        if port.upper() in SUPPLY_PORTS:
            raise CharacterisationError(f"arc {arc.name}: {port} is a supply of {subcircuit.name}")
    if len({port.upper() for port in signals}) != len(signals):
        raise CharacterisationError(f"arc {arc.name}: a port is named twice among related, output, "
                               f"side and other outputs")
    for port, bit in arc.sides.items():
        if bit not in (0, 1):
            raise CharacterisationError(f"arc {arc.name}: side input {port} is {bit}, not 0 or 1")

    named = {port.upper() for port in signals} | set(SUPPLY_PORTS)
    for port in subcircuit.ports:
        if port.upper() not in named:
            raise CharacterisationError(f"{where}: port {port} of {subcircuit.name} is not in arc {arc.name}; "
                                   f"give it a side value or list it as another output")


def check_grid(slews, loads):
    for label, values in (("input slews", slews), ("loads", loads)):
        if len(values) != GRID:
            raise CharacterisationError(f"{len(values)} {label} given, the tables are {GRID} by {GRID}")
        if not all(math.isfinite(value) and value > 0 for value in values):
            raise CharacterisationError(f"{label} must be positive: {values}")
        if any(later <= earlier for earlier, later in zip(values, values[1:])):
            raise CharacterisationError(f"{label} must increase: {values}")


# DECK WRITING

@dataclass
class Point:
    name: str  # row_column of a table, or arc_round of the drive search
    arc: Arc
    output_edge: str
    slew: float  # s
    load: float  # F
    where: str  # for messages


# The ramp is straight, so its 20 to 80 % time is 0.6 of the full swing.
def ramp_time(slew):
    return slew / (SLEW_HIGH - SLEW_LOW)


# The window after the ramp grows with the load at a resistance well above our X1 outputs'.
# A point ends earlier once its output has settled, and one that has not reached its rail
# by the end of the window fails instead of giving a short slew.
def stop_time(slew, load):
    return STEP * math.ceil((START + ramp_time(slew) + SETTLE + load * WEAKEST_DRIVE) / STEP)


def measure_name(measure, point):
    return f"{measure}_{point}"


def model_section(pdk_root, section):
    library = ngspice.kit_file(pdk_root, ngspice.MODEL_LIBRARY)
    pattern = re.compile(rf"\s*\.lib\s+{re.escape(section)}\s*$", re.IGNORECASE)
    if not any(pattern.match(line) for line in library.read_text().splitlines()):
        raise CharacterisationError(f"{library}: no section {section}")
    return library


# One circuit serves every point of a deck. Each point alters the loads and the input
# waveforms in place, because a reset would read the netlist and the models again.
def write_deck(subcircuit, corner, title, points, folder, pdk_root):
    library = model_section(pdk_root, corner.section)
    supplies = {"VDD": corner.vdd, "VSS": 0.0}
    inputs = list(dict.fromkeys(port for point in points for port in (point.arc.related, *point.arc.sides)))
    outputs = list(dict.fromkeys(port for point in points for port in (point.arc.output, *point.arc.other_outputs)))
    first = points[0]

    lines = [
        f"* {subcircuit.name} {corner.name} {title}",
        f".lib {library} {corner.section}",
        f".temp {corner.temperature:g}",
        f".include {subcircuit.path.resolve()}",
        "",
        f"XDUT {' '.join(subcircuit.ports)} {subcircuit.name}",
    ]
    for port in subcircuit.ports:
        if port.upper() in supplies:
            lines.append(f"VSUPPLY_{port} {port} 0 {supplies[port.upper()]:g}")
    for port in inputs:
        lines.append(f"VIN_{port} {port} 0 PWL({' '.join(waveform(first, port, corner.vdd))})")
    lines += [f"CLOAD_{port} {port} 0 {load_on(first, port):.9g}" for port in outputs]
    lines.append("")

    lines += [".control", "set num_threads=1", "set numdgt=8"]
    for point in points:
        lines += point_lines(subcircuit, corner, point, inputs, outputs)
    lines += [".endc", ".end", ""]
    return ngspice.save_deck(lines, folder, DECK_FILE, MEASURES_FILE)


def waveform(point, port, vdd):
    arc = point.arc
    if port == arc.related:
        begin, end = (0.0, vdd) if arc.edge == "rise" else (vdd, 0.0)
    else:
        begin = end = arc.sides.get(port, 0) * vdd
    times = (0.0, START, START + ramp_time(point.slew))
    return [f"{time:.9g} {volts:g}" for time, volts in zip(times, (begin, begin, end))]


def load_on(point, port):
    return point.load if port == point.arc.output else 0.0


def point_lines(subcircuit, corner, point, inputs, outputs):
    arc, vdd = point.arc, corner.vdd
    supply = next(f"VSUPPLY_{port}" for port in subcircuit.ports if port.upper() == "VDD")
    half, low, high = 0.5 * vdd, SLEW_LOW * vdd, SLEW_HIGH * vdd
    stop = stop_time(point.slew, point.load)
    settled = f"> {(1 - SETTLED) * vdd:g}" if point.output_edge == "rise" else f"< {SETTLED * vdd:g}"
    names = {measure: measure_name(measure, point.name) for measure in MEASURES}
    output = arc.output

    lines = ["", f"* POINT {point.name}", "delete all"]
    lines += [f"alter CLOAD_{port} {load_on(point, port):.9g}" for port in outputs]
    lines += [f"alter @VIN_{port}[pwl] = [ {' '.join(waveform(point, port, vdd))} ]" for port in inputs]

    # The conditions of a stop must all hold: the output near its final rail and the supply
    # current small, so that late internal nodes still count in the energy. A stop met on the
    # window's last step leaves ngspice paused, and the next point's run then ends at once,
    # so the stop ends two steps before the window does.
    branch = f"{supply.lower()}#branch"
    lines += [
        f"stop when v({output}) {settled} when {branch} > {-SUPPLY_SETTLED:g} when {branch} < {SUPPLY_SETTLED:g} "
        f"when time < {stop - 2 * STEP:.9g}",
        f"tran {STEP:g} {stop:.9g} 0 {MAX_STEP:g}",
        f"meas tran {names['t_in']} when v({arc.related})={half:g} {arc.edge}=1",
        f"meas tran {names['t_mid']} when v({output})={half:g} cross=last",
        f"meas tran {names['t_low']} when v({output})={low:g} cross=last",
        f"meas tran {names['t_high']} when v({output})={high:g} cross=last",
        f"meas tran {names['v_start']} find v({output}) at={START:g}",
        f"meas tran {names['i_start']} find i({supply}) at={START:g}",
        f"meas tran {names['q_vdd']} integ i({supply}) from={START:g}",
        "let last = length(time) - 1",
        f"let {names['t_end']} = time[last]",
        f"let {names['v_end']} = v({output})[last]",
    ]
    # one print for each, so a failed measure leaves only its own line out
    return lines + [f"print {name} >> {MEASURES_FILE}" for name in names.values()]


# MEASURE READING

def read_points(path, log, points):
    path = Path(path)
    found = {point.name: {} for point in points}
    pattern = rf"({'|'.join(MEASURES)})_(\w+?)"
    for number, match, value in ngspice.printed_values(path, pattern, "measure", "measures"):
        measure, name = match.group(1), match.group(2)
        if name not in found:
            raise CharacterisationError(f"{path}:{number}: no point {name} in this job")
        if measure in found[name]:
            raise CharacterisationError(f"{path}:{number}: {measure} of point {name} given twice")
        found[name][measure] = value

    log_lines = Path(log).read_text().splitlines() if log and Path(log).is_file() else []
    for point in points:
        for measure in MEASURES:
            if measure in found[point.name]:
                continue
            name = measure_name(measure, point.name)
            said = [line.strip() for line in log_lines if re.search(rf"\b{name}\b", line)]
            detail = f"; {log}: {' '.join(said)}" if said else ""
            raise CharacterisationError(f"{path}: no {measure} at {point.where}{detail}")
    return found


# POINT FIGURES

def rail(volts, vdd):
    if volts <= RAIL_MARGIN * vdd:
        return 0
    if volts >= (1 - RAIL_MARGIN) * vdd:
        return 1
    return None


@dataclass
class Figures:
    delay: float  # s
    slew: float  # s
    drawn: float  # C from VDD after the input edge, less the leakage of the first state
    swing: float  # V on the output up to the point's end


def point_figures(point, measured, vdd):
    where, arc = point.where, point.arc

    # input
    expected = START + ramp_time(point.slew) / 2
    if abs(measured["t_in"] - expected) > STEP:
        raise CharacterisationError(f"{where}: {arc.related} crosses 50 % at {measured['t_in'] * 1e12:.3f} ps, "
                                    f"its ramp puts that at {expected * 1e12:.3f} ps")

    # output edge
    start, end = rail(measured["v_start"], vdd), rail(measured["v_end"], vdd)
    if start is None or end is None or start == end:
        raise CharacterisationError(f"{where}: {arc.output} goes from {measured['v_start']:.4g} V "
                                    f"to {measured['v_end']:.4g} V, not from one rail to the other")
    edge = "rise" if end == 1 else "fall"
    if edge != point.output_edge:
        raise CharacterisationError(f"{where}: {arc.output} makes a {edge}, its function a {point.output_edge}")

    # delay and slew
    delay = measured["t_mid"] - measured["t_in"]
    slew = measured["t_high"] - measured["t_low"] if edge == "rise" else measured["t_low"] - measured["t_high"]
    if slew <= 0:
        raise CharacterisationError(f"{where}: {arc.output} last crosses 20 % and 80 % in the wrong order "
                                    f"for a {edge}, so it is not monotonic")

    # ngspice gives a source's current into its positive node, so the supply's charge is the negative
    drawn = -measured["q_vdd"] + measured["i_start"] * (measured["t_end"] - START)
    return Figures(delay, slew, drawn, measured["v_end"] - measured["v_start"])


def run_points(subcircuit, corner, title, points, folder, pdk_root):
    deck = write_deck(subcircuit, corner, title, points, folder, pdk_root)
    log = ngspice.run_deck(deck, pdk_root)
    measured = read_points(folder / MEASURES_FILE, log, points)
    ngspice.check_log(deck, log)
    return {point.name: point_figures(point, measured[point.name], corner.vdd) for point in points}


# TABLES

def point_text(slews, loads, row, column):
    return (f"grid point slew {row} ({slews[row] * 1e12:g} ps), "
            f"load {column} ({loads[column] * 1e15:g} fF)")


def grid_points(arc, output_edge, slews, loads):
    return [Point(f"{row}_{column}", arc, output_edge, slew, load, point_text(slews, loads, row, column))
            for row, slew in enumerate(slews) for column, load in enumerate(loads)]


# Internal energy is the supply's energy less the share that charged the load. The supply charges
# the load where loading the output raises its charge by more than half of C*VDD along the centre
# row; a pass output is charged by its input's source instead.
def tables(figures, corner, output_edge, slews, loads):
    vdd = corner.vdd
    grid = [[figures[f"{row}_{column}"] for column in range(len(loads))] for row in range(len(slews))]
    delay = [[point.delay for point in row] for row in grid]
    slew = [[point.slew for point in row] for row in grid]

    centre = grid[len(slews) // 2]
    slope = (centre[-1].drawn - centre[0].drawn) / (loads[-1] - loads[0])
    charges_load = output_edge == "rise" and slope > 0.5 * vdd
    energy = [[vdd * point.drawn - (load * vdd * point.swing if charges_load else 0.0)
               for point, load in zip(row, loads)] for row in grid]
    return delay, slew, energy


def write_json(path, data):
    return write_whole(path, json.dumps(data, indent=2) + "\n")


def write_table(table):
    return write_json(table.folder / TABLE_FILE, table.as_json())


# JOB

def job_folder(root, cell, corner, arc):
    return Path(root) / cell / corner / arc.name


def characterize(netlist, cell, corner_name, arc, slews, loads, pdk_root, root=ROOT, limits=LIMITS,
                 functions=FUNCTIONS):
    slews, loads = [float(value) for value in slews], [float(value) for value in loads]
    corner = read_corner(corner_name, limits)
    subcircuit = read_netlist(netlist, cell)
    check_arc(arc, subcircuit)
    check_grid(slews, loads)
    output_edge = arc_output_edge(functions, subcircuit.name, arc)

    # A failed rerun must not leave the previous table in place.
    folder = job_folder(root, subcircuit.name, corner.name, arc)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / TABLE_FILE).unlink(missing_ok=True)

    points = grid_points(arc, output_edge, slews, loads)
    figures = run_points(subcircuit, corner, f"{arc.name} timing arc", points, folder, pdk_root)
    delay, slew, energy = tables(figures, corner, output_edge, slews, loads)
    table = Table(subcircuit.name, corner, arc, slews, loads, output_edge, delay, slew, energy, folder)
    write_table(table)
    return table


# DRIVE

# The largest load at which, with a DRIVE_SLEW input, the slew that the stage adds stays within
# max_transition, for each output: a secant search on every arc at once, one deck a round.
def find_drive(subcircuit, functions, corner, folder, pdk_root):
    arcs = arcs_of_functions(functions)
    target = MAX_TRANSITION
    tried = {index: [] for index in range(len(arcs))}  # (load, added slew) of each arc
    found = {}

    def point(index, load, round_number):
        arc = arcs[index]
        return Point(f"{index}_{round_number}", arc, output_edge(functions.outputs[arc.output], arc),
                     DRIVE_SLEW, load, f"drive search of {arc.name}, round {round_number}, {load * 1e15:.4g} fF")

    first, second = DRIVE_FIRST_LOADS
    points = [point(index, first, 0) for index in tried] + [point(index, second, 1) for index in tried]
    for round_number in range(1, DRIVE_ROUNDS + 2):
        round_folder = folder / f"round{round_number}"
        figures = run_points(subcircuit, corner, f"drive search round {round_number}", points, round_folder,
                             pdk_root)
        for each in points:
            index = int(each.name.split("_")[0])
            tried[index].append((each.load, figures[each.name].slew - DRIVE_SLEW))

        points = []
        for index, history in tried.items():
            if index in found or len(history) < 2:
                continue
            load, added = history[-1]
            if target * (1 - DRIVE_BAND) <= added <= target:
                found[index] = (load, added)
                continue
            (before, added_before) = history[-2]
            if added == added_before:
                raise CharacterisationError(f"drive search of {arcs[index].name}: the added slew "
                                            f"{added * 1e12:.2f} ps does not change with the load")
            aim = target * (1 - DRIVE_BAND / 2)
            estimate = load + (aim - added) * (load - before) / (added - added_before)
            estimate = min(max(estimate, load / 8), load * 8)
            points.append(point(index, estimate, round_number + 1))
        if not points:
            break
    missing = [arcs[index].name for index in tried if index not in found]
    if missing:
        raise CharacterisationError(f"{subcircuit.name} {corner.name}: the drive search found no load within "
                                    f"{DRIVE_BAND:.0%} below {target * 1e12:g} ps in {DRIVE_ROUNDS + 1} rounds "
                                    f"for {' '.join(missing)}")

    return output_limits([(arcs[index], load, added) for index, (load, added) in sorted(found.items())])


# The least load over each output's arcs, rounded down; ties keep the first arc.
def output_limits(found):
    limits = {}
    for arc, load, added in found:
        if arc.output not in limits or load < limits[arc.output]["found_f"]:
            limits[arc.output] = {"found_f": load, "added_slew_s": added, "arc": arc.name}
    return {output: {"max_capacitance_f": round_down(entry["found_f"]), **entry} for output, entry in limits.items()}


def round_down(value, digits=DRIVE_DIGITS):
    scale = 10 ** (math.floor(math.log10(value)) - digits + 1)
    return math.floor(value / scale + 1e-9) * scale


# Geometric from the lightest load to max_capacitance, kept to three digits
def load_index(max_capacitance):
    if not (math.isfinite(max_capacitance) and max_capacitance > LIGHTEST_LOAD):
        raise CharacterisationError(f"max_capacitance {max_capacitance:g} F is not above the lightest "
                                    f"load {LIGHTEST_LOAD:g} F")
    ratio = (max_capacitance / LIGHTEST_LOAD) ** (1 / (GRID - 1))
    loads = [float(f"{LIGHTEST_LOAD * ratio ** index:.3g}") for index in range(GRID - 1)]
    return loads + [max_capacitance]


def measure_drive(netlist, cell, corner_name, pdk_root, root=ROOT, limits=LIMITS, functions=FUNCTIONS):
    corner = read_corner(corner_name, limits)
    subcircuit = read_netlist(netlist, cell)
    functions = read_functions(functions, subcircuit.name)
    check_ports(subcircuit, functions)
    if not functions.inputs:
        raise CharacterisationError(f"{cell} has no input, so it has no drive to search")

    # A failed rerun must not leave the previous figures in place.
    cell_folder = Path(root) / subcircuit.name / corner.name
    cell_folder.mkdir(parents=True, exist_ok=True)
    (cell_folder / DRIVE_FILE).unlink(missing_ok=True)

    outputs = find_drive(subcircuit, functions, corner, cell_folder / DRIVE_FOLDER, pdk_root)
    drive = {"cell": subcircuit.name, "corner": corner_json(corner), "input_slew_s": DRIVE_SLEW,
             "max_transition_s": MAX_TRANSITION, "outputs": outputs}
    write_json(cell_folder / DRIVE_FILE, drive)
    return drive


def positive_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value) and value > 0


def check_corner(path, given, corner):
    if not isinstance(given, dict) or given.get("name") != corner.name:
        raise CharacterisationError(f"{path}: corner {given!r} is not {corner.name}")
    for key, value in (("vdd", corner.vdd), ("temperature", corner.temperature)):
        if key in given and not (isinstance(given[key], (int, float))
                                 and math.isclose(given[key], value, rel_tol=1e-9)):
            raise CharacterisationError(f"{path}: corner {key} {given[key]}, the limits say {value:g}")


# The max_capacitance of each of the given outputs, from a drive file of this cell and corner
# whose search ran at this method's input slew and max_transition.
def read_drive(path, cell, corner, outputs):
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise CharacterisationError(f"{path}: missing, cannot read the drive figures") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise CharacterisationError(f"{path}: cannot read the drive figures: {error}") from None
    if not isinstance(data, dict):
        raise CharacterisationError(f"{path}: garbled drive figures, not an object")

    given = data.get("corner")
    name = given.get("name") if isinstance(given, dict) else given
    if data.get("cell") != cell or name != corner.name:
        raise CharacterisationError(f"{path}: drive of {data.get('cell')} at {name}, not {cell} at {corner.name}")
    check_corner(path, given, corner)
    for key, value in (("input_slew_s", DRIVE_SLEW), ("max_transition_s", MAX_TRANSITION)):
        if not positive_number(data.get(key)) or not math.isclose(data[key], value, rel_tol=1e-9):
            raise CharacterisationError(f"{path}: {key} is {data.get(key)!r}, the characterisation takes {value:g}")

    given = data.get("outputs")
    if not isinstance(given, dict):
        raise CharacterisationError(f"{path}: garbled drive figures, no outputs")
    drive = {}
    for output in outputs:
        entry = given.get(output)
        if not isinstance(entry, dict) or "max_capacitance_f" not in entry:
            raise CharacterisationError(f"{path}: no max_capacitance_f for {output}")
        value = entry["max_capacitance_f"]
        if not positive_number(value):
            raise CharacterisationError(f"{path}: max_capacitance_f of {output} is {value!r}, "
                                        f"not a positive number")
        drive[output] = float(value)
    return drive


# FUNCTIONS

@dataclass
class Function:
    text: str
    tree: tuple

    def value(self, bits):
        return evaluate(self.tree, bits)


@dataclass
class CellFunctions:
    cell: str
    inputs: list[str]
    outputs: dict[str, Function]
    path: Path

    def when(self, bits):
        return "&".join(port if bits[port] else f"!{port}" for port in self.inputs)


TOKEN = re.compile(r"\s*(?:([A-Za-z_]\w*)|([01])|([!&|^()]))")


class FunctionError(Exception):
    pass


# Liberty binds ! tighter than ^, ^ tighter than &, and & tighter than |.
class FunctionParser:
    def __init__(self, text):
        self.tokens = []
        position = 0
        while position < len(text.rstrip()):
            match = TOKEN.match(text, position)
            if not match:
                column = len(text) - len(text[position:].lstrip()) + 1
                raise FunctionError(f"unexpected '{text[column - 1]}' at column {column}")
            kind = "name" if match.group(1) else "constant" if match.group(2) else match.group(3)
            self.tokens.append((kind, match.group(match.lastindex), match.start(match.lastindex) + 1))
            position = match.end()
        self.index = 0

    def peek(self):
        return self.tokens[self.index][0] if self.index < len(self.tokens) else None

    def take(self):
        token = self.tokens[self.index]
        self.index += 1
        return token

    def parse(self):
        if not self.tokens:
            raise FunctionError("empty function")
        tree = self.binary("|")
        if self.index < len(self.tokens):
            _, word, column = self.tokens[self.index]
            raise FunctionError(f"unexpected '{word}' at column {column}")
        return tree

    def binary(self, operator):
        lower = {"|": "&", "&": "^", "^": None}[operator]
        tree = self.binary(lower) if lower else self.unary()
        while self.peek() == operator:
            self.take()
            tree = (operator, tree, self.binary(lower) if lower else self.unary())
        return tree

    def unary(self):
        if self.index >= len(self.tokens):
            raise FunctionError("function ends where an operand is due")
        kind, word, column = self.take()
        if kind == "!":
            return ("!", self.unary())
        if kind == "name":
            return ("name", word)
        if kind == "constant":
            return ("constant", int(word))
        if kind == "(":
            tree = self.binary("|")
            if self.peek() != ")":
                raise FunctionError(f"'(' at column {column} is not closed")
            self.take()
            return tree
        raise FunctionError(f"unexpected '{word}' at column {column}")


def evaluate(tree, bits):
    kind = tree[0]
    if kind == "name":
        return bits[tree[1]]
    if kind == "constant":
        return tree[1]
    if kind == "!":
        return 1 - evaluate(tree[1], bits)
    left, right = evaluate(tree[1], bits), evaluate(tree[2], bits)
    return {"&": left & right, "|": left | right, "^": left ^ right}[kind]


def names_in(tree):
    if tree[0] == "name":
        return {tree[1]}
    if tree[0] == "constant":
        return set()
    return set().union(*(names_in(branch) for branch in tree[1:]))


def read_functions(path, cell):
    path = Path(path)
    try:
        with path.open("rb") as stream:
            tables = tomllib.load(stream)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CharacterisationError(f"{path}: cannot read the cell functions: {error}") from None
    if cell not in tables:
        raise CharacterisationError(f"{path}: no [{cell}] table")

    outputs = {}
    for output, text in tables[cell].items():
        if not isinstance(text, str):
            raise CharacterisationError(f"{path}: [{cell}] {output} is not a function string")
        try:
            outputs[output] = Function(text, FunctionParser(text).parse())
        except FunctionError as error:
            raise CharacterisationError(f"{path}: [{cell}] {output} = \"{text}\": {error}") from None
    if not outputs:
        raise CharacterisationError(f"{path}: [{cell}] has no outputs")

    inputs = sorted(set().union(*(names_in(function.tree) for function in outputs.values())))
    feedback = [port for port in inputs if port in outputs]
    if feedback:
        raise CharacterisationError(f"{path}: [{cell}] output {feedback[0]} appears in a function")
    return CellFunctions(cell, inputs, outputs, path)


def states(ports):
    return [dict(zip(ports, bits)) for bits in product((0, 1), repeat=len(ports))]


# ARCS

def sensitive(function, related, sides):
    return function.value({**sides, related: 0}) != function.value({**sides, related: 1})


def output_edge(function, arc):
    rises = function.value({**arc.sides, arc.related: 1})
    return arc.edge if rises else EDGES[1 - EDGES.index(arc.edge)]


def arcs_of(cell, functions_file=FUNCTIONS):
    return arcs_of_functions(read_functions(functions_file, cell))


def arcs_of_functions(functions):
    arcs = []
    for output, function in functions.outputs.items():
        others = tuple(port for port in functions.outputs if port != output)
        for related in functions.inputs:
            sides = [port for port in functions.inputs if port != related]
            for state in states(sides):
                if not sensitive(function, related, state):
                    continue
                arcs += [Arc(related, output, edge, state, others) for edge in EDGES]
    return arcs


def arc_output_edge(functions_file, cell, arc):
    functions = read_functions(functions_file, cell)
    if arc.output not in functions.outputs:
        raise CharacterisationError(f"{functions.path}: [{cell}] gives no function for {arc.output}")
    function = functions.outputs[arc.output]
    bits = {**arc.sides, arc.related: 0}
    if sorted(bits) != sorted(functions.inputs) or not sensitive(function, arc.related, arc.sides):
        raise CharacterisationError(f"arc {arc.name}: {arc.output} = {function.text} does not follow "
                                    f"{arc.related} with these side inputs")
    return output_edge(function, arc)


# PIN MEASURES

@dataclass
class Instance:
    index: int
    label: str
    lines: list[str]
    nodes: dict[str, str]  # cell port to deck node


def instance(subcircuit, index, label, drives, loads):
    nodes = {}
    for port in subcircuit.ports:
        upper = port.upper()
        nodes[port] = "0" if upper == "VSS" else f"{port}_{index}"
    lines = [f"* CASE {index}, {label}",
             f"XDUT_{index} {' '.join(nodes.values())} {subcircuit.name}"]
    for port in subcircuit.ports:
        if port.upper() == "VDD":
            lines.append(f"VSUPPLY_{index} {nodes[port]} 0 {{vdd}}")
    for port, source in drives.items():
        lines.append(f"VIN_{index}_{port} {nodes[port]} 0 {source}")
    for port, farads in loads.items():
        if farads > 0:
            lines.append(f"CLOAD_{index}_{port} {nodes[port]} 0 {farads:g}")
    return Instance(index, label, lines + [""], nodes)


def check_ports(subcircuit, functions):
    ports = {port.upper(): port for port in subcircuit.ports}
    signals = [*functions.inputs, *functions.outputs]
    for port in signals:
        if port.upper() not in ports:
            raise CharacterisationError(f"{subcircuit.path}:{subcircuit.line}: {port} of {functions.path} "
                                   f"is no port of {subcircuit.name}")
    named = {port.upper() for port in signals} | set(SUPPLY_PORTS)
    for port in subcircuit.ports:
        if port.upper() not in named:
            raise CharacterisationError(f"{subcircuit.path}:{subcircuit.line}: port {port} of {subcircuit.name} "
                                   f"is neither an input nor an output in {functions.path}")
    if "VDD" not in ports:
        raise CharacterisationError(f"{subcircuit.path}:{subcircuit.line}: {subcircuit.name} has no VDD")


def pulse(vdd, slew):
    ramp = ramp_time(slew)
    points = [(0.0, 0.0), (START, 0.0), (START + ramp, vdd), (START + MEASURE_SETTLE, vdd),
              (START + MEASURE_SETTLE + ramp, 0.0)]
    return "PWL(" + " ".join(f"{time:.9g} {volts:.9g}" for time, volts in points) + ")"


def measure_windows():
    return {"rise": (START, START + MEASURE_SETTLE),
            "fall": (START + MEASURE_SETTLE, START + 2 * MEASURE_SETTLE)}


def level(bit, vdd):
    return f"{bit * vdd:g}"


def deck_lines(subcircuit, corner, title, instances, control, pdk_root):
    library = model_section(pdk_root, corner.section)
    lines = [f"* {subcircuit.name} {corner.name} {title}",
             f".lib {library} {corner.section}",
             f".temp {corner.temperature:g}",
             f".include {subcircuit.path.resolve()}",
             f".param vdd={corner.vdd:g}",
             ""]
    for case in instances:
        lines += case.lines
    return lines + [".control", "set num_threads=1", "set numdgt=8", *control, ".endc", ".end", ""]


def transient_control(names, measures, results):
    stop = START + 2 * MEASURE_SETTLE
    lines = [f"tran {STEP:g} {stop:.9g} 0 {MAX_STEP:g}", *measures]
    # one print for each, so a failed measure leaves only its own line out
    return lines + [f"print {name} {'>' if number == 0 else '>>'} {results}"
                    for number, name in enumerate(names)]


def read_measures(path, log, names):
    path = Path(path)
    wanted = set(names)
    found = {}
    for number, match, value in ngspice.printed_values(path, r"(\w+)", "measure", "measures"):
        name = match.group(1).lower()
        if name not in wanted:
            raise CharacterisationError(f"{path}:{number}: {name} is no measure of this deck")
        if name in found:
            raise CharacterisationError(f"{path}:{number}: {name} given twice")
        found[name] = value

    log_lines = Path(log).read_text().splitlines() if log and Path(log).is_file() else []
    for name in names:
        if name not in found:
            said = [line.strip() for line in log_lines if re.search(rf"\b{name}\b", line, re.I)]
            detail = f"; {log}: {' '.join(said)}" if said else ""
            raise CharacterisationError(f"{path}: no {name}{detail}")
    return found


def simulate_measures(folder, kind, lines, names, pdk_root):
    results = f"{kind}.txt"
    deck = ngspice.save_deck(lines, folder, f"{kind}.sp", results)
    log = ngspice.run_deck(deck, pdk_root)
    found = read_measures(folder / results, log, names)
    ngspice.check_log(deck, log)
    return found


# The largest over side states; ties keep the first state.
def largest(entries):
    entries = list(entries)
    if not entries:
        raise CharacterisationError("no side state to take the largest from")
    return max(entries, key=lambda entry: entry[1])


# CAPACITANCE

def capacitance_cases(subcircuit, functions, corner, slew, lightest_load):
    cases = []
    loads = {output: lightest_load for output in functions.outputs}
    for related in functions.inputs:
        sides = [port for port in functions.inputs if port != related]
        for state in states(sides):
            drives = {related: pulse(corner.vdd, slew)}
            drives.update({port: level(bit, corner.vdd) for port, bit in state.items()})
            label = " ".join([f"{related} switching", *(f"{port}={bit}" for port, bit in state.items())])
            cases.append((related, state, instance(subcircuit, len(cases), label, drives, loads)))
    return cases


def measure_capacitance(subcircuit, functions, corner, slew, lightest_load, folder, pdk_root):
    cases = capacitance_cases(subcircuit, functions, corner, slew, lightest_load)
    names, measures = [], []
    for related, _, case in cases:
        for edge, (begin, end) in measure_windows().items():
            name = f"q_{case.index}_{edge}"
            names.append(name)
            measures.append(f"meas tran {name} integ i(VIN_{case.index}_{related}) from={begin:.9g} to={end:.9g}")
    lines = deck_lines(subcircuit, corner, "pin capacitance", [case for _, _, case in cases],
                       transient_control(names, measures, "capacitance.txt"), pdk_root)
    found = simulate_measures(folder, "capacitance", lines, names, pdk_root)

    # ngspice gives a source's current into its positive node, so the charge it delivers is the
    # negative of the integral, and a falling edge's swing is negative too.
    figures = {port: [] for port in functions.inputs}
    for related, state, case in cases:
        for edge in EDGES:
            swing = corner.vdd if edge == "rise" else -corner.vdd
            figures[related].append(((state, edge), -found[f"q_{case.index}_{edge}"] / swing))
    capacitance = {port: {edge: largest(entry for entry in entries if entry[0][1] == edge)[1] for edge in EDGES}
                   for port, entries in figures.items()}
    return capacitance, figures


# LEAKAGE

def measure_leakage(subcircuit, functions, corner, folder, pdk_root):
    codes = states(functions.inputs)
    cases = []
    for index, code in enumerate(codes):
        drives = {port: level(bit, corner.vdd) for port, bit in code.items()}
        cases.append(instance(subcircuit, index, functions.when(code), drives, {}))

    names = [f"leak_{case.index}" for case in cases]
    control = ["op"] + [f"let leak_{case.index} = -i(VSUPPLY_{case.index})" for case in cases]
    control += [f"print {name} {'>' if number == 0 else '>>'} leakage.txt" for number, name in enumerate(names)]
    found = simulate_measures(folder, "leakage", deck_lines(subcircuit, corner, "leakage", cases, control,
                                                           pdk_root), names, pdk_root)
    return [{"when": functions.when(code), "value": corner.vdd * found[f"leak_{index}"]}
            for index, code in enumerate(codes)]


# CELL

def measure_cell(netlist, cell, corner, functions, slew, lightest_load, root, pdk_root, limits=LIMITS):
    corner = read_corner(corner, limits)
    subcircuit = read_netlist(netlist, cell)
    functions = read_functions(functions, subcircuit.name)
    check_ports(subcircuit, functions)
    slew, lightest_load = float(slew), float(lightest_load)
    if not (math.isfinite(slew) and slew > 0 and math.isfinite(lightest_load) and lightest_load > 0):
        raise CharacterisationError(f"slew {slew:g} s and load {lightest_load:g} F must be positive")

    # A failed rerun must not leave the previous figures in place.
    cell_folder = Path(root) / subcircuit.name / corner.name
    folder = cell_folder / PINS_FOLDER
    folder.mkdir(parents=True, exist_ok=True)
    (cell_folder / PINS_FILE).unlink(missing_ok=True)

    # a tie cell has no input to charge, so it has leakage alone
    capacitance = {}
    if functions.inputs:
        capacitance, _ = measure_capacitance(subcircuit, functions, corner, slew, lightest_load, folder, pdk_root)
    leakage = measure_leakage(subcircuit, functions, corner, folder, pdk_root)

    pins = {
        "cell": subcircuit.name,
        "corner": corner_json(corner),
        "capacitance_f": capacitance,
        "leakage_w": leakage,
        "slew_s": slew,
        "load_f": lightest_load,
    }
    write_json(cell_folder / PINS_FILE, pins)
    return pins


# COMMAND LINE

def side_bits(texts):
    sides = {}
    for text in texts:
        match = re.fullmatch(r"(\w+)=([01])", text)
        if not match:
            raise CharacterisationError(f"side input '{text}' is not PORT=0 or PORT=1")
        sides[match.group(1)] = int(match.group(2))
    return sides


def values(text, label):
    try:
        return [float(word) for word in text.split(",")]
    except ValueError:
        raise CharacterisationError(f"{label} '{text}' is not a comma-separated list of numbers") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="Characterise one timing arc of one cell at one corner, "
                                                 "with --measure its pin capacitance and leakage, or with "
                                                 "--drive the max_capacitance of its outputs.")
    parser.add_argument("netlist", type=Path, help="netlist written by signoff extract")
    parser.add_argument("cell")
    parser.add_argument("corner", help="name of a [[corner]] in the limits file")
    parser.add_argument("--measure", action="store_true", help="pin measures instead of a timing arc")
    parser.add_argument("--drive", action="store_true", help="the outputs' max_capacitance instead of a timing arc")
    parser.add_argument("--related", help="input pin that switches")
    parser.add_argument("--output", help="output pin that is measured and loaded")
    parser.add_argument("--edge", choices=EDGES, help="edge of the related input")
    parser.add_argument("--side", action="append", default=[], metavar="PORT=BIT", help="held input")
    parser.add_argument("--other-output", action="append", default=[], metavar="PORT", help="left unloaded")
    parser.add_argument("--slews", help=f"{GRID} input slews in s, 20 to 80 %%, comma-separated")
    parser.add_argument("--loads", help=f"{GRID} loads in F, comma-separated")
    parser.add_argument("--drive-file", type=Path, help="loads from the output's max_capacitance in this file")
    parser.add_argument("--slew", type=float, help="input slew in s of the pin measures, 20 to 80 %%")
    parser.add_argument("--lightest-load", type=float, help="lightest table load in F, on every output")
    parser.add_argument("--functions", type=Path, default=FUNCTIONS)
    parser.add_argument("--root", type=Path, default=ROOT)
    parser.add_argument("--limits", type=Path, default=LIMITS)
    options = parser.parse_args(argv)

    if options.measure and options.drive:
        parser.error("--measure and --drive are two jobs; give one")
    if options.measure or options.drive:
        needed = ("slew", "lightest_load") if options.measure else ()
    else:
        needed = ("related", "output", "edge", "slews")
        if (options.loads is None) == (options.drive_file is None):
            parser.error("a timing arc takes either --loads or --drive-file")
    missing = [f"--{name.replace('_', '-')}" for name in needed if getattr(options, name) is None]
    if missing:
        parser.error(f"{' '.join(missing)} required {'with --measure' if options.measure else 'for a timing arc'}")

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        print("characterize: PDK_ROOT is not set", file=sys.stderr)
        return 1
    try:
        if options.measure:
            pins = measure_cell(options.netlist, options.cell, options.corner, options.functions, options.slew,
                                options.lightest_load, options.root, pdk_root, options.limits)
            print(f"{Path(options.root) / pins['cell'] / options.corner / PINS_FILE}")
            return 0
        if options.drive:
            drive = measure_drive(options.netlist, options.cell, options.corner, pdk_root, options.root,
                                  options.limits, options.functions)
            for output, entry in drive["outputs"].items():
                print(f"{options.cell} {options.corner} {output}: max_capacitance "
                      f"{entry['max_capacitance_f'] * 1e15:g} fF, set by {entry['arc']}")
            return 0
        arc = Arc(options.related, options.output, options.edge, side_bits(options.side),
                  tuple(options.other_output))
        if options.drive_file:
            drive = read_drive(options.drive_file, options.cell, read_corner(options.corner, options.limits),
                               [arc.output])
            loads = load_index(drive[arc.output])
        else:
            loads = values(options.loads, "--loads")
        table = characterize(options.netlist, options.cell, options.corner, arc,
                             values(options.slews, "--slews"), loads, pdk_root, options.root, options.limits,
                             options.functions)
    except ngspice.SpiceError as error:
        print(f"characterize: {error}", file=sys.stderr)
        return 1
    print(f"{table.folder / TABLE_FILE}: {table.output_edge} on {arc.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
