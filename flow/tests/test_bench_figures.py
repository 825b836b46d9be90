import bisect
import itertools
import re
import subprocess
import sys
import time
from pathlib import Path

import pytest

import bench_figures
import bench_sequence
from bench_sequence import VECTOR, full_adder
from conftest import require_extracted, run_direct, tt_deck_header

REPO = Path(__file__).resolve().parents[2]
SCRIPT = REPO / "flow" / "bench_figures.py"
CASES = REPO / "tests" / "cases" / "benches"
CODES = bench_sequence.eulerian_codes()
VDD = 1.2
BUFFER = 30e-12  # s from a vector's start to its inputs' 50 % crossing
RAMP = 20e-12


# SYNTHETIC WAVEFORMS
# Ideal ramps centred on each crossing, written as ngspice's wrdata would with wr_singlescale
# and wr_vecnames. delays maps (vector, output) to a delay other than the default, and a
# delay of None leaves that output at its old level until the next vector; levels maps
# (vector, output) to the voltage that the output settles at instead of its rail, drifts maps
# (vector, output) to a rise of that many volts over the vector's last nanosecond, and
# load_delays maps a column suffix to its own default delay. Inputs ramp over input_ramp and
# outputs over output_ramp.

def ramps(levels, crossings, ramp=RAMP):
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            points.append((crossings[index] - ramp / 2, levels[index - 1]))
            points.append((crossings[index] + ramp / 2, levels[index]))
    points.append((len(levels) * VECTOR, levels[-1]))
    return points


def value(points, time):
    times = [point[0] for point in points]
    index = bisect.bisect_right(times, time)
    if index == 0:
        return points[0][1]
    if index >= len(points):
        return points[-1][1]
    (time0, value0), (time1, value1) = points[index - 1], points[index]
    return value0 + (value1 - value0) * (time - time0) / (time1 - time0)


def adder_signals(codes, suffix, delay, delays, levels, vdd, drifts, input_ramp, output_ramp):
    signals = {}
    starts = [index * VECTOR + BUFFER for index in range(len(codes))]
    for name in bench_sequence.INPUTS:
        volts = [bench_sequence.bits(code)[name] * vdd for code in codes]
        signals[f"v({name.lower()}{suffix})"] = ramps(volts, starts, input_ramp)
    for name in bench_figures.OUTPUTS:
        volts, crossings = [], []
        for index, code in enumerate(codes):
            late = delays.get((index + 1, name), delay)
            if late is None:
                volts.append(volts[-1] if volts else full_adder(code)[name] * vdd)
                crossings.append(starts[index])
            else:
                volts.append(levels.get((index + 1, name), full_adder(code)[name] * vdd))
                crossings.append(starts[index] + late)
        points = ramps(volts, crossings, output_ramp)
        for (vector, output), rise in drifts.items():
            if output == name:
                stop = vector * VECTOR
                points += [(stop - 1e-9, volts[vector - 1]), (stop, volts[vector - 1] + rise)]
        signals[f"v({name.lower()}{suffix})"] = sorted(points)
    return signals


def write_waveforms(path, codes=CODES, delay=100e-12, delays=None, levels=None, suffixes=("",),
                    vdd=VDD, currents=None, stop=None, load_delays=None, drifts=None, input_ramp=RAMP,
                    output_ramp=RAMP):
    signals = {"v(vdd_dut)": [(0.0, vdd), (len(codes) * VECTOR, vdd)]}
    for suffix in suffixes:
        signals.update(adder_signals(codes, suffix, (load_delays or {}).get(suffix, delay), delays or {},
                                     levels or {}, vdd, drifts or {}, input_ramp, output_ramp))
    for name, current in (currents or {}).items():
        signals[name] = [(0.0, current), (len(codes) * VECTOR, current)]
    times = sorted({time for points in signals.values() for time, _ in points}
                   | {index * VECTOR for index in range(len(codes) + 1)})
    if stop is not None:
        times = [time for time in times if time < stop] + [stop]
    names = list(signals)
    lines = [" ".join(["time"] + names)]
    for time in times:
        lines.append(" ".join(f"{number:.10e}" for number in
                              [time] + [value(signals[name], time) for name in names]))
    path.write_text("\n".join(lines) + "\n")
    return path


