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
TABLE_LOADS = [1e-15 * 2 ** index for index in range(GRID)]  # F
STEP = 1e-12  # s, transient print step of every job
MAX_STEP = 4e-12  # s, largest internal step; on two arcs tried against a fixed 1 ps step, no entry moved by 0.4 ps
START = 50e-12  # s, input ramp start
SETTLE = 500e-12  # s after the ramp, before the load's share; 300 ps left FA_HYB22_X1 A to S at ss unsettled
WEAKEST_DRIVE = 30e3  # ohm, the load's share of the window; FA_HYB22_X1 A to S at ss needs about 22 kohm
SLEW_LOW = 0.2  # of VDD
SLEW_HIGH = 0.8  # of VDD
RAIL_MARGIN = 0.1  # of VDD, an output level counts as a rail within this
EDGES = ("rise", "fall")
SUPPLY_PORTS = ("VDD", "VSS")

DECK_FILE = "arc.sp"
MEASURES_FILE = "measures.txt"
TABLE_FILE = "table.json"
MEASURES = ("t_in", "t_mid", "t_low", "t_high", "v_start", "v_end")

PINS_FILE = "pins.json"
PINS_FOLDER = "pins"  # beside the arc folders; no arc name can take it
MEASURE_SETTLE = 1e-9  # s from one input edge to the next, the window of each charge and energy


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
    folder: Path

    def as_json(self):
        return {
            "cell": self.cell,
            "corner": {"name": self.corner.name, "section": self.corner.section,
                       "vdd": self.corner.vdd, "temperature": self.corner.temperature},
            "arc": {"related": self.arc.related, "output": self.arc.output, "input_edge": self.arc.edge,
                    "output_edge": self.output_edge, "sides": self.arc.sides,
                    "other_outputs": list(self.arc.other_outputs)},
            "input_slew_s": self.slews,
            "load_f": self.loads,
            "delay_s": self.delay,
            "slew_s": self.slew,
        }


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


def point_text(slews, loads, row, column):
    return (f"grid point slew {row} ({slews[row] * 1e12:g} ps), "
            f"load {column} ({loads[column] * 1e15:g} fF)")


# DECK WRITING

# The ramp is straight, so its 20 to 80 % time is 0.6 of the full swing.
def ramp_time(slew):
    return slew / (SLEW_HIGH - SLEW_LOW)


# The window after the ramp grows with the load at a resistance well above our X1 outputs'.
# An output that has not reached its rail by the end fails the point instead of giving a short slew.
def stop_time(slew, load):
    return STEP * math.ceil((START + ramp_time(slew) + SETTLE + load * WEAKEST_DRIVE) / STEP)


def measure_name(measure, row, column):
    return f"{measure}_{row}_{column}"


def model_section(pdk_root, section):
    library = ngspice.kit_file(pdk_root, ngspice.MODEL_LIBRARY)
    pattern = re.compile(rf"\s*\.lib\s+{re.escape(section)}\s*$", re.IGNORECASE)
    if not any(pattern.match(line) for line in library.read_text().splitlines()):
        raise CharacterisationError(f"{library}: no section {section}")
    return library


