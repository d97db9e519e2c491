import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"
ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "bandgap.limits.toml"

NMOS = "sg13_hv_nmos"
PMOS = "sg13_hv_pmos"
NPN = "npn13G2"
RESISTOR = "rppd"
CAPACITOR = "cap_cmim"

MOS_PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVE_CORNERS = ("typ", "bcs", "wcs")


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


def models_folder(name=KIT):
    path = kit_root(name) / "libs.tech" / "ngspice" / "models"
    if not (path / "cornerMOShv.lib").is_file():
        raise KitError(f"no ngspice corner libraries under {path}")
    return path


def osdi_models(name=KIT):
    """The compiled Verilog-A models (PSP 103, R3 CMC, varactor) that ngspice must load."""
    found = sorted((kit_root(name) / "libs.tech" / "ngspice" / "osdi").glob("*.osdi"))
    if not found:
        raise KitError(f"no OSDI models in {kit_root(name) / 'libs.tech/ngspice/osdi'}")
    return found


@dataclass(frozen=True)
class Corner:
    name: str
    process: str = "tt"
    vdd: float = 3.3
    temp: float = 27.0
    res: str = "typ"
    cap: str = "typ"
    hbt: str = "typ"

    def __post_init__(self):
        if self.process not in MOS_PROCESSES:
            raise KitError(f"corner {self.name}: unknown MOS process {self.process!r}")
        for kind in ("res", "cap", "hbt"):
            if getattr(self, kind) not in PASSIVE_CORNERS:
                raise KitError(f"corner {self.name}: unknown {kind} corner {getattr(self, kind)!r}")

    def model_lines(self, mismatch=False, name=KIT):
        """The .lib cards that load every device family at this corner."""
        folder = models_folder(name)
        end = "_mismatch" if mismatch else ""
        diode = self.process if self.process in ("ss", "ff") else "tt"
        sections = [
            ("cornerMOSlv.lib", f"mos_{self.process}{end}"),
            ("cornerMOShv.lib", f"mos_{self.process}{end}"),
            ("cornerRES.lib", f"res_{self.res}{end}"),
            ("cornerCAP.lib", f"cap_{self.cap}{end}"),
            ("cornerHBT.lib", f"hbt_{self.hbt}{end}"),
            ("cornerDIO.lib", f"dio_{diode}"),
        ]
        return [f".lib {folder / file} {section}" for file, section in sections]


def corners(path=LIMITS):
    """The corners of the specification table, in its order."""
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise KitError(f"{path}: no such limits file") from None
    except tomllib.TOMLDecodeError as error:
        raise KitError(f"{path}: {error}") from None
    check_kit(table.get("kit", ""))
    found = []
    for entry in table.get("corner", []):
        try:
            found.append(Corner(**entry))
        except TypeError as error:
            raise KitError(f"{path}: corner {entry.get('name', '?')}: {error}") from None
    if not found:
        raise KitError(f"{path}: no [[corner]] entries")
    return {corner.name: corner for corner in found}
