import argparse
import re
import sys
import tomllib
from pathlib import Path

TIME_FILE = "time.txt"
TIME_LINE = re.compile(r"\s*Total analysis time \(seconds\)\s*=\s*(\S+)\s*")
BUDGET = 12  # core-minutes, the plan's line for spec benches at two corners


class TimeError(Exception):
    pass


def bench_names(config):
    config = Path(config)
    try:
        data = tomllib.loads(config.read_text())
    except FileNotFoundError:
        raise TimeError(f"{config}: configuration not found") from None
    except tomllib.TOMLDecodeError as error:
        raise TimeError(f"{config}: {error}") from None
    names = [bench["name"] for bench in data.get("bench", [])]
    if not names:
        raise TimeError(f"{config}: no [[bench]]")
    return names


# ngspice's 'rusage time' line, which holds the CPU time of the analysis
def run_seconds(path):
    if not path.is_file():
        raise TimeError(f"{path}: the run wrote no time")
    found = None
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        match = TIME_LINE.fullmatch(line)
        try:
            seconds = float(match.group(1)) if match else None
        except ValueError:
            seconds = None
        if seconds is None or seconds < 0 or found is not None:
            raise TimeError(f"{path}:{number}: unparsed time line '{line.strip()}'")
        found = seconds
    if found is None:
        raise TimeError(f"{path}: no time line")
    return found


def bench_seconds(spec_folder, names):
    spec_folder = Path(spec_folder)
    seconds = {}
    for name in names:
        runs = sorted(path.parent for path in (spec_folder / name).glob("*/run.sp"))
        if not runs:
            raise TimeError(f"{spec_folder / name}: bench {name} has no run")
        for run in runs:
            seconds[name, run.name] = run_seconds(run / TIME_FILE)
    return seconds


def main():
    parser = argparse.ArgumentParser(description="Add up the CPU time of signoff's bench runs.")
    parser.add_argument("spec_folder", type=Path, help="signoff's spec folder of the run")
    parser.add_argument("--config", type=Path, required=True)
    arguments = parser.parse_args()
    try:
        seconds = bench_seconds(arguments.spec_folder, bench_names(arguments.config))
    except TimeError as error:
        print(f"bench_time: {error}", file=sys.stderr)
        return 1

    for (name, corner), value in seconds.items():
        print(f"{name} {corner}: {value:.1f} s")
    total = sum(seconds.values())
    print(f"spec benches: {len(seconds)} runs, {total:.0f} s of ngspice CPU time, "
          f"{total / 60:.1f} core-minutes against the budget line of {BUDGET}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