def write_deck(subcircuit, corner, arc, slews, loads, folder, pdk_root):
    library = model_section(pdk_root, corner.section)
    vdd = corner.vdd
    supplies = {"VDD": vdd, "VSS": 0.0}
    first, last = (0.0, vdd) if arc.edge == "rise" else (vdd, 0.0)
    ramp = f"PWL(0 {first:g} {START:g} {first:g} {{{START:g}+slew/{SLEW_HIGH - SLEW_LOW:g}}} {last:g})"

    lines = [
        f"* {subcircuit.name} {corner.name} {arc.name} timing arc",
        f".lib {library} {corner.section}",
        f".temp {corner.temperature:g}",
        f".include {subcircuit.path.resolve()}",
        "",
        f".param slew={slews[0]:g} load={loads[0]:g}",
        f"XDUT {' '.join(subcircuit.ports)} {subcircuit.name}",
    ]
    for port in subcircuit.ports:
        if port.upper() in supplies:
            lines.append(f"VSUPPLY_{port} {port} 0 {supplies[port.upper()]:g}")
    lines.append(f"VIN_{arc.related} {arc.related} 0 {ramp}")
    for port, bit in arc.sides.items():
        lines.append(f"VSIDE_{port} {port} 0 {bit * vdd:g}")
    lines += [f"CLOAD_{arc.output} {arc.output} 0 {{load}}", ""]

    half, low, high = 0.5 * vdd, SLEW_LOW * vdd, SLEW_HIGH * vdd
    lines += [".control", "set num_threads=1", "set numdgt=8"]
    for row, slew in enumerate(slews):
        for column, load in enumerate(loads):
            stop = stop_time(slew, load)
            names = {measure: measure_name(measure, row, column) for measure in MEASURES}
            lines += [
                "",
                f"* POINT {row} {column}",
                f"alterparam slew={slew:.9g}",
                f"alterparam load={load:.9g}",
                "reset",
                f"tran {STEP:g} {stop:.9g} 0 {MAX_STEP:g}",
                f"meas tran {names['t_in']} when v({arc.related})={half:g} {arc.edge}=1",
                f"meas tran {names['t_mid']} when v({arc.output})={half:g} cross=last",
                f"meas tran {names['t_low']} when v({arc.output})={low:g} cross=last",
                f"meas tran {names['t_high']} when v({arc.output})={high:g} cross=last",
                f"meas tran {names['v_start']} find v({arc.output}) at={START:g}",
                f"meas tran {names['v_end']} find v({arc.output}) at={stop - STEP:.6g}",
            ]
            # one print for each, so a failed measure leaves only its own line out
            lines += [f"print {name} >> {MEASURES_FILE}" for name in names.values()]
    lines += [".endc", ".end", ""]
    return ngspice.save_deck(lines, folder, DECK_FILE, MEASURES_FILE)


# MEASURE READING

def read_points(path, log, slews, loads):
    path = Path(path)
    points = [[{} for _ in loads] for _ in slews]
    pattern = rf"({'|'.join(MEASURES)})_(\d+)_(\d+)"
    for number, match, value in ngspice.printed_values(path, pattern, "measure", "measures"):
        measure, row, column = match.group(1), int(match.group(2)), int(match.group(3))
        if row >= len(slews) or column >= len(loads):
            raise CharacterisationError(f"{path}:{number}: no grid point {row} {column} in this job")
        if measure in points[row][column]:
            raise CharacterisationError(f"{path}:{number}: {measure} of grid point {row} {column} given twice")
        points[row][column][measure] = value

    log_lines = Path(log).read_text().splitlines() if log and Path(log).is_file() else []
    for row in range(len(slews)):
        for column in range(len(loads)):
            for measure in MEASURES:
                if measure in points[row][column]:
                    continue
                name = measure_name(measure, row, column)
                said = [line.strip() for line in log_lines if re.search(rf"\b{name}\b", line)]
                detail = f"; {log}: {' '.join(said)}" if said else ""
                raise CharacterisationError(f"{path}: no {measure} at {point_text(slews, loads, row, column)}"
                                       f"{detail}")
    return points


# TABLES

def rail(volts, vdd):
    if volts <= RAIL_MARGIN * vdd:
        return 0
    if volts >= (1 - RAIL_MARGIN) * vdd:
        return 1
    return None


def tables(points, corner, arc, slews, loads):
    vdd = corner.vdd
    output_edge = None
    delay = [[0.0] * len(loads) for _ in slews]
    slew = [[0.0] * len(loads) for _ in slews]
    for row, input_slew in enumerate(slews):
        for column in range(len(loads)):
            point = points[row][column]
            where = point_text(slews, loads, row, column)

            # input
            expected = START + ramp_time(input_slew) / 2
            if abs(point["t_in"] - expected) > STEP:
                raise CharacterisationError(f"{where}: {arc.related} crosses 50 % at {point['t_in'] * 1e12:.3f} ps, "
                                       f"its ramp puts that at {expected * 1e12:.3f} ps")

            # output edge
            start, end = rail(point["v_start"], vdd), rail(point["v_end"], vdd)
            if start is None or end is None or start == end:
                raise CharacterisationError(f"{where}: {arc.output} goes from {point['v_start']:.4g} V "
                                       f"to {point['v_end']:.4g} V, not from one rail to the other")
            edge = "rise" if end == 1 else "fall"
            if output_edge is None:
                output_edge = edge
            elif edge != output_edge:
                raise CharacterisationError(f"{where}: {arc.output} makes a {edge}, "
                                       f"the grid's first point a {output_edge}")

            # delay and slew
            delay[row][column] = point["t_mid"] - point["t_in"]
            if edge == "rise":
                slew[row][column] = point["t_high"] - point["t_low"]
            else:
                slew[row][column] = point["t_low"] - point["t_high"]
            if slew[row][column] <= 0:
                raise CharacterisationError(f"{where}: {arc.output} last crosses 20 % and 80 % in the wrong "
                                       f"order for a {edge}, so it is not monotonic")
    return output_edge, delay, slew


