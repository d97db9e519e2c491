import math
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from desgap import kit

FIGURES = {
    "dc": ("tc_ppm", "idd_ua", "vref", "vref_nom"),
    "ac": ("psrr_db",),
    "noise": ("vn_nv",),
    "stb": ("pm_deg", "gm_db", "ugf_hz"),
    "startup": ("settle_us",),
}
KEYS = {"name", "figure", "min", "max", "unit", "about", "at", "samples", "statistic", "stretch", "corners", "reason"}


class SpecError(ValueError):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    minimum: float = None
    maximum: float = None
    unit: str = ""
    about: str = ""
    samples: int = 0
    statistic: str = ""
    stretch: bool = False
    at: dict = field(default_factory=dict)

    @property
    def bench(self):
        return self.figure.split(".")[0]

    @property
    def value(self):
        return self.figure.split(".")[1]

    def conditions(self):
        """Every combination of the row's conditions, as dicts, in the table's order."""
        combinations = [{}]
        for key, values in self.at.items():
            values = values if isinstance(values, list) else [values]
            combinations = [dict(c, **{key: v}) for c in combinations for v in values]
        return combinations


@dataclass(frozen=True)
class Specification:
    path: Path
    corners: dict
    rows: dict

    def binding(self):
        return [row for row in self.rows.values() if not row.stretch]


def _line_of(text, name):
    for number, line in enumerate(text.splitlines(), 1):
        if re.match(rf'\s*name\s*=\s*"{re.escape(name)}"', line):
            return number
    return 0


def _limit(entry, key, where):
    value = entry.get(key)
    if value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SpecError(f"{where}: {key} = {value!r} is not a number")
    return float(value)


def load(path=kit.LIMITS):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SpecError(f"{path}: no such specification") from None
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path}: {error}") from None
    try:
        corners = kit.corners(path)
    except kit.KitError as error:
        raise SpecError(str(error)) from None

    rows = {}
    for entry in table.get("spec", []):
        name = entry.get("name")
        where = f"{path}:{_line_of(text, name) if isinstance(name, str) else 0}"
        if not isinstance(name, str) or not name:
            raise SpecError(f"{where}: a [[spec]] row has no name")
        unknown = set(entry) - KEYS
        if unknown:
            raise SpecError(f"{where}: row {name} has unknown keys {sorted(unknown)}")
        figure = entry.get("figure", "")
        bench, _, value = figure.partition(".")
        if value not in FIGURES.get(bench, ()):
            raise SpecError(f"{where}: row {name} has an unknown figure {figure!r}")
        samples = entry.get("samples", 0)
        if isinstance(samples, bool) or not isinstance(samples, int) or samples < 0:
            raise SpecError(f"{where}: row {name} has samples = {samples!r}")
        at = entry.get("at", {})
        if not isinstance(at, dict):
            raise SpecError(f"{where}: row {name} has at = {at!r}")
        row = Row(
            name=name,
            figure=figure,
            minimum=_limit(entry, "min", where),
            maximum=_limit(entry, "max", where),
            unit=entry.get("unit", ""),
            about=entry.get("about", ""),
            samples=samples,
            statistic=entry.get("statistic", ""),
            stretch=bool(entry.get("stretch", False)),
            at=at,
        )
        if row.minimum is None and row.maximum is None and not row.statistic:
            raise SpecError(f"{where}: row {name} has neither min nor max")
        if name in rows:
            raise SpecError(f"{where}: row {name} is given twice")
        rows[name] = row
    if not rows:
        raise SpecError(f"{path}: no [[spec]] rows")
    return Specification(path, corners, rows)