# one column of a written file, each value replaced by new(time, old)
def rewrite_column(path, name, new):
    lines = path.read_text().splitlines()
    column = lines[0].split().index(name)
    rows = []
    for line in lines[1:]:
        numbers = [float(word) for word in line.split()]
        numbers[column] = new(numbers[0], numbers[column])
        rows.append(" ".join(f"{number:.10e}" for number in numbers))
    path.write_text("\n".join([lines[0]] + rows) + "\n")


PAPER_CURRENTS = {"i(vdut)": -10e-6, "i(vbuf)": -5e-6, "i(vref)": -2e-6}
FANOUT_SUFFIXES = tuple(f"_fo{fanout}" for fanout in bench_figures.FANOUTS)


def run(bench, data, *extra):
    return subprocess.run([sys.executable, str(SCRIPT), bench, "--data", str(data), *extra],
                          capture_output=True, text=True)


def printed(result):
    assert result.returncode == 0, result.stderr
    return {name.strip(): float(number) for name, number in
            (line.split("=") for line in result.stdout.splitlines())}


# SEQUENCE

def test_sequence_walks_every_transition_once():
    pairs = list(zip(CODES, CODES[1:]))
    assert len(CODES) == 57
    assert CODES[0] == CODES[-1] == 0
    assert sorted(pairs) == [pair for pair in itertools.product(range(8), repeat=2)
                             if pair[0] != pair[1]]


def test_committed_sequence_is_the_generators():
    expected = "\n".join(bench_sequence.deck_lines(CODES)) + "\n"
    assert (REPO / bench_sequence.SEQUENCE_FILE).read_text() == expected
    assert bench_sequence.read_codes(REPO / bench_sequence.SEQUENCE_FILE) == CODES


def test_committed_pacing_is_the_generators():
    assert (REPO / bench_sequence.PACING_FILE).read_text() == "\n".join(bench_sequence.pace_lines()) + "\n"


# a window that is not a whole number of periods would leave a source off zero at its end
def test_pacing_window_of_part_periods_fails(monkeypatch):
    monkeypatch.setattr(bench_sequence, "PACE_WINDOW", bench_sequence.PACE_WINDOW + 10e-12)
    with pytest.raises(bench_sequence.SequenceError, match="not a whole number of 80 ps periods"):
        bench_sequence.pace_lines()


@pytest.mark.parametrize("case, expected", [
    ("absent.inc", "absent.inc: sequence file not found"),
    ("bad_code.inc", "bad_code.inc:2: '012' is not a code of 3 bits"),
    ("no_codes.inc", "no_codes.inc: no '* codes:' line"),
])
def test_unreadable_sequence_fails(tmp_path, case, expected):
    data = write_waveforms(tmp_path / "paper.dat", currents=PAPER_CURRENTS)
    result = run("paper", data, "--sequence", str(CASES / case))
    assert result.returncode == 1
    assert expected in result.stderr


# PAPER FIGURES

def test_paper_figures_of_a_clean_run(tmp_path):
    data = write_waveforms(tmp_path / "paper.dat", currents=PAPER_CURRENTS)
    figures = printed(run("paper", data))
    assert list(figures) == ["errors", "delay_max_ps", "delay_mean_ps", "high_min_pct",
                             "low_max_pct", "energy_fj", "power_uw"]
    assert figures["errors"] == 0
    assert figures["delay_max_ps"] == pytest.approx(100, abs=0.01)
    assert figures["delay_mean_ps"] == pytest.approx(100, abs=0.01)
    assert figures["high_min_pct"] == pytest.approx(100)
    assert figures["low_max_pct"] == pytest.approx(0, abs=1e-6)


