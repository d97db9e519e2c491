import json
import math
from pathlib import Path

from desgap import kit, netlist, nodeset, noise, spice
from desgap.layout import resistor_array
from desgap.sizing import amplifier, core, rules, stability, startup

# budgets close at this fraction of each limit, so the table's rows keep a margin
MARGIN = 0.9
UNITS = (24, 32, 48, 64)
SAMPLES = 40
# the worst of the mismatch samples at tt that n must reach, 10 ppm/C inside the row's 40
MISMATCH_BUDGET = 30.0
NOISE_STEPS = 8
RATIO_EVALUATIONS = 10
RATIO_SPAN = 0.3
RATIO_GRID = 0.005
# the first guess of supply current at the worst corner over I0 at tt and 27 C: PTAT to 125 C, rppd bcs
WORST_FACTOR = 1.5
CROSSINGS = ("tslow_pfast", "tfast_pslow")
# the settling row is run at these corners in sizing, the slowest of the plan and the review (ff_lv,
# -40 C) and the extremes of supply and process; signoff runs every corner
SETTLING_CORNERS = ("ff_lv", "ss_lv", "ff_hv", "tt")
# the settling budget keeps 10 us below the row's limit
SETTLING_ROOM_US = 10.0


def ratio_guess(relations, units):
    """The ideal-amplifier optimum of the relations study, moved to `units` by ln(n) / ln 8.

    Each doubling of the units per device lowers Vbe3 by Vt ln 2 at the same current, which
    the PTAT term must make up, so the optimum rises by ln(n2 / n1) / ln 8.
    """
    try:
        core_study = relations["kit"]["core"]
        known = {int(n): entry["optimum"]["ratio"] for n, entry in core_study.items()}
    except (KeyError, TypeError, ValueError):
        raise core.SizingError("the relations report has no core study") from None
    if not known:
        raise core.SizingError("the relations report has no core study")
    nearest = min(known, key=lambda n: (abs(math.log(units / n)), n))
    return known[nearest] + math.log(units / nearest) / math.log(8)


def delta_vbe(simulator, units, i0, corner):
    """Vbe(Q1) - Vbe(Q2) at 27 C with n and 8n units at I0 each, the PTAT voltage that sets R1."""
    q1 = "\n".join(f"XQ1_{i} a a 0 0 npn13G2 Nx=1" for i in range(units))
    q2 = "\n".join(f"XQ2_{i} b b 0 0 npn13G2 Nx=1" for i in range(8 * units))
    deck = "\n".join(
        [
            "dvbe",
            *corner.model_lines(),
            ".temp 27",
            f"I1 0 a {i0}",
            f"I2 0 b {i0}",
            q1,
            q2,
            ".control",
            "op",
            "let d = v(a) - v(b)",
            'echo "delta = $&d"',
            ".endc",
            ".end",
        ]
    )
    return simulator.run(f"dvbe_{units}", deck, expect=["delta"]).figures["delta"]


class BudgetsMissed(core.SizingError):
    """No unit count met every budget. `report` holds every candidate with its misses."""

    def __init__(self, message, report):
        super().__init__(message)
        self.report = report


