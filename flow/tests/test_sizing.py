import bisect
import copy
import json
import math
import re
import tomllib
from dataclasses import replace
from pathlib import Path

import pytest
from test_bench_figures import CODES, VDD, write_waveforms

import bench_figures
import sizing
from bench_sequence import VECTOR, full_adder
from sizing import Candidate, Limits, SizingError

REPO = Path(__file__).resolve().parents[2]
CASES = REPO / "tests" / "cases" / "sizing"
SCHEMATIC = REPO / "cells" / "FA_HYB22_X1.cdl"
COMMIT = "1725bfc"
BAND = 1310  # nm, both device bands of the template


@pytest.fixture(scope="module")
def study():
    return sizing.read_study()


@pytest.fixture(scope="module")
def bands():
    return sizing.band_heights()


@pytest.fixture(scope="module")
def limits(study):
    return sizing.read_limits(study)


# CANDIDATE LIST

def test_committed_candidates_read(study):
    assert study.cell == "FA_HYB22_X1"
    assert study.start == {"nmos": 0.50, "pmos": 0.74}
    assert study.candidates[0].name == "start" and study.candidates[0].scale == {}
    assert len({candidate.name for candidate in study.candidates}) == len(study.candidates)
    assert all(set(candidate.scale) <= set(study.groups) for candidate in study.candidates)
    assert study.ladder[0] == (22, 19)


@pytest.mark.parametrize("case, line, expected", [
    ("duplicate_name.toml", 24, "candidate wide appears twice"),
    ("unknown_group.toml", 20, "candidate wide scales INB, which is no group"),
    ("zero_scale.toml", 20, "candidate none scales PASS by 0, not a positive number"),
    ("string_scale.toml", 20, "candidate text scales PASS by '1.5', not a positive number"),
    ("boolean_scale.toml", 20, "candidate truth scales PASS by True, not a positive number"),
    ("two_groups.toml", 14, "device MINAP is in groups INA and PASS"),
    ("unknown_chosen.toml", 2, "chosen names 'narrow', which is no candidate"),
])
def test_bad_candidate_list_fails_at_its_line(case, line, expected):
    with pytest.raises(SizingError) as caught:
        sizing.read_study(CASES / case)
    assert str(caught.value) == f"{CASES / case}:{line}: {expected}"


def test_chosen_is_the_start_unless_named():
    assert sizing.read_study(CASES / "no_chosen.toml").chosen == "start"


def test_candidate_list_without_ladder_fails():
    with pytest.raises(SizingError, match=rf"^{re.escape(str(CASES / 'no_ladder.toml'))}:\d+: no 'ladder'$"):
        sizing.read_study(CASES / "no_ladder.toml")


def test_garbled_candidate_list_fails():
    with pytest.raises(SizingError, match=rf"^{re.escape(str(CASES / 'garbled.toml'))}\b.*\bline 9\b"):
        sizing.read_study(CASES / "garbled.toml")


def test_missing_candidate_list_fails():
    with pytest.raises(SizingError, match=rf"^{re.escape(str(CASES / 'absent.toml'))}: cannot read"):
        sizing.read_study(CASES / "absent.toml")


# VARIANT SCHEMATICS

def variant(study, candidate, bands, text=None, path=SCHEMATIC):
    return sizing.variant_cdl(SCHEMATIC.read_text() if text is None else text, path, study, candidate, bands)


def widths(text, prefix):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith(prefix):
            found[words[0]] = re.fullmatch(r"w=([\d.]+)u", words[6]).group(1)
    return found


# Chosen sizes are committed as the schematic, and the candidate list then names that candidate as chosen.
def test_committed_schematic_is_the_chosen_candidate(study, bands):
    name = tomllib.loads(sizing.CANDIDATES.read_text()).get("chosen", "start")
    candidate = next((candidate for candidate in study.candidates if candidate.name == name), None)
    assert candidate is not None, f"{sizing.CANDIDATES} names {name} as chosen, which is no candidate"
    assert variant(study, candidate, bands) == SCHEMATIC.read_text()