# 13 uA net (10 uA adder, 5 loaded buffers, 2 unloaded taken off) for 10 ns at 1.2 V
def test_energy_adds_buffers_and_takes_off_the_unloaded_set(tmp_path):
    data = write_waveforms(tmp_path / "paper.dat", currents=PAPER_CURRENTS)
    figures = printed(run("paper", data))
    assert figures["energy_fj"] == pytest.approx(156, rel=1e-4)
    assert figures["power_uw"] == pytest.approx(15.6, rel=1e-4)


@pytest.mark.parametrize("slow, fast", [(3, 20), (20, 3)])
def test_worst_delay_in_either_order(tmp_path, slow, fast):
    changed = [(index + 1, "S") for index in range(1, len(CODES))
               if full_adder(CODES[index])["S"] != full_adder(CODES[index - 1])["S"]]
    first, second = changed[slow], changed[fast]
    data = write_waveforms(tmp_path / "paper.dat", currents=PAPER_CURRENTS,
                           delays={first: 250e-12, second: 150e-12})
    waveforms = bench_figures.read_waveforms(data)
    figures = bench_figures.adder_figures(waveforms, CODES, VDD)
    assert figures.delays[first] == pytest.approx(250e-12, abs=1e-15)
    assert figures.delays[second] == pytest.approx(150e-12, abs=1e-15)
    assert figures.delay_max == pytest.approx(250e-12, abs=1e-15)

    count = len(figures.delays)
    result = printed(run("paper", data))
    assert result["delay_mean_ps"] == pytest.approx((100 * (count - 2) + 400) / count, rel=1e-4)


def test_delay_runs_from_the_earliest_switching_input(tmp_path):
    index = next(index for index in range(1, len(CODES)) if CODES[index - 1] == 0
                 and CODES[index] == 7)
    data = write_waveforms(tmp_path / "paper.dat", currents=PAPER_CURRENTS)
    start = index * VECTOR
    late = [(start + BUFFER - RAMP / 2 + 8e-12, 0), (start + BUFFER + RAMP / 2 + 8e-12, VDD)]

    # B crosses 8 ps late in this vector, so the delay stays measured from A and CI
    rewrite_column(data, "v(b)", lambda time, old: value(late, time)
                   if start <= time < start + VECTOR else old)
    figures = bench_figures.adder_figures(bench_figures.read_waveforms(data), CODES, VDD)
    assert figures.delays[index + 1, "S"] == pytest.approx(100e-12, abs=1e-15)


# Every output crossing lies in a step as wide as its ramp; one ramp 1 ps wider than the limit fails.
@pytest.mark.parametrize("bench", ["paper", "fanout"])
@pytest.mark.parametrize("ramp", [bench_figures.CROSSING_STEP, bench_figures.CROSSING_STEP + 1e-12],
                         ids=["at the limit", "past it"])
def test_output_crossing_in_a_long_step_fails(tmp_path, bench, ramp):
    suffixes = FANOUT_SUFFIXES if bench == "fanout" else ("",)
    data = write_waveforms(tmp_path / f"{bench}.dat", currents=PAPER_CURRENTS, suffixes=suffixes,
                           output_ramp=ramp)
    result = run(bench, data)
    if ramp <= bench_figures.CROSSING_STEP:
        printed(result)
    else:
        vector = next(index + 1 for index in range(1, len(CODES))
                      if full_adder(CODES[index]) != full_adder(CODES[index - 1]))
        assert result.returncode == 1
        assert f"crosses 50 % in vector {vector} within a step of 21.0 ps, more than 20 ps" in result.stderr


def test_input_crossing_in_a_long_step_fails(tmp_path):
    data = write_waveforms(tmp_path / "paper.dat", currents=PAPER_CURRENTS,
                           input_ramp=bench_figures.CROSSING_STEP + 1e-12)
    result = run("paper", data)
    assert result.returncode == 1
    assert "input CI crosses 50 % in vector 2 within a step of 21.0 ps" in result.stderr


