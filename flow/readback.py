#!/usr/bin/env python3
import argparse
import json
import os
import re
import sys
import tomllib
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

REPO = Path(__file__).resolve().parents[1]
DEFAULT_TEMPLATE = REPO / "template" / "slice.toml"

EUCLIDIAN = db.Metrics.Euclidian
PROJECTION = db.Metrics.Projection

LAYERS = {
    "activ": "Activ.drawing",
    "gatpoly": "GatPoly.drawing",
    "cont": "Cont.drawing",
    "metal1": "Metal1.drawing",
    "via1": "Via1.drawing",
    "metal2": "Metal2.drawing",
    "psd": "pSD.drawing",
    "nwell": "NWell.drawing",
    "boundary": "prBoundary.boundary",
}

RULES = [
    "grid",
    "Act.a", "Act.b", "Act.c",
    "Gat.a", "Gat.b", "Gat.c", "Gat.d",
    "Cnt.a", "Cnt.b", "Cnt.c", "Cnt.d", "Cnt.e", "Cnt.f",
    "M1.a", "M1.b", "M1.c", "M1.c1",
    "V1.a", "V1.b", "V1.c", "V1.c1",
    "M2.a", "M2.b", "M2.c", "M2.c1",
    "pSD.i", "pSD.j",
    "NW.c", "NW.d", "NW.e",
]

TEMPLATE_KEYS = [
    ("kit", "name"),
    ("kit", "rule_table"),
    ("kit", "layer_map"),
    ("rails", "width"),
    ("bands", "nmos"),
    ("bands", "pmos"),
    ("keepout", "activ"),
    ("keepout", "gatpoly"),
    ("keepout", "metal1"),
    ("keepout", "metal2"),
    ("keepout", "top_bottom_signal_metal"),
    ("tap", "ntap"),
    ("tap", "ptap"),
]


class InputError(Exception):
    pass


@dataclass
class Violation:
    cell: str
    rule: str
    x: float
    y: float
    measured: float | None = None
    needs: float | None = None
    relation: str = ">="
    note: str = ""

    def __str__(self):
        text = f"{self.cell}: {self.rule} at ({self.x:.3f}, {self.y:.3f}) um"
        if self.measured is not None:
            text += f": measured {self.measured:.3f}, needs {self.relation} {self.needs:.3f}"
        if self.note:
            text += f": {self.note}"
        return text


@dataclass
class Kit:
    rules: dict[str, float]
    layers: dict[str, tuple[int, int]]
    names: set[tuple[int, int]] = field(default_factory=set)


@dataclass
class Result:
    cell: str
    shapes: int
    checks: int
    violations: list[Violation]


# TEMPLATE AND KIT

def load_template(path):
    path = Path(path)
    try:
        with open(path, "rb") as stream:
            template = tomllib.load(stream)
    except FileNotFoundError:
        raise InputError(f"{path}: template not found") from None
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"{path}: {error}") from None

    for table, key in TEMPLATE_KEYS:
        if key not in template.get(table, {}):
            raise InputError(f"{path}: template key [{table}] {key} is missing")
    return template


def rule_key(rule):
    # The kit keeps one set of values for Metal2 to Metal5 under the Mn prefix.
    key = rule.replace(".", "_")
    return re.sub(r"^M[2-5]_", "Mn_", key)


def load_rules(pdk_root, template):
    kit_dir = Path(pdk_root) / template["kit"]["name"]
    tables = template["kit"]["rule_table"]
    if isinstance(tables, str):
        tables = [tables]

    # Earlier tables win, so a later table only fills keys the first one lacks.
    values = {}
    for table in tables:
        path = kit_dir / table
        try:
            data = json.loads(path.read_text())
        except FileNotFoundError:
            raise InputError(f"{path}: rule table not found") from None
        except (json.JSONDecodeError, UnicodeDecodeError) as error:
            raise InputError(f"{path}: rule table unreadable: {error}") from None
        for section in ("drc_rules", "techParams"):
            if isinstance(data.get(section), dict):
                data = data[section]
                break
        for key, value in data.items():
            values.setdefault(key, value)

    rules = {}
    missing = []
    for rule in RULES:
        value = values.get(rule_key(rule))
        if isinstance(value, (int, float)) and not isinstance(value, bool):
            rules[rule] = float(value)
        else:
            missing.append(f"{rule} ({rule_key(rule)})")
    if missing:
        names = ", ".join(str(kit_dir / table) for table in tables)
        raise InputError(f"{names}: rules missing from the rule table: {', '.join(missing)}")
    return rules


