import argparse
import concurrent.futures
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import bench_figures
import bench_sequence
from bench_sequence import VECTOR, full_adder

REPO = Path(__file__).resolve().parents[1]
CANDIDATES = REPO / "cells" / "sizing.toml"
TEMPLATE = REPO / "template" / "slice.toml"
LIMITS = REPO / "signoff" / "omnislice.limits.toml"
ROOT = REPO / "build" / "sizing"
SLICEGEN = REPO / "build" / "generator" / "slicegen"
CONFIG = "signoff/sizing.toml"
LIBRARY_CONFIG = "signoff/omnislice.toml"
RESULT_FILE = "result.json"
TABLE_FILE = "table.md"

GRID_NM = 5  # the kit's manufacturing grid, on which every width lies
CORNERS = ("tt", "ss")
PAPER_BENCH, CARRY_BENCH = "paper_hyb", "carry4_hyb"
PAPER_ROW = re.compile(r"paper_hyb\.(errors|high_min_pct|low_max_pct|delay_max_ps|energy_fj)$")
SHARED = ["template", "benches", "flow", "signoff", "lef", "lib", "verilog", ".venv"]  # linked into each run folder


class SizingError(Exception):
    pass


# CANDIDATE LIST

@dataclass
class Candidate:
    name: str
    scale: dict[str, float]


@dataclass
class Study:
    path: Path
    cell: str
    start: dict[str, float]  # um, by channel
    groups: dict[str, list[str]]
    candidates: list[Candidate]
    ladder: list[tuple[int, int]]  # cell and placement widths in sites, tried in turn
    chosen: str  # the candidate whose sizes the committed schematic holds


def line_of(text, pattern, occurrence=1):
    seen = 0
    for number, line in enumerate(text.splitlines(), start=1):
        if re.search(pattern, line):
            seen += 1
            if seen == occurrence:
                return number
    return 1


def read_study(path=CANDIDATES):
    path = Path(path)
    try:
        text = path.read_text()
        data = tomllib.loads(text)
    except OSError as error:
        raise SizingError(f"{path}: cannot read the candidate list: {error}") from None
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: {error}") from None

    def fail(message, pattern=None, occurrence=1):
        raise SizingError(f"{path}:{line_of(text, pattern, occurrence) if pattern else 1}: {message}")

    for key, kind in (("cell", str), ("start", dict), ("groups", dict), ("ladder", dict), ("candidate", list)):
        if key not in data:
            fail(f"no '{key}'")
        if not isinstance(data[key], kind) or (kind is list and not all(isinstance(entry, dict) for entry in data[key])):
            fail(f"'{key}' is not a {'list of tables' if kind is list else 'table' if kind is dict else 'string'}",
                 rf"^\[*{key}\b")
    start = {}
    for channel in ("nmos", "pmos"):
        value = data["start"].get(channel)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
            fail(f"start width of {channel} must be a positive number of um", rf"^{channel}\s*=")
        start[channel] = float(value)

    groups, owner = {}, {}
    for group, devices in data["groups"].items():
        if not isinstance(devices, list) or not devices or not all(isinstance(name, str) for name in devices):
            fail(f"group {group} must list device names", rf"^{re.escape(group)}\s*=")
        for device in devices:
            if device in owner:
                fail(f"device {device} is in groups {owner[device]} and {group}", rf"^{re.escape(group)}\s*=")
            owner[device] = group
        groups[group] = devices

    ladder_table = data["ladder"]
    try:
        first_sites, first_placement = (int(value) for value in ladder_table["first"])
        more_sites, more_placements = int(ladder_table["sites"]), int(ladder_table["placements"])
    except (KeyError, TypeError, ValueError):
        fail("ladder needs first = [sites, placement], sites and placements", r"^\[ladder\]")
    if not 1 <= first_placement <= first_sites or more_sites < 1 or more_placements < 1:
        fail("ladder widths out of range", r"^\[ladder\]")
    ladder = [(sites, placement) for sites in range(first_sites, first_sites + more_sites)
              for placement in range(first_placement, min(sites, first_placement + more_placements - 1) + 1)]

    candidates, names = [], set()
    for entry in data["candidate"]:
        name = entry.get("name")
        if not isinstance(name, str) or not re.fullmatch(r"[A-Za-z0-9_.]+", name):
            fail("a candidate needs a name of letters, digits, '_' and '.'", r"^\[\[candidate\]\]")
        pattern = rf'^name\s*=\s*"{re.escape(name)}"'
        if name in names:
            fail(f"candidate {name} appears twice", pattern, occurrence=2)
        names.add(name)
        scale = entry.get("scale", {})
        if not isinstance(scale, dict):
            fail(f"candidate {name} has a scale that is not a table", pattern)
        for group, factor in scale.items():
            if group not in groups:
                fail(f"candidate {name} scales {group}, which is no group", pattern)
            if isinstance(factor, bool) or not isinstance(factor, (int, float)) or factor <= 0:
                fail(f"candidate {name} scales {group} by {factor!r}, not a positive number", pattern)
            for channel, width in start.items():
                if round(width * factor * 1000 / GRID_NM) < 1:
                    fail(f"candidate {name} scales the {channel} of {group} below the grid", pattern)
        unknown = set(entry) - {"name", "scale"}
        if unknown:
            fail(f"candidate {name} has unknown keys {', '.join(sorted(unknown))}", pattern)
        candidates.append(Candidate(name, {group: float(factor) for group, factor in scale.items()}))
    chosen = data.get("chosen", "start")
    if chosen not in names:
        fail(f"chosen names {chosen!r}, which is no candidate", r"^chosen\s*=")
    return Study(path, data["cell"], start, groups, candidates, ladder, chosen)