def write_json(path, data):
    return write_whole(path, json.dumps(data, indent=2) + "\n")


def write_table(table):
    return write_json(table.folder / TABLE_FILE, table.as_json())


# JOB

def job_folder(root, cell, corner, arc):
    return Path(root) / cell / corner / arc.name


def characterize(netlist, cell, corner_name, arc, slews, loads, pdk_root, root=ROOT, limits=LIMITS):
    slews, loads = [float(value) for value in slews], [float(value) for value in loads]
    corner = read_corner(corner_name, limits)
    subcircuit = read_netlist(netlist, cell)
    check_arc(arc, subcircuit)
    check_grid(slews, loads)

    # A failed rerun must not leave the previous table in place.
    folder = job_folder(root, subcircuit.name, corner.name, arc)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / TABLE_FILE).unlink(missing_ok=True)

    deck = write_deck(subcircuit, corner, arc, slews, loads, folder, pdk_root)
    log = ngspice.run_deck(deck, pdk_root)
    points = read_points(folder / MEASURES_FILE, log, slews, loads)
    ngspice.check_log(deck, log)

    output_edge, delay, slew = tables(points, corner, arc, slews, loads)
    table = Table(subcircuit.name, corner, arc, slews, loads, output_edge, delay, slew, folder)
    write_table(table)
    return table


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
    functions = read_functions(functions_file, cell)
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
    return {port: largest(entries)[1] for port, entries in figures.items()}, figures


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


# ENERGY

@dataclass
class EnergyCase:
    related: str
    output: str
    sides: dict[str, int]
    load: float  # F on the output, 0 for the twin that shows whether the supply charges the load
    case: Instance


def energy_cases(subcircuit, functions, corner, slew, load):
    cases = []
    for output, function in functions.outputs.items():
        for related in functions.inputs:
            sides = [port for port in functions.inputs if port != related]
            for state in states(sides):
                if not sensitive(function, related, state):
                    continue
                for farads in (load, 0.0):
                    drives = {related: pulse(corner.vdd, slew)}
                    drives.update({port: level(bit, corner.vdd) for port, bit in state.items()})
                    label = " ".join([f"{related} to {output}", *(f"{port}={bit}" for port, bit in state.items()),
                                      f"{farads * 1e15:g} fF"])
                    case = instance(subcircuit, len(cases), label, drives, {output: farads})
                    cases.append(EnergyCase(related, output, state, farads, case))
    return cases


def energy_measures(cases):
    names, measures = [], []
    for energy in cases:
        index = energy.case.index
        supply = f"VSUPPLY_{index}"
        node = energy.case.nodes[energy.output]
        for edge, (begin, end) in measure_windows().items():
            group = {f"qdd_{index}_{edge}": f"integ i({supply}) from={begin:.9g} to={end:.9g}",
                     f"idd_{index}_{edge}": f"find i({supply}) at={end - STEP:.9g}",
                     f"vbegin_{index}_{edge}": f"find v({node}) at={begin:.9g}",
                     f"vend_{index}_{edge}": f"find v({node}) at={end - STEP:.9g}"}
            for name, measure in group.items():
                names.append(name)
                measures.append(f"meas tran {name} {measure}")
    return names, measures


