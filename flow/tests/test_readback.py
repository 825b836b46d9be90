import copy
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

import readback

REPO = Path(__file__).resolve().parents[2]
TEMPLATE = REPO / "template" / "slice.toml"
STEP = 0.005  # one grid step past the limit

# The default rule table has no Mn_c1, so the pycell table fills in M2.c1.
RULE_TABLES = [
    "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json",
    "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json",
]


# FIXTURES

@pytest.fixture(scope="session")
def template():
    loaded = readback.load_template(TEMPLATE)
    loaded["kit"]["rule_table"] = RULE_TABLES
    return loaded


@pytest.fixture(scope="session")
def kit(pdk_root, template):
    return readback.load_kit(pdk_root, template)


@pytest.fixture
def template_file(tmp_path):
    text = TEMPLATE.read_text()
    tables = ", ".join(f'"{table}"' for table in RULE_TABLES)
    text = re.sub(r"(?ms)^rule_table = \[.*?\]$", f"rule_table = [{tables}]", text)
    path = tmp_path / "slice.toml"
    path.write_text(text)
    return path


# LAYOUT BUILDING

def base_cell(kit, template):
    r = kit.rules
    width = 4 * template["site"]["width"]
    height = template["site"]["height"]
    rail = template["rails"]["width"] / 2
    nwell, psd = template["nwell"], template["psd"]

    gate_left = 0.655
    gate_right = gate_left + template["kit"]["gate_length"]
    gate_centre = (gate_left + gate_right) / 2
    cont_left = gate_left - r["Cnt.f"] - r["Cnt.a"]
    cont_right = gate_right + r["Cnt.f"]
    activ_left = cont_left - r["Cnt.c"]
    activ_right = cont_right + r["Cnt.a"] + r["Cnt.c"]
    pad = r["Cnt.a"] / 2 + r["Cnt.d"]
    half = r["Cnt.a"] / 2

    def cont_stack(x, y):
        return [x, y, x + r["Cnt.a"], y + r["Cnt.a"]], \
            [x - r["M1.c"], y - r["M1.c1"], x + r["Cnt.a"] + r["M1.c"], y + r["Cnt.a"] + r["M1.c1"]]

    nmos_left, nmos_left_metal = cont_stack(cont_left, 0.70)
    nmos_right, nmos_right_metal = cont_stack(cont_right, 0.70)
    pmos_left, pmos_left_metal = cont_stack(cont_left, 2.92)
    poly, poly_metal = cont_stack(gate_centre - half, 1.82)

    via = [1.41, 2.45, 1.41 + r["V1.a"], 2.45 + r["V1.a"]]
    return {
        "boundary": [[0, 0, width, height]],
        "metal1": [[0, -rail, width, rail], [0, height - rail, width, height + rail],
                   nmos_left_metal, nmos_right_metal, pmos_left_metal, poly_metal,
                   [via[0] - r["V1.c"], via[1] - r["V1.c1"], via[2] + r["V1.c"], via[3] + r["V1.c1"]]],
        "nwell": [[-template["nwell"]["side_overhang"], nwell["bottom"],
                   width + nwell["side_overhang"], nwell["top"]]],
        "psd": [[-psd["side_overhang"], psd["bottom"], width + psd["side_overhang"], psd["top"]]],
        "activ": [[activ_left, 0.60, activ_right, 1.40], [activ_left, 2.60, activ_right, 3.40]],
        "gatpoly": [[gate_left, 0.60 - r["Gat.c"], gate_right, 3.40 + r["Gat.c"]],
                    [gate_centre - pad, 1.82 + half - pad, gate_centre + pad, 1.82 + half + pad]],
        "cont": [nmos_left, nmos_right, pmos_left, poly],
        "via1": [via],
        "metal2": [[via[0] - r["M2.c"], via[1] - r["M2.c1"], via[2] + r["M2.c"], via[3] + r["M2.c1"]]],
    }


