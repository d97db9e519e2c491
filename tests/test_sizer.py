import json
import math
import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from desgap import cli, kit, netlist, nodeset, noise, spec, spice
from desgap import loop
from desgap.sizing import block, core, stability, startup

TABLES = Path(__file__).parent / "cases" / "gmid_sizing"
TT = kit.corners()["tt"]
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
THERMAL_VOLTAGE = BOLTZMANN * (27 + 273.15) / CHARGE
RELATIONS = {"kit": {"core": {"24": {"optimum": {"ratio": 7.6}}}}}

# vref has no DC path, only a current source into a capacitor
NO_DC_PATH = """.subckt bandgap VDD VSS VREF
I1 VSS VREF 1u
C1 VREF VSS 1p
.ends bandgap
"""


class DiodePair:
    """Answers the delta_vbe deck as ideal diodes with 2 kOhm of emitter resistance a unit.

    The resistance makes the answer depend on the current per unit, so a wrong test current or a
    wrong unit count in the deck shows in the result.
    """

    EMITTER_RESISTANCE = 2e3

    def run(self, name, deck, expect=()):
        currents = dict(re.findall(r"^(I[12]) \S+ \S+ (\S+)$", deck, re.M))
        first = float(currents["I1"]) / len(re.findall(r"^XQ1_", deck, re.M))
        second = float(currents["I2"]) / len(re.findall(r"^XQ2_", deck, re.M))
        delta = THERMAL_VOLTAGE * math.log(first / second) + self.EMITTER_RESISTANCE * (first - second)
        return spice.Result(name, Path(name), {"delta": delta}, "")


def test_delta_vbe_of_one_unit_at_5_ua(tmp_path):
    simulator = spice.Simulator(tmp_path / "runs", jobs=1, runs=1)
    found = block.delta_vbe(simulator, 1, 5e-6, TT)
    assert found == pytest.approx(THERMAL_VOLTAGE * math.log(8), rel=0.05)


@pytest.mark.parametrize("units, i0", [(1, 5e-6), (4, 5e-6), (4, 10e-6)])
def test_values_take_r1_from_delta_vbe(tmp_path, units, i0):
    sizer = block.Sizer(spec.load(), TABLES, RELATIONS, root=tmp_path, simulator=DiodePair())
    values = sizer.values(units, i0, 7.6, block.amplifier.Targets())

    # hand calculation: Vt ln 8 plus the emitter drops at I0/n and I0/8n
    per_unit = i0 / units
    delta = THERMAL_VOLTAGE * math.log(8) + DiodePair.EMITTER_RESISTANCE * (per_unit - per_unit / 8)
    assert values["dvbe"] == pytest.approx(delta, rel=1e-6)
    assert values["r1_ohm"] == pytest.approx(delta / i0, abs=0.05)
    assert values["i0"] == i0 and values["units"] == units