class Sizer:
    def __init__(self, specification, tables, relations, root="build/bandgap/size", jobs=None, log=print,
                 simulator=None):
        self.spec = specification
        self.tables = tables
        self.relations = relations
        self.root = Path(root)
        self.jobs = jobs
        self.simulator = simulator or spice.Simulator(self.root / "runs", jobs=jobs, runs=20000)
        self.log = log
        self.nodesets = {}
        self.tt = specification.corners["tt"]
        rows = specification.rows
        self.noise_budget = MARGIN * rows["noise"].maximum
        self.supply_budget_ua = MARGIN * rows["supply_current"].maximum
        self.supply_budget = self.supply_budget_ua * 1e-6
        self.tc_budget = MARGIN * rows["tc"].maximum
        self.mismatch_budget = MISMATCH_BUDGET
        # a least limit keeps its margin by the same fraction, above the limit
        self.psrr_budget = rows["psrr"].minimum / MARGIN
        self.settling_budget = rows["settling"].maximum - SETTLING_ROOM_US
        self.report = {"budgets": {"noise_nv": self.noise_budget, "supply_ua": self.supply_budget * 1e6,
                                   "tc_ppm": self.tc_budget, "tc_mismatch_ppm": self.mismatch_budget,
                                   "psrr_db": self.psrr_budget, "phase_margin_deg": stability.PHASE_MARGIN_TARGET,
                                   "settling_us": self.settling_budget,
                                   "least_release_of_i0": startup.LEAST_RELEASE}}

    def values(self, units, i0, ratio, targets):
        dvbe = delta_vbe(self.simulator, units, i0, self.tt)
        devices, points, room = amplifier.size(self.tables, i0, targets, self.tt)
        return {"units": units, "r1_ohm": round(dvbe / i0, 1), "ratio": ratio, "devices": devices,
                "i0": i0, "dvbe": dvbe, "room": room}

    def text(self, values):
        return netlist.block(values, "`desgap size`")

    def operating_point(self, text):
        """The candidate's own nodeset file, solved once for each netlist.

        The committed nodeset belongs to the committed design. On a candidate with other resistor
        strings it pins nets to another string's voltages, and a mismatch sample then fails to converge.
        """
        if text not in self.nodesets:
            name = f"nodeset_{len(self.nodesets) + 1}.nodeset"
            self.nodesets[text] = nodeset.write(text, self.root / "nodesets", "`desgap size`", name, self.simulator)
        return self.nodesets[text]

    def noise(self, values, tag):
        text = self.text(values)
        return noise.worst(text, loads=("1p",), root=str(self.root / f"noise_{tag}"), jobs=self.jobs,
                           nodeset=self.operating_point(text))

    def supply(self, values, tag):
        text = self.text(values)
        figures = core.dc_figures(self.simulator, text, self.spec.corners, f"supply_{tag}",
                                  nodeset=self.operating_point(text))
        worst, corner = core.worst(figures, "idd_ua")
        return worst * 1e-6, corner, figures

    def ranking(self, found):
        return [(entry["name"].split(".")[-1][1:].upper(), entry["share"], entry["flicker_share"])
                for entry in found["devices"]]

    def size_noise(self, units, i0, ratio, targets):
        """Iterate sizes on the noise ranking at the worst corner until the budget or a bound stops it."""
        steps = []
        factor = WORST_FACTOR
        for step in range(NOISE_STEPS):
            values = self.values(units, i0, ratio, targets)
            found = self.noise(values, f"{units}_{step}")
            supply, supply_corner, _ = self.supply(values, f"{units}_{step}")
            factor = supply / ((3 + targets.tail_units + 1) * i0)
            record = {"step": step, "i0_ua": i0 * 1e6, "targets": targets.__dict__, "noise_nv": found["total_nv"],
                      "noise_corner": found["corner"], "supply_ua": supply * 1e6, "supply_corner": supply_corner,
                      "top": [{"device": d, "share": s, "flicker": f} for d, s, f in self.ranking(found)[:5]]}
            steps.append(record)
            self.log(f"noise step {step}: {found['total_nv']:.1f} nV/rtHz at {found['corner']}, "
                     f"supply {supply * 1e6:.1f} uA at {supply_corner}, I0 {i0 * 1e6:.2f} uA")
            if found["total_nv"] <= self.noise_budget:
                record["rule"] = "the noise budget is met"
                return values, targets, i0, steps
            move = rules.next_step(self.ranking(found), targets, i0, self.supply_budget, factor)
            record["rule"] = move.rule
            self.log(f"  {move.rule}")
            if move.stopped:
                return values, targets, i0, steps
            if step == NOISE_STEPS - 1:
                # the last move is reported but not taken, so the design returned is one that was measured
                record["rule"] += f", not taken after {NOISE_STEPS} steps"
                return values, targets, i0, steps
            targets, i0 = move.targets, move.i0

    def phase_margins(self, values, tag, cases=None):
        text = self.text(values)
        temps = self.spec.rows["phase_margin"].at.get("temp", [27])
        return stability.phase_margins(text, self.spec.corners, temps, self.root / "stb" / tag,
                                       self.operating_point(text), self.jobs, cases)

    def psrr(self, values, tag):
        text = self.text(values)
        figures = core.bench_figures(self.simulator, "ac", text, self.spec.corners,
                                     self.spec.rows["psrr"].conditions(), f"psrr_{tag}",
                                     nodeset=self.operating_point(text))
        return core.least(figures, "psrr_db")

    def release(self, values, tag):
        text = self.text(values)
        temps = self.spec.rows["settling"].at.get("temp", [27])
        return startup.measure(text, self.spec.corners, temps, self.root / "release" / str(tag),
                               self.operating_point(text), self.jobs)

    def check_startup(self, values, tag):
        """The start-up's release against I0, its current after release and its effect on vref."""
        found = self.release(values, tag)
        text = self.text(values)
        shift = startup.vref_shift(text, self.tt, self.root / "release" / f"{tag}_shift", self.operating_point(text))
        ratios = {case: f["ratio"] for case, f in found.items()}
        least = min(ratios, key=lambda c: (ratios[c], c))
        greatest = max(ratios, key=lambda c: (ratios[c], c))
        self.log(f"  start-up: release {ratios[least]:.3f} I0 at {least[0]} {least[1]:g} C to "
                 f"{ratios[greatest]:.3f} I0 at {greatest[0]} {greatest[1]:g} C")
        return {"misses": startup.judge(found), "vref_shift_uv": shift * 1e6,
                "release": {f"{c} {t:g}": f for (c, t), f in found.items()}}

    def settling(self, values, tag):
        text = self.text(values)
        figures = core.bench_figures(self.simulator, "startup", text, {c: self.spec.corners[c] for c in SETTLING_CORNERS},
                                     self.spec.rows["settling"].conditions(), f"settle_{tag}")
        worst, case = max((f["settle_us"], case) for case, f in figures.items())
        return worst, case, figures

    def size_loop(self, values, tag):
        """The compensation capacitor, then the start-up's release, the settling, noise, supply and PSRR."""
        values = startup.with_devices(dict(values, devices=amplifier.drawable(values["devices"])))
        measured = {}
        pf = amplifier.compensation_pf(values["devices"]["CC"])
        margins = self.phase_margins(values, f"{tag}_{pf:.3g}pF")
        cases = stability.least_cases(margins)

        def measure(pf):
            trial = amplifier.with_compensation(values, pf)
            found = self.phase_margins(trial, f"{tag}_{pf:g}pF", cases)
            pm, (corner, temp) = stability.worst(found)
            measured[pf] = {"pf": pf, "pm_deg": pm, "corner": corner, "temp": temp,
                            "ugf_khz": found[(corner, temp)].ugf_hz / 1e3}
            self.log(f"  Cc {pf:g} pF: least phase margin {pm:.1f} degrees at {corner}, {temp:g} C "
                     f"of {len(cases)} cases")
            return pm

        # a case outside the search's that misses at the choice joins them, and the search goes on from there
        for _ in range(len(margins)):
            pf, history = stability.size_compensation(measure, pf)
            chosen = amplifier.with_compensation(values, pf)
            margins = self.phase_margins(chosen, f"{tag}_{pf:g}pF_all")
            pm, case = stability.worst(margins)
            if pm >= stability.PHASE_MARGIN_TARGET:
                break
            cases.append(case)
            measured.clear()
        else:
            raise core.SizingError(f"no capacitor holds {stability.PHASE_MARGIN_TARGET:g} degrees at every case")
        values = chosen
        startup_record = self.check_startup(values, tag)
        found = self.noise(values, f"{tag}_loop")
        supply, supply_corner, _ = self.supply(values, f"{tag}_loop")
        psrr, (psrr_corner, psrr_condition) = self.psrr(values, tag)
        settle, (settle_corner, settle_condition), _ = self.settling(values, tag)
        record = {
            "startup": startup_record,
            "settle_us": settle,
            "settle_where": f"{settle_corner} " + " ".join(f"{k}={v}" for k, v in settle_condition),
            "compensation_pf": pf,
            "search": [measured[p] for p, _ in history],
            "search_cases": [f"{c} {t:g}" for c, t in cases],
            "phase_margin": {f"{c} {t:g}": {"pm_deg": m.pm_deg, "ugf_khz": m.ugf_hz / 1e3, "gm_db": m.gm_db,
                                             "dc_db": m.dc_db} for (c, t), m in margins.items()},
            "noise_nv": found["total_nv"], "noise_corner": found["corner"],
            "supply_ua": supply * 1e6, "supply_corner": supply_corner,
            "psrr_db": psrr, "psrr_where": f"{psrr_corner} " + " ".join(f"{k}={v}" for k, v in psrr_condition),
        }
        self.log(f"  settling {settle:.1f} us at worst, at {record['settle_where']}")
        self.log(f"  Cc {pf:g} pF: noise {found['total_nv']:.1f} nV/rtHz at {found['corner']}, supply "
                 f"{supply * 1e6:.1f} uA at {supply_corner}, PSRR {psrr:.1f} dB at {record['psrr_where']}")
        return values, record

    def choose_ratio(self, values, low, high, tag):
        """The drawable R2/R1 in [low, high] with the least worst box TC over the eight corners."""
        corners = self.spec.corners
        steps = round((high - low) / RATIO_GRID)
        drawable = {}
        for i in range(steps + 1):
            requested = low + i * RATIO_GRID
            drawable.setdefault(resistor_array.plan(values["r1_ohm"], requested).ratio, requested)
        seen = {}
        figures = {}

        def worst_tc(drawn):
            text = self.text(dict(values, ratio=drawable[drawn]))
            figures[drawn] = core.dc_figures(self.simulator, text, corners, f"ratio_{tag}_{drawn:.4f}",
                                             nodeset=self.operating_point(text))
            seen[drawn] = {name: f["tc_ppm"][0] for name, f in figures[drawn].items()}
            worst, corner = core.worst(figures[drawn])
            self.log(f"  ratio {drawn:.4f}: worst TC {worst:.1f} ppm/C at {corner}")
            return worst

        drawn, worst, _ = core.minimise_points(worst_tc, list(drawable), RATIO_EVALUATIONS)
        best = {name: min(seen, key=lambda r: (seen[r][name], r)) for name in corners}
        _, tc_corner = core.worst(figures[drawn])
        supply, supply_corner = core.worst(figures[drawn], "idd_ua")
        return drawable[drawn], drawn, worst, {"tc": seen[drawn], "tc_corner": tc_corner,
                                               "supply_ua": supply, "supply_corner": supply_corner,
                                               "best_evaluated_ratio": best,
                                               "evaluated": {f"{r:.4f}": tc for r, tc in sorted(seen.items())}}

    def mismatch(self, values, tag, corners=("tt",) + CROSSINGS):
        found = {}
        text = self.text(values)
        for name in corners:
            samples = core.monte_carlo(self.simulator, text, self.spec.corners[name], SAMPLES, f"mc_{tag}_{name}",
                                       nodeset=self.operating_point(text))
            worst, seed = core.worst(samples)
            values_tc = [s["tc_ppm"][0] for s in samples.values()]
            found[name] = {"worst": worst, "seed": seed, "mean": sum(values_tc) / len(values_tc)}
            self.log(f"  {name}: worst of {SAMPLES} samples {worst:.1f} ppm/C, seed {seed}")
        return found

    def run(self, start):
        targets = amplifier.Targets()
        i0 = start.get("i0", 5e-6)
        candidates = []
        for units in UNITS:
            ratio = ratio_guess(self.relations, units)
            self.log(f"n = {units}, ratio search around {ratio:.3f}")
            values, targets_n, i0_n, steps = self.size_noise(units, i0, ratio, targets)
            ratio_n, drawn, worst_tc, per_corner = self.choose_ratio(values, ratio - RATIO_SPAN, ratio + RATIO_SPAN, units)
            values["ratio"] = ratio_n
            values, loop_record = self.size_loop(values, units)
            mismatch = self.mismatch(values, units)
            candidate = {"units": units, "values": values, "noise_steps": steps, "ratio": ratio_n,
                         "drawn_ratio": drawn, "worst_tc": worst_tc, "tc_corner": per_corner["tc_corner"],
                         "tc_per_corner": per_corner, "mismatch": mismatch, "loop": loop_record,
                         "netlist_digest": netlist.digest(values)}
            candidate["misses"] = self.misses(candidate)
            candidates.append(candidate)
            self.report["candidates"] = [{k: v for k, v in c.items() if k != "values"} for c in candidates]
            if not candidate["misses"]:
                self.report["chosen_units"] = units
                return values, self.report
            self.log("  " + "; ".join(candidate["misses"]))
            # the next count starts from this one's amplifier, which the unit count hardly moves
            targets, i0 = targets_n, i0_n
        self.report["chosen_units"] = None
        raise BudgetsMissed("no unit count meets every budget: " + "; ".join(
            f"n = {c['units']} misses {', '.join(c['misses'])}" for c in candidates), self.report)

    def resize_loop(self, values, report):
        """The loop stage alone on the committed design, continuing its candidate in `report`.

        The candidate is found by its unit count and ratio, because the netlist writer may have changed
        the cells that this stage sizes since the report was written, and with them the digest.
        """
        found = [c for c in report.get("candidates", [])
                 if c.get("units") == values["units"] and c.get("ratio") is not None
                 and round(c["ratio"], 4) == round(values["ratio"], 4)]
        if not found:
            raise core.SizingError(f"no candidate of the sizing report has n = {values['units']} and the ratio "
                                   f"{values['ratio']:.4f} of the committed design")
        candidate = found[-1]
        values, candidate["loop"] = self.size_loop(values, f"{values['units']}_committed")
        candidate["netlist_digest"] = netlist.digest(values)
        candidate["misses"] = self.misses(candidate)
        report["budgets"] = self.report["budgets"]
        return values, report

    def misses(self, candidate):
        """Each budget that the candidate misses, with its value, where it was found and the excess."""
        per_corner = candidate["tc_per_corner"]
        mismatch = candidate["mismatch"]["tt"]
        loop = candidate["loop"]
        above = [
            ("noise", loop["noise_nv"], "nV/rtHz", loop["noise_corner"], self.noise_budget),
            ("supply_current", loop["supply_ua"], "uA", loop["supply_corner"], self.supply_budget_ua),
            ("tc", candidate["worst_tc"], "ppm/C", candidate["tc_corner"], self.tc_budget),
            ("tc_mismatch", mismatch["worst"], "ppm/C", f"tt (seed {mismatch['seed']})", self.mismatch_budget),
        ]
        above.append(("settling", loop["settle_us"], "us", loop["settle_where"], self.settling_budget))
        below = [("psrr", loop["psrr_db"], "dB", loop["psrr_where"], self.psrr_budget)]
        misses = [f"{name} {value:.2f} {unit} at {where}, {value - budget:.2f} {unit} over the budget of {budget:g} {unit}"
                  for name, value, unit, where, budget in above if not value <= budget]
        misses += [f"{name} {value:.2f} {unit} at {where}, {budget - value:.2f} {unit} under the budget of {budget:g} {unit}"
                   for name, value, unit, where, budget in below if not value >= budget]
        return misses + [f"start-up {miss}" for miss in loop["startup"]["misses"]]


def write_design(values, path, command):
    data = {
        "source": f"generated by `{command}` from signoff/bandgap.limits.toml and the gm/ID tables; do not edit",
        "kit": kit.KIT,
        "npn": {"units": values["units"]},
        "resistors": {"r1_ohm": values["r1_ohm"], "ratio": round(values["ratio"], 4)},
        "branch_current_ua": round(values["i0"] * 1e6, 3),
        "devices": values["devices"],
    }
    Path(path).write_text(json.dumps(data, indent=2) + "\n")