# VARIANT SCHEMATICS

def band_heights(template=TEMPLATE):
    with Path(template).open("rb") as stream:
        bands = tomllib.load(stream)["bands"]
    return {channel: round((bands[channel][1] - bands[channel][0]) * 1000) for channel in ("nmos", "pmos")}


def fingers_of(width_nm, band_nm):
    """Equal fingers on the grid, each within the band."""
    count = math.ceil(width_nm / band_nm - 1e-9)
    while True:
        finger = round(width_nm / count / GRID_NM) * GRID_NM
        if finger <= band_nm:
            return count, finger
        count += 1


def scaled_width(study, channel, factor):
    """nm, the start width of a channel scaled and put on the grid."""
    return round(study.start[channel] * factor * 1000 / GRID_NM) * GRID_NM


def width_text(nm):
    """um with two decimals at least, as the schematics write them."""
    text = f"{nm / 1000:.3f}"
    return text[:-1] if text.endswith("0") else text


def device_base(name, groups):
    """The schematic device that a line draws, its finger suffix taken off."""
    for devices in groups.values():
        for device in devices:
            if name == device or re.fullmatch(re.escape(device) + r"_\d+", name):
                return device
    return None


def variant_cdl(text, path, study, candidate, bands):
    """The schematic with every device of the study at its candidate width, split into fingers."""
    channel_of = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
    group_of = {device: group for group, devices in study.groups.items() for device in devices}
    lines, written, seen = [], set(), set()
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words or not words[0].upper().startswith("M"):
            lines.append(line)
            continue
        base = device_base(words[0], study.groups)
        if base is None:
            raise SizingError(f"{path}:{number}: device {words[0]} is in no group of {study.path}")
        seen.add(base)
        if base in written:
            continue
        written.add(base)
        if len(words) < 6 or words[5] not in channel_of:
            raise SizingError(f"{path}:{number}: device {words[0]} is not an sg13_lv_nmos or sg13_lv_pmos")
        channel = channel_of[words[5]]
        width_nm = scaled_width(study, channel, candidate.scale.get(group_of[base], 1.0))
        if width_nm <= 0:
            raise SizingError(f"{path}:{number}: device {words[0]} of candidate {candidate.name} rounds to no width")
        count, finger = fingers_of(width_nm, bands[channel])
        parameters = [word for word in words[6:] if not word.lower().startswith("w=")]
        if len(parameters) != len(words) - 7:
            raise SizingError(f"{path}:{number}: device {words[0]} needs exactly one w=")
        for index in range(count):
            name = base if count == 1 else f"{base}_{index + 1}"
            lines.append(" ".join([name, *words[1:6], f"w={width_text(finger)}u", *parameters]))
    missing = [device for device in group_of if device not in seen]
    if missing:
        raise SizingError(f"{path}: devices {', '.join(missing)} of {study.path} are not in the schematic")
    return "\n".join(lines) + "\n"


