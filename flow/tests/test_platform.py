import subprocess
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parents[2]
SCRIPT = REPO / "flow" / "platform.py"
CASES = REPO / "tests" / "cases" / "platform"


def run(template, out):
    return subprocess.run([sys.executable, str(SCRIPT), "--template", str(template), "--out", str(out)],
                          capture_output=True, text=True)


def tcl_values(path):
    values = {}
    for line in path.read_text().splitlines():
        if line.startswith("set "):
            _, name, value = line.split(" ", 2)
            values[name] = value
    return values


# TEMPLATE VALUES

def test_template_numbers_reach_the_platform(tmp_path):
    result = run(REPO / "template" / "slice.toml", tmp_path)
    assert result.returncode == 0, result.stderr
    values = tcl_values(tmp_path / "slice.tcl")
    assert values["slice_site_width"] == "0.48"
    assert values["slice_horizontal_layers"] == "{Metal1 Metal3 Metal5}"
    assert values["slice_horizontal_pitch"] == "0.42"
    assert values["slice_horizontal_first"] == "0.21"
    assert values["slice_vertical_layers"] == "{Metal2 Metal4}"
    assert values["slice_vertical_pitch"] == "0.48"
    assert values["slice_vertical_first"] == "0.24"
    assert values["slice_rail_layer"] == "Metal1"
    assert values["slice_rail_width"] == "0.44"
    assert values["slice_tap_spacing_sites"] == "40"
    assert "export PLACE_SITE = SliceSite" in (tmp_path / "slice.mk").read_text().splitlines()
    assert sorted(path.name for path in tmp_path.iterdir()) == ["slice.mk", "slice.tcl"]


# BAD TEMPLATES

def test_missing_table_fails_and_writes_nothing(tmp_path):
    result = run(CASES / "no_tap.toml", tmp_path)
    assert result.returncode == 1
    assert "no_tap.toml" in result.stderr and "'tap'" in result.stderr
    assert list(tmp_path.iterdir()) == []


def test_garbled_value_names_the_line(tmp_path):
    result = run(CASES / "garbled_rails.toml", tmp_path)
    assert result.returncode == 1
    assert "garbled_rails.toml" in result.stderr and "line 35" in result.stderr
    assert list(tmp_path.iterdir()) == []


def test_missing_template_fails(tmp_path):
    result = run(CASES / "absent.toml", tmp_path)
    assert result.returncode == 1
    assert "absent.toml" in result.stderr
    assert list(tmp_path.iterdir()) == []
