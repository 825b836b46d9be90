import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[2]
SCRIPT = REPO / "flow" / "bench_time.py"
CASES = REPO / "tests" / "cases" / "bench_time"


def run(folder, config="bench.toml"):
    return subprocess.run([sys.executable, str(SCRIPT), str(CASES / folder),
                           "--config", str(CASES / config)], capture_output=True, text=True)


def test_runs_add_up():
    result = run("good")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[:4] == ["paper_one ss: 17.5 s", "paper_one tt: 15.3 s", "paper_two ss: 120.0 s",
                         "paper_two tt: 80.2 s"]
    assert lines[4] == ("spec benches: 4 runs, 233 s of ngspice CPU time, 3.9 core-minutes "
                        "against the budget line of 12")


@pytest.mark.parametrize("folder, config, expected", [
    ("missing", "bench.toml", "missing/paper_two/tt/time.txt: the run wrote no time"),
    ("garbled", "bench.toml", "garbled/paper_one/tt/time.txt:1: unparsed time line "
                              "'Total analysis time (seconds) = 15.3O41'"),
    ("twice", "bench.toml", "twice/paper_one/tt/time.txt:2: unparsed time line"),
    ("empty", "bench.toml", "empty/paper_one/tt/time.txt: no time line"),
    ("norun", "bench.toml", "norun/paper_two: bench paper_two has no run"),
    ("good", "no_bench.toml", "no_bench.toml: no [[bench]]"),
    ("good", "absent.toml", "absent.toml: configuration not found"),
])
def test_unreadable_runs_fail(folder, config, expected):
    result = run(folder, config)
    assert result.returncode == 1
    assert expected in result.stderr