@pytest.mark.parametrize("channel, device, other, scale, expected", [
    ("pmos", "MINAP", "MINAN", 2.0, {"MINAP_1": "0.74", "MINAP_2": "0.74", "MINAN": "1.00"}),
    ("pmos", "MINAP", "MINAN", 1315 / 740, {"MINAP_1": "0.66", "MINAP_2": "0.66", "MINAN": "0.89"}),
    ("pmos", "MINAP", "MINAN", 1310 / 740, {"MINAP": "1.31", "MINAN": "0.885"}),
    ("nmos", "MINAN", "MINAP", 1315 / 500, {"MINAN_1": "0.66", "MINAN_2": "0.66",
                                             "MINAP_1": "0.97", "MINAP_2": "0.97"}),
    ("nmos", "MINAN", "MINAP", 1310 / 500, {"MINAN": "1.31", "MINAP_1": "0.97", "MINAP_2": "0.97"}),
], ids=["pmos 1.48", "pmos 1.315", "pmos at the band", "nmos 1.315", "nmos at the band"])
def test_wide_device_splits_into_equal_fingers(study, bands, channel, device, other, scale, expected):
    text = variant(study, Candidate("wide", {"INA": scale}), bands)
    assert widths(text, "MINA") == expected

    # a split finger lies on the grid, within the band, and within half a grid step of an equal share
    target = round(study.start[channel] * scale * 1000 / sizing.GRID_NM) * sizing.GRID_NM
    fingers = [round(float(width) * 1000) for name, width in expected.items() if name.startswith(device)]
    assert all(finger % sizing.GRID_NM == 0 and finger <= bands[channel] for finger in fingers)
    assert abs(sum(fingers) - target) <= len(fingers) * sizing.GRID_NM / 2
    assert (len(fingers) == 1) == (target <= bands[channel])

    start = variant(study, study.candidates[0], bands)
    other_lines = [line for line in text.splitlines() if not line.startswith("MINA")]
    assert other_lines == [line for line in start.splitlines() if not line.startswith("MINA")]


def test_variant_read_back_merges_its_fingers(study, bands, tmp_path):
    wide = Candidate("wide", {"INA": 2.0, "PASS": 1315 / 740})
    for candidate in [*study.candidates, wide]:
        text = variant(study, candidate, bands)
        path = tmp_path / f"{candidate.name}.cdl"
        path.write_text(text)
        assert variant(study, candidate, bands, text, path) == text, candidate.name
        assert variant(study, study.candidates[0], bands, text, path) == variant(study, study.candidates[0], bands), \
            candidate.name


def test_schematic_device_in_no_group_fails(study, bands, tmp_path):
    lines = SCHEMATIC.read_text().splitlines()
    at = next(number for number, line in enumerate(lines, start=1) if line.startswith("MINCP"))
    lines.insert(at, "MEXTRA CIN CI VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1")
    path = tmp_path / "FA_HYB22_X1.cdl"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SizingError, match=rf"^{re.escape(str(path))}:{at + 1}: device MEXTRA is in no group"):
        variant(study, study.candidates[0], bands, path.read_text(), path)


def test_group_device_missing_from_schematic_fails(study, bands, tmp_path):
    text = "".join(line for line in SCHEMATIC.read_text().splitlines(keepends=True) if not line.startswith("MP4 "))
    path = tmp_path / "FA_HYB22_X1.cdl"
    path.write_text(text)
    with pytest.raises(SizingError, match=rf"^{re.escape(str(path))}: devices MP4 of .* are not in the schematic"):
        variant(study, study.candidates[0], bands, text, path)


# a scale that rounds a width to nothing on the grid
def test_width_of_nothing_fails(study, bands):
    with pytest.raises(SizingError, match="MINAN"):
        variant(study, Candidate("tiny", {"INA": 0.001}), bands)


