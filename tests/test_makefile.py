import os
import shutil
import subprocess

import pytest

from desgap import kit

TARGETS = ["all", "relations", "tables", "size", "noise", "netlist", "views", "layout", "rules", "unit", "test"]


@pytest.fixture
def fresh(tmp_path):
    """The Makefile and pyproject.toml alone, as on a machine where nothing is built or installed."""
    for name in ("Makefile", "pyproject.toml"):
        shutil.copy2(kit.ROOT / name, tmp_path / name)
    return tmp_path


def planned(folder, target):
    completed = subprocess.run(["make", "-n", target], cwd=folder, capture_output=True, text=True)
    assert completed.returncode == 0, completed.stderr
    return completed.stdout.splitlines()


@pytest.mark.parametrize("target", TARGETS)
def test_every_target_installs_the_package_first(fresh, target):
    lines = planned(fresh, target)
    install = next(i for i, line in enumerate(lines) if "pip install" in line)
    assert "-e '.[test]'" in lines[install]
    runs = [i for i, line in enumerate(lines) if "-m desgap.cli" in line or "-m pytest" in line or "signoff run" in line]
    assert runs and min(runs) > install


def test_installed_package_is_not_installed_again(fresh):
    (fresh / "build").mkdir(exist_ok=True)
    stamp = fresh / "build" / "installed.stamp"
    stamp.touch()
    os.utime(fresh / "pyproject.toml", (1000, 1000))
    assert not any("pip install" in line for line in planned(fresh, "netlist"))

    # a changed pyproject.toml installs again
    os.utime(stamp, (1000, 1000))
    os.utime(fresh / "pyproject.toml", (2000, 2000))
    assert any("pip install" in line for line in planned(fresh, "netlist"))


def test_readme_says_make_installs():
    text = (kit.ROOT / "README.md").read_text()
    assert "installs the package" in text
    assert "pip install -e" not in text