def group_widths(study, candidate, bands):
    """um of nMOS and pMOS and their finger counts, by group, for the table."""
    found = {}
    for group in study.groups:
        factor = candidate.scale.get(group, 1.0)
        entry = {}
        for channel in ("nmos", "pmos"):
            width_nm = scaled_width(study, channel, factor)
            entry[channel] = width_nm / 1000
            entry[f"{channel}_fingers"] = fingers_of(width_nm, bands[channel])[0]
        found[group] = entry
    return found


# GLITCHES
# An output that must hold through a transition glitches where it crosses 50 % of VDD.

def glitches(waveforms, codes, vdd):
    found = []
    deepest = 0.0  # of VDD, the furthest that a holding output moved from its rail
    for index in range(1, len(codes)):
        start, stop = index * VECTOR, (index + 1) * VECTOR
        before, after = full_adder(codes[index - 1]), full_adder(codes[index])
        for name in bench_figures.OUTPUTS:
            if before[name] != after[name]:
                continue
            column = bench_figures.node(name, "")
            values = [value for time, value in zip(waveforms.times, waveforms.column(column)) if start <= time < stop]
            if not values:
                raise SizingError(f"{waveforms.path}: no point of {name} in vector {index + 1}")
            moved = (vdd - min(values)) if after[name] else max(values)
            deepest = max(deepest, moved / vdd)
            if waveforms.crossings(column, bench_figures.THRESHOLD * vdd, start, stop):
                found.append(f"{name} in vector {index + 1}")
    return found, deepest


# ONE CANDIDATE

def run(command, folder, log):
    with (folder / log).open("a") as stream:
        stream.write("$ " + " ".join(str(word) for word in command) + "\n")
        stream.flush()
        result = subprocess.run([str(word) for word in command], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                                env=dict(os.environ, OMP_NUM_THREADS="1"))
    return result.returncode


def prepare_folder(folder, study, text):
    if folder.exists():
        shutil.rmtree(folder)
    (folder / "cells").mkdir(parents=True)
    for name in SHARED:
        (folder / name).symlink_to(REPO / name)
    for cdl in (REPO / "cells").glob("*.cdl"):
        if cdl.stem != study.cell:
            (folder / "cells" / cdl.name).symlink_to(cdl)
    (folder / "cells" / f"{study.cell}.cdl").write_text(text)
    for kind in ("gds", "extracted"):
        (folder / "build" / kind).mkdir(parents=True)
        for built in (REPO / "build" / kind).glob("*"):
            if built.stem != study.cell and built.suffix in (".gds", ".spice"):
                shutil.copy2(built, folder / "build" / kind / built.name)
    (folder / "build" / "lef").mkdir()