# FINGERS AND WIDTH TEXT

@pytest.mark.parametrize("width, expected", [
    (1310, (1, 1310)), (1315, (2, 660)), (1480, (2, 740)), (2620, (2, 1310)), (2625, (3, 875)), (150, (1, 150)),
])
def test_fingers_of(width, expected):
    assert sizing.fingers_of(width, BAND) == expected


@pytest.mark.parametrize("nanometres, expected", [
    (1000, "1.00"), (875, "0.875"), (740, "0.74"), (500, "0.50"), (1315, "1.315"), (1310, "1.31"), (5, "0.005"),
])
def test_width_text(nanometres, expected):
    assert sizing.width_text(nanometres) == expected


# GLITCHES
# A triangle of 100 ps at the middle of a vector on an output that holds there, its apex at
# a given level. The other columns are interpolated at the added points.

def add_dip(path, column, vector, level, width=100e-12):
    lines = path.read_text().splitlines()
    names = lines[0].split()
    rows = [[float(word) for word in line.split()] for line in lines[1:]]
    centre = (vector - 0.5) * VECTOR
    for time in (centre - width / 2, centre, centre + width / 2):
        times = [row[0] for row in rows]
        after = bisect.bisect_left(times, time)
        before, next_row = rows[after - 1], rows[after]
        row = [bench_figures.interpolate(before[0], old, next_row[0], new, time) for old, new in zip(before, next_row)]
        if time == centre:
            row[names.index(column)] = level
        rows.insert(after, row)
    path.write_text("\n".join([lines[0]] + [" ".join(f"{number:.10e}" for number in row) for row in rows]) + "\n")


def holding(output, level, count=1):
    return [index + 1 for index in range(1, len(CODES))
            if full_adder(CODES[index - 1])[output] == full_adder(CODES[index])[output] == level][:count]


@pytest.mark.parametrize("output, held, share, glitch", [
    ("S", 1, 0.49, True), ("S", 1, 0.51, False), ("CO", 1, 0.49, True), ("CO", 1, 0.51, False),
    ("S", 0, 0.51, True), ("S", 0, 0.49, False), ("CO", 0, 0.51, True), ("CO", 0, 0.49, False),
])
def test_output_that_holds_glitches_past_half_of_vdd(tmp_path, output, held, share, glitch):
    vector = holding(output, held)[0]
    data = write_waveforms(tmp_path / "paper.dat")
    add_dip(data, f"v({output.lower()})", vector, share * VDD)
    found, deepest = sizing.glitches(bench_figures.read_waveforms(data), CODES, VDD)
    assert found == ([f"{output} in vector {vector}"] if glitch else [])
    depth = 1 - share if held else share
    assert 100 * deepest == pytest.approx(100 * depth, abs=0.1)


@pytest.mark.parametrize("depths", [(0.30, 0.20), (0.20, 0.30)])
def test_deepest_hold_in_either_order(tmp_path, depths):
    vectors = holding("S", 1, count=2)
    data = write_waveforms(tmp_path / "paper.dat")
    for vector, depth in zip(vectors, depths):
        add_dip(data, "v(s)", vector, (1 - depth) * VDD)
    found, deepest = sizing.glitches(bench_figures.read_waveforms(data), CODES, VDD)
    assert found == []
    assert deepest == pytest.approx(0.30, abs=1e-3)


def test_clean_run_has_no_glitch(tmp_path):
    data = write_waveforms(tmp_path / "paper.dat")
    found, deepest = sizing.glitches(bench_figures.read_waveforms(data), CODES, VDD)
    assert found == []
    assert deepest == pytest.approx(0, abs=1e-9)