class Runs:
    """Stand-ins for every run of the sizing, answering from the design that the netlist writer was given.

    `noise_nv` lists the worst noise of each noise run in turn (the last one repeats). `tc` and
    `supply` give the figures of some corners, the others print 10 ppm/C and 30 uA, and every
    corner answers in the table's order or, with `reverse`, the other way round. `mismatch` gives
    the worst sample at tt for each unit count. Each run records its netlist and the nodeset it was given.
    """

    def __init__(self, monkeypatch, noise_nv=(250.0,), tc=None, supply=None, mismatch=None, reverse=False,
                 psrr=None, margin=lambda pf: 90.0 - 900.0 / pf, offsets=None, settle=None, release=None):
        names = list(kit.corners())
        self.noise_nv = list(noise_nv)
        self.tc = dict.fromkeys(names, 10.0) | (tc or {"ss_lv": 20.0})
        self.supply = dict.fromkeys(names, 30.0) | (supply or {"ss_lv": 45.0})
        self.mismatch = mismatch or {24: 20.0}
        self.corners = names[::-1] if reverse else names
        self.psrr = dict.fromkeys(names, 70.0) | (psrr or {})
        self.settle = settle or {}
        self.release_ratio = release or {}
        self.margin = margin
        self.offsets = offsets or {("ff_hv", 125): 0.0}
        self.probed = []
        self.noise_runs = 0
        self.solved = []
        self.given = []
        monkeypatch.setattr(block, "delta_vbe", lambda simulator, units, i0, corner: 0.055)
        monkeypatch.setattr(nodeset, "solve", self.solve)
        monkeypatch.setattr(netlist, "block", self.netlist)
        monkeypatch.setattr(noise, "worst", self.noise)
        monkeypatch.setattr(core, "dc_figures", self.dc_figures)
        monkeypatch.setattr(core, "monte_carlo", self.monte_carlo)
        monkeypatch.setattr(core, "bench_figures", self.bench_figures)
        monkeypatch.setattr(stability, "phase_margins", self.phase_margins)
        monkeypatch.setattr(startup, "measure", self.release)
        monkeypatch.setattr(startup, "vref_shift", lambda text, corner, folder, nodeset_file=None: 1e-9)
        # whole rppd units draw the ratio in steps of about 0.02
        monkeypatch.setattr(block.resistor_array, "plan", lambda r1, ratio: SimpleNamespace(ratio=round(ratio, 2)))

    @staticmethod
    def netlist(values, command):
        return json.dumps({"units": values["units"], "i0": values["i0"], "ratio": values["ratio"],
                           "cc": block.amplifier.compensation_pf(values["devices"]["CC"])})

    def solve(self, text, simulator, name):
        self.solved.append(text)
        return {"vref": 1.2}

    def noise(self, text, loads=(), root="", jobs=None, nodeset=None):
        self.given.append((text, nodeset))
        total = self.noise_nv[min(self.noise_runs, len(self.noise_nv) - 1)]
        self.noise_runs += 1
        devices = [{"name": "r.xdut.xres.xr1", "share": 0.4, "flicker_share": 0.0}]
        return {"total_nv": total, "corner": "ss_lv", "devices": devices}

    def dc_figures(self, simulator, text, corners, tag, seed=None, nodeset=None):
        self.given.append((text, nodeset))
        return {name: {"tc_ppm": [self.tc[name]], "idd_ua": [self.supply[name]]} for name in self.corners}

    def bench_figures(self, simulator, bench, text, corners, conditions, tag, nodeset=None):
        if bench == "startup":
            return {(name, tuple(c.items())): {"settle_us": self.settle.get(name, 15.0)} for name in corners
                    for c in conditions}
        self.given.append((text, nodeset))
        assert bench == "ac"
        return {(name, tuple(c.items())): {"psrr_db": self.psrr[name]} for name in self.corners for c in conditions}

    def release(self, text, corners, temps, folder, nodeset_file=None, jobs=None):
        # the release is 0.7 I0, 0.05 higher at -40 C and lower at 125 C, except where `release` says
        self.given.append((text, nodeset_file))
        return {(name, temp): {"ratio": self.release_ratio.get((name, temp), 0.7 + (0.05 if temp < 0 else -0.05 if temp > 100 else 0.0)),
                               "startup_ua": 0.5, "switch_ua": 0.0, "release_ua": 3.0, "i0_ua": 5.0, "vref": 1.04}
                for name in self.corners for temp in temps}

    def phase_margins(self, text, corners, temps, folder, nodeset_file=None, jobs=None, cases=None):
        self.given.append((text, nodeset_file))
        pm = self.margin(json.loads(text)["cc"])
        cases = cases or [(name, temp) for name in self.corners for temp in temps]
        self.probed.append(list(cases))
        found = {}
        for case in cases:
            offset = self.offsets.get(case, 5.0)
            offset = offset(json.loads(text)["cc"]) if callable(offset) else offset
            found[case] = loop.Margins(pm + offset, 10.0, 2e5, 56.0, True, True)
        return found

    def monte_carlo(self, simulator, text, corner, samples, tag, nodeset=None):
        self.given.append((text, nodeset))
        units = json.loads(text)["units"]
        worst = self.mismatch[units] if corner.name == "tt" else 50.0
        return {i + 1: {"tc_ppm": [worst - 3.0 * (i % 3)]} for i in range(samples)}