# S drifts over the last nanosecond of one vector, so it moves half the drift over the 500 ps
# before its sample; 1 % under the limit passes and 1 % over fails, rising and falling.
@pytest.mark.parametrize("sense", [1, -1], ids=["rising", "falling"])
@pytest.mark.parametrize("share", [0.99, 1.01], ids=["under", "over"])
def test_level_still_moving_at_its_sample_fails(tmp_path, sense, share):
    vector = next(index + 1 for index in range(1, len(CODES) - 1) if full_adder(CODES[index])["S"])
    rise = sense * 2 * share * bench_figures.SETTLED * VDD
    data = write_waveforms(tmp_path / "paper.dat", currents=PAPER_CURRENTS, drifts={(vector, "S"): rise})
    result = run("paper", data)
    if share < 1:
        printed(result)
    else:
        assert result.returncode == 1
        assert f"S moves {100 * share * bench_figures.SETTLED:.4f} % of VDD over the 500 ps before its sample " \
               f"in vector {vector}" in result.stderr


def test_output_that_never_crosses_is_an_error(tmp_path):
    vector = next(index + 1 for index in range(1, len(CODES))
                  if full_adder(CODES[index])["CO"] != full_adder(CODES[index - 1])["CO"])
    data = write_waveforms(tmp_path / "paper.dat", currents=PAPER_CURRENTS,
                           delays={(vector, "CO"): None})
    result = run("paper", data)
    figures = printed(result)
    assert figures["errors"] == 1
    assert f"vectors that settle wrong: {vector}" in result.stderr
    assert figures["high_min_pct"] < 5 or figures["low_max_pct"] > 95


def test_input_that_never_crosses_fails(tmp_path):
    vector = next(index + 1 for index in range(1, len(CODES))
                  if bench_sequence.bits(CODES[index])["A"] != bench_sequence.bits(CODES[index - 1])["A"])
    data = write_waveforms(tmp_path / "paper.dat", currents=PAPER_CURRENTS)
    rewrite_column(data, "v(a)", lambda time, old: 0.0)
    result = run("paper", data)
    assert result.returncode == 1
    assert f"paper.dat: input A never crosses 50 % in vector {vector}" in result.stderr


@pytest.mark.parametrize("high, low", [((1.10, 1.14), (0.10, 0.04)), ((1.14, 1.10), (0.04, 0.10))])
def test_levels_take_the_lowest_high_and_highest_low(tmp_path, high, low):
    highs = [index + 1 for index, code in enumerate(CODES) if full_adder(code)["S"]][:2]
    lows = [index + 1 for index, code in enumerate(CODES) if not full_adder(code)["CO"]][1:3]
    levels = {(highs[0], "S"): high[0], (highs[1], "S"): high[1],
              (lows[0], "CO"): low[0], (lows[1], "CO"): low[1]}
    data = write_waveforms(tmp_path / "paper.dat", currents=PAPER_CURRENTS, levels=levels)
    figures = printed(run("paper", data))
    assert figures["errors"] == 0
    assert figures["high_min_pct"] == pytest.approx(100 * 1.10 / VDD, rel=1e-6)
    assert figures["low_max_pct"] == pytest.approx(100 * 0.10 / VDD, rel=1e-6)


# a sampled high just under and just over 50 % of VDD
@pytest.mark.parametrize("level, errors", [(0.599, 1), (0.601, 0)])
def test_error_threshold_is_half_of_vdd(tmp_path, level, errors):
    vector = next(index + 1 for index, code in enumerate(CODES) if full_adder(code)["S"])
    data = write_waveforms(tmp_path / "paper.dat", currents=PAPER_CURRENTS,
                           levels={(vector, "S"): level})
    figures = printed(run("paper", data))
    assert figures["errors"] == errors
    assert figures["high_min_pct"] == pytest.approx(100 * level / VDD, rel=1e-6)


# FANOUT FIGURES