def test_glitches_of_data_that_end_early_fail(tmp_path):
    data = write_waveforms(tmp_path / "paper.dat", stop=295e-9)
    with pytest.raises(SizingError, match=r"paper\.dat: no point of S in vector 31"):
        sizing.glitches(bench_figures.read_waveforms(data), CODES, VDD)


def test_glitches_without_an_output_column_fail(tmp_path):
    data = write_waveforms(tmp_path / "paper.dat")
    lines = data.read_text().splitlines()
    column = lines[0].split().index("v(co)")
    data.write_text("\n".join(" ".join(word for index, word in enumerate(line.split()) if index != column)
                              for line in lines) + "\n")
    with pytest.raises(bench_figures.FiguresError, match=r"paper\.dat: no column v\(co\)"):
        sizing.glitches(bench_figures.read_waveforms(data), CODES, VDD)


# RESULTS
# A candidate's result as run_candidate writes it, meeting every row and goal of the limits

def result(name="start", scale=None, paper=None, carry=None, **top):
    found = {
        "candidate": name, "commit": COMMIT, "scale": scale or {},
        "widths": sizing.group_widths(sizing.read_study(), Candidate(name, scale or {}), sizing.band_heights()),
        "sites": 22, "placement": 19, "router_aF": 12000, "tries": ["22/19"], "wiring_fF": 12.0,
        "paper": {corner: {"errors": 0, "delay_max_ps": delay, "delay_mean_ps": delay / 2,
                           "high_min_pct": 99.9, "low_max_pct": 0.1, "energy_fj": energy, "power_uw": energy / 10,
                           "glitches": [], "deepest_pct": 3.0}
                  for corner, delay, energy in (("tt", 200.0, 30.0), ("ss", 320.0, 25.0))},
        "carry": {corner: {"carry_delay_ps": delay, "high_min_pct": 99.9, "low_max_pct": 0.1}
                  for corner, delay in (("tt", 400.0), ("ss", 650.0))},
        "seconds": {"draw": 60.0, "extract": 20.0, "benches": 90.0},
    }
    for table, changes in (("paper", paper), ("carry", carry)):
        for corner, figures in (changes or {}).items():
            found[table][corner].update(figures)
    found.update(top)
    return found


def failed(name, why="signoff sim paper_hyb at ss exited with 1; see build/sizing/x/signoff.log", **top):
    found = result(name, **top)
    found["failed"] = why
    return found


def write_result(root, found):
    folder = Path(root) / found["candidate"]
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / sizing.RESULT_FILE
    path.write_text(json.dumps(found, indent=1, sort_keys=True) + "\n")
    return path


def test_result_reads_back(tmp_path):
    found = result("ina_2", scale={"INA": 2.0})
    assert sizing.read_result(write_result(tmp_path, found)) == found
    broken = failed("pass_1.5")
    assert sizing.read_result(write_result(tmp_path, broken)) == broken


def without(found, *keys):
    found = copy.deepcopy(found)
    table = found
    for key in keys[:-1]:
        table = table[key]
    del table[keys[-1]]
    return found


def changed(found, value, *keys):
    found = copy.deepcopy(found)
    table = found
    for key in keys[:-1]:
        table = table[key]
    table[keys[-1]] = value
    return found


@pytest.mark.parametrize("found, expected", [
    (without(result(), "paper", "ss"), "garbled result: missing 'ss'"),
    (without(result(), "carry", "tt"), "garbled result: missing 'tt'"),
    (changed(result(), "200", "paper", "tt", "delay_max_ps"), "paper tt delay_max_ps: '200' is not a number"),
    (changed(result(), math.nan, "paper", "ss", "energy_fj"), "paper ss energy_fj: nan is not a number"),
    (changed(result(), math.inf, "carry", "ss", "carry_delay_ps"), "carry ss carry_delay_ps: inf is not a number"),
    (changed(result(), "S in vector 9", "paper", "tt", "glitches"), "paper tt glitches is not a list"),
    (changed(result(), "", "failed"), "garbled result: an empty failure"),
    (without(result(), "commit"), "commit"),
    (without(result(), "widths"), "widths"),
], ids=["no ss paper", "no tt carry", "string", "nan", "infinite", "glitches", "empty failure", "no commit",
        "no widths"])