def draw(folder, study):
    """The first pair of the ladder that places and routes, once and with no wiring bound."""
    tries = []
    for sites, placement in study.ladder:
        widths = folder / "widths.toml"
        widths.write_text(f"[widths]\n{study.cell} = {{ sites = {sites}, placement = {placement} }}\n")
        (folder / "wiring.toml").unlink(missing_ok=True)
        status = run([SLICEGEN, "--template", "template/slice.toml", "--widths", widths, "--wiring", "wiring.toml",
                      "--cells", "cells", "--gds", "build/gds", "--lef", "build/lef", "--descend", "--fresh",
                      "--descent-rounds", "0", study.cell], folder, "slicegen.log")
        tries.append(f"{sites}/{placement}")
        if status == 0:
            text = (folder / "build" / "gds" / f"{study.cell}.wiring").read_text()
            cost = re.fullmatch(r"wiring_aF = (\d+)\n", text)
            if not cost:
                raise SizingError(f"{folder}/build/gds/{study.cell}.wiring: unreadable router cost")
            return sites, placement, int(cost.group(1)), tries
    raise SizingError(f"no routing at any width of the ladder ({', '.join(tries)}); see {folder}/slicegen.log")


def wiring_capacitance(netlist):
    """F, the sum of every capacitor of the extracted netlist."""
    total = 0.0
    found = False
    for number, line in enumerate(Path(netlist).read_text().splitlines(), start=1):
        words = line.split()
        if words and words[0].upper().startswith("C"):
            try:
                total += float(words[3])
            except (IndexError, ValueError):
                raise SizingError(f"{netlist}:{number}: unreadable capacitor") from None
            found = True
    if not found:
        raise SizingError(f"{netlist}: no capacitor")
    return total


def simulate(folder, bench, corner, data_name):
    # signoff sim exits with 1 where a row of the library is missed, which the study expects
    status = run(["signoff", "sim", CONFIG, bench, "--corner", corner], folder, "signoff.log")
    data = folder / "build" / "signoff" / f"sizing.sim.{bench}" / "spec" / bench / corner / data_name
    if status not in (0, 1) or not data.is_file():
        raise SizingError(f"signoff sim {bench} at {corner} exited with {status} and left no {data_name}; "
                          f"see {folder}/signoff.log")
    kept = folder / f"{bench}.{corner}.dat"
    shutil.copyfile(data, kept)
    return bench_figures.read_waveforms(kept)


def run_candidate(study, candidate, root, commit):
    folder = Path(root) / candidate.name
    base = REPO / "cells" / f"{study.cell}.cdl"
    bands = band_heights()
    text = variant_cdl(base.read_text(), base, study, candidate, bands)
    prepare_folder(folder, study, text)
    result = {"candidate": candidate.name, "commit": commit, "scale": candidate.scale,
              "widths": group_widths(study, candidate, bands)}
    seconds = {}
    started = time.monotonic()
    try:
        sites, placement, cost, tries = draw(folder, study)
        result.update(sites=sites, placement=placement, router_aF=cost, tries=tries)
        seconds["draw"] = time.monotonic() - started

        mark = time.monotonic()
        if run(["signoff", "extract", LIBRARY_CONFIG, study.cell], folder, "signoff.log") != 0:
            raise SizingError(f"signoff extract failed; see {folder}/signoff.log")
        result["wiring_fF"] = wiring_capacitance(folder / "build" / "extracted" / f"{study.cell}.spice") * 1e15
        seconds["extract"] = time.monotonic() - mark

        mark = time.monotonic()
        codes = bench_sequence.read_codes(REPO / bench_sequence.SEQUENCE_FILE)
        result["paper"], result["carry"] = {}, {}
        for corner in CORNERS:
            waveforms = simulate(folder, PAPER_BENCH, corner, "paper.dat")
            figures, _ = bench_figures.paper_figures(waveforms, codes)
            found, deepest = glitches(waveforms, codes, bench_figures.supply_voltage(waveforms))
            figures.update(glitches=found, deepest_pct=100 * deepest)
            result["paper"][corner] = figures
            waveforms = simulate(folder, CARRY_BENCH, corner, "carry.dat")
            result["carry"][corner], _ = bench_figures.carry_figures(waveforms, codes)
        seconds["benches"] = time.monotonic() - mark
    except (SizingError, bench_figures.FiguresError, bench_sequence.SequenceError, OSError,
            subprocess.SubprocessError) as error:
        result["failed"] = str(error)
    seconds["total"] = time.monotonic() - started
    result["seconds"] = seconds
    partial = folder / (RESULT_FILE + ".partial")
    partial.write_text(json.dumps(result, indent=1, sort_keys=True) + "\n")
    partial.replace(folder / RESULT_FILE)
    return result