def tap_cell(kit, template):
    width = template["tap"]["sites"] * template["site"]["width"]
    height = template["site"]["height"]
    rail = template["rails"]["width"] / 2
    keepout = template["keepout"]["activ"]
    nwell, tap = template["nwell"], template["tap"]
    return {
        "boundary": [[0, 0, width, height]],
        "metal1": [[0, -rail, width, rail], [0, height - rail, width, height + rail]],
        "nwell": [[-nwell["side_overhang"], nwell["bottom"], width + nwell["side_overhang"], nwell["top"]]],
        "activ": [[keepout, tap["ntap"][0], width - keepout, tap["ntap"][1]],
                  [keepout, tap["ptap"][0], width - keepout, tap["ptap"][1]]],
        "psd": [[-tap["ptap_psd_overhang"], tap["ptap_psd"][0], width + tap["ptap_psd_overhang"], tap["ptap_psd"][1]]],
    }


def build(kit, shapes, extra=()):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("TESTCELL")
    for role, boxes in shapes.items():
        layer = layout.layer(*kit.layers[role])
        for box in boxes:
            cell.shapes(layer).insert(db.DBox(*box))
    for number, box in extra:
        cell.shapes(layout.layer(*number)).insert(db.DBox(*box))
    return layout


def rules_of(violations):
    return {violation.rule for violation in violations}


def check(kit, template, shapes, extra=()):
    return readback.check_layout(build(kit, shapes, extra), template, kit)


# BASE CELLS

def test_base_cell_is_clean(kit, template):
    assert check(kit, template, base_cell(kit, template)) == []


def test_tap_cell_is_clean(kit, template):
    assert check(kit, template, tap_cell(kit, template)) == []


# RULES AT AND PAST THE LIMIT
# Each edit receives the kit rules and the distance by which the limit is missed.

def add(role, box):
    def edit(shapes, r, miss):
        shapes.setdefault(role, []).append(box(r, miss))
    return edit


def move(role, index, side, value):
    def edit(shapes, r, miss):
        shapes[role][index][side] = value(r, miss)
    return edit


def both(*edits):
    def edit(shapes, r, miss):
        for step in edits:
            step(shapes, r, miss)
    return edit


ACTIV_RIGHT = 1.125
NMOS_TOP = 1.40
PMOS_BOTTOM = 2.60
VIA = (1.41, 2.45)

