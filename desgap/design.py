import json
import math
from pathlib import Path

from desgap import kit

DEFAULT = Path("designs/bandgap.json")
DEVICE_TYPES = ("pmos", "nmos", "cmim", "rppd")
BULKS = ("shared", "source")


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
        "i0": _number(data, path, "branch_current_ua") * 1e-6,
        "devices": _devices(data.get("devices"), path),
    }


def _devices(table, path):
    if not isinstance(table, dict) or not table:
        raise DesignError(f"{path}: no devices")
    devices = {}
    for name, entry in table.items():
        where = f"{path}: {name}"
        if not isinstance(entry, dict) or entry.get("type") not in DEVICE_TYPES:
            raise DesignError(f"{where}: type must be one of {', '.join(DEVICE_TYPES)}")
        device = {"type": entry["type"]}
        for key in ("w", "l"):
            device[key] = _number(entry, where, key)
            if device[key] <= 0:
                raise DesignError(f"{where}: {key} must be positive")
        for key in ("ng", "units", "series"):
            if key in entry:
                device[key] = _number(entry, where, key, whole=True)
                if device[key] < 1:
                    raise DesignError(f"{where}: {key} must be at least 1")
        if "bulk" in entry:
            if entry["bulk"] not in BULKS:
                raise DesignError(f"{where}: bulk must be one of {', '.join(BULKS)}")
            device["bulk"] = entry["bulk"]
        devices[name] = device
    return devices
