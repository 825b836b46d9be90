import itertools
import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

KIT = "ihp-sg13g2"
MODEL_LIBRARY = "libs.tech/ngspice/models/cornerMOSlv.lib"
SPICEINIT = "libs.tech/ngspice/.spiceinit"

CORNER = "mos_tt"
TEMPERATURE = 25  # C
VDD = 1.2  # V
HIGH = 0.95  # of VDD, least logic high
LOW = 0.05  # of VDD, most logic low
HOLD = 2e-9  # s per input code
EDGE = 20e-12  # s, input rise and fall
STEP = 20e-12  # s, largest time step
LOAD = 1e-15  # F on every output

SUPPLIES = {"VDD": VDD, "VSS": 0.0}
LEVELS_FILE = "levels.txt"


class BenchError(Exception):
    pass


@dataclass
class Device:
    name: str
    nodes: list[str]  # drain, gate, source, bulk
    model: str
    parameters: list[str]
    line: int


@dataclass
class Cell:
    name: str
    path: Path
    ports: list[str]
    directions: dict[str, str]
    devices: list[Device] = field(default_factory=list)

    def ports_of(self, direction):
        return [port for port in self.ports if self.directions[port] == direction]

    @property
    def inputs(self):
        return self.ports_of("I")

    @property
    def outputs(self):
        return self.ports_of("O")

    @property
    def supplies(self):
        return self.ports_of("B")


@dataclass
class Row:
    code: dict[str, int]
    volts: dict[str, float]
    read: dict[str, int | None]  # None between the low and high limits
    expected: dict[str, int]

    @property
    def matches(self):
        return all(self.read[port] == self.expected[port] for port in self.expected)


@dataclass
class Report:
    cell: str
    order: list[str]
    rows: list[Row]

    @property
    def mismatches(self):
        found = []
        for row in self.rows:
            for port, want in row.expected.items():
                if row.read[port] != want:
                    got = "undefined" if row.read[port] is None else row.read[port]
                    found.append(f"{self.cell} {code_text(self.order, row.code)}: {port} = "
                                 f"{row.volts[port] * 1e3:.3f} mV reads {got}, expected {want}")
        return found

    def table(self):
        lines = [f"{self.cell}: high >= {HIGH * VDD * 1e3:.0f} mV, low <= {LOW * VDD * 1e3:.0f} mV"]
        for row in self.rows:
            outputs = []
            for port, want in row.expected.items():
                got = "x" if row.read[port] is None else row.read[port]
                outputs.append(f"{port} = {row.volts[port] * 1e3:9.3f} mV ({got}, expected {want})")
            verdict = "ok" if row.matches else "MISMATCH"
            lines.append(f"  {code_text(self.order, row.code)}  {'  '.join(outputs)}  {verdict}")
        return "\n".join(lines)


def code_text(order, code):
    return " ".join(f"{port}={code[port]}" for port in order)


# CDL READING

def spice_statements(text, path, comments=True):
    """Lines of a SPICE file with their continuations joined, each with its first line number."""
    statements = []
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line or (not comments and line.startswith("*")):
            continue
        if line.startswith("+"):
            if not statements:
                raise BenchError(f"{path}:{number}: continuation line with nothing to continue")
            statements[-1][1] += " " + line[1:]
        else:
            statements.append([number, line])
    return statements