# every load its own delay, so a figure taken from the wrong load fails
def test_fanout_figures_take_each_load_apart(tmp_path):
    load_delays = {"_fo4": 80e-12, "_fo8": 130e-12, "_fo16": 210e-12}
    data = write_waveforms(tmp_path / "fanout.dat", suffixes=FANOUT_SUFFIXES, load_delays=load_delays)
    figures = printed(run("fanout", data))
    assert list(figures) == ["delay_fo4_ps", "delay_fo8_ps", "delay_fo16_ps", "high_min_pct",
                             "low_max_pct"]
    assert figures["delay_fo4_ps"] == pytest.approx(80, abs=0.01)
    assert figures["delay_fo8_ps"] == pytest.approx(130, abs=0.01)
    assert figures["delay_fo16_ps"] == pytest.approx(210, abs=0.01)
    assert figures["high_min_pct"] == pytest.approx(100, abs=1e-6)
    assert figures["low_max_pct"] == pytest.approx(0, abs=1e-6)


# one load misses, the others switch
def test_fanout_output_that_never_crosses_fails(tmp_path):
    vector = next(index + 1 for index in range(1, len(CODES))
                  if full_adder(CODES[index])["S"] != full_adder(CODES[index - 1])["S"])
    data = write_waveforms(tmp_path / "fanout.dat", suffixes=("_fo4", "_fo16"))
    missed = write_waveforms(tmp_path / "fo8.dat", suffixes=("_fo8",), delays={(vector, "S"): None})
    merge_columns(data, missed)
    result = run("fanout", data)
    assert result.returncode == 1
    assert f"at FO-8 vectors {vector} settle wrong" in result.stderr


def merge_columns(target, source):
    target_lines = target.read_text().splitlines()
    source_lines = source.read_text().splitlines()
    target_times = [float(line.split()[0]) for line in target_lines[1:]]
    source_rows = [[float(word) for word in line.split()] for line in source_lines[1:]]
    source_names = source_lines[0].split()
    keep = [index for index, name in enumerate(source_names) if name not in ("time", "v(vdd_dut)")]
    points = {index: [(row[0], row[index]) for row in source_rows] for index in keep}
    header = target_lines[0] + " " + " ".join(source_names[index] for index in keep)
    merged = [header]
    for time, line in zip(target_times, target_lines[1:]):
        merged.append(line + " " + " ".join(f"{value(points[index], time):.10e}"
                                            for index in keep))
    target.write_text("\n".join(merged) + "\n")


# DATA FILES THAT CANNOT BE READ

@pytest.mark.parametrize("case, expected", [
    ("absent.dat", "absent.dat: waveform file not found"),
    ("empty.dat", "empty.dat: empty waveform file"),
    ("no_header.dat", "no_header.dat:1: header does not start with 'time'"),
    ("garbled.dat", "garbled.dat:3: a value is not a number"),
    ("short_row.dat", "short_row.dat:4: 9 values where the header names 10"),
    ("backwards.dat", "backwards.dat:4: time does not increase"),
])
def test_unreadable_data_fails(case, expected):
    result = run("paper", CASES / case)
    assert result.returncode == 1
    assert expected in result.stderr


def test_data_that_ends_early_fails(tmp_path):
    data = write_waveforms(tmp_path / "paper.dat", currents=PAPER_CURRENTS, stop=300e-9)
    result = run("paper", data)
    assert result.returncode == 1
    assert "paper.dat: data end at 300.00 ns, before the end of vector 57" in result.stderr


# data that stop 1 ps short of the last sample, and data that reach it
@pytest.mark.parametrize("short, fails", [(1e-12, True), (0.0, False)])
def test_data_must_reach_the_last_sample(tmp_path, short, fails):
    stop = len(CODES) * VECTOR - bench_figures.SAMPLE_BEFORE - short
    data = write_waveforms(tmp_path / "paper.dat", currents=PAPER_CURRENTS, stop=stop)
    result = run("paper", data)
    assert (result.returncode == 1) == fails, result.stderr
    if fails:
        assert "before the end of vector 57" in result.stderr