def load_layer_map(pdk_root, template):
    path = Path(pdk_root) / template["kit"]["name"] / template["kit"]["layer_map"]
    try:
        tree = ElementTree.parse(path)
    except FileNotFoundError:
        raise InputError(f"{path}: layer map not found") from None
    except ElementTree.ParseError as error:
        raise InputError(f"{path}: layer map unreadable: {error}") from None

    layers = {}
    for properties in tree.iter("properties"):
        name = properties.findtext("name")
        source = properties.findtext("source")
        if not name or not source:
            continue
        match = re.fullmatch(r"\s*(\d+)/(\d+)(@\d+)?\s*", source)
        if match:
            layers[name.strip()] = (int(match.group(1)), int(match.group(2)))
    return layers


def load_kit(pdk_root, template):
    if not pdk_root:
        raise InputError("PDK root not given (set PDK_ROOT or pass --pdk-root)")
    kit_dir = Path(pdk_root) / template["kit"]["name"]
    if not kit_dir.is_dir():
        raise InputError(f"{kit_dir}: kit not found")

    layer_map = load_layer_map(pdk_root, template)
    layers = {}
    for role, name in LAYERS.items():
        if name not in layer_map:
            raise InputError(f"{template['kit']['layer_map']}: layer {name} is missing from the layer map")
        layers[role] = layer_map[name]
    return Kit(load_rules(pdk_root, template), layers, set(layer_map.values()))


# LAYOUT HELPERS

def edge_pair_violations(cell, rule, pairs, needs, dbu, relation=">="):
    found = []
    for pair in pairs.each():
        centre = pair.bbox().center()
        found.append(Violation(cell, rule, centre.x * dbu, centre.y * dbu,
                               pair.distance() * dbu, needs, relation))
    return found


def polygon_violations(cell, rule, region, dbu, note, needs=None, measured=None):
    found = []
    for polygon in region.each():
        centre = polygon.bbox().center()
        found.append(Violation(cell, rule, centre.x * dbu, centre.y * dbu,
                               measured, needs, note=note))
    return found


def not_inside(cell, rule, inner, outer, dbu, what):
    return polygon_violations(cell, rule, inner - outer, dbu, f"{what} not covered")


def side_enclosures(box, outer, reach):
    # Each value is the depth of full cover beyond one side of the box, capped at reach.
    strips = {
        "left": db.Box(box.left - reach, box.bottom, box.left, box.top),
        "right": db.Box(box.right, box.bottom, box.right + reach, box.top),
        "bottom": db.Box(box.left, box.bottom - reach, box.right, box.bottom),
        "top": db.Box(box.left, box.top, box.right, box.top + reach),
    }
    depth = {}
    for side, strip in strips.items():
        gaps = db.Region(strip) - outer
        if gaps.is_empty():
            depth[side] = reach
            continue
        bounds = gaps.bbox()
        depth[side] = {
            "left": box.left - bounds.right,
            "right": bounds.left - box.right,
            "bottom": box.bottom - bounds.top,
            "top": bounds.bottom - box.top,
        }[side]
    return depth