def test_garbled_result_fails(tmp_path, found, expected):
    path = write_result(tmp_path, found)
    with pytest.raises(SizingError, match=re.escape(str(path)) + ".*" + re.escape(expected)):
        sizing.read_result(path)


def test_result_without_a_name_fails(tmp_path):
    path = write_result(tmp_path, result())
    path.write_text(json.dumps(without(result(), "candidate")))
    with pytest.raises(SizingError, match=rf"^{re.escape(str(path))}: garbled result: no candidate name"):
        sizing.read_result(path)


def test_garbled_result_json_fails_at_its_line(tmp_path):
    path = write_result(tmp_path, result())
    lines = path.read_text().splitlines()
    at = next(number for number, line in enumerate(lines, start=1) if '"sites"' in line)
    lines[at - 1] = lines[at - 1].replace("22", "2 2")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SizingError, match=rf"^{re.escape(str(path))}:{at}: garbled result"):
        sizing.read_result(path)


def test_outcomes_need_every_result(study, limits, tmp_path):
    names = ["start", "ina_2", "pass_1.5"]
    small = replace(study, candidates=[candidate for candidate in study.candidates if candidate.name in names])
    for name in names[:2]:
        write_result(tmp_path, result(name))
    missing = tmp_path / "pass_1.5" / sizing.RESULT_FILE
    with pytest.raises(SizingError, match=rf"^{re.escape(str(missing))}: cannot read the result"):
        sizing.read_outcomes(small, tmp_path, limits)

    write_result(tmp_path, result("pass_1.5"))
    assert [outcome.name for outcome in sizing.read_outcomes(small, tmp_path, limits)] == names


def test_result_of_another_candidate_fails(study, limits, tmp_path):
    small = replace(study, candidates=study.candidates[:1])
    path = write_result(tmp_path, result("start"))
    path.write_text(json.dumps(result("ina_2")))
    with pytest.raises(SizingError, match=rf"^{re.escape(str(path))}: result of ina_2, not start"):
        sizing.read_outcomes(small, tmp_path, limits)


# LIMITS

def test_committed_limits_give_the_hybrid_rows(limits):
    assert ("hyb_delay_tt", "delay_max_ps", "tt", "max", 220.0) in limits.rows
    assert ("hyb_delay_ss", "delay_max_ps", "ss", "max", 350.0) in limits.rows
    assert ("hyb_energy_tt", "energy_fj", "tt", "max", 38.0) in limits.rows
    assert ("hyb_high", "high_min_pct", "ss", "min", 95.0) in limits.rows
    assert all(not name.startswith(("mir", "hyb2")) for name, *_ in limits.rows)
    assert limits.area_um2 == 46.369 and limits.wiring_fF == 15
    assert limits.site_um2 == pytest.approx(0.48 * 4.20)


def test_limits_without_the_wiring_goal_fail(study):
    path = CASES / "no_wiring_goal.toml"
    with pytest.raises(SizingError, match=rf"^{re.escape(str(path))}: no paper_hyb rows or no area and wiring goals"):
        sizing.read_limits(study, path)


def test_garbled_limits_fail_at_their_line(study):
    path = CASES / "garbled_limits.toml"
    with pytest.raises(SizingError, match=rf"^{re.escape(str(path))}\b.*\bline 7\b"):
        sizing.read_limits(study, path)


# JUDGING ONE CANDIDATE

