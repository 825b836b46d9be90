import itertools
from dataclasses import dataclass

import ngspice
import schematic_bench as bench

START = 0.5e-9  # s, first edge
SETTLE = 2e-9  # s from one edge to the next
STEP = 1e-12  # s, largest time step
EDGES = ("rise", "fall")
SWING = {"rise": bench.VDD, "fall": -bench.VDD}  # V across each edge
CHARGES_FILE = "charges.txt"


@dataclass
class Case:
    label: str
    lines: list[str]
    sides: dict[str, int]
    loads: dict[str, float]  # F on each output


@dataclass
class Result:
    case: Case
    capacitance: dict[str, float]  # F for each edge


# CASES

def drive_node(index):
    return f"DRIVE_{index}"


def capacitor_case(index, capacitance):
    lines = [f"CREF_{index} {drive_node(index)} 0 {capacitance:g}"]
    return Case(f"bare {capacitance * 1e15:g} fF", lines, {}, {})


def cell_case(cell, driven, index, sides, loads):
    nodes = []
    for port in cell.ports:
        if port == driven:
            nodes.append(drive_node(index))
        elif port in cell.supplies:
            nodes.append(port)
        else:
            nodes.append(f"{port}_{index}")

    lines = [f"XDUT_{index} {' '.join(nodes)} {cell.name}"]
    for port, bit in sides.items():
        lines.append(f"VSIDE_{index}_{port} {port}_{index} 0 {bit * bench.VDD:g}")
    for port, farads in loads.items():
        lines.append(f"CLOAD_{index}_{port} {port}_{index} 0 {farads:g}")

    label = " ".join(f"{port}={bit}" for port, bit in sides.items())
    return Case(label, lines, dict(sides), dict(loads))


def cell_cases(cell, driven, load_sets):
    if driven not in cell.inputs:
        raise bench.BenchError(f"{cell.path}: {driven} is no input of {cell.name}")
    for port in cell.supplies:
        if port not in bench.SUPPLIES:
            raise bench.BenchError(f"{cell.path}: no supply voltage is known for port {port}")

    sides = [port for port in cell.inputs if port != driven]
    cases = []
    for loads in load_sets:
        if sorted(loads) != sorted(cell.outputs):
            raise bench.BenchError(f"{cell.name}: loads are given for {' '.join(sorted(loads))}, "
                                   f"the cell has outputs {' '.join(cell.outputs)}")
        for bits in itertools.product((0, 1), repeat=len(sides)):
            cases.append(cell_case(cell, driven, len(cases), dict(zip(sides, bits)), loads))
    return cases


# DECK WRITING

def ramp():
    points = [
        (0.0, 0.0),
        (START, 0.0),
        (START + bench.EDGE, bench.VDD),
        (START + SETTLE, bench.VDD),
        (START + SETTLE + bench.EDGE, 0.0),
    ]
    return "PWL(" + " ".join(f"{time:.6g} {volts:.6g}" for time, volts in points) + ")"


def windows():
    return {"rise": (START, START + SETTLE), "fall": (START + SETTLE, START + 2 * SETTLE)}


def measure_name(index, edge):
    return f"q_{index}_{edge}"


def write_deck(title, cases, folder, pdk_root, cell=None):
    lines = bench.deck_header(title, pdk_root)
    if cell is not None:
        lines += bench.subcircuit_lines(cell)
        for port in cell.supplies:
            lines.append(f"VSUPPLY_{port} {port} 0 {bench.SUPPLIES[port]:g}")
        lines.append("")

    for index, case in enumerate(cases):
        lines.append(f"* CASE {index}, {case.label}")
        lines.append(f"VDRIVE_{index} {drive_node(index)} 0 {ramp()}")
        lines += case.lines
        lines.append("")

    stop = START + 2 * SETTLE
    lines += [".control", "set num_threads=1", f"tran {STEP:g} {stop:g} 0 {STEP:g}"]
    for index in range(len(cases)):
        for edge, (begin, end) in windows().items():
            lines.append(f"meas tran {measure_name(index, edge)} integ i(VDRIVE_{index}) "
                         f"from={begin:.6g} to={end:.6g}")
    names = [measure_name(index, edge) for index in range(len(cases)) for edge in EDGES]
    name = cell.name if cell is not None else "reference"
    return ngspice.save_deck(lines + bench.print_lines(names, CHARGES_FILE), folder, f"{name}_charge.sp", CHARGES_FILE)


# CHARGE PARSING

def read_charges(path, count):
    charges = [{} for _ in range(count)]
    for number, match, coulombs in ngspice.printed_values(path, r"q_(\d+)_(rise|fall)", "charge", "charges"):
        index, edge = int(match.group(1)), match.group(2)
        if index >= count:
            raise bench.BenchError(f"{path}:{number}: no case {index} in this deck")
        if edge in charges[index]:
            raise bench.BenchError(f"{path}:{number}: {edge} of case {index} given twice")
        charges[index][edge] = coulombs

    for index, measured in enumerate(charges):
        for edge in EDGES:
            if edge not in measured:
                raise bench.BenchError(f"{path}: no {edge} charge for case {index}")
    return charges


# SIMULATION

def simulate(title, cases, folder, pdk_root, cell=None):
    deck = write_deck(title, cases, folder, pdk_root, cell)
    ngspice.run(deck, pdk_root)
    charges = read_charges(deck.parent / CHARGES_FILE, len(cases))

    # ngspice gives a source's current as flowing into its positive terminal, so the charge
    # delivered to the circuit is the negative of the integral.
    results = []
    for case, measured in zip(cases, charges, strict=True):
        capacitance = {edge: -measured[edge] / SWING[edge] for edge in EDGES}
        results.append(Result(case, capacitance))
    return results


def reference(capacitance, folder, pdk_root):
    cases = [capacitor_case(0, capacitance)]
    return simulate(f"bare {capacitance * 1e15:g} fF capacitor charge", cases, folder, pdk_root)[0]


def cell_charge(path, driven, load_sets, folder, pdk_root):
    cell = bench.read_cdl(path)
    cases = cell_cases(cell, driven, load_sets)
    return simulate(f"{cell.name} charge drawn by {driven}", cases, folder, pdk_root, cell)


# REPORT

def table(results, outputs):
    header = ["side state"] + [f"{port} load" for port in outputs] + [f"{edge} fF" for edge in EDGES]
    lines = ["  ".join(f"{word:>10}" for word in header)]
    for result in results:
        words = [result.case.label]
        words += [f"{result.case.loads[port] * 1e15:g} fF" for port in outputs]
        words += [f"{result.capacitance[edge] * 1e15:.3f}" for edge in EDGES]
        lines.append("  ".join(f"{word:>10}" for word in words))
    return "\n".join(lines)
