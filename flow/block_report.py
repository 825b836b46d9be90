import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
PENDING = REPO / "signoff" / "pending"

# OpenSTA gives a slack of 1e30, its infinity, to a corner without a constrained path, and
# the platform script writes that figure as it comes, so anything this large means no path.
UNCONSTRAINED_NS = 1e20

CHECKS = {"max slew": "Slew", "max capacitance": "Cap"}

NUMBER = r"-?\d+(?:\.\d+)?"
BANNER = re.compile(r"=+")
RULE = re.compile(r"-+")
TITLE = re.compile(r"corner (\S+)")
SLACK = re.compile(rf"worst (setup|hold) slack ({NUMBER}) ns")
COUNT = re.compile(r"(max slew|max capacitance) violation count (\d+)")
HEADER = re.compile(r"Pin\s+Limit\s+(\S+)\s+Slack")
ROW = re.compile(rf"(\S+)\s+{NUMBER}\s+{NUMBER}\s+({NUMBER}) \(VIOLATED\)")


class ReportError(Exception):
    pass


@dataclass
class Violator:
    pin: str
    slack: float
    line: int


@dataclass
class Corner:
    name: str
    line: int
    slacks: dict[str, tuple[float, int]] = field(default_factory=dict)
    counts: dict[str, tuple[int, int]] = field(default_factory=dict)
    violators: dict[str, list[Violator]] = field(default_factory=dict)


# FINAL REPORT

def read_lines(path, what):
    try:
        return Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise ReportError(f"{path}: cannot read {what}: {error}") from None


def read_report(path):
    lines = read_lines(path, "the final report")
    corners = {}
    index = 0
    while index < len(lines):
        title = TITLE.fullmatch(lines[index])
        if not (title and index > 0 and BANNER.fullmatch(lines[index - 1])):
            index += 1
            continue

        name = title.group(1)
        if name in corners:
            raise ReportError(f"{path}:{index + 1}: a second section for corner {name}")
        if index + 1 >= len(lines) or not RULE.fullmatch(lines[index + 1]):
            raise ReportError(f"{path}:{index + 2}: the title of corner {name}'s section is not followed by its rule")
        end = index + 2
        while end < len(lines) and not BANNER.fullmatch(lines[end]):
            end += 1
        corners[name] = read_section(path, name, index + 1, lines[index + 2:end], index + 3)
        index = end
    return corners


def read_section(path, name, title_line, lines, first_line):
    corner = Corner(name, title_line)
    table = None
    expect = None

    for number, text in enumerate(lines, start=first_line):
        if not text.strip():
            continue
        where = f"{path}:{number}"

        # figures before the tables
        slack = SLACK.fullmatch(text)
        count = COUNT.fullmatch(text)
        if table is None and slack:
            kind = slack.group(1)
            if kind in corner.slacks:
                raise ReportError(f"{where}: a second worst {kind} slack for corner {name}")
            corner.slacks[kind] = (float(slack.group(2)), number)
            continue
        if table is None and count:
            check = count.group(1)
            if check in corner.counts:
                raise ReportError(f"{where}: a second {check} violation count for corner {name}")
            corner.counts[check] = (int(count.group(2)), number)
            continue

        # violator tables
        if expect is None and text in CHECKS:
            if text in corner.violators:
                raise ReportError(f"{where}: a second {text} table for corner {name}")
            table = text
            corner.violators[table] = []
            expect = "header"
            continue
        header = HEADER.fullmatch(text)
        if expect == "header" and header and header.group(1) == CHECKS[table]:
            expect = "rule"
            continue
        if expect == "rule" and RULE.fullmatch(text):
            expect = None
            continue
        row = ROW.fullmatch(text)
        if table is not None and expect is None and row:
            corner.violators[table].append(Violator(row.group(1), float(row.group(2)), number))
            continue

        raise ReportError(f"{where}: cannot read this line of corner {name}'s section: {text!r}")

    if expect is not None:
        raise ReportError(f"{path}:{title_line}: the {table} table of corner {name} ends before its rows")
    for kind in ("setup", "hold"):
        if kind not in corner.slacks:
            raise ReportError(f"{path}:{title_line}: corner {name}'s section gives no worst {kind} slack")
    for check in CHECKS:
        if check not in corner.counts:
            raise ReportError(f"{path}:{title_line}: corner {name}'s section gives no {check} violation count")
        stated, line = corner.counts[check]
        listed = len(corner.violators.get(check, []))
        if stated != listed:
            raise ReportError(f"{path}:{line}: corner {name} states {stated} {check} violations "
                              f"but its table lists {listed}")
    return corner


# INSTANCES
# A structural netlist's instance lines, as "MASTER NAME (" at the start of a line

INSTANCE = re.compile(r"\s*([A-Za-z_]\w*)\s+(\\\S+|[A-Za-z_][\w$]*)\s*\(")
KEYWORDS = {"module", "input", "output", "inout", "wire", "assign", "reg", "endmodule"}