def test_data_is_found_in_the_run_folder(tmp_path):
    write_waveforms(tmp_path / "paper.dat", currents=PAPER_CURRENTS)
    result = subprocess.run([sys.executable, str(SCRIPT), "paper"], capture_output=True,
                            text=True, env={"SIGNOFF_DIR": str(tmp_path), "PATH": ""},
                            cwd=REPO)
    assert printed(result)["errors"] == 0

    result = subprocess.run([sys.executable, str(SCRIPT), "paper"], capture_output=True,
                            text=True, env={"PATH": ""}, cwd=REPO)
    assert result.returncode == 2
    assert "give --data or set SIGNOFF_DIR" in result.stderr


# CARRY FIGURES
# CI0 toggles at the carry deck's times and CO follows each edge after its delay to its rail,
# or to levels[edge number]. A move (start, end, volts) ramps CO to volts between start and end,
# for a glitch, a return or a drift. An edge whose CO does not switch needs a delay of None.

CARRY_EDGE_TIMES = (1e-9, 6e-9, 13e-9, 18e-9)  # s, CI0 rises at the first and falls at the next
CARRY_STOP = 23e-9
CARRY_DELAYS = (100e-12,) * 4


def write_carry(path, edges=CARRY_EDGE_TIMES, delays=CARRY_DELAYS, levels=None, moves=(), stop=CARRY_STOP,
                input_ramp=RAMP, output_ramp=RAMP):
    carry_in, level = [(0.0, 0.0)], 0.0
    for edge in edges:
        carry_in += [(edge - input_ramp / 2, level), (edge + input_ramp / 2, VDD - level)]
        level = VDD - level
    carry_in.append((stop, level))

    # an edge's ramp is placed so that it crosses 50 % at its delay whatever levels it joins
    changes = list(moves)
    for index, (edge, delay) in enumerate(zip(edges, delays)):
        if delay is not None:
            changes.append((edge + delay, None, (levels or {}).get(index + 1, 0.0 if index % 2 else VDD)))
    carry_out, level = [(0.0, 0.0)], 0.0
    for start, end, target in sorted(changes, key=lambda change: change[0]):
        if end is None:
            start -= output_ramp * (level - VDD / 2) / (level - target)
            end = start + output_ramp
        carry_out += [(start, level), (end, target)]
        level = target
    carry_out.append((stop, level))

    signals = {"v(vdd_dut)": [(0.0, VDD), (stop, VDD)], "v(ci0)": carry_in, "v(co)": carry_out}
    times = sorted({time for points in signals.values() for time, _ in points})
    lines = [" ".join(["time", *signals])]
    for time in times:
        numbers = [time] + [value(points, time) for points in signals.values()]
        lines.append(" ".join(f"{number:.10e}" for number in numbers))
    path.write_text("\n".join(lines) + "\n")
    return path


# where the figures sample CO after an edge: just before the next edge or the end of the data
def carry_sample(index, edges=CARRY_EDGE_TIMES, stop=CARRY_STOP):
    end = edges[index + 1] if index + 1 < len(edges) else stop + bench_figures.SAMPLE_BEFORE
    return end - bench_figures.SAMPLE_BEFORE


@pytest.mark.parametrize("delays", [(150e-12, 120e-12, 90e-12, 110e-12), (90e-12, 150e-12, 120e-12, 110e-12)],
                         ids=["worst rising", "worst falling"])
@pytest.mark.parametrize("levels", [{1: 1.15, 2: 0.05, 3: 1.18, 4: 0.02}, {1: 1.18, 2: 0.02, 3: 1.15, 4: 0.05}],
                         ids=["first sagged", "second sagged"])
def test_carry_figures_of_a_clean_run(tmp_path, delays, levels):
    data = write_carry(tmp_path / "carry.dat", delays=delays, levels=levels)
    figures = printed(run("carry", data))
    assert list(figures) == ["carry_delay_ps", "high_min_pct", "low_max_pct"]
    assert figures["carry_delay_ps"] == pytest.approx(150, abs=0.01)
    assert figures["high_min_pct"] == pytest.approx(100 * 1.15 / VDD, rel=1e-6)
    assert figures["low_max_pct"] == pytest.approx(100 * 0.05 / VDD, rel=1e-6)


