import argparse
import bisect
import math
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

import bench_sequence
from bench_sequence import INPUTS, VECTOR, full_adder

OUTPUTS = ("S", "CO")
THRESHOLD = 0.5  # of VDD, for delay and for the settled code
SAMPLE_BEFORE = 20e-12  # s before a vector's end, where levels are read
SUPPLY = "v(vdd_dut)"
CURRENTS = {"i(vdut)": 1, "i(vbuf)": 1, "i(vref)": -1}  # adder, loaded buffers, less the unloaded
FANOUTS = (4, 8, 16)
CARRY_IN, CARRY_OUT = "v(ci0)", "v(co)"
CARRY_EDGES = 4  # CI0 rises and falls under each of two propagate patterns

# Every crossing that sets a delay must lie in a simulator step of at most CROSSING_STEP, and
# every sampled level must have moved less than SETTLED of VDD over the SETTLE_SPAN before it.
# Both hold the figures to the step whatever sets it (pacing, tolerances, a slower cell).
CROSSING_STEP = 20e-12  # s
SETTLED = 1e-4  # of VDD
SETTLE_SPAN = 500e-12  # s, the decks' largest step


class FiguresError(Exception):
    pass


# DATA FILE

@dataclass
class Waveforms:
    path: Path
    times: list[float]
    columns: dict[str, list[float]]

    def column(self, name):
        if name not in self.columns:
            raise FiguresError(f"{self.path}: no column {name}")
        return self.columns[name]

    def value_at(self, name, time):
        values = self.column(name)
        index = bisect.bisect_left(self.times, time)
        if index == 0:
            return values[0]
        if index >= len(self.times):
            return values[-1]
        return interpolate(self.times[index - 1], values[index - 1],
                           self.times[index], values[index], time)

    # the simulator step in which time lies
    def step_at(self, time):
        index = min(max(bisect.bisect_right(self.times, time), 1), len(self.times) - 1)
        return self.times[index] - self.times[index - 1]

    # times within [start, end) where the column passes level, linear between points
    def crossings(self, name, level, start, end):
        values = self.column(name)
        first = max(bisect.bisect_left(self.times, start), 1)
        last = bisect.bisect_left(self.times, end)
        found = []
        for index in range(first, min(last + 1, len(self.times))):
            before, after = values[index - 1] - level, values[index] - level
            if (before < 0) != (after < 0):
                time = self.times[index - 1] + (self.times[index] - self.times[index - 1]) * (
                    before / (before - after))
                if start <= time < end:
                    found.append(time)
        return found


def interpolate(time0, value0, time1, value1, time):
    if time1 == time0:
        return value1
    return value0 + (value1 - value0) * (time - time0) / (time1 - time0)


# ngspice wrdata with wr_singlescale and wr_vecnames: a header of names, then one row a time point
def read_waveforms(path):
    path = Path(path)
    if not path.is_file():
        raise FiguresError(f"{path}: waveform file not found")
    lines = path.read_text().splitlines()
    if not lines:
        raise FiguresError(f"{path}: empty waveform file")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise FiguresError(f"{path}:1: header does not start with 'time'")
    if len(set(names)) != len(names):
        raise FiguresError(f"{path}:1: a column name is repeated")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise FiguresError(f"{path}:{number}: {len(words)} values where the header names "
                               f"{len(names)}")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise FiguresError(f"{path}:{number}: a value is not a number") from None
        if not all(math.isfinite(value) for value in row):
            raise FiguresError(f"{path}:{number}: a value is not finite")
        if rows and row[0] <= rows[-1][0]:
            raise FiguresError(f"{path}:{number}: time does not increase")
        rows.append(row)
    if len(rows) < 2:
        raise FiguresError(f"{path}: fewer than two time points")

    columns = {name: [row[index] for row in rows] for index, name in enumerate(names)}
    return Waveforms(path, columns.pop("time"), columns)


# ONE ADDER

@dataclass
class AdderFigures:
    delays: dict[tuple[int, str], float] = field(default_factory=dict)  # s, by vector and output
    errors: list[int] = field(default_factory=list)  # vectors whose outputs settled wrong
    highs: list[float] = field(default_factory=list)  # V, sampled where the code holds a 1
    lows: list[float] = field(default_factory=list)

    @property
    def delay_max(self):
        return max(self.delays.values()) if self.delays else None


def node(name, suffix):
    return f"v({name.lower()}{suffix})"


