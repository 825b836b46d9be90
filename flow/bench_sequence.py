import argparse
import sys
from pathlib import Path

from whole_file import write_whole

INPUTS = ("A", "B", "CI")  # code bits, most significant first
CODES = 1 << len(INPUTS)
VECTOR = 10e-9  # s, 100 MHz
EDGE = 20e-12  # s
SEQUENCE_FILE = Path("benches/sequence.inc")
PACING_FILE = Path("benches/pacing.inc")

# Through the first PACE_WINDOW of each vector two sources drive PACE_CAPACITANCE in quadrature,
# so ngspice's truncation error on their charge holds the step near PACE_PERIOD / 8 there at its
# default tolerances. Nothing holds it through the settled rest of the vector but the decks' own
# largest step (500 ps), so bench_figures checks the step at every crossing and the settling at
# every sample.
PACE_PERIOD = 80e-12  # s
PACE_WINDOW = 1.28e-9  # s, 16 whole periods, so both sources are zero at either end
PACE_CAPACITANCE = 1e-12  # F


# every ordered pair of distinct codes once, as an Eulerian circuit of the complete directed
# graph (Hierholzer's walk, taking the lowest unused successor first)
def eulerian_codes():
    unused = {code: [other for other in range(CODES) if other != code] for code in range(CODES)}
    stack = [0]
    circuit = []
    while stack:
        code = stack[-1]
        if unused[code]:
            stack.append(unused[code].pop(0))
        else:
            circuit.append(stack.pop())
    return circuit[::-1]


def bits(code):
    return {name: (code >> (len(INPUTS) - 1 - index)) & 1 for index, name in enumerate(INPUTS)}


def full_adder(code):
    values = bits(code)
    total = values["A"] + values["B"] + values["CI"]
    return {"S": total & 1, "CO": total >> 1}


def code_text(code):
    return format(code, f"0{len(INPUTS)}b")


def seconds(value):
    return f"{value * 1e9:.2f}n"


# one source a bit; the level holds through its vector and moves in the first EDGE of the next
def pwl_points(codes, name):
    levels = [bits(code)[name] for code in codes]
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            start = index * VECTOR
            points.append((start, levels[index - 1]))
            points.append((start + EDGE, levels[index]))
    return points


def pace_lines():
    periods = PACE_WINDOW / PACE_PERIOD
    if abs(periods - round(periods)) > 1e-9:
        raise SequenceError(f"pacing window of {PACE_WINDOW * 1e9:g} ns is not a whole number of "
                            f"{PACE_PERIOD * 1e12:g} ps periods")
    phase = f"(time - floor(time / {VECTOR * 1e9:g}n) * {VECTOR * 1e9:g}n)"
    inside = f"{phase} < {PACE_WINDOW * 1e9:g}n"
    angle = f"2 * pi * {phase} / {PACE_PERIOD * 1e12:g}p"
    capacitance = f"{PACE_CAPACITANCE * 1e12:g}p"
    return [
        "* Step pacing of the paper and fanout benches, written by flow/bench_sequence.py;",
        "* edit the generator, not this file.",
        f"* at ngspice's default tolerances, truncation error on these two capacitors holds the step near "
        f"{PACE_PERIOD / 8 * 1e12:g} ps",
        f"* for the first {PACE_WINDOW * 1e9:g} ns of each {VECTOR * 1e9:g} ns vector; nothing else connects "
        "to their nodes",
        f"BPACE_SIN pace_sin 0 V = ({inside}) ? sin({angle}) : 0",
        f"CPACE_SIN pace_sin 0 {capacitance}",
        f"BPACE_COS pace_cos 0 V = ({inside}) ? 1 - cos({angle}) : 0",
        f"CPACE_COS pace_cos 0 {capacitance}",
    ]


def deck_lines(codes):
    lines = [
        "* The input sequence of the paper and fanout benches, written by flow/bench_sequence.py;",
        "* edit the generator, not this file.",
        f"* {len(codes)} vectors of {VECTOR * 1e9:g} ns with {EDGE * 1e12:g} ps edges, each code "
        + "holds " + ", ".join(INPUTS) + " from its most significant bit",
        "* codes: " + " ".join(code_text(code) for code in codes),
    ]
    for name in INPUTS:
        lines.append(f"VSEQ_{name} seq_{name.lower()} 0 pwl(")
        for time, level in pwl_points(codes, name):
            value = "{vdd}" if level else "0"
            lines.append(f"+ {seconds(time)} {value}")
        lines.append("+ )")
    return lines


# CODES LINE OF A WRITTEN FILE

class SequenceError(Exception):
    pass


def read_codes(path):
    path = Path(path)
    if not path.is_file():
        raise SequenceError(f"{path}: sequence file not found")
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if line.startswith("* codes:"):
            words = line.split(":", 1)[1].split()
            if not words:
                raise SequenceError(f"{path}:{number}: codes line holds no code")
            codes = []
            for word in words:
                if len(word) != len(INPUTS) or set(word) - {"0", "1"}:
                    raise SequenceError(f"{path}:{number}: '{word}' is not a code of "
                                        f"{len(INPUTS)} bits")
                codes.append(int(word, 2))
            return codes
    raise SequenceError(f"{path}: no '* codes:' line")


def main():
    parser = argparse.ArgumentParser(description="Write the bench input sequence.")
    parser.add_argument("--output", type=Path, default=SEQUENCE_FILE)
    parser.add_argument("--pacing", type=Path, default=PACING_FILE)
    arguments = parser.parse_args()
    try:
        pacing = "\n".join(pace_lines()) + "\n"
    except SequenceError as error:
        print(f"bench_sequence: {error}", file=sys.stderr)
        return 1
    write_whole(arguments.output, "\n".join(deck_lines(eulerian_codes())) + "\n")
    write_whole(arguments.pacing, pacing)
    return 0


if __name__ == "__main__":
    sys.exit(main())
