"""Kit facts from kits/<kit>.toml, checked before any sizing uses them."""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

RULES = ("diffusion_um", "junction_leakage_a", "gate_f_per_um2", "junction_f_per_um2", "nwell_f_per_um2",
         "nwell_margin_um", "wiring_f")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
CORNERS = tuple(f"{process}_{temp}" for process in PROCESSES for temp in ("m40", "27", "85"))
PASSIVES = ("nom", "low", "high")


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    model: str
    w_min: float
    w_max: float
    l_min: float
    l_max: float

    def check(self, name, w, l):
        """Refuse a size that the model does not cover."""
        if not (self.w_min <= w <= self.w_max) or not (self.l_min <= l <= self.l_max):
            raise KitError(f"{name}: W = {w:.4g} um, L = {l:.4g} um lies outside the range of {self.model} "
                           f"(W {self.w_min} to {self.w_max} um, L {self.l_min} to {self.l_max} um)")


@dataclass(frozen=True)
class Kit:
    name: str
    path: Path
    models: str
    typical: str
    nmos: Device
    pmos: Device
    mim: dict
    rules: dict
    probe: dict
    corners: dict
    corner_deck: Path
    passive: dict

    def temperature(self, corner):
        word = corner.split("_")[1]
        return -40.0 if word == "m40" else float(word)

    def process(self, corner):
        return corner.split("_")[0]


def number(table, key, where):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise KitError(f"{where}: {key} must be a number")
    return float(value)


def device(table, where):
    if not isinstance(table, dict) or not isinstance(table.get("model"), str):
        raise KitError(f"{where}: needs a model name")
    device = Device(table["model"], *(number(table, key, where) for key in ("w_min", "w_max", "l_min", "l_max")))
    if not (0 < device.w_min < device.w_max and 0 < device.l_min < device.l_max):
        raise KitError(f"{where}: the W and L ranges are empty")
    return device


def read(name, folder="kits"):
    """The path and parsed contents of FOLDER/NAME.toml."""
    path = Path(folder) / f"{name}.toml"
    if not path.is_file():
        raise KitError(f"unknown kit '{name}': no {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise KitError(f"{path}: {error}") from None
    if data.get("kit") != name:
        raise KitError(f"{path}: names kit '{data.get('kit')}', not '{name}'")
    return path, data


def probe_section(data, path):
    """The [probe] devices and bias points, checked."""
    if not isinstance(data.get("probe"), dict):
        raise KitError(f"{path}: no [probe] section")
    probe = dict(data["probe"])
    for key in ("nmos_vgs", "pmos_vsg"):
        values = probe.get(key)
        if (not isinstance(values, list) or len(values) != 3
                or not all(isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v) for v in values)
                or not values[0] < values[1] < values[2]):
            raise KitError(f"{path} [probe]: {key} needs three rising voltages")
    for key in ("nmos_w", "nmos_l", "pmos_w", "pmos_l"):
        probe[key] = number(probe, key, f"{path} [probe]")
    return probe


def load(name, folder="kits"):
    """The kit named NAME from FOLDER/NAME.toml."""
    path, data = read(name, folder)
    for section in ("nmos", "pmos", "mim", "rules", "probe", "corners"):
        if not isinstance(data.get(section), dict):
            raise KitError(f"{path}: no [{section}] section")

    corners = {}
    for corner in CORNERS:
        entry = data["corners"].get(corner)
        if not isinstance(entry, dict):
            raise KitError(f"{path}: no probe data for corner {corner}")
        for key in ("nmos_id", "pmos_id"):
            values = entry.get(key)
            if (not isinstance(values, list) or len(values) != 3
                    or not all(isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v) and v > 0
                               for v in values)):
                raise KitError(f"{path}: corner {corner}: {key} needs three positive currents")
        corners[corner] = {key: [float(v) for v in entry[key]] for key in ("nmos_id", "pmos_id")}

    mim = {key: number(data["mim"], key, f"{path} [mim]")
           for key in ("ca_f_per_um2", "dw_um", "side_min", "side_max")}
    mim["model"] = data["mim"].get("model")
    if not isinstance(mim["model"], str) or not mim["model"]:
        raise KitError(f"{path} [mim]: needs a model name")
    rules = {key: number(data["rules"], key, f"{path} [rules]") for key in RULES}
    probe = probe_section(data, path)
    typical = data.get("typical", "tt_27")
    if typical not in corners:
        raise KitError(f"{path}: typical corner {typical} has no probe data")

    deck = data.get("corner_deck")
    if not isinstance(deck, str) or not (path.parent / deck).is_file():
        raise KitError(f"{path}: corner_deck must name a corner header beside the kit file")
    passive = data.get("passive")
    if not isinstance(passive, dict) or set(passive) != set(PROCESSES) or not set(passive.values()) <= set(PASSIVES):
        raise KitError(f"{path}: [passive] must pair each of {', '.join(PROCESSES)} with one of "
                       f"{', '.join(PASSIVES)}")

    return Kit(name, path, str(data.get("models", "")), typical, device(data["nmos"], f"{path} [nmos]"),
               device(data["pmos"], f"{path} [pmos]"), mim, rules, probe, corners, path.parent / deck, dict(passive))