def check_step(waveforms, name, time, index, where="vector"):
    step = waveforms.step_at(time)
    if step > CROSSING_STEP * (1 + 1e-6):
        raise FiguresError(f"{waveforms.path}: {name} crosses 50 % in {where} {index + 1} within a step of "
                           f"{step * 1e12:.1f} ps, more than {CROSSING_STEP * 1e12:g} ps")


def adder_figures(waveforms, codes, vdd, suffix=""):
    figures = AdderFigures()
    level = THRESHOLD * vdd
    end = waveforms.times[-1]
    if end < len(codes) * VECTOR - SAMPLE_BEFORE:
        raise FiguresError(f"{waveforms.path}: data end at {end * 1e9:.2f} ns, before the end "
                           f"of vector {len(codes)}")

    for index, code in enumerate(codes):
        start = index * VECTOR
        stop = start + VECTOR
        expected = full_adder(code)

        if index > 0:
            previous = codes[index - 1]
            changed = [name for name in INPUTS
                       if bench_sequence.bits(previous)[name] != bench_sequence.bits(code)[name]]
            starts = []
            for name in changed:
                crossing = waveforms.crossings(node(name, suffix), level, start, stop)
                if not crossing:
                    raise FiguresError(f"{waveforms.path}: input {name}{suffix} never crosses "
                                       f"50 % in vector {index + 1}")
                check_step(waveforms, f"input {name}{suffix}", crossing[0], index)
                starts.append(crossing[0])
            begin = min(starts)

            # an output that should switch and never crosses is left to the level at the end,
            # which is then on the wrong side unless a wrong vector before left it there
            for name in OUTPUTS:
                if full_adder(previous)[name] == expected[name]:
                    continue
                crossing = waveforms.crossings(node(name, suffix), level, start, stop)
                if crossing:
                    check_step(waveforms, f"{name}{suffix}", crossing[-1], index)
                    figures.delays[index + 1, name] = crossing[-1] - begin

        wrong = False
        for name in OUTPUTS:
            value = waveforms.value_at(node(name, suffix), stop - SAMPLE_BEFORE)
            moved = abs(value - waveforms.value_at(node(name, suffix), stop - SAMPLE_BEFORE - SETTLE_SPAN))
            if moved >= SETTLED * vdd:
                raise FiguresError(f"{waveforms.path}: {name}{suffix} moves {100 * moved / vdd:.4f} % of VDD "
                                   f"over the {SETTLE_SPAN * 1e12:g} ps before its sample in vector {index + 1}, "
                                   f"at least {100 * SETTLED:g} %")
            if expected[name]:
                figures.highs.append(value)
                wrong |= value < level
            else:
                figures.lows.append(value)
                wrong |= value >= level
        if wrong:
            figures.errors.append(index + 1)
    return figures


def supply_voltage(waveforms):
    return waveforms.column(SUPPLY)[0]


# charge from every supply, the unloaded buffers' taken off
def window_energy(waveforms, start, stop, vdd):
    current = [sum(sign * waveforms.column(name)[index] for name, sign in CURRENTS.items())
               for index in range(len(waveforms.times))]
    charge = 0.0
    times = waveforms.times
    for index in range(1, len(times)):
        left, right = max(times[index - 1], start), min(times[index], stop)
        if right <= left:
            continue
        charge += 0.5 * (interpolate(times[index - 1], current[index - 1], times[index],
                                     current[index], left)
                         + interpolate(times[index - 1], current[index - 1], times[index],
                                       current[index], right)) * (right - left)
    # a supply that delivers charge has a negative branch current
    return -charge * vdd


def transition_energy(waveforms, codes, vdd):
    return window_energy(waveforms, VECTOR, len(codes) * VECTOR, vdd) / (len(codes) - 1)


# BENCHES

def level_figures(figures_list, vdd):
    highs = [value for figures in figures_list for value in figures.highs]
    lows = [value for figures in figures_list for value in figures.lows]
    return {"high_min_pct": 100 * min(highs) / vdd, "low_max_pct": 100 * max(lows) / vdd}


def paper_figures(waveforms, codes):
    vdd = supply_voltage(waveforms)
    figures = adder_figures(waveforms, codes, vdd)
    if not figures.delays:
        raise FiguresError(f"{waveforms.path}: no output changed in any vector")
    energy = transition_energy(waveforms, codes, vdd)
    result = {
        "errors": len(figures.errors),
        "delay_max_ps": figures.delay_max * 1e12,
        "delay_mean_ps": sum(figures.delays.values()) / len(figures.delays) * 1e12,
    }
    result.update(level_figures([figures], vdd))
    result["energy_fj"] = energy * 1e15
    result["power_uw"] = energy / VECTOR * 1e6
    return result, figures.errors