# CO rises, falls back through 50 % and rises again after the first edge
def test_carry_delay_runs_to_the_last_crossing(tmp_path):
    edge = CARRY_EDGE_TIMES[0]
    moves = [(edge + 290e-12, edge + 310e-12, 0.0), (edge + 390e-12, edge + 410e-12, VDD)]
    data = write_carry(tmp_path / "carry.dat", moves=moves)
    assert printed(run("carry", data))["carry_delay_ps"] == pytest.approx(400, abs=0.01)


@pytest.mark.parametrize("edges", [CARRY_EDGE_TIMES[:3], CARRY_EDGE_TIMES + (21e-9,)], ids=["three", "five"])
def test_carry_needs_four_edges(tmp_path, edges):
    data = write_carry(tmp_path / "carry.dat", edges=edges, delays=(100e-12,) * len(edges))
    result = run("carry", data)
    assert result.returncode == 1
    assert f"carry.dat: CI0 crosses 50 % {len(edges)} times, not 4" in result.stderr


def test_carry_output_that_never_crosses_fails(tmp_path):
    data = write_carry(tmp_path / "carry.dat", delays=(100e-12, 100e-12, None, None))
    result = run("carry", data)
    assert result.returncode == 1
    assert "carry.dat: CO never crosses 50 % after CI0 edge 3" in result.stderr


# CO rises after the first edge and falls back before its sample
def test_carry_output_on_the_wrong_side_fails(tmp_path):
    edge = CARRY_EDGE_TIMES[0]
    data = write_carry(tmp_path / "carry.dat", delays=(100e-12, None, 100e-12, 100e-12),
                      moves=[(edge + 990e-12, edge + 1010e-12, 0.0)])
    result = run("carry", data)
    assert result.returncode == 1
    assert "carry.dat: CO settles on the wrong side of 50 % after CI0 edge 1" in result.stderr


# a low after a falling edge, and the last one, whose sample is the data's end
@pytest.mark.parametrize("index", [1, 3], ids=["edge 2", "last edge"])
@pytest.mark.parametrize("share", [0.9, 1.1], ids=["under", "over"])
def test_carry_output_still_moving_at_its_sample_fails(tmp_path, index, share):
    sample = carry_sample(index)
    drift = share * bench_figures.SETTLED * VDD
    data = write_carry(tmp_path / "carry.dat", moves=[(sample - bench_figures.SETTLE_SPAN, sample, drift)])
    result = run("carry", data)
    if share < 1:
        assert printed(result)["low_max_pct"] == pytest.approx(100 * drift / VDD, rel=1e-6)
    else:
        assert result.returncode == 1
        assert f"CO moves {100 * drift / VDD:.4f} % of VDD over the 500 ps before its sample after CI0 edge " \
               f"{index + 1}" in result.stderr


@pytest.mark.parametrize("signal", ["input CI0", "CO"])
@pytest.mark.parametrize("ramp", [bench_figures.CROSSING_STEP, bench_figures.CROSSING_STEP + 1e-12],
                         ids=["at the limit", "past it"])
def test_carry_crossing_in_a_long_step_fails(tmp_path, signal, ramp):
    ramps = {"input_ramp": ramp} if signal == "input CI0" else {"output_ramp": ramp}
    data = write_carry(tmp_path / "carry.dat", **ramps)
    result = run("carry", data)
    if ramp <= bench_figures.CROSSING_STEP:
        printed(result)
    else:
        assert result.returncode == 1
        assert f"{signal} crosses 50 %" in result.stderr
        assert "within a step of 21.0 ps, more than 20 ps" in result.stderr


def test_carry_edges_closer_than_the_settle_span_fail(tmp_path):
    edges = (1e-9, 1.51e-9, 13e-9, 18e-9)
    data = write_carry(tmp_path / "carry.dat", edges=edges)
    result = run("carry", data)
    assert result.returncode == 1
    assert "carry.dat: CI0 edge 1 is followed within 510 ps, too soon to sample CO" in result.stderr


