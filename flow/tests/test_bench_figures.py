import bisect
import itertools
import subprocess
import sys
from pathlib import Path

import pytest

import bench_figures
import bench_sequence
from bench_sequence import VECTOR, full_adder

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