@pytest.mark.parametrize("corner, figure, value, verdict", [
    ("tt", "delay_max_ps", 220.01, "miss"), ("tt", "delay_max_ps", 219.99, None),
    ("ss", "delay_max_ps", 350.01, "miss"), ("ss", "delay_max_ps", 349.99, None),
    ("tt", "energy_fj", 38.01, "miss"), ("tt", "energy_fj", 37.99, None),
    ("tt", "high_min_pct", 94.99, "refused"), ("tt", "high_min_pct", 95.01, None),
    ("ss", "high_min_pct", 94.99, "refused"), ("ss", "high_min_pct", 95.01, None),
    ("ss", "low_max_pct", 5.01, "refused"), ("ss", "low_max_pct", 4.99, None),
    ("tt", "errors", 1, "refused"), ("ss", "errors", 1, "refused"),
])
def test_judge_each_row_just_past_its_bound(limits, corner, figure, value, verdict):
    outcome = sizing.judge(result(paper={corner: {figure: value}}), limits)
    assert [miss[0] for miss in outcome.misses] == ([figure] if verdict == "miss" else [])
    assert len(outcome.refused) == (1 if verdict == "refused" else 0)
    if verdict:
        text = (outcome.misses[0][1] if verdict == "miss" else outcome.refused[0])
        assert f"at {corner}: {value:g} against" in text


@pytest.mark.parametrize("sites, refused", [(23, False), (24, True)])
def test_judge_area_against_its_goal(limits, sites, refused):
    outcome = sizing.judge(result(sites=sites), limits)
    assert bool(outcome.refused) == refused
    assert outcome.misses == []


@pytest.mark.parametrize("wiring, missed", [(15.01, True), (14.99, False)])
def test_judge_wiring_against_its_goal(limits, wiring, missed):
    outcome = sizing.judge(result(wiring_fF=wiring), limits)
    assert [miss[0] for miss in outcome.misses] == (["wiring_fF"] if missed else [])
    assert outcome.refused == []


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_glitch_refuses_a_candidate(limits, corner):
    outcome = sizing.judge(result(paper={corner: {"glitches": ["S in vector 12"]}}), limits)
    assert outcome.refused == [f"glitch at {corner}: S in vector 12"]


def test_failed_run_is_refused(limits):
    outcome = sizing.judge(failed("ina_2"), limits)
    assert outcome.failed.startswith("signoff sim paper_hyb at ss exited")
    assert outcome.refused == ["its run failed: " + outcome.failed]


# CHOICE

def choose(results, limits):
    chosen, rule = sizing.choose([sizing.judge(found, limits) for found in results], limits)
    return chosen.name, rule


def both_orders(first, second):
    return [[first, second], [second, first]]


@pytest.mark.parametrize("order", [0, 1])
def test_least_delay_energy_product_of_the_complete(limits, order):
    lesser = result("lesser", paper={"tt": {"delay_max_ps": 200.0, "energy_fj": 30.0}})  # 6000
    greater = result("greater", paper={"tt": {"delay_max_ps": 190.0, "energy_fj": 33.0}})  # 6270
    assert choose(both_orders(lesser, greater)[order], limits) == (
        "lesser", "least delay-energy product of those that meet every row and goal")


@pytest.mark.parametrize("order", [0, 1])
def test_closest_to_the_delay_rows_when_none_meets_every_row(limits, order):
    # close misses its rows by up to 2.9 % and far by 4.5 %, but far has the lesser product
    close = result("close", paper={"tt": {"delay_max_ps": 225.0, "energy_fj": 36.0}, "ss": {"delay_max_ps": 360.0}})
    far = result("far", paper={"tt": {"delay_max_ps": 230.0, "energy_fj": 30.0}, "ss": {"delay_max_ps": 340.0}})
    assert choose(both_orders(close, far)[order], limits) == (
        "close", "closest to the delay rows of those that meet the energy row")


@pytest.mark.parametrize("order", [0, 1])
def test_faster_candidate_over_the_energy_row_loses(limits, order):
    fast = result("fast", paper={"tt": {"delay_max_ps": 200.0, "energy_fj": 39.0}})
    slow = result("slow", paper={"tt": {"delay_max_ps": 230.0, "energy_fj": 30.0}})
    assert choose(both_orders(fast, slow)[order], limits)[0] == "slow"


