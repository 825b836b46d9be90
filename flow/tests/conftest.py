import os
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