# RESULTS

def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizingError(f"{where}: {value!r} is not a number")
    return float(value)


@dataclass
class Outcome:
    name: str
    result: dict
    failed: str = ""
    misses: list[tuple[str, str]] = field(default_factory=list)  # figure and text of each row or goal missed
    refused: list[str] = field(default_factory=list)  # why it cannot be chosen at all

    @property
    def pdp(self):
        return self.result["paper"]["tt"]["delay_max_ps"] * self.result["paper"]["tt"]["energy_fj"]


def read_result(path):
    path = Path(path)
    try:
        result = json.loads(path.read_text())
    except OSError as error:
        raise SizingError(f"{path}: cannot read the result: {error}") from None
    except json.JSONDecodeError as error:
        raise SizingError(f"{path}:{error.lineno}: garbled result: {error.msg}") from None
    if not isinstance(result, dict) or not isinstance(result.get("candidate"), str):
        raise SizingError(f"{path}: garbled result: no candidate name")
    for key, kind in (("commit", str), ("scale", dict), ("widths", dict)):
        if not isinstance(result.get(key), kind):
            raise SizingError(f"{path}: garbled result: no {key}")
    if "failed" in result:
        if not isinstance(result["failed"], str) or not result["failed"]:
            raise SizingError(f"{path}: garbled result: an empty failure")
        return result
    try:
        for key in ("sites", "placement", "wiring_fF"):
            number(result[key], f"{path}: {key}")
        for corner in CORNERS:
            paper = result["paper"][corner]
            for key in ("errors", "delay_max_ps", "delay_mean_ps", "high_min_pct", "low_max_pct", "energy_fj", "deepest_pct"):
                number(paper[key], f"{path}: paper {corner} {key}")
            if not isinstance(paper["glitches"], list):
                raise SizingError(f"{path}: paper {corner} glitches is not a list")
            for key in ("carry_delay_ps", "high_min_pct", "low_max_pct"):
                number(result["carry"][corner][key], f"{path}: carry {corner} {key}")
    except (KeyError, TypeError) as error:
        raise SizingError(f"{path}: garbled result: missing {error}") from None
    return result


@dataclass
class Limits:
    rows: list[tuple[str, str, str, str, float]]  # row, figure, corner, 'min' or 'max', bound
    area_um2: float
    wiring_fF: float
    site_um2: float


def read_limits(study, limits=LIMITS, template=TEMPLATE):
    try:
        with Path(limits).open("rb") as stream:
            data = tomllib.load(stream)
    except OSError as error:
        raise SizingError(f"{limits}: cannot read the limits: {error}") from None
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{limits}: {error}") from None
    rows = []
    for row in data.get("spec", []):
        found = PAPER_ROW.match(row.get("figure", ""))
        if not found:
            continue
        for corner in row.get("corners", list(CORNERS)):
            for sense in ("min", "max"):
                if sense in row:
                    rows.append((row["name"], found.group(1), corner, sense, float(row[sense])))
    goals = {goal["figure"]: goal.get("max") for goal in data.get("goal", [])}
    area, wiring = goals.get(f"{study.cell}.area_um2"), goals.get(f"{study.cell}.wiring_fF")
    if not rows or area is None or wiring is None:
        raise SizingError(f"{limits}: no paper_hyb rows or no area and wiring goals of {study.cell}")
    with Path(template).open("rb") as stream:
        site = tomllib.load(stream)["site"]
    return Limits(rows, float(area), float(wiring), site["width"] * site["height"])