# each delay against its own corner's row, on limits made for the case
@pytest.mark.parametrize("order", [0, 1])
def test_delay_rows_are_taken_at_their_own_corners(order):
    small = Limits(rows=[("delay_tt", "delay_max_ps", "tt", "max", 100.0),
                         ("delay_ss", "delay_max_ps", "ss", "max", 200.0),
                         ("energy_tt", "energy_fj", "tt", "max", 40.0)],
                   area_um2=100.0, wiring_fF=20.0, site_um2=2.0)
    typical = result("typical", paper={"tt": {"delay_max_ps": 110.0}, "ss": {"delay_max_ps": 190.0}})  # 1.10
    slow = result("slow", paper={"tt": {"delay_max_ps": 95.0}, "ss": {"delay_max_ps": 230.0}})  # 1.15
    assert choose(both_orders(typical, slow)[order], small)[0] == "typical"


@pytest.mark.parametrize("order", [0, 1])
def test_failed_candidate_is_never_chosen(limits, order):
    broken = failed("broken", paper={"tt": {"delay_max_ps": 150.0, "energy_fj": 20.0}})
    plain = result("plain", paper={"tt": {"delay_max_ps": 215.0, "energy_fj": 37.0}})
    assert choose(both_orders(broken, plain)[order], limits)[0] == "plain"


@pytest.mark.parametrize("order", [0, 1])
def test_glitching_candidate_is_never_chosen(limits, order):
    glitching = result("glitching", paper={"tt": {"delay_max_ps": 150.0, "energy_fj": 20.0},
                                           "ss": {"glitches": ["CO in vector 40"]}})
    plain = result("plain", paper={"tt": {"delay_max_ps": 230.0}})
    assert choose(both_orders(glitching, plain)[order], limits)[0] == "plain"


def test_every_candidate_refused_fails(limits):
    with pytest.raises(SizingError, match="every candidate is refused: broken: its run failed.*; low: hyb_high at tt"):
        choose([failed("broken"), result("low", paper={"tt": {"high_min_pct": 90.0}})], limits)


# TABLE

def table_rows(text):
    lines = text.splitlines()
    assert lines[1].startswith("|---")
    return [[cell.strip() for cell in line.strip("|").split("|")] for line in lines[2:]]


def test_table_of_every_candidate(limits):
    results = [
        result("start", paper={"tt": {"delay_max_ps": 215.0}}),
        result("ina_2", scale={"INA": 2.0}, paper={"tt": {"delay_max_ps": 190.0}}),
        failed("pass_1.5", scale={"PASS": 1.5},
               why="no routing at any width of the ladder (22/19, 22/20); see build/sizing/pass_1.5/slicegen.log"),
        failed("tg34_1.5", scale={"TG34": 1.5}),
    ]
    outcomes = [sizing.judge(found, limits) for found in results]
    chosen, _ = sizing.choose(outcomes, limits)
    text = sizing.table(outcomes, chosen)
    header = text.splitlines()[0].strip("|").split("|")
    rows = table_rows(text)

    assert [row[0] for row in rows] == ["start", "**ina_2**", "pass_1.5", "tg34_1.5"]
    assert all(len(row) == len(header) for row in rows)
    assert all(row[-1] == f"make sizing at {COMMIT}" for row in rows)
    assert rows[0][1] == "start sizes" and rows[1][1] == "INA x2"
    assert rows[1][2] == "+1"  # MINAP at 1.48 um in two fingers
    assert rows[1][5] == "190.0" and rows[0][5] == "215.0"
    assert rows[2][3] == "no layout" and rows[3][3] == "failed"
    assert all(cell == "" for row in rows[2:] for cell in row[4:-1])
