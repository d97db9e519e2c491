import json
import math
from pathlib import Path

from desgap import kit

DEFAULT = Path("designs/bandgap.json")


class DesignError(ValueError):
    pass


def _number(data, path, key, whole=False):
    try:
        value = data[key]
    except (KeyError, TypeError):
        raise DesignError(f"{path}: missing {key}") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DesignError(f"{path}: {key} is not a number: {value!r}")
    if whole and value != int(value):
        raise DesignError(f"{path}: {key} must be a whole number: {value!r}")
    return int(value) if whole else float(value)


def load(path=DEFAULT):
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise DesignError(f"{path}: no such design file") from None
    except json.JSONDecodeError as error:
        raise DesignError(f"{path}: not JSON ({error})") from None
    if not isinstance(data, dict):
        raise DesignError(f"{path}: the design must be a JSON object")
    kit.check_kit(data.get("kit", ""))
    return {
        "source": data.get("source", ""),
        "units": _number(data.get("npn"), path, "units", whole=True),
        "r1_ohm": _number(data.get("resistors"), path, "r1_ohm"),
        "ratio": _number(data.get("resistors"), path, "ratio"),
    }