def judge(result, limits):
    outcome = Outcome(result["candidate"], result)
    if "failed" in result:
        outcome.failed = result["failed"]
        outcome.refused.append("its run failed: " + result["failed"])
        return outcome
    for corner in CORNERS:
        paper = result["paper"][corner]
        if paper["glitches"]:
            outcome.refused.append(f"glitch at {corner}: {', '.join(paper['glitches'])}")
    for name, figure, corner, sense, bound in limits.rows:
        value = result["paper"][corner][figure]
        missed = value < bound if sense == "min" else value > bound
        if not missed:
            continue
        text = f"{name} at {corner}: {value:.6g} against {sense} {bound:g}"
        if figure in ("delay_max_ps", "energy_fj"):
            outcome.misses.append((figure, text))
        else:
            outcome.refused.append(text)
    area = result["sites"] * limits.site_um2
    if area > limits.area_um2 + 1e-9:
        outcome.refused.append(f"area {area:.3f} um2 against the goal of {limits.area_um2:g}")
    if result["wiring_fF"] > limits.wiring_fF:
        outcome.misses.append(("wiring_fF", f"wiring {result['wiring_fF']:.2f} fF against the goal of {limits.wiring_fF:g}"))
    return outcome


def delay_ratio(outcome, limits):
    """The larger of the worst delays against their rows; below 1 where both rows are met."""
    return max(outcome.result["paper"][corner]["delay_max_ps"] / bound
               for name, figure, corner, sense, bound in limits.rows if figure == "delay_max_ps")


def choose(outcomes, limits):
    """The chosen outcome and the rule that chose it."""
    eligible = [outcome for outcome in outcomes if not outcome.refused]
    if not eligible:
        raise SizingError("every candidate is refused: " + "; ".join(
            f"{outcome.name}: {', '.join(outcome.refused)}" for outcome in outcomes))
    complete = [outcome for outcome in eligible if not outcome.misses]
    if complete:
        return min(complete, key=lambda outcome: (outcome.pdp, outcome.name)), "least delay-energy product of those that meet every row and goal"
    energetic = [outcome for outcome in eligible if all(figure != "energy_fj" for figure, _ in outcome.misses)]
    pool = energetic or eligible
    rule = "closest to the delay rows" + (" of those that meet the energy row" if energetic else "")
    return min(pool, key=lambda outcome: (delay_ratio(outcome, limits), outcome.pdp, outcome.name)), rule


def read_outcomes(study, root, limits):
    outcomes = []
    for candidate in study.candidates:
        path = Path(root) / candidate.name / RESULT_FILE
        result = read_result(path)
        if result["candidate"] != candidate.name:
            raise SizingError(f"{path}: result of {result['candidate']}, not {candidate.name}")
        outcomes.append(judge(result, limits))
    return outcomes


# TABLE

def scale_text(scale):
    return ", ".join(f"{group} x{factor:g}" for group, factor in scale.items()) or "start sizes"


def table(outcomes, chosen):
    lines = ["| candidate | widths | fingers | sites | wiring (fF) | delay tt (ps) | delay ss (ps) | energy tt (fJ) "
             "| carry4 tt (ps) | carry4 ss (ps) | deepest hold (% VDD) | run |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for outcome in outcomes:
        result = outcome.result
        name = f"**{outcome.name}**" if outcome is chosen else outcome.name
        fingers = sum(entry["nmos_fingers"] + entry["pmos_fingers"] - 2 for entry in result["widths"].values())
        head = [name, scale_text(result["scale"]), f"+{fingers}" if fingers else "0"]
        run = f"make sizing at {result['commit']}"
        if outcome.failed:
            lines.append("| " + " | ".join(head + ["no layout" if "routing" in outcome.failed else "failed"] + [""] * 7 + [run]) + " |")
            continue
        paper, carry = result["paper"], result["carry"]
        deepest = max(paper[corner]["deepest_pct"] for corner in CORNERS)
        cells = head + [str(result["sites"]), f"{result['wiring_fF']:.2f}",
                        f"{paper['tt']['delay_max_ps']:.1f}", f"{paper['ss']['delay_max_ps']:.1f}",
                        f"{paper['tt']['energy_fj']:.2f}", f"{carry['tt']['carry_delay_ps']:.1f}",
                        f"{carry['ss']['carry_delay_ps']:.1f}", f"{deepest:.1f}", run]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


# COMMANDS

def commit_of(repo=REPO):
    found = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=repo, capture_output=True, text=True)
    if found.returncode != 0:
        raise SizingError(f"{repo}: no git commit to name the run")
    dirty = subprocess.run(["git", "status", "--porcelain"], cwd=repo, capture_output=True, text=True)
    return found.stdout.strip() + ("+changes" if dirty.stdout.strip() else "")