CASES = {
    "Act.a": add("activ", lambda r, m: [1.40, 0.60, 1.40 + r["Act.a"] - m, 1.00]),
    "Act.b": add("activ", lambda r, m: [ACTIV_RIGHT + r["Act.b"] - m, 0.60, 1.70, 1.40]),
    "Act.c": both(lambda s, r, m: [s["cont"].pop(1), s["metal1"].pop(3)],
                  move("activ", 0, 2, lambda r, m: 0.785 + r["Act.c"] - m)),
    "Gat.a": add("gatpoly", lambda r, m: [1.40, 2.20, 1.40 + r["Gat.a"] - m, 2.40]),
    "Gat.b": both(add("gatpoly", lambda r, m: [1.36, 2.20, 1.49, 2.40]),
                  add("gatpoly", lambda r, m: [1.49 + r["Gat.b"] - m, 2.20, 1.80, 2.40])),
    "Gat.c": move("gatpoly", 0, 1, lambda r, m: 0.60 - r["Gat.c"] + m),
    "Gat.d": add("gatpoly", lambda r, m: [ACTIV_RIGHT + r["Gat.d"] - m, 0.70, 1.40, 1.10]),
    "Cnt.a": move("cont", 3, 2, lambda r, m: 0.72 - r["Cnt.a"] / 2 + r["Cnt.a"] + m),
    "Cnt.b": both(add("cont", lambda r, m: [0.385, 0.86 + r["Cnt.b"] - m, 0.545, 1.02 + r["Cnt.b"] - m]),
                  move("metal1", 2, 3, lambda r, m: 1.02 + r["Cnt.b"] - m + r["M1.c1"])),
    "Cnt.c": move("activ", 0, 0, lambda r, m: 0.385 - r["Cnt.c"] + m),
    "Cnt.d": move("gatpoly", 1, 1, lambda r, m: 1.82 - r["Cnt.d"] + m),
    "Cnt.e": both(move("cont", 3, 1, lambda r, m: NMOS_TOP + r["Cnt.e"] - m),
                  move("cont", 3, 3, lambda r, m: NMOS_TOP + r["Cnt.e"] - m + r["Cnt.a"]),
                  move("gatpoly", 1, 1, lambda r, m: NMOS_TOP + r["Cnt.e"] - m - r["Cnt.d"]),
                  move("metal1", 5, 1, lambda r, m: NMOS_TOP + r["Cnt.e"] - m - r["M1.c1"])),
    "Cnt.f": both(move("cont", 0, 2, lambda r, m: 0.655 - r["Cnt.f"] + m),
                  move("cont", 0, 0, lambda r, m: 0.655 - r["Cnt.f"] + m - r["Cnt.a"]),
                  move("metal1", 2, 2, lambda r, m: 0.655 - r["Cnt.f"] + m),
                  move("metal1", 2, 0, lambda r, m: 0.655 - r["Cnt.f"] + m - r["Cnt.a"])),
    "M1.a": add("metal1", lambda r, m: [1.40, 1.00, 1.40 + r["M1.a"] - m, 1.60]),
    "M1.b": both(add("metal1", lambda r, m: [1.40, 0.60, 1.60, 0.90]),
                 add("metal1", lambda r, m: [1.40, 0.90 + r["M1.b"] - m, 1.60, 1.60])),
    "M1.c": both(move("metal1", 2, 0, lambda r, m: 0.385 - r["M1.c"] + m),
                 move("metal1", 2, 2, lambda r, m: 0.545 + m)),
    "M1.c1": move("metal1", 2, 3, lambda r, m: 0.86 + r["M1.c1"] - m),
    "V1.a": move("via1", 0, 2, lambda r, m: VIA[0] + r["V1.a"] + m),
    "V1.b": both(add("via1", lambda r, m: [VIA[0], VIA[1] + r["V1.a"] + r["V1.b"] - m,
                                           VIA[0] + r["V1.a"], VIA[1] + 2 * r["V1.a"] + r["V1.b"] - m]),
                 move("metal1", 6, 3, lambda r, m: VIA[1] + 2 * r["V1.a"] + r["V1.b"] - m + r["V1.c1"]),
                 move("metal2", 0, 3, lambda r, m: VIA[1] + 2 * r["V1.a"] + r["V1.b"] - m + r["M2.c1"])),
    "V1.c": move("metal1", 6, 0, lambda r, m: VIA[0] - r["V1.c"] + m),
    "V1.c1": move("metal1", 6, 3, lambda r, m: VIA[1] + r["V1.a"] + r["V1.c1"] - m),
    "M2.a": add("metal2", lambda r, m: [1.40, 1.00, 1.40 + r["M2.a"] - m, 1.60]),
    "M2.b": add("metal2", lambda r, m: [1.40, 1.20, 1.60, VIA[1] - r["M2.c1"] - r["M2.b"] + m]),
    "M2.c": move("metal2", 0, 0, lambda r, m: VIA[0] - r["M2.c"] + m),
    "M2.c1": move("metal2", 0, 3, lambda r, m: VIA[1] + r["V1.a"] + r["M2.c1"] - m),
    "pSD.i": move("psd", 0, 1, lambda r, m: PMOS_BOTTOM - r["pSD.i"] + m),
    "pSD.j": move("psd", 0, 1, lambda r, m: NMOS_TOP + r["pSD.j"] - m),
    "NW.c": move("nwell", 0, 1, lambda r, m: PMOS_BOTTOM - r["NW.c"] + m),
    "NW.d": move("nwell", 0, 1, lambda r, m: NMOS_TOP + r["NW.d"] - m),
}


@pytest.mark.parametrize("rule", sorted(CASES))
def test_rule_at_limit_passes(kit, template, rule):
    shapes = copy.deepcopy(base_cell(kit, template))
    CASES[rule](shapes, kit.rules, 0.0)
    assert check(kit, template, shapes) == []


@pytest.mark.parametrize("rule", sorted(CASES))
def test_rule_past_limit_fails(kit, template, rule):
    shapes = copy.deepcopy(base_cell(kit, template))
    CASES[rule](shapes, kit.rules, STEP)
    assert rule in rules_of(check(kit, template, shapes))


@pytest.mark.parametrize("miss, failing", [(0.0, set()), (STEP, {"NW.e"})])
def test_ntap_enclosure(kit, template, miss, failing):
    shapes = tap_cell(kit, template)
    shapes["nwell"][0][3] = template["tap"]["ntap"][1] + kit.rules["NW.e"] - miss
    assert rules_of(check(kit, template, shapes)) == failing


