import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))


# KIT
# Every bench and readback test needs the kit, so a missing one fails them all.
@pytest.fixture(scope="session")
def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set; the tests need the kit's models and rule tables")
    if not (Path(root) / "ihp-sg13g2").is_dir():
        pytest.fail(f"{root}: no ihp-sg13g2 kit here")
    return root


# A second simulation written in a test: the deck in folder, run in batch mode with the kit's
# .spiceinit, must exit cleanly; its standard output is returned
def run_direct(folder, deck_name, pdk_root):
    import ngspice

    shutil.copyfile(ngspice.kit_file(pdk_root, ngspice.SPICEINIT), Path(folder) / ".spiceinit")
    environment = dict(os.environ, PDK=ngspice.KIT, PDK_ROOT=str(pdk_root))
    result = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


# EXTRACTED NETLISTS
# make extract writes them as file targets before pytest runs, so a test never extracts again:
# a newer netlist would make the next make characterise the cell once more.
def require_extracted(repo, cells):
    for cell in cells:
        gds = Path(repo) / "build" / "gds" / f"{cell}.gds"
        netlist = Path(repo) / "build" / "extracted" / f"{cell}.spice"
        if not netlist.exists() or not gds.exists() or netlist.stat().st_mtime < gds.stat().st_mtime:
            pytest.fail(f"{netlist} is missing or older than {gds}; run make extract first")
