import math
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from desgap import benches, kit

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")
COUNTS = ("itl1", "itl2", "itl4", "gminsteps", "srcsteps")
# ngspice keeps going after most errors and still exits 0, so its log is searched for them.
# The thermal limiter's "received NaN" line is left out on purpose. ngspice prints it once a process,
# for example at the second point of a temperature sweep that starts at -40 C, sets the temperature
# rise to zero and iterates again. A NaN that stays makes the solve fail with the lines below.
ERRORS = [
    re.compile(r"^\s*error\b", re.I),
    re.compile(r"\berror:", re.I),
    re.compile(r"\bfailed!?\s*$", re.I),
    re.compile(r"could not find a valid modelname", re.I),
    re.compile(r"unknown (subckt|model|device)", re.I),
    re.compile(r"\btimestep too small\b", re.I),
    re.compile(r"\bno convergence\b", re.I),
    re.compile(r"\bgmin step(ping)? failed\b", re.I),
    re.compile(r"\bsource stepping failed\b", re.I),
    re.compile(r"\bTransient op started\b", re.I),
]
# lines that match a pattern above but report nothing wrong
HARMLESS = [
    re.compile(r"^\s*Note:(?!.*Transient op started)", re.I),
]
# A singular matrix is an error unless gmin stepping then completes. The first iteration of some dc
# points is singular on rppd strings and on the r3_cmc model's internal node, and stepping solves them.
SINGULAR = re.compile(r"\bsingular matrix\b", re.I)
RECOVERED = re.compile(r"\bgmin stepping completed\b", re.I)


class SpiceError(RuntimeError):
    pass


def parse_number(text):
    """A SPICE number with an optional scale suffix (1.5u, 3meg, 2e-6)."""
    scales = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-zA-Z]*", text.strip())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    value = float(match[1]) * scales.get((match[2] or "").lower(), 1.0)
    if not math.isfinite(value):
        raise ValueError(f"not a finite number: {text!r}")
    return value


def parse_values(text, where):
    """Every `name = number` line as {name: [values in printed order]}; a value that is no number is an error."""
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = parse_number(value)
        except ValueError as error:
            raise SpiceError(f"{where}: {name} = {value}: {error}") from None
        values.setdefault(name, []).append(number)
    return values


def parse_figures(text, where):
    """Every `name = number` line as {name: value}; a name printed twice is an error."""
    figures = {}
    for name, values in parse_values(text, where).items():
        if len(values) > 1:
            raise SpiceError(f"{where}: {name} printed twice")
        figures[name] = values[0]
    return figures


def parse_table(path, columns):
    """A wrdata file: one row a point, `columns` numbers a row, as written."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path}: no such table")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != columns:
            raise SpiceError(f"{path}:{number}: {len(words)} columns, expected {columns}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise SpiceError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(v) for v in values):
            raise SpiceError(f"{path}:{number}: a value is not finite")
        rows.append(values)
    if not rows:
        raise SpiceError(f"{path}: the table is empty")
    return rows


def find_errors(text):
    found = []
    singular = []
    for line in text.splitlines():
        if RECOVERED.search(line):
            singular = []
        elif SINGULAR.search(line):
            singular.append(line.strip())
        elif any(p.search(line) for p in ERRORS) and not any(p.search(line) for p in HARMLESS):
            found += singular + [line.strip()]
            singular = []
    return found + singular


def iteration_counts(options):
    """The counts that bound every solve, from a line of simulator options; each must be given as a plain count."""
    given = dict(word.split("=", 1) for word in options.split() if "=" in word)
    counts = {}
    for name in COUNTS:
        if name not in given:
            raise SpiceError(f"simulator options {options!r}: no {name}, so a solve has no bound")
        if not re.fullmatch(r"\d+", given[name]):
            raise SpiceError(f"simulator options {options!r}: {name}={given[name]} is not a count")
        counts[name] = int(given[name])
    return counts


def spiceinit(options, init=()):
    """A start-up file of the project's own, so that ngspice never reads one from HOME.

    It carries signoff's [spice] options and start-up lines, so that every own run is bounded
    and solved as signoff's runs are, whether or not its deck names the options itself.
    """
    iteration_counts(options)
    optran = [line.split() for line in init if line.split()[:1] == ["optran"]]
    if not optran or len(optran[-1]) < 5 or optran[-1][4] != "0":
        raise SpiceError(f"start-up lines {list(init)!r}: the transient operating point is not switched off")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10", *init, f"option {options}"]
    lines += [f"osdi {path}" for path in kit.osdi_models()]
    return "\n".join(lines) + "\n"


@dataclass
class Result:
    name: str
    folder: Path
    figures: dict
    log: str
    values: dict = field(default_factory=dict)

    def table(self, file, columns):
        return parse_table(self.folder / file, columns)


class Simulator:
    """Batch ngspice in run folders below `root`, at most `jobs` at once and `runs` in all."""

    def __init__(self, root, jobs=None, runs=10000):
        self.root = Path(root).resolve()
        self.jobs = max(1, jobs or os.cpu_count() or 1)
        self.runs = runs
        self.started = 0
        self.binary = shutil.which("ngspice")
        if self.binary is None:
            raise SpiceError("ngspice is not on PATH")
        try:
            text = spiceinit(benches.options(), benches.init())
        except benches.BenchError as error:
            raise SpiceError(str(error)) from None
        self.root.mkdir(parents=True, exist_ok=True)
        (self.root / ".spiceinit").write_text(text)

    def run(self, name, deck, expect=()):
        """Run one deck; `expect` names figures that must be printed."""
        if not re.fullmatch(r"[\w.-]+", name):
            raise SpiceError(f"run name {name!r} is not a plain folder name")
        self.started += 1
        if self.started > self.runs:
            raise SpiceError(f"{self.root / name}: more than {self.runs} runs asked for")
        folder = self.root / name
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        (folder / "deck.sp").write_text(deck)
        environment = dict(os.environ, SPICE_USERINIT_DIR=str(self.root), OMP_NUM_THREADS="1")
        completed = subprocess.run(
            [self.binary, "-b", "deck.sp"],
            cwd=folder,
            env=environment,
            stdin=subprocess.DEVNULL,
            capture_output=True,
            text=True,
            errors="replace",
        )
        log = completed.stdout + completed.stderr
        (folder / "run.log").write_text(log)
        errors = find_errors(log)
        if errors:
            raise SpiceError(f"{folder}: {errors[0]}")
        if completed.returncode != 0:
            raise SpiceError(f"{folder}: ngspice exited with {completed.returncode}")
        values = parse_values(completed.stdout, folder)
        figures = {name: found[0] for name, found in values.items() if len(found) == 1}
        missing = [n for n in expect if n not in values]
        if missing:
            raise SpiceError(f"{folder}: no value printed for {', '.join(missing)}")
        return Result(name, folder, figures, log, values)

    def run_all(self, decks, expect=()):
        """Run {name: deck} in parallel, one thread a run; any failed run fails the batch."""
        with ThreadPoolExecutor(max_workers=self.jobs) as pool:
            futures = {name: pool.submit(self.run, name, deck, expect) for name, deck in decks.items()}
            return {name: future.result() for name, future in futures.items()}