def read_cdl(path):
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"{path}: cannot read the cell's CDL: {error}") from None

    def fail(line, message):
        raise BenchError(f"{path}:{line}: {message}")

    statements = spice_statements(text, path)

    name = None
    ports = []
    directions = {}
    devices = []
    inside = ended = False
    for number, statement in statements:
        words = statement.split()
        head = words[0].lower()

        if head == "*.pininfo":
            for entry in words[1:]:
                match = re.fullmatch(r"([^:]+):([IOB])", entry)
                if not match:
                    fail(number, f"garbled *.PININFO entry '{entry}'")
                directions[match.group(1)] = match.group(2)
            continue
        if head.startswith("*"):
            continue

        if head == ".subckt":
            if inside or ended:
                fail(number, "only one .SUBCKT is allowed in a cell's CDL")
            if len(words) < 2:
                fail(number, ".SUBCKT without a name")
            if any("=" in word for word in words[2:]):
                fail(number, "parameters on .SUBCKT are not supported")
            name, ports = words[1], words[2:]
            inside = True
            continue
        if head == ".ends":
            if not inside:
                fail(number, ".ENDS without .SUBCKT")
            inside, ended = False, True
            continue

        if not inside:
            fail(number, f"statement outside .SUBCKT: '{statement}'")
        if not head.startswith("m"):
            fail(number, f"only MOS devices are supported, not '{words[0]}'")
        if len(words) < 6 or any("=" in word for word in words[1:6]):
            fail(number, f"device {words[0]} needs drain, gate, source, bulk and a model")
        for parameter in words[6:]:
            if not re.fullmatch(r"[A-Za-z_]\w*=\S+", parameter):
                fail(number, f"garbled parameter '{parameter}' on device {words[0]}")
        if any(device.name.lower() == head for device in devices):
            fail(number, f"device {words[0]} appears twice")
        devices.append(Device(words[0], words[1:5], words[5], words[6:], number))

    if inside:
        raise BenchError(f"{path}: .SUBCKT {name} has no .ENDS")
    if not ended:
        raise BenchError(f"{path}: no .SUBCKT found")
    for port in directions:
        if port not in ports:
            raise BenchError(f"{path}: *.PININFO names {port}, which is no port")
    for port in ports:
        if port not in directions:
            raise BenchError(f"{path}: port {port} has no *.PININFO direction")
    return Cell(name, path, ports, directions, devices)


# INPUT CODES

def input_codes(cell, order=None):
    order = list(order or cell.inputs)
    if sorted(order) != sorted(cell.inputs):
        raise BenchError(f"{cell.name}: code order {' '.join(order)} does not name the inputs "
                         f"{' '.join(cell.inputs)} once each")
    return order, [dict(zip(order, bits)) for bits in itertools.product((0, 1), repeat=len(order))]


# DECK WRITING

def kit_file(pdk_root, relative):
    path = Path(pdk_root) / KIT / relative
    if not path.is_file():
        raise BenchError(f"{path}: kit file not found")
    return path


def measure_name(port, index):
    return f"m_{port.lower()}_{index}"


def source_waveform(port, codes):
    points = [(0.0, codes[0][port] * VDD)]
    for index in range(1, len(codes)):
        start = index * HOLD
        points.append((start, codes[index - 1][port] * VDD))
        points.append((start + EDGE, codes[index][port] * VDD))
    return "PWL(" + " ".join(f"{time:.6g} {volts:.6g}" for time, volts in points) + ")"


def deck_header(title, pdk_root):
    return [f"* {title}", f".lib {kit_file(pdk_root, MODEL_LIBRARY)} {CORNER}", f".temp {TEMPERATURE}", ""]


# The kit's MOS models are subcircuits, so every CDL device becomes an X instance.
def subcircuit_lines(cell):
    lines = [f".SUBCKT {cell.name} {' '.join(cell.ports)}"]
    for device in cell.devices:
        lines.append(f"X{device.name} {' '.join(device.nodes)} {device.model} {' '.join(device.parameters)}")
    return lines + [".ENDS", ""]


def write_deck(cell, codes, folder, pdk_root):
    if not cell.inputs or not cell.outputs:
        raise BenchError(f"{cell.path}: {cell.name} needs at least one input and one output port")
    for port in cell.supplies:
        if port not in SUPPLIES:
            raise BenchError(f"{cell.path}: no supply voltage is known for port {port}")

    stop = len(codes) * HOLD
    lines = deck_header(f"{cell.name} schematic truth table", pdk_root) + subcircuit_lines(cell)
    lines.append(f"XDUT {' '.join(cell.ports)} {cell.name}")
    for port in cell.supplies:
        lines.append(f"VSUPPLY_{port} {port} 0 {SUPPLIES[port]:g}")
    for port in cell.inputs:
        lines.append(f"VIN_{port} {port} 0 {source_waveform(port, codes)}")
    for port in cell.outputs:
        lines.append(f"CLOAD_{port} {port} 0 {LOAD:g}")
    lines.append("")

    lines += [".control", "set num_threads=1", f"tran {STEP:g} {stop:g} 0 {STEP:g}"]
    for index in range(len(codes)):
        sample = (index + 1) * HOLD - STEP
        for port in cell.outputs:
            lines.append(f"meas tran {measure_name(port, index)} find v({port}) at={sample:.6g}")
    names = [measure_name(port, index) for index in range(len(codes)) for port in cell.outputs]
    return save_deck(lines + print_lines(names, LEVELS_FILE), folder, f"{cell.name}.sp", LEVELS_FILE)