def line_end_violations(cell, rule, end_rule, inner, outer, rules, dbu):
    side_limit = round(rules[rule] / dbu)
    end_limit = round(rules[end_rule] / dbu)
    reach = max(side_limit, end_limit) + 1
    found = []
    for polygon in (inner & outer).each():
        box = polygon.bbox()
        depth = side_enclosures(box, outer, reach)
        centre = box.center()
        x, y = centre.x * dbu, centre.y * dbu
        least = min(depth.values())
        if least < side_limit:
            found.append(Violation(cell, rule, x, y, least * dbu, rules[rule]))
        pair = max(min(depth["left"], depth["right"]), min(depth["bottom"], depth["top"]))
        if pair < end_limit:
            found.append(Violation(cell, end_rule, x, y, pair * dbu, rules[end_rule],
                                   note="on two opposite sides"))
    return found


def abut(region, boundary, reach):
    # Wells and implants that reach a side edge continue into the abutting cell
    # of the row, so they are extended before the enclosure checks.
    extended = db.Region()
    for polygon in region.each():
        box = polygon.bbox()
        if box.left <= boundary.left:
            extended.insert(db.Box(box.left - reach, box.bottom, box.right, box.top))
        if box.right >= boundary.right:
            extended.insert(db.Box(box.left, box.bottom, box.right + reach, box.top))
    return (region + extended).merged()


def band_box(boundary, span, dbu):
    return db.Box(boundary.left, round(span[0] / dbu), boundary.right, round(span[1] / dbu))


# CHECKS

