import re
import shutil
import subprocess
import sys

import pytest

from desgap import kit

PATCH = kit.ROOT / "tests" / "faults" / "npn_ratio_one.patch"
STARTUP_PATCH = kit.ROOT / "tests" / "faults" / "startup_disabled.patch"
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


def copy_with(patch, folder):
    listed = run(["git", "ls-files", "-co", "--exclude-standard"], kit.ROOT).splitlines()
    for name in listed:
        if (kit.ROOT / name).is_file():
            (folder / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(kit.ROOT / name, folder / name)
    run(["patch", "-p1", "-i", str(patch)], folder)

    # python -m takes the patched package from the copy, so the installed one is left alone
    run([sys.executable, "-m", "desgap.cli", "--design", "designs/bandgap.json", "netlist", "--out", "build/netlist"], folder)
    for built in (folder / "build" / "netlist").iterdir():
        shutil.copy2(built, folder / "netlist" / built.name)
    return folder


@pytest.fixture(scope="module")
def patched(tmp_path_factory):
    return copy_with(PATCH, tmp_path_factory.mktemp("npn_ratio_one"))


@pytest.fixture(scope="module")
def without_startup(tmp_path_factory):
    return copy_with(STARTUP_PATCH, tmp_path_factory.mktemp("startup_disabled"))


def test_patch_says_it_is_a_test_bug():
    assert PATCH.read_text().startswith("Deliberate test bug:")


def test_patched_block_has_one_q2_unit_for_each_q1_unit(patched):
    text = (patched / "netlist" / "bg_npn.spice").read_text()
    counts = {device: len(re.findall(rf"^X{device}_\d+ ", text, re.M | re.I)) for device in ("Q1", "Q2", "Q3")}
    assert counts["Q1"] == counts["Q2"] == counts["Q3"] > 0


def test_patch_header_quotes_the_dc_bench(patched):
    header = PATCH.read_text().split("\n---", 1)[0]
    quoted_tc = float(re.search(r"gave (\d+) ppm/C at tt", header)[1])
    quoted_supply = float(re.search(r"supply current of ([\d.]+) uA", header)[1])
    tc, supply = map(float, run([sys.executable, "-c", BENCH], patched).split())
    assert tc == pytest.approx(quoted_tc, rel=0.005)
    assert supply == pytest.approx(quoted_supply, abs=0.05)


SETTLE = """
import sys
from desgap import benches, kit, spice
text = open("netlist/bandgap.spice").read()
corner, temp = sys.argv[1], float(sys.argv[2])
deck = benches.deck("startup", text, kit.corners()[corner], temp=temp, cload="10p", tramp="10u")
result = spice.Simulator("build/check", jobs=1, runs=1).run("startup", deck, expect=["settle_us", "vref_end"])
print(result.figures["settle_us"], result.figures["vref_end"])
"""


def test_startup_patch_says_it_is_a_test_bug():
    assert STARTUP_PATCH.read_text().startswith("Deliberate test bug:")


def test_block_without_pull_down_stays_at_zero_current(without_startup):
    # at ss_lv and -40 C nothing leaks enough to lift pg, so the block stays off through the whole run
    text = (without_startup / "netlist" / "bandgap.spice").read_text()
    assert "XMS3 VSS VDD pg VDD " in text and "XMSB tail VDD VDD VDD " in text and "XMK_1 " in text
    settle, final = map(float, run([sys.executable, "-c", SETTLE, "ss_lv", "-40"], without_startup).split())
    assert settle == 80 and final < 0.1


RINGS_PATCH = kit.ROOT / "tests" / "faults" / "mos_ntap_rings_removed.patch"


def test_rings_patch_says_it_is_a_test_bug():
    assert RINGS_PATCH.read_text().startswith("Deliberate test bug:")


def test_mos_cells_without_ntap_rings_fail_the_own_check(tmp_path):
    folder = copy_with(RINGS_PATCH, tmp_path)
    run([sys.executable, "-m", "desgap.cli", "--design", "designs/bandgap.json", "layout", "--out", "build/gds"], folder)
    completed = subprocess.run([sys.executable, "-m", "desgap.cli", "rules"], cwd=folder, capture_output=True, text=True)
    assert completed.returncode == 1
    for group in ("bg_mirror: group mirror", "bg_amp: group pair", "bg_startup: group copies",
                  "bg_startup: group pull-up 20"):
        assert f"{group}: no closed ntap ring around its devices" in completed.stdout
    assert "bg_amp: group loads: closed ptap ring on VSS" in completed.stdout
