import re
import shutil
import subprocess
import sys

import pytest

from desgap import kit

PATCH = kit.ROOT / "tests" / "faults" / "npn_ratio_one.patch"
BENCH = """
from desgap import benches, kit, spice
text = open("netlist/bandgap.spice").read()
result = spice.Simulator("build/check", jobs=1, runs=1).run("dc", benches.deck("dc", text, kit.corners()["tt"]), expect=["tc_ppm", "idd_ua"])
print(result.figures["tc_ppm"], result.figures["idd_ua"])
"""


def run(command, folder):
    completed = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    assert completed.returncode == 0, completed.stdout + completed.stderr
    return completed.stdout


@pytest.fixture(scope="module")
def patched(tmp_path_factory):
    folder = tmp_path_factory.mktemp("npn_ratio_one")
    listed = run(["git", "ls-files", "-co", "--exclude-standard"], kit.ROOT).splitlines()
    for name in listed:
        if (kit.ROOT / name).is_file():
            (folder / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(kit.ROOT / name, folder / name)
    run(["patch", "-p1", "-i", str(PATCH)], folder)

    # python -m takes the patched package from the copy, so the installed one is left alone
    run([sys.executable, "-m", "desgap.cli", "--design", "designs/bandgap.json", "netlist", "--out", "build/netlist"], folder)
    for built in (folder / "build" / "netlist").iterdir():
        shutil.copy2(built, folder / "netlist" / built.name)
    return folder


def test_patch_says_it_is_a_test_bug():
    assert PATCH.read_text().startswith("Deliberate test bug:")


def test_patched_block_has_one_q2_unit_for_each_q1_unit(patched):
    text = (patched / "netlist" / "bg_npn.spice").read_text()
    counts = {device: len(re.findall(rf"^X{device}_\d+ ", text, re.M | re.I)) for device in ("Q1", "Q2", "Q3")}
    assert counts["Q1"] == counts["Q2"] == counts["Q3"] > 0


def test_patch_header_quotes_the_dc_bench(patched):
    header = PATCH.read_text().split("\n---", 1)[0]
    quoted_tc = float(re.search(r"gave (\d+) ppm/C at tt", header)[1])
    quoted_supply = float(re.search(r"supply current down to ([\d.]+) uA", header)[1])
    tc, supply = map(float, run([sys.executable, "-c", BENCH], patched).split())
    assert tc == pytest.approx(quoted_tc, rel=0.005)
    assert supply == pytest.approx(quoted_supply, abs=0.05)