class Checker:
    def __init__(self, layout, cell, template, kit):
        self.layout = layout
        self.cell = cell
        self.name = cell.name
        self.template = template
        self.kit = kit
        self.dbu = layout.dbu
        self.checks = 0
        self.violations = []
        self.region = {role: self.read(number) for role, number in kit.layers.items()}

        boundary = self.region["boundary"]
        if boundary.is_empty():
            raise InputError(f"{self.name}: no {LAYERS['boundary']} box")
        self.boundary = boundary.bbox()

    def read(self, number):
        index = self.layout.find_layer(*number)
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index))

    def um(self, value):
        return round(value / self.dbu)

    def rule(self, name):
        return self.kit.rules[name]

    def limit(self, name):
        return self.um(self.kit.rules[name])

    def record(self, violations):
        self.checks += 1
        self.violations.extend(violations)

    def run(self):
        self.check_layers()
        self.check_grid()
        self.check_widths()
        self.check_spaces()
        self.check_enclosures()
        self.check_separations()
        self.check_implants()
        self.check_bands()
        self.check_keepouts()
        return self.violations

    # LAYERS AND GRID

    def check_layers(self):
        found = []
        for index in self.layout.layer_indexes():
            info = self.layout.get_info(index)
            if (info.layer, info.datatype) in self.kit.names:
                continue
            shapes = db.Region(self.cell.begin_shapes_rec(index))
            bbox = self.cell.bbox_per_layer(index)
            if bbox.empty():
                continue
            centre = bbox.center()
            found.append(Violation(self.name, "layer", centre.x * self.dbu, centre.y * self.dbu,
                                   note=f"{info.layer}/{info.datatype} is not in the kit layer map"
                                        f" ({shapes.count()} shapes)"))
        self.record(found)

    def check_grid(self):
        grid = self.rule("grid") / self.dbu
        if abs(grid - round(grid)) > 1e-6 or round(grid) < 1:
            raise InputError(f"{self.name}: grid {self.rule('grid')} um is not a multiple of dbu {self.dbu}")
        step = round(grid)

        found = []
        for index in self.layout.layer_indexes():
            shapes = self.cell.begin_shapes_rec(index)
            while not shapes.at_end():
                shape = shapes.shape()
                if shape.is_text():
                    points = [shape.text.transformed(shapes.trans()).trans.disp]
                else:
                    points = list(shape.polygon.transformed(shapes.trans()).each_point_hull())
                for point in points:
                    if point.x % step or point.y % step:
                        found.append(Violation(self.name, "grid", point.x * self.dbu, point.y * self.dbu,
                                               note=f"off the {self.rule('grid')} um grid"))
                        break
                shapes.next()
        self.record(found)

    # WIDTHS AND SPACES

    def check_widths(self):
        for rule, role in (("Act.a", "activ"), ("Gat.a", "gatpoly"), ("M1.a", "metal1"), ("M2.a", "metal2")):
            pairs = self.region[role].width_check(self.limit(rule), metrics=EUCLIDIAN)
            self.record(edge_pair_violations(self.name, rule, pairs, self.rule(rule), self.dbu))

        for rule, role in (("Cnt.a", "cont"), ("V1.a", "via1")):
            size = self.limit(rule)
            found = []
            for polygon in self.region[role].merged().each():
                box = polygon.bbox()
                if polygon.is_box() and box.width() == size and box.height() == size:
                    continue
                centre = box.center()
                found.append(Violation(self.name, rule, centre.x * self.dbu, centre.y * self.dbu,
                                       (box.width() if box.width() != size else box.height()) * self.dbu,
                                       self.rule(rule), "==",
                                       note=f"{box.width() * self.dbu:.3f} x {box.height() * self.dbu:.3f}"))
            self.record(found)

    def check_spaces(self):
        for rule, role in (("Act.b", "activ"), ("Gat.b", "gatpoly"), ("Cnt.b", "cont"),
                           ("M1.b", "metal1"), ("V1.b", "via1"), ("M2.b", "metal2")):
            pairs = self.region[role].space_check(self.limit(rule), metrics=EUCLIDIAN)
            self.record(edge_pair_violations(self.name, rule, pairs, self.rule(rule), self.dbu))

    # ENCLOSURES

    def enclosure(self, rule, outer, inner, metrics=EUCLIDIAN):
        pairs = outer.enclosing_check(inner, self.limit(rule), metrics=metrics)
        return edge_pair_violations(self.name, rule, pairs, self.rule(rule), self.dbu)

    def check_enclosures(self):
        activ, gatpoly, cont = self.region["activ"], self.region["gatpoly"], self.region["cont"]
        metal1, via1, metal2 = self.region["metal1"], self.region["via1"], self.region["metal2"]

        cont_activ = cont.interacting(activ)
        self.record(self.enclosure("Cnt.c", activ, cont_activ)
                    + not_inside(self.name, "Cnt.c", cont_activ, activ, self.dbu, "Cont on Activ"))

        cont_gatpoly = cont.interacting(gatpoly)
        self.record(self.enclosure("Cnt.d", gatpoly, cont_gatpoly)
                    + not_inside(self.name, "Cnt.d", cont_gatpoly, gatpoly, self.dbu, "Cont on GatPoly"))

        for rule, end_rule, inner, outer, what in (("M1.c", "M1.c1", cont, metal1, "Cont by Metal1"),
                                                   ("V1.c", "V1.c1", via1, metal1, "Via1 by Metal1"),
                                                   ("M2.c", "M2.c1", via1, metal2, "Via1 by Metal2")):
            self.record(not_inside(self.name, rule, inner, outer, self.dbu, what)
                        + line_end_violations(self.name, rule, end_rule, inner, outer, self.kit.rules, self.dbu))
            self.checks += 1

    # SEPARATIONS AND EXTENSIONS

    def check_separations(self):
        activ, gatpoly, cont = self.region["activ"], self.region["gatpoly"], self.region["cont"]

        cont_poly = cont & gatpoly
        pairs = cont_poly.separation_check(activ, self.limit("Cnt.e"), metrics=EUCLIDIAN)
        self.record(edge_pair_violations(self.name, "Cnt.e", pairs, self.rule("Cnt.e"), self.dbu)
                    + polygon_violations(self.name, "Cnt.e", cont_poly & activ, self.dbu,
                                         "Cont on GatPoly over Activ", self.rule("Cnt.e"), 0.0))

        cont_activ = cont & activ
        pairs = cont_activ.separation_check(gatpoly, self.limit("Cnt.f"), metrics=EUCLIDIAN)
        self.record(edge_pair_violations(self.name, "Cnt.f", pairs, self.rule("Cnt.f"), self.dbu)
                    + polygon_violations(self.name, "Cnt.f", cont_activ & gatpoly, self.dbu,
                                         "Cont on Activ over GatPoly", self.rule("Cnt.f"), 0.0))

        pairs = gatpoly.separation_check(activ, self.limit("Gat.d"), metrics=EUCLIDIAN)
        self.record(edge_pair_violations(self.name, "Gat.d", pairs, self.rule("Gat.d"), self.dbu))

        pairs = gatpoly.enclosing_check(activ, self.limit("Gat.c"), metrics=EUCLIDIAN)
        self.record(edge_pair_violations(self.name, "Gat.c", pairs, self.rule("Gat.c"), self.dbu)
                    + polygon_violations(self.name, "Gat.c", gatpoly.inside(activ), self.dbu,
                                         "GatPoly without end cap"))

        pairs = activ.enclosing_check(gatpoly, self.limit("Act.c"), metrics=PROJECTION)
        self.record(edge_pair_violations(self.name, "Act.c", pairs, self.rule("Act.c"), self.dbu))

    # IMPLANTS AND WELLS

    def check_implants(self):
        activ, gatpoly = self.region["activ"], self.region["gatpoly"]
        reach = self.boundary.width()
        psd = abut(self.region["psd"], self.boundary, reach)
        nwell = abut(self.region["nwell"], self.boundary, reach)

        gate = gatpoly & activ
        pmos_gate = gate & psd & nwell
        nmos_gate = gate - psd
        pactiv = activ & psd
        nactiv = activ - psd

        self.record(self.enclosure("pSD.i", psd, pmos_gate))

        pairs = psd.separation_check(nmos_gate, self.limit("pSD.j"), metrics=EUCLIDIAN)
        self.record(edge_pair_violations(self.name, "pSD.j", pairs, self.rule("pSD.j"), self.dbu))

        pactiv_nwell = pactiv.interacting(nwell)
        self.record(self.enclosure("NW.c", nwell, pactiv_nwell)
                    + not_inside(self.name, "NW.c", pactiv_nwell, nwell, self.dbu, "P+ Activ by NWell"))

        nactiv_outside = nactiv.not_inside(nwell)
        pairs = nwell.separation_check(nactiv_outside, self.limit("NW.d"), metrics=EUCLIDIAN)
        self.record(edge_pair_violations(self.name, "NW.d", pairs, self.rule("NW.d"), self.dbu)
                    + polygon_violations(self.name, "NW.d", nactiv_outside & nwell, self.dbu,
                                         "N+ Activ crosses NWell edge", self.rule("NW.d"), 0.0))

        ntap = nactiv.inside(nwell)
        self.record(self.enclosure("NW.e", nwell, ntap))

    # TEMPLATE

    def is_tap(self):
        return (self.region["gatpoly"] & self.region["activ"]).is_empty()

    # A TAP's tie diffusion runs across its whole width under the rails
    def tap_bands(self):
        taps = db.Region()
        if self.is_tap():
            for span in (self.template["tap"]["ptap"], self.template["tap"]["ntap"]):
                taps.insert(band_box(self.boundary, span, self.dbu))
        return taps

    def check_bands(self):
        activ, psd = self.region["activ"], self.region["psd"]
        bands = self.template["bands"]
        taps = self.tap_bands()

        for band, devices in (("nmos", activ - psd), ("pmos", activ & psd)):
            low, high = (self.um(value) for value in bands[band])
            found = []
            for polygon in devices.not_inside(taps).each():
                box = polygon.bbox()
                x = box.center().x * self.dbu
                if box.bottom < low:
                    found.append(Violation(self.name, f"band.{band}", x, box.bottom * self.dbu,
                                           box.bottom * self.dbu, bands[band][0], ">="))
                if box.top > high:
                    found.append(Violation(self.name, f"band.{band}", x, box.top * self.dbu,
                                           box.top * self.dbu, bands[band][1], "<="))
            self.record(found)

    # The rails are on Metal1 only, so all Metal2 is signal metal.
    def signal(self, metal):
        width = self.um(self.template["rails"]["width"])
        rails = db.Region()
        for y in (self.boundary.bottom, self.boundary.top):
            rails.insert(db.Box(self.boundary.left, y - width // 2, self.boundary.right, y + width // 2))
        return metal.merged().not_interacting(rails)

    def check_keepouts(self):
        keepout = self.template["keepout"]
        shapes = {
            "activ": self.region["activ"].merged().not_inside(self.tap_bands()),
            "gatpoly": self.region["gatpoly"],
            "metal1": self.signal(self.region["metal1"]),
            "metal2": self.region["metal2"].merged(),
        }
        left, right = self.boundary.left, self.boundary.right
        for role, region in shapes.items():
            needs = keepout[role]
            limit = self.um(needs)
            found = []
            for polygon in region.merged().each():
                box = polygon.bbox()
                y = box.center().y * self.dbu
                if box.left - left < limit:
                    found.append(Violation(self.name, f"keepout.{role}", box.left * self.dbu, y,
                                           (box.left - left) * self.dbu, needs))
                if right - box.right < limit:
                    found.append(Violation(self.name, f"keepout.{role}", box.right * self.dbu, y,
                                           (right - box.right) * self.dbu, needs))
            self.record(found)

        if keepout["top_bottom_signal_metal"]:
            found = []
            for role in ("metal1", "metal2"):
                for polygon in shapes[role].each():
                    box = polygon.bbox()
                    x = box.center().x * self.dbu
                    if box.bottom <= self.boundary.bottom:
                        found.append(Violation(self.name, f"keepout.{role}", x, box.bottom * self.dbu,
                                               note="signal metal reaches the bottom edge"))
                    if box.top >= self.boundary.top:
                        found.append(Violation(self.name, f"keepout.{role}", x, box.top * self.dbu,
                                               note="signal metal reaches the top edge"))
            self.record(found)


# ENTRY POINTS

def read_layout(path):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: GDS file not found")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(f"{path}: not a readable GDS file ({error})") from None
    return layout


def top_cell(layout, source):
    tops = list(layout.each_top_cell())
    if len(tops) != 1:
        raise InputError(f"{source}: expected one top cell, found {len(tops)}")
    return layout.cell(tops[0])


def inspect(layout_or_path, template, kit):
    if isinstance(layout_or_path, db.Layout):
        layout, source = layout_or_path, "layout"
    else:
        layout, source = read_layout(layout_or_path), layout_or_path
    cell = top_cell(layout, source)

    # A check that cannot run stops the cell, because a skipped rule must never read as a pass.
    try:
        checker = Checker(layout, cell, template, kit)
        violations = checker.run()
    except InputError as error:
        raise InputError(f"{source}: {error}") from None
    except RuntimeError as error:
        raise InputError(f"{source}: {cell.name}: check failed to run ({error})") from None

    shapes = 0
    for index in layout.layer_indexes():
        iterator = cell.begin_shapes_rec(index)
        while not iterator.at_end():
            shapes += 1
            iterator.next()
    return Result(cell.name, shapes, checker.checks, violations)


def check_layout(layout_or_path, template, kit):
    return inspect(layout_or_path, template, kit).violations


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check slicegen GDS against the kit rules and the slice template.")
    parser.add_argument("--template", default=str(DEFAULT_TEMPLATE))
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT"))
    parser.add_argument("gds", nargs="+")
    options = parser.parse_args(argv)

    try:
        template = load_template(options.template)
        kit = load_kit(options.pdk_root, template)
    except InputError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    status = 0
    for path in options.gds:
        try:
            result = inspect(path, template, kit)
        except InputError as error:
            print(f"error: {error}", file=sys.stderr)
            status = 2
            continue
        for violation in result.violations:
            print(violation)
        print(f"{result.cell}: {result.shapes} shapes, {result.checks} checks, "
              f"{len(result.violations)} violations")
        if result.violations and status == 0:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
