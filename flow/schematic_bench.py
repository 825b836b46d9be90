import itertools
import re
from dataclasses import dataclass, field
from pathlib import Path

import ngspice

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


class BenchError(ngspice.SpiceError):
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

def read_cdl(path):
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"{path}: cannot read the cell's CDL: {error}") from None

    def fail(line, message):
        raise BenchError(f"{path}:{line}: {message}")

    statements = ngspice.spice_statements(text, path)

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
    return [f"* {title}", f".lib {ngspice.kit_file(pdk_root, ngspice.MODEL_LIBRARY)} {CORNER}", f".temp {TEMPERATURE}", ""]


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
    return ngspice.save_deck(lines + print_lines(names, LEVELS_FILE), folder, f"{cell.name}.sp", LEVELS_FILE)


# print keeps eight digits where echo rounds to six
def print_lines(names, results):
    lines = ["set numdgt=8"]
    for number, name in enumerate(names):
        lines.append(f"print {name} {'>' if number == 0 else '>>'} {results}")
    return lines + [".endc", ".end", ""]


# LEVEL PARSING

def read_levels(path, outputs, count):
    ports = {port.lower(): port for port in outputs}
    levels = [{} for _ in range(count)]
    for number, match, volts in ngspice.printed_values(path, r"m_(\w+)_(\d+)", "value", "output levels"):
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
    ngspice.run(deck, pdk_root)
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