def test_carry_data_without_its_output_fails(tmp_path):
    data = write_carry(tmp_path / "carry.dat")
    lines = data.read_text().splitlines()
    data.write_text("\n".join(" ".join(line.split()[:3]) for line in lines) + "\n")
    result = run("carry", data)
    assert result.returncode == 1
    assert "carry.dat: no column v(co)" in result.stderr


# CARRY DELAYS AGAINST NGSPICE'S MEASURES
# The carry deck runs once at tt on the extracted netlists with ngspice's own measure of each
# CI0 edge to the CO edge that follows it. The waveforms record the crossings that the figures
# search, so each of the four delays can be read back beside the worst.

CARRY_CELLS = ["FA_HYB22_X1", "BUF_X2"]
CARRY_MEASURES = [("rise", 1), ("fall", 1), ("rise", 2), ("fall", 2)]  # CI0 edges in time order
CARRY_TOLERANCE = 1e-12  # s


class RecordedWaveforms(bench_figures.Waveforms):
    def __init__(self, waveforms):
        super().__init__(waveforms.path, waveforms.times, waveforms.columns)
        self.searches = []

    def crossings(self, name, level, start, end):
        found = super().crossings(name, level, start, end)
        self.searches.append((name, start, found))
        return found


def test_carry_delays_match_direct_measures(tmp_path, pdk_root):
    require_extracted(REPO, CARRY_CELLS)
    text = (REPO / "benches" / "carry4_hyb.sp").read_text()
    measures = [f".meas tran carry_{edge}{number} trig v(ci0) val={VDD / 2} {edge}={number} "
                f"targ v(co) val={VDD / 2} {edge}={number}" for edge, number in CARRY_MEASURES]
    assert text.count("\n.control\n") == 1, "carry4_hyb.sp: no single .control line"
    text = text.replace("\n.control\n", "\n" + "\n".join(measures) + "\n.control\nset num_threads=1\n")
    title, body = text.split("\n", 1)
    netlists = [REPO / "build" / "extracted" / f"{cell}.spice" for cell in CARRY_CELLS]
    header = tt_deck_header(title, pdk_root, *netlists, vdd=VDD)
    (tmp_path / "carry4_hyb.sp").write_text("\n".join(header) + "\n" + body)

    started = time.perf_counter()
    log = run_direct(tmp_path, "carry4_hyb.sp", pdk_root)
    seconds = time.perf_counter() - started
    direct = {}
    for edge, number in CARRY_MEASURES:
        found = re.search(rf"^carry_{edge}{number}\s*=\s*(\S+)", log, re.MULTILINE)
        assert found, f"no measure carry_{edge}{number} in the log:\n{log[-2000:]}"
        direct[edge, number] = float(found.group(1))

    waveforms = RecordedWaveforms(bench_figures.read_waveforms(tmp_path / "carry.dat"))
    figures, _ = bench_figures.carry_figures(waveforms, CODES)
    delays = [found[-1] - start for name, start, found in waveforms.searches if name == bench_figures.CARRY_OUT]
    print(f"\ncarry4_hyb at tt in {seconds:.1f} s, CI0 to CO by edge (figures / ngspice's measure): "
          + ", ".join(f"{edge} {number} {delay * 1e12:.2f} / {direct[edge, number] * 1e12:.2f} ps"
                      for (edge, number), delay in zip(CARRY_MEASURES, delays)))

    assert len(delays) == len(CARRY_MEASURES)
    for (edge, number), delay in zip(CARRY_MEASURES, delays):
        assert delay == pytest.approx(direct[edge, number], abs=CARRY_TOLERANCE), f"{edge} {number}"
    assert figures["carry_delay_ps"] * 1e-12 == pytest.approx(max(direct.values()), abs=CARRY_TOLERANCE)
    assert abs(direct["rise", 1] - direct["fall", 1]) > CARRY_TOLERANCE