# TEMPLATE

@pytest.mark.parametrize("miss, failing", [(0.0, set()), (STEP, {"band.pmos"})])
def test_pmos_above_band(kit, template, miss, failing):
    shapes = base_cell(kit, template)
    top = template["bands"]["pmos"][1] + miss
    shapes["activ"][1][3] = top
    shapes["gatpoly"][0][3] = top + kit.rules["Gat.c"]
    shapes["psd"][0][3] = top + kit.rules["pSD.i"]
    assert rules_of(check(kit, template, shapes)) == failing


@pytest.mark.parametrize("miss, failing", [(0.0, set()), (STEP, {"band.nmos"})])
def test_nmos_below_band(kit, template, miss, failing):
    shapes = base_cell(kit, template)
    bottom = template["bands"]["nmos"][0] - miss
    shapes["activ"][0][1] = bottom
    shapes["gatpoly"][0][1] = bottom - kit.rules["Gat.c"]
    assert rules_of(check(kit, template, shapes)) == failing


@pytest.mark.parametrize("miss, failing", [(0.0, set()), (STEP, {"keepout.metal1"})])
def test_signal_metal1_side_keepout(kit, template, miss, failing):
    shapes = base_cell(kit, template)
    left = template["keepout"]["metal1"] - miss
    shapes["metal1"].append([left, 2.20, left + 0.20, 2.50])
    assert rules_of(check(kit, template, shapes)) == failing


@pytest.mark.parametrize("miss, failing", [(0.0, set()), (STEP, {"keepout.gatpoly"})])
def test_gatpoly_side_keepout(kit, template, miss, failing):
    shapes = base_cell(kit, template)
    right = 4 * template["site"]["width"] - template["keepout"]["gatpoly"] + miss
    shapes["gatpoly"].append([right - 0.20, 2.20, right, 2.40])
    assert rules_of(check(kit, template, shapes)) == failing


@pytest.mark.parametrize("top, failing", [(4.195, set()), (4.20, {"keepout.metal2"})])
def test_signal_metal_reaching_top_edge(kit, template, top, failing):
    shapes = base_cell(kit, template)
    shapes["metal2"].append([0.90, 3.60, 1.10, top])
    assert rules_of(check(kit, template, shapes)) == failing


def test_rail_metal_is_not_signal(kit, template):
    shapes = base_cell(kit, template)
    rail = template["rails"]["width"] / 2
    shapes["metal1"].append([0.0, rail - 0.01, 0.20, 0.50])
    assert check(kit, template, shapes) == []


def test_gate_in_tap_band_fails(kit, template):
    shapes = base_cell(kit, template)
    tap = template["tap"]["ptap"]
    shapes["activ"].append([1.40, tap[0], 1.70, tap[1]])
    assert "band.nmos" in rules_of(check(kit, template, shapes))


# GRID, LAYERS AND ORDER

def test_off_grid_shape_fails(kit, template):
    shapes = base_cell(kit, template)
    shapes["metal1"].append([1.402, 1.00, 1.602, 1.60])
    assert rules_of(check(kit, template, shapes)) == {"grid"}


def test_unknown_layer_fails(kit, template):
    unknown = next((1, datatype) for datatype in range(256) if (1, datatype) not in kit.names)
    violations = check(kit, template, base_cell(kit, template), [(unknown, [1.40, 1.00, 1.60, 1.60])])
    assert rules_of(violations) == {"layer"}


@pytest.mark.parametrize("order", [1, -1])
def test_unequal_violations_both_reported(kit, template, order):
    shapes = base_cell(kit, template)
    narrow = [[1.40, 1.00, 1.50, 1.60], [1.40, 3.00, 1.54, 3.60]][::order]
    shapes["metal1"].extend(narrow)
    widths = sorted(round(v.measured, 3) for v in check(kit, template, shapes) if v.rule == "M1.a")
    assert widths == [0.10, 0.14]


# INPUT ERRORS

def write_gds(kit, template, path, shapes):
    build(kit, shapes).write(str(path))
    return path


def run(capsys, *argv):
    status = readback.main([str(arg) for arg in argv])
    output = capsys.readouterr()
    return status, output.out + output.err


