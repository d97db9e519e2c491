import os
from pathlib import Path

KIT = "ihp-sg13g2"


class KitError(RuntimeError):
    pass


def check_kit(name):
    if name != KIT:
        raise KitError(f"kit '{name}' is not supported; desgap targets {KIT} only")
    return name


def kit_root(name=KIT):
    check_kit(name)
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root) / name
    if not path.is_dir():
        raise KitError(f"{path} does not exist")
    return path


def klayout_python(name=KIT):
    path = kit_root(name) / "libs.tech" / "klayout" / "python"
    if not (path / "sg13g2_pycell_lib").is_dir():
        raise KitError(f"no sg13g2_pycell_lib under {path}")
    return path