def sizer(tmp_path):
    return block.Sizer(spec.load(), TABLES, RELATIONS, root=tmp_path, simulator=DiodePair(), log=lambda text: None)


@pytest.mark.parametrize("worst, chosen", [(30.0, 24), (30.01, 32)])
def test_mismatch_budget_just_past(tmp_path, monkeypatch, worst, chosen):
    Runs(monkeypatch, mismatch={24: worst, 32: 25.0})
    values, report = sizer(tmp_path).run({"i0": 5e-6})
    assert values["units"] == chosen == report["chosen_units"]
    assert [c["units"] for c in report["candidates"]] == [24, 32][: 1 + (chosen == 32)]


@pytest.mark.parametrize("first, steps", [(270.0, 1), (270.01, 2)])
def test_noise_budget_just_past(tmp_path, monkeypatch, first, steps):
    Runs(monkeypatch, noise_nv=(first, 262.0))
    values, report = sizer(tmp_path).run({"i0": 5e-6})
    found = report["candidates"][0]["noise_steps"]
    assert [s["noise_nv"] for s in found] == [first, 262.0][:steps]
    assert values["i0"] == pytest.approx(5e-6 * 1.1 ** (steps - 1))


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("cold, hot", [(12.0, 35.9), (35.9, 12.0)])
def test_worst_corner_tc_in_both_orders(tmp_path, monkeypatch, reverse, cold, hot):
    Runs(monkeypatch, tc={"tt": cold, "ss_lv": hot}, reverse=reverse)
    _, report = sizer(tmp_path).run({"i0": 5e-6})
    candidate = report["candidates"][0]
    assert candidate["worst_tc"] == 35.9
    assert candidate["tc_corner"] == ("ss_lv" if hot > cold else "tt")


@pytest.mark.parametrize("tc, fails", [(36.0, False), (36.01, True)])
def test_tc_budget_just_past(tmp_path, monkeypatch, tc, fails):
    Runs(monkeypatch, tc={"tt": 12.0, "ss_lv": tc}, mismatch={n: 20.0 for n in block.UNITS})
    if fails:
        with pytest.raises(core.SizingError, match=r"tc 36\.01 ppm/C at ss_lv, 0\.01 ppm/C over"):
            sizer(tmp_path).run({"i0": 5e-6})
    else:
        assert sizer(tmp_path).run({"i0": 5e-6})[1]["chosen_units"] == 24


@pytest.mark.parametrize("supply, fails", [(54.0, False), (54.01, True)])
def test_supply_budget_just_past(tmp_path, monkeypatch, supply, fails):
    Runs(monkeypatch, supply={"tt": supply, "ss_lv": 40.0}, mismatch={n: 20.0 for n in block.UNITS})
    if fails:
        with pytest.raises(core.SizingError, match=r"supply_current 54\.01 uA at tt, 0\.01 uA over"):
            sizer(tmp_path).run({"i0": 5e-6})
    else:
        assert sizer(tmp_path).run({"i0": 5e-6})[1]["chosen_units"] == 24


def test_noise_missed_after_the_last_step(tmp_path, monkeypatch):
    Runs(monkeypatch, noise_nv=(281.5,), mismatch={n: 20.0 for n in block.UNITS})
    sizing = sizer(tmp_path)
    with pytest.raises(core.SizingError, match=r"noise 281\.50 nV/rtHz at ss_lv, 11\.50 nV/rtHz over"):
        sizing.run({"i0": 5e-6})

    # the design of a candidate is the last one measured, not one made by a move after it
    steps = sizing.report["candidates"][0]["noise_steps"]
    assert len(steps) == block.NOISE_STEPS and all("noise_nv" in s for s in steps)
    assert "not taken" in steps[-1]["rule"]