def test_cli_clean_cell(kit, template, template_file, pdk_root, tmp_path, capsys):
    gds = write_gds(kit, template, tmp_path / "TESTCELL.gds", base_cell(kit, template))
    status, output = run(capsys, "--template", template_file, "--pdk-root", pdk_root, gds)
    assert status == 0
    assert re.search(r"TESTCELL: \d+ shapes, \d+ checks, 0 violations", output)


def test_cli_violation_exits_1(kit, template, template_file, pdk_root, tmp_path):
    shapes = base_cell(kit, template)
    shapes["metal1"].append([1.40, 1.00, 1.50, 1.60])
    gds = write_gds(kit, template, tmp_path / "TESTCELL.gds", shapes)
    command = [sys.executable, str(REPO / "flow" / "readback.py"),
               "--template", str(template_file), "--pdk-root", pdk_root, str(gds)]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 1
    assert "TESTCELL: M1.a at" in result.stdout
    assert "1 violations" in result.stdout


def test_garbled_gds_exits_2(template_file, pdk_root, tmp_path, capsys):
    gds = tmp_path / "GARBLED.gds"
    gds.write_bytes(os.urandom(512))
    status, output = run(capsys, "--template", template_file, "--pdk-root", pdk_root, gds)
    assert status == 2
    assert "GARBLED.gds" in output


def test_missing_gds_exits_2(template_file, pdk_root, tmp_path, capsys):
    status, output = run(capsys, "--template", template_file, "--pdk-root", pdk_root, tmp_path / "ABSENT.gds")
    assert status == 2
    assert "ABSENT.gds" in output


def test_missing_boundary_exits_2(kit, template, template_file, pdk_root, tmp_path, capsys):
    shapes = base_cell(kit, template)
    del shapes["boundary"]
    gds = write_gds(kit, template, tmp_path / "NOBOUND.gds", shapes)
    status, output = run(capsys, "--template", template_file, "--pdk-root", pdk_root, gds)
    assert status == 2
    assert "NOBOUND.gds" in output and "prBoundary" in output


def test_missing_rule_exits_2(kit, template, pdk_root, tmp_path, capsys):
    kit_dir = Path(pdk_root) / template["kit"]["name"]
    table = json.loads((kit_dir / RULE_TABLES[0]).read_text())
    del table["drc_rules"]["Cnt_f"]
    path = tmp_path / "rules.json"
    path.write_text(json.dumps(table))

    text = TEMPLATE.read_text()
    text = re.sub(r"(?ms)^rule_table = \[.*?\]$", f'rule_table = "{path}"', text)
    (tmp_path / "slice.toml").write_text(text)
    gds = write_gds(kit, template, tmp_path / "TESTCELL.gds", base_cell(kit, template))
    status, output = run(capsys, "--template", tmp_path / "slice.toml", "--pdk-root", pdk_root, gds)
    assert status == 2
    assert "Cnt.f (Cnt_f)" in output and "rules.json" in output


def test_missing_template_key_exits_2(tmp_path, capsys, pdk_root):
    path = tmp_path / "slice.toml"
    path.write_text(re.sub(r"(?m)^nmos = \[.*$", "", TEMPLATE.read_text()))
    status, output = run(capsys, "--template", path, "--pdk-root", pdk_root, tmp_path / "X.gds")
    assert status == 2
    assert "slice.toml" in output and "nmos" in output


def test_garbled_template_names_line(tmp_path, capsys, pdk_root):
    path = tmp_path / "slice.toml"
    path.write_text(TEMPLATE.read_text() + "\n[bands\n")
    status, output = run(capsys, "--template", path, "--pdk-root", pdk_root, tmp_path / "X.gds")
    assert status == 2
    assert "slice.toml" in output and "line" in output


def test_wrong_kit_exits_2(tmp_path, capsys, pdk_root):
    path = tmp_path / "slice.toml"
    path.write_text(TEMPLATE.read_text().replace('name = "ihp-sg13g2"', 'name = "nokit"'))
    status, output = run(capsys, "--template", path, "--pdk-root", pdk_root, tmp_path / "X.gds")
    assert status == 2
    assert "nokit" in output


def test_missing_pdk_root_exits_2(template_file, tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    status, output = run(capsys, "--template", template_file, "--pdk-root", "", tmp_path / "X.gds")
    assert status == 2
    assert "PDK" in output