# print keeps eight digits where echo rounds to six
def print_lines(names, results):
    lines = ["set numdgt=8"]
    for number, name in enumerate(names):
        lines.append(f"print {name} {'>' if number == 0 else '>>'} {results}")
    return lines + [".endc", ".end", ""]


def save_deck(lines, folder, name, results):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / name
    deck.write_text("\n".join(lines))
    (folder / results).unlink(missing_ok=True)
    return deck


# NGSPICE RUNNING

# the whole file or nothing: a failed write leaves no part of it behind
def write_whole(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    try:
        partial.write_text(text)
        os.replace(partial, path)
    finally:
        partial.unlink(missing_ok=True)
    return path


# runs the deck and keeps its log; a measure that failed is left to check_log, so that the
# caller can first name the missing point
def run_deck(deck, pdk_root):
    deck = Path(deck)
    program = shutil.which("ngspice")
    if not program:
        raise BenchError("ngspice is not on PATH")

    # ngspice reads .spiceinit from its working folder, and the kit's copy loads the PSP model.
    shutil.copyfile(kit_file(pdk_root, SPICEINIT), deck.parent / ".spiceinit")
    environment = dict(os.environ, PDK=KIT, PDK_ROOT=str(pdk_root))
    result = subprocess.run([program, "-b", deck.name], cwd=deck.parent, env=environment,
                            capture_output=True, text=True)

    log = deck.with_suffix(".log")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{deck}: ngspice exited with status {result.returncode}, see {log}")
    return log


# A failed measurement leaves the exit status at 0, so its error lines are looked for.
def check_log(deck, log):
    lines = Path(log).read_text().splitlines()
    errors = list(dict.fromkeys(line.strip() for line in lines if re.match(r"\s*error\b", line, re.I)))
    if errors:
        raise BenchError(f"{deck}: ngspice reported errors, see {log}: " + "; ".join(errors))


def run_ngspice(deck, pdk_root):
    log = run_deck(deck, pdk_root)
    check_log(deck, log)
    return log


# LEVEL PARSING

# each line that ngspice's print wrote, as its number, the name's match and the value
def printed_values(path, pattern, what, missing):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: ngspice wrote no {missing}")
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        match = re.fullmatch(rf"\s*{pattern}\s*=\s*(\S+)\s*", line)
        try:
            value = float(match.group(match.lastindex)) if match else None
        except ValueError:
            value = None
        if value is None:
            raise BenchError(f"{path}:{number}: unparsed {what} line '{line}'")
        if not math.isfinite(value):
            raise BenchError(f"{path}:{number}: {what} is not a number '{line}'")
        yield number, match, value


def read_levels(path, outputs, count):
    ports = {port.lower(): port for port in outputs}
    levels = [{} for _ in range(count)]
    for number, match, volts in printed_values(path, r"m_(\w+)_(\d+)", "value", "output levels"):
        port, index = ports.get(match.group(1).lower()), int(match.group(2))
        if port is None or index >= count:
            raise BenchError(f"{path}:{number}: no output {match.group(1)} or code {index} in this bench")
        if port in levels[index]:
            raise BenchError(f"{path}:{number}: {port} of code {index} given twice")
        levels[index][port] = volts

    for index, measured in enumerate(levels):
        for port in outputs:
            if port not in measured:
                raise BenchError(f"{path}: no measurement of {port} for code {index}")
    return levels


# SIMULATION AND CHECK

def simulate(cell, codes, folder, pdk_root):
    deck = write_deck(cell, codes, folder, pdk_root)
    run_ngspice(deck, pdk_root)
    return read_levels(deck.parent / LEVELS_FILE, cell.outputs, len(codes))


def logic_level(volts):
    if volts >= HIGH * VDD:
        return 1
    if volts <= LOW * VDD:
        return 0
    return None


def check(cell, order, codes, levels, function):
    rows = []
    for code, volts in zip(codes, levels, strict=True):
        expected = function(dict(code))
        if sorted(expected) != sorted(cell.outputs):
            raise BenchError(f"{cell.name}: the expected function gives {' '.join(sorted(expected))}, "
                             f"the cell has outputs {' '.join(cell.outputs)}")
        expected = {port: int(expected[port]) for port in cell.outputs}
        read = {port: logic_level(volts[port]) for port in cell.outputs}
        rows.append(Row(code, volts, read, expected))
    return Report(cell.name, order, rows)