def test_every_run_starts_from_its_own_netlists_nodeset(tmp_path, monkeypatch):
    runs = Runs(monkeypatch, noise_nv=(275.0, 262.0), mismatch={24: 31.0, 32: 25.0})
    sizing = sizer(tmp_path)
    sizing.run({"i0": 5e-6})
    texts = {text for text, _ in runs.given}
    assert len(texts) > 2
    assert sorted(runs.solved) == sorted(texts)
    for text, path in runs.given:
        assert path == sizing.nodesets[text] and path.is_file()
    assert len({path for _, path in runs.given}) == len(texts)
    assert "v(vref)=1.2000" in sizing.nodesets[runs.given[0][0]].read_text()


def size_command(tmp_path, *extra):
    relations = tmp_path / "relations.json"
    relations.write_text(json.dumps(RELATIONS))
    return cli.main(["--design", str(tmp_path / "bandgap.json"), "size", "--tables", str(TABLES),
                     "--relations", str(relations), "--report", str(tmp_path / "sizing.json"), *extra])


def test_no_candidate_fails_the_size_step(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    Runs(monkeypatch, mismatch={24: 41.0, 32: 36.0, 48: 33.0, 64: 31.5})
    assert size_command(tmp_path) != 0
    message = capsys.readouterr().err
    assert "Traceback" not in message
    assert "tc_mismatch 31.50 ppm/C at tt" in message and "1.50 ppm/C over the budget of 30 ppm/C" in message
    assert "n = 64" in message
    assert not (tmp_path / "bandgap.json").exists()

    # the report of every candidate is still written, with no choice
    report = json.loads((tmp_path / "sizing.json").read_text())
    assert report["chosen_units"] is None
    assert [c["units"] for c in report["candidates"]] == list(block.UNITS)
    assert all(c["misses"] and c["netlist_digest"] for c in report["candidates"])
    assert str(tmp_path / "sizing.json") in message


def test_chosen_candidate_carries_its_netlist_digest(tmp_path, monkeypatch):
    Runs(monkeypatch, mismatch={24: 31.0, 32: 25.0})
    values, report = sizer(tmp_path).run({"i0": 5e-6})
    first, second = report["candidates"]
    assert report["chosen_units"] == second["units"] == 32
    assert second["netlist_digest"] == netlist.digest(values) != first["netlist_digest"]


def test_failed_deck_fails_the_size_step(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(netlist, "block", lambda values, command: NO_DC_PATH)
    assert size_command(tmp_path, "--jobs", "3") != 0
    message = capsys.readouterr().err
    assert "Traceback" not in message
    folders = [Path(word.rstrip(":,")) for word in message.split() if word.startswith(str(tmp_path))]
    runs = [p for f in folders for p in (f, *f.parents) if (p / "deck.sp").is_file()]
    assert runs, f"no run folder named in {message!r}"
    assert not (tmp_path / "bandgap.json").exists()


class Decks:
    def __init__(self):
        self.decks = {}

    def run_all(self, decks, expect=()):
        self.decks.update(decks)
        return {name: spice.Result(name, Path(name), {}, "", {"tc_ppm": [10.0]}) for name in decks}


def test_sizing_samples_stay_clear_of_signoff_samples():
    # signoff draws every row's samples from seed 1 upwards
    signoff = set(range(1, max(row.samples for row in spec.load().rows.values()) + 1))
    assert signoff
    simulator = Decks()
    found = core.monte_carlo(simulator, ".subckt bandgap VDD VSS VREF\n.ends", TT, block.SAMPLES, "mc")
    seeds = {int(re.search(r"^\.option seed=(\d+)", deck, re.M)[1]) for deck in simulator.decks.values()}
    assert seeds == set(found) and len(seeds) == block.SAMPLES
    assert min(seeds) == 100001
    assert not seeds & signoff


def test_compensation_is_the_least_capacitor_that_holds_the_margin(tmp_path, monkeypatch):
    # the stand-in margin is 90 - 900 / C at ff_hv and 5 degrees more elsewhere, so 60 degrees needs 30 pF
    Runs(monkeypatch)
    values, report = sizer(tmp_path).run({"i0": 5e-6})
    record = report["candidates"][0]["loop"]
    assert record["compensation_pf"] == 30.0
    assert block.amplifier.compensation_pf(values["devices"]["CC"]) == pytest.approx(30.0, rel=0.01)
    assert {s["pf"] for s in record["search"]} >= {29.0, 30.0}
    assert all(s["corner"] == "ff_hv" and s["temp"] == 125 for s in record["search"])


def test_case_outside_the_search_joins_it(tmp_path, monkeypatch):
    # ff_hv at 125 C has the most margin at the start and the least above 10 pF, so the search on the
    # four least cases picks 30 pF, the check at every case finds ff_hv short, and 32 pF holds it
    offsets = {("tt", 27): 4.0, ("ss_lv", 125): 3.0, ("ff_lv", -40): 2.0, ("sf", 27): 1.0,
               ("ff_hv", 125): lambda pf: 10.0 if pf < 10 else -1.0}
    runs = Runs(monkeypatch, offsets=offsets)
    values, report = sizer(tmp_path).run({"i0": 5e-6})
    record = report["candidates"][0]["loop"]
    assert record["compensation_pf"] == 32.0
    assert record["search_cases"] == ["sf 27", "ff_lv -40", "ss_lv 125", "tt 27", "ff_hv 125"]
    assert min(m["pm_deg"] for m in record["phase_margin"].values()) >= 60.0
    assert len(runs.probed[0]) == 24 and all(len(p) in (4, 5, 24) for p in runs.probed)


@pytest.mark.parametrize("settle, fails", [(40.0, False), (40.01, True)])
def test_settling_budget_just_past(tmp_path, monkeypatch, settle, fails):
    Runs(monkeypatch, settle={"ss_lv": settle, "tt": 20.0}, mismatch={n: 20.0 for n in block.UNITS})
    if fails:
        with pytest.raises(core.SizingError, match=r"settling 40\.01 us at ss_lv"):
            sizer(tmp_path).run({"i0": 5e-6})
    else:
        assert sizer(tmp_path).run({"i0": 5e-6})[1]["chosen_units"] == 24


@pytest.mark.parametrize("ratio, fails", [(0.556, False), (0.555, True)])
def test_start_up_release_just_past(tmp_path, monkeypatch, ratio, fails):
    Runs(monkeypatch, release={("ss_lv", 125): ratio}, mismatch={n: 20.0 for n in block.UNITS})
    if fails:
        with pytest.raises(core.SizingError, match=r"start-up release at 0\.555 I0 at ss_lv 125 C"):
            sizer(tmp_path).run({"i0": 5e-6})
    else:
        assert sizer(tmp_path).run({"i0": 5e-6})[1]["chosen_units"] == 24


def test_loop_stage_continues_the_committed_candidate(tmp_path, monkeypatch):
    Runs(monkeypatch, mismatch={24: 31.0, 32: 25.0})
    sizing = sizer(tmp_path)
    values, report = sizing.run({"i0": 5e-6})
    old = report["candidates"][1]["netlist_digest"]
    committed = block.amplifier.with_compensation(values, 5.0)
    again, renewed = sizer(tmp_path).resize_loop(committed, json.loads(json.dumps(report, default=str)))
    candidate = renewed["candidates"][1]
    assert candidate["loop"]["compensation_pf"] == 30.0
    assert candidate["netlist_digest"] == netlist.digest(again) == old
    assert renewed["candidates"][0]["netlist_digest"] == report["candidates"][0]["netlist_digest"]


def test_loop_stage_without_the_committed_candidate_fails(tmp_path, monkeypatch):
    Runs(monkeypatch, mismatch={24: 31.0, 32: 25.0})
    values, report = sizer(tmp_path).run({"i0": 5e-6})
    with pytest.raises(core.SizingError, match="no candidate of the sizing report has n = 32"):
        sizer(tmp_path).resize_loop(dict(values, ratio=values["ratio"] + 0.01), report)