# A load whose outputs settle wrong fails the run, because the fanout rows have no error count
# and the delays of its other vectors would flatter it.
def fanout_figures(waveforms, codes):
    vdd = supply_voltage(waveforms)
    result = {}
    loads = []
    for fanout in FANOUTS:
        figures = adder_figures(waveforms, codes, vdd, suffix=f"_fo{fanout}")
        if figures.errors:
            raise FiguresError(f"{waveforms.path}: at FO-{fanout} vectors "
                               + " ".join(str(index) for index in figures.errors)
                               + " settle wrong")
        result[f"delay_fo{fanout}_ps"] = figures.delay_max * 1e12
        loads.append(figures)
    result.update(level_figures(loads, vdd))
    return result, []


# CARRY CHAIN
# CI0 is toggled under propagate patterns, so CO follows it. Each CI0 edge runs to the next, and
# the chain's delay is the last CO crossing after the edge, its worst over every edge.

def carry_figures(waveforms, codes):
    vdd = supply_voltage(waveforms)
    level = THRESHOLD * vdd
    edges = waveforms.crossings(CARRY_IN, level, waveforms.times[0], waveforms.times[-1])
    if len(edges) != CARRY_EDGES:
        raise FiguresError(f"{waveforms.path}: CI0 crosses 50 % {len(edges)} times, not {CARRY_EDGES}")

    delays, highs, lows = [], [], []
    ends = edges[1:] + [waveforms.times[-1] + SAMPLE_BEFORE]
    for index, (edge, end) in enumerate(zip(edges, ends)):
        if end - edge <= SETTLE_SPAN + SAMPLE_BEFORE:
            raise FiguresError(f"{waveforms.path}: CI0 edge {index + 1} is followed within "
                               f"{(end - edge) * 1e12:.0f} ps, too soon to sample CO")
        check_step(waveforms, "input CI0", edge, index, "CI0 edge")
        crossings = waveforms.crossings(CARRY_OUT, level, edge, end)
        if not crossings:
            raise FiguresError(f"{waveforms.path}: CO never crosses 50 % after CI0 edge {index + 1}")
        check_step(waveforms, "CO", crossings[-1], index, "the window of CI0 edge")
        delays.append(crossings[-1] - edge)

        sample = end - SAMPLE_BEFORE
        value = waveforms.value_at(CARRY_OUT, sample)
        moved = abs(value - waveforms.value_at(CARRY_OUT, sample - SETTLE_SPAN))
        if moved >= SETTLED * vdd:
            raise FiguresError(f"{waveforms.path}: CO moves {100 * moved / vdd:.4f} % of VDD over the "
                               f"{SETTLE_SPAN * 1e12:g} ps before its sample after CI0 edge {index + 1}")
        rising = waveforms.value_at(CARRY_IN, sample) >= level
        if rising != (value >= level):
            raise FiguresError(f"{waveforms.path}: CO settles on the wrong side of 50 % after CI0 edge "
                               f"{index + 1}")
        (highs if rising else lows).append(value)
    if not highs or not lows:
        raise FiguresError(f"{waveforms.path}: CI0 never settles both high and low")

    result = {"carry_delay_ps": max(delays) * 1e12,
              "high_min_pct": 100 * min(highs) / vdd, "low_max_pct": 100 * max(lows) / vdd}
    return result, []


BENCHES = {"paper": ("paper.dat", paper_figures), "fanout": ("fanout.dat", fanout_figures),
           "carry": ("carry.dat", carry_figures)}


def main():
    parser = argparse.ArgumentParser(description="Print the figures of a paper, fanout or carry bench.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--data", type=Path, help="waveform file (default: in $SIGNOFF_DIR)")
    parser.add_argument("--sequence", type=Path, default=bench_sequence.SEQUENCE_FILE)
    arguments = parser.parse_args()

    name, measure = BENCHES[arguments.bench]
    data = arguments.data
    if data is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("bench_figures: give --data or set SIGNOFF_DIR", file=sys.stderr)
            return 2
        data = Path(folder) / name
    try:
        codes = bench_sequence.read_codes(arguments.sequence)
        figures, errors = measure(read_waveforms(data), codes)
    except (FiguresError, bench_sequence.SequenceError) as error:
        print(f"bench_figures: {error}", file=sys.stderr)
        return 1

    if errors:
        print("vectors that settle wrong: " + " ".join(str(index) for index in errors),
              file=sys.stderr)
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
