import math
import os
import re
import shutil
import subprocess
from pathlib import Path

KIT = "ihp-sg13g2"
MODEL_LIBRARY = "libs.tech/ngspice/models/cornerMOSlv.lib"
SPICEINIT = "libs.tech/ngspice/.spiceinit"


# a deck that cannot be read, written or run, or printed results that cannot be read
class SpiceError(Exception):
    pass


# KIT FILES

def kit_file(pdk_root, relative):
    path = Path(pdk_root) / KIT / relative
    if not path.is_file():
        raise SpiceError(f"{path}: kit file not found")
    return path


# SPICE TEXT

def spice_statements(text, path, comments=True):
    """Lines of a SPICE file with their continuations joined, each with its first line number."""
    statements = []
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line or (not comments and line.startswith("*")):
            continue
        if line.startswith("+"):
            if not statements:
                raise SpiceError(f"{path}:{number}: continuation line with nothing to continue")
            statements[-1][1] += " " + line[1:]
        else:
            statements.append([number, line])
    return statements


# RUNNING

def save_deck(lines, folder, name, results):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / name
    deck.write_text("\n".join(lines))
    (folder / results).unlink(missing_ok=True)
    return deck


# runs the deck and keeps its log; a measure that failed is left to check_log, so that the
# caller can first name the missing point
def run_deck(deck, pdk_root):
    deck = Path(deck)
    program = shutil.which("ngspice")
    if not program:
        raise SpiceError("ngspice is not on PATH")

    # ngspice reads .spiceinit from its working folder, and the kit's copy loads the PSP model.
    shutil.copyfile(kit_file(pdk_root, SPICEINIT), deck.parent / ".spiceinit")
    environment = dict(os.environ, PDK=KIT, PDK_ROOT=str(pdk_root))
    result = subprocess.run([program, "-b", deck.name], cwd=deck.parent, env=environment,
                            capture_output=True, text=True)

    log = deck.with_suffix(".log")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SpiceError(f"{deck}: ngspice exited with status {result.returncode}, see {log}")
    return log


# A failed measurement leaves the exit status at 0, so its error lines are looked for.
def check_log(deck, log):
    lines = Path(log).read_text().splitlines()
    errors = list(dict.fromkeys(line.strip() for line in lines if re.match(r"\s*error\b", line, re.I)))
    if errors:
        raise SpiceError(f"{deck}: ngspice reported errors, see {log}: " + "; ".join(errors))


def run(deck, pdk_root):
    log = run_deck(deck, pdk_root)
    check_log(deck, log)
    return log


# PRINTED RESULTS

# each line that ngspice's print wrote, as its number, the name's match and the value
def printed_values(path, pattern, what, missing):
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path}: ngspice wrote no {missing}")
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        match = re.fullmatch(rf"\s*{pattern}\s*=\s*(\S+)\s*", line)
        try:
            value = float(match.group(match.lastindex)) if match else None
        except ValueError:
            value = None
        if value is None:
            raise SpiceError(f"{path}:{number}: unparsed {what} line '{line}'")
        if not math.isfinite(value):
            raise SpiceError(f"{path}:{number}: {what} is not a number '{line}'")
        yield number, match, value