def measure_energy(subcircuit, functions, corner, slew, load, folder, pdk_root):
    cases = energy_cases(subcircuit, functions, corner, slew, load)
    names, measures = energy_measures(cases)
    lines = deck_lines(subcircuit, corner, "switching energy", [energy.case for energy in cases],
                       transient_control(names, measures, "energy.txt"), pdk_root)
    found = simulate_measures(folder, "energy", lines, names, pdk_root)

    vdd = corner.vdd
    window = MEASURE_SETTLE

    # charge from VDD over the window, less the leakage that the settled state draws over it
    def drawn(index, edge):
        return -found[f"qdd_{index}_{edge}"] + found[f"idd_{index}_{edge}"] * window

    # each loaded case is followed by its unloaded twin
    figures = {}
    for loaded, twin in zip(cases[0::2], cases[1::2]):
        function = functions.outputs[loaded.output]
        for edge in EDGES:
            arc = Arc(loaded.related, loaded.output, edge, loaded.sides)
            expected = output_edge(function, arc)
            for energy in (loaded, twin):
                index = energy.case.index
                begin = rail(found[f"vbegin_{index}_{edge}"], vdd)
                end = rail(found[f"vend_{index}_{edge}"], vdd)
                if (begin, end) != ((0, 1) if expected == "rise" else (1, 0)):
                    raise CharacterisationError(
                        f"{subcircuit.name} {corner.name} {energy.case.label}, {arc.related} {edge}: "
                        f"{arc.output} goes from {found[f'vbegin_{index}_{edge}']:.4g} V to "
                        f"{found[f'vend_{index}_{edge}']:.4g} V, its function makes a {expected}")

            # The supply charges the load where loading the output raises the supply's charge by
            # more than half of C*VDD; a pass output is charged by the input source instead.
            joules = vdd * drawn(loaded.case.index, edge)
            extra = drawn(loaded.case.index, edge) - drawn(twin.case.index, edge)
            if expected == "rise" and extra > 0.5 * loaded.load * vdd:
                joules -= loaded.load * vdd ** 2
            entries = figures.setdefault(arc.related, {}).setdefault(arc.output, {}).setdefault(expected, [])
            entries.append(((loaded.sides, edge), joules))

    energy = {related: {output: {edge: largest(entries)[1] for edge, entries in sorted(edges.items())}
                        for output, edges in outputs.items()}
              for related, outputs in figures.items()}
    return energy, figures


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

    # a tie cell has no input to charge or switch, so it has leakage alone
    capacitance, energy = {}, {}
    if functions.inputs:
        capacitance, _ = measure_capacitance(subcircuit, functions, corner, slew, lightest_load, folder, pdk_root)
        energy, _ = measure_energy(subcircuit, functions, corner, slew, lightest_load, folder, pdk_root)
    leakage = measure_leakage(subcircuit, functions, corner, folder, pdk_root)

    pins = {
        "cell": subcircuit.name,
        "corner": {"name": corner.name, "section": corner.section, "vdd": corner.vdd,
                   "temperature": corner.temperature},
        "capacitance_f": capacitance,
        "leakage_w": leakage,
        "energy_j": energy,
        "energy_slew_s": slew,
        "energy_load_f": lightest_load,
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
                                                 "or with --measure its pin capacitance, leakage and energy.")
    parser.add_argument("netlist", type=Path, help="netlist written by signoff extract")
    parser.add_argument("cell")
    parser.add_argument("corner", help="name of a [[corner]] in the limits file")
    parser.add_argument("--measure", action="store_true", help="pin measures instead of a timing arc")
    parser.add_argument("--related", help="input pin that switches")
    parser.add_argument("--output", help="output pin that is measured and loaded")
    parser.add_argument("--edge", choices=EDGES, help="edge of the related input")
    parser.add_argument("--side", action="append", default=[], metavar="PORT=BIT", help="held input")
    parser.add_argument("--other-output", action="append", default=[], metavar="PORT", help="left unloaded")
    parser.add_argument("--slews", help=f"{GRID} input slews in s, 20 to 80 %%, comma-separated")
    parser.add_argument("--loads", help=f"{GRID} loads in F, comma-separated")
    parser.add_argument("--slew", type=float, help="input slew in s of the pin measures, 20 to 80 %%")
    parser.add_argument("--lightest-load", type=float, help="lightest table load in F, on every output")
    parser.add_argument("--functions", type=Path, default=FUNCTIONS)
    parser.add_argument("--root", type=Path, default=ROOT)
    parser.add_argument("--limits", type=Path, default=LIMITS)
    options = parser.parse_args(argv)

    needed = ("slew", "lightest_load") if options.measure else ("related", "output", "edge", "slews", "loads")
    missing = [f"--{name.replace('_', '-')}" for name in needed if getattr(options, name) is None]
    if missing:
        parser.error(f"{' '.join(missing)} required {'with' if options.measure else 'without'} --measure")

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
        arc = Arc(options.related, options.output, options.edge, side_bits(options.side),
                  tuple(options.other_output))
        table = characterize(options.netlist, options.cell, options.corner, arc,
                             values(options.slews, "--slews"), values(options.loads, "--loads"),
                             pdk_root, options.root, options.limits)
    except ngspice.SpiceError as error:
        print(f"characterize: {error}", file=sys.stderr)
        return 1
    print(f"{table.folder / TABLE_FILE}: {table.output_edge} on {arc.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