def read_instances(path):
    instances = {}
    for number, text in enumerate(read_lines(path, "the netlist"), start=1):
        match = INSTANCE.match(text)
        if not match or match.group(1) in KEYWORDS:
            continue
        name = match.group(2)
        if name in instances:
            raise ReportError(f"{path}:{number}: instance {name} is written twice")
        instances[name] = (match.group(1), number)
    if not instances:
        raise ReportError(f"{path}: no instance found")
    return instances


# The flow may add physical cells, but every instance written must keep its master.
def changed_instances(written_path, written, final_path, final):
    failures = []
    for name, (master, line) in written.items():
        if name not in final:
            failures.append(f"{written_path}:{line}: instance {name} ({master}) is not in {final_path}")
        elif final[name][0] != master:
            failures.append(f"{final_path}:{final[name][1]}: instance {name} is a {final[name][0]}, "
                            f"written as a {master} at {written_path}:{line}")
    return failures


# PENDING LIST

def read_pending(path, block):
    prefix = f"todo:timing:{block}:"
    rows = {}
    for number, text in enumerate(read_lines(path, "the pending list"), start=1):
        fields = text.split(None, 1)
        if not fields or not fields[0].startswith(prefix):
            continue
        if len(fields) < 2:
            raise ReportError(f"{path}:{number}: {fields[0]} gives no reason")
        rows[fields[0].removeprefix(prefix)] = (fields[0], number)
    return rows


# JUDGEMENT

def pins(count):
    return f"{count} pin" if count == 1 else f"{count} pins"


def judge(path, corners, wanted, pending, pending_path, block):
    failures = []

    for name in wanted:
        if name not in corners:
            failures.append(f"{path}: no section for corner {name}")
    for name, corner in corners.items():
        if name not in wanted:
            failures.append(f"{path}:{corner.line}: a section for corner {name}, which is not among "
                            f"the corners checked ({' '.join(wanted)})")

    for name in wanted:
        corner = corners.get(name)
        if corner is None:
            continue
        for check, violators in corner.violators.items():
            if violators:
                worst = min(violators, key=lambda violator: violator.slack)
                failures.append(f"{path}:{worst.line}: corner {name} fails the {check} check at {pins(len(violators))}, "
                                f"the worst {worst.pin} with slack {worst.slack:.4f}")
        for kind in ("setup", "hold"):
            slack, line = corner.slacks[kind]
            if abs(slack) >= UNCONSTRAINED_NS:
                failures.append(f"{path}:{line}: corner {name} has no constrained {kind} path")

        slack, line = corner.slacks["setup"]
        row = pending.get(name)
        if slack < 0 and row is None:
            failures.append(f"{path}:{line}: corner {name}'s worst setup slack is {slack:.4f} ns, and "
                            f"{pending_path} holds no row todo:timing:{block}:{name}")
        if slack >= 0 and row is not None:
            key, row_line = row
            failures.append(f"{pending_path}:{row_line}: {key} stands while corner {name}'s worst setup slack "
                            f"is {slack:.4f} ns; remove the row")

    for name, (key, row_line) in pending.items():
        if name not in wanted:
            failures.append(f"{pending_path}:{row_line}: {key} names no corner that is checked")
    return failures


def summary(block, corner, pending):
    setup = corner.slacks["setup"][0]
    hold = corner.slacks["hold"][0]
    counts = ", ".join(f"{corner.counts[check][0]} {check}" for check in CHECKS)
    text = f"{block} {corner.name}: worst setup slack {setup:.4f} ns, worst hold slack {hold:.4f} ns, violations {counts}"
    if setup < 0 and corner.name in pending:
        text += f", pending as {pending[corner.name][0]}"
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check each corner's section of a block's final report.")
    parser.add_argument("report", type=Path, help="the flow's 6_finish.rpt")
    parser.add_argument("--corners", nargs="+", required=True, help="the platform's CORNERS")
    parser.add_argument("--pending", type=Path, default=PENDING, help="the pending list")
    parser.add_argument("--block", required=True, help="the block's name in todo:timing:BLOCK:CORNER")
    parser.add_argument("--netlist", type=Path, help="the structural netlist as written")
    parser.add_argument("--final", type=Path, help="the flow's final netlist, whose instances must keep their masters")
    args = parser.parse_args(argv)
    if (args.netlist is None) != (args.final is None):
        parser.error("--netlist and --final go together")

    try:
        corners = read_report(args.report)
        pending = read_pending(args.pending, args.block)
        changed = []
        if args.netlist:
            changed = changed_instances(args.netlist, read_instances(args.netlist), args.final,
                                        read_instances(args.final))
    except ReportError as error:
        print(f"block_report.py: {error}", file=sys.stderr)
        return 1

    for name in args.corners:
        if name in corners:
            print(summary(args.block, corners[name], pending))
    failures = changed + judge(args.report, corners, args.corners, pending, args.pending, args.block)
    for failure in failures:
        print(f"block_report.py: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
