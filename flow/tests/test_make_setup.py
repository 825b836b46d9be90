import os
import shutil
import stat
import subprocess
import tempfile
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[2]
NOBODY = 65534


def run_make(*arguments, env=None, directory=REPO):
    return subprocess.run(["make", "-C", str(directory), *arguments], env=env,
                          capture_output=True, text=True, timeout=600)


def environment(**changes):
    env = dict(os.environ)
    for name, value in changes.items():
        if value is None:
            env.pop(name, None)
        else:
            env[name] = value
    return env


# KIT

def test_missing_pdk_root_stops_make():
    result = run_make("-n", "all", env=environment(PDK_ROOT=None))
    assert result.returncode != 0
    assert "PDK_ROOT is not set" in result.stderr
    assert result.stdout.count("cmake") == 0


def test_empty_pdk_root_stops_make():
    result = run_make("-n", "all", env=environment(PDK_ROOT=""))
    assert result.returncode != 0
    assert "PDK_ROOT is not set" in result.stderr


def test_pdk_root_without_kit_stops_make(tmp_path):
    (tmp_path / "nokit").mkdir()
    result = run_make("-n", "all", env=environment(PDK_ROOT=str(tmp_path)))
    assert result.returncode != 0
    assert f"PDK_ROOT={tmp_path} holds no ihp-sg13g2 kit" in result.stderr


def test_clean_needs_no_kit():
    result = run_make("-n", "clean", env=environment(PDK_ROOT=None))
    assert result.returncode == 0, result.stderr


# SIGNOFF ON PATH

def test_missing_signoff_stops_make_test():
    kept = [folder for folder in os.environ["PATH"].split(os.pathsep)
            if folder and not (Path(folder) / "signoff").exists()]
    result = run_make("-n", "test", env=environment(PATH=os.pathsep.join(kept)))
    assert result.returncode != 0
    assert "signoff is not on PATH" in result.stderr


def test_signoff_not_needed_for_all():
    kept = [folder for folder in os.environ["PATH"].split(os.pathsep)
            if folder and not (Path(folder) / "signoff").exists()]
    result = run_make("-n", "all", env=environment(PATH=os.pathsep.join(kept)))
    assert result.returncode == 0, result.stderr


# DEBIAN PACKAGES

def test_installed_packages_pass():
    result = run_make("packages", "DEB_PACKAGES=make dpkg")
    assert result.returncode == 0, result.stderr
    assert "installing" not in result.stdout


def test_uninstallable_packages_are_named():
    # As root the recipe tries apt-get first; a name no archive holds must still stop it.
    result = run_make("packages", "DEB_PACKAGES=make nokit-no-such-package nokit-other-package")
    assert result.returncode != 0
    line = [text for text in result.stderr.splitlines() if text.startswith("make: missing Debian packages")]
    assert line == ["make: missing Debian packages: nokit-no-such-package nokit-other-package; "
                    "install them with: apt-get install nokit-no-such-package nokit-other-package"]


@pytest.fixture
def readable_copy():
    # uid nobody must read the Makefile, and pytest's own folders are private to root
    folder = Path(tempfile.mkdtemp(prefix="omnislice-make-", dir="/tmp"))
    try:
        shutil.copy(REPO / "Makefile", folder / "Makefile")
        folder.chmod(stat.S_IRWXU | stat.S_IRGRP | stat.S_IXGRP | stat.S_IROTH | stat.S_IXOTH)
        (folder / "Makefile").chmod(0o644)
        yield folder
    finally:
        shutil.rmtree(folder)


def test_missing_packages_without_root_are_named(readable_copy):
    if os.getuid() != 0:
        command = ["make"]
    else:
        command = ["setpriv", f"--reuid={NOBODY}", f"--regid={NOBODY}", "--clear-groups", "make"]
    result = subprocess.run([*command, "-C", str(readable_copy), "packages",
                             "DEB_PACKAGES=nokit-no-such-package make nokit-other-package"],
                            capture_output=True, text=True, timeout=60, env=environment(HOME="/tmp"))
    assert result.returncode != 0
    assert "installing" not in result.stdout
    assert ("make: missing Debian packages: nokit-no-such-package nokit-other-package; "
            "install them with: apt-get install nokit-no-such-package nokit-other-package") in result.stderr