def run_study(study, jobs, only, root=ROOT):
    if not SLICEGEN.is_file():
        raise SizingError(f"{SLICEGEN}: not built; run make generator")
    for needed in ("BUF_X2",):
        if not (REPO / "build" / "extracted" / f"{needed}.spice").is_file():
            raise SizingError(f"build/extracted/{needed}.spice: not extracted; run make extract")
    commit = commit_of()
    chosen = [candidate for candidate in study.candidates if not only or candidate.name in only]
    unknown = set(only or []) - {candidate.name for candidate in study.candidates}
    if unknown:
        raise SizingError(f"{study.path}: no candidate {', '.join(sorted(unknown))}")
    started = time.monotonic()
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(run_candidate, study, candidate, root, commit): candidate for candidate in chosen}
        for future in concurrent.futures.as_completed(futures):
            result = future.result()
            spent = ", ".join(f"{step} {seconds:.0f} s" for step, seconds in result["seconds"].items())
            state = "failed: " + result["failed"] if "failed" in result else "done"
            print(f"sizing: {result['candidate']} {state} ({spent})", flush=True)
    print(f"sizing: {len(chosen)} candidates in {time.monotonic() - started:.0f} s of wall time on {jobs} jobs")


def report(study, root=ROOT, limits_path=LIMITS):
    limits = read_limits(study, limits_path)
    outcomes = read_outcomes(study, root, limits)
    chosen, rule = choose(outcomes, limits)
    text = table(outcomes, chosen)
    (Path(root) / TABLE_FILE).write_text(text)
    print(text)
    for outcome in outcomes:
        if outcome.refused:
            print(f"refused {outcome.name}: {'; '.join(outcome.refused)}")
    print(f"chosen: {chosen.name}, the {rule}")
    for _, miss in chosen.misses:
        print(f"miss: {miss}")
    return chosen


def main():
    parser = argparse.ArgumentParser(description="Draw, extract and bench each sizing candidate of FA_HYB22_X1, then choose.")
    parser.add_argument("command", choices=("run", "choose", "cdl"))
    parser.add_argument("--candidates", type=Path, default=CANDIDATES)
    parser.add_argument("--root", type=Path, default=ROOT)
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--only", nargs="*", help="candidates to run (default: every one)")
    parser.add_argument("--name", help="candidate whose schematic cdl prints (default: the chosen one)")
    arguments = parser.parse_args()
    try:
        study = read_study(arguments.candidates)
        if arguments.command == "run":
            run_study(study, arguments.jobs, arguments.only, arguments.root)
            report(study, arguments.root)
        elif arguments.command == "choose":
            report(study, arguments.root)
        else:
            name = arguments.name or study.chosen
            found = [candidate for candidate in study.candidates if candidate.name == name]
            if not found:
                raise SizingError(f"{study.path}: no candidate {name}")
            base = REPO / "cells" / f"{study.cell}.cdl"
            sys.stdout.write(variant_cdl(base.read_text(), base, study, found[0], band_heights()))
    except SizingError as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
