"""Kit facts from kits/<kit>.toml, checked before any sizing uses them."""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

RULES = ("diffusion_um", "grid_um", "stack_finger_w_um", "stack_l_um", "mirror_side_um", "lpf_devices",
         "chain_devices_max", "junction_leakage_a", "junction_f_per_um2", "nwell_f_per_um2", "nwell_margin_um",
         "wiring_f", "clamp_finger_w_um")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
CORNERS = tuple(f"{process}_{temp}" for process in PROCESSES for temp in ("m40", "27", "85"))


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
    typical: str
    nmos: Device
    pmos: Device
    mim: dict
    rules: dict
    tables: dict
    corner_deck: Path
    passive: dict
    netlist: dict
    corners: tuple = CORNERS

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


def voltages(values, where, key):
    if (not isinstance(values, list) or not values
            or not all(isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v) and v >= 0
                       for v in values)
            or any(b <= a for a, b in zip(values, values[1:]))):
        raise KitError(f"{where}: {key} needs rising voltages of 0 or more")
    return [float(v) for v in values]


def tables_section(data, path, devices):
    """The [tables] sweep: deck, gate step and drain voltages, and the devices swept."""
    table = data.get("tables")
    where = f"{path} [tables]"
    if not isinstance(table, dict):
        raise KitError(f"{path}: no [tables] section")
    deck = table.get("deck")
    if not isinstance(deck, str) or not (path.parent / deck).is_file():
        raise KitError(f"{where}: deck must name a sweep deck beside the kit file")
    grid = {"deck": path.parent / deck, "vgs_max": number(table, "vgs_max", where),
            "vgs_step": number(table, "vgs_step", where), "vds": voltages(table.get("vds"), where, "vds")}
    if not 0 < grid["vgs_step"] < grid["vgs_max"] or not math.isclose(
            grid["vgs_max"] / grid["vgs_step"], round(grid["vgs_max"] / grid["vgs_step"]), abs_tol=1e-6):
        raise KitError(f"{where}: vgs_max must be a whole number of vgs_step")
    rows = table.get("device")
    if not isinstance(rows, list) or not rows:
        raise KitError(f"{where}: needs [[tables.device]] rows")
    grid["devices"] = []
    for row in rows:
        if not isinstance(row, dict) or row.get("kind") not in ("nmos", "pmos") or not isinstance(row.get("name"), str):
            raise KitError(f"{where}: a device row needs a name and a kind of nmos or pmos")
        w, l = number(row, "w", where), number(row, "l", where)
        devices[row["kind"]].check(f"table device {row['name']}", w, l)
        grid["devices"].append({"name": row["name"], "kind": row["kind"], "w": w, "l": l,
                                "vsb": voltages(row.get("vsb"), f"{where} {row['name']}", "vsb")})
    if len({row["name"] for row in grid["devices"]}) != len(grid["devices"]):
        raise KitError(f"{where}: device names repeat")
    return grid


def load(name, folder="kits"):
    """The kit named NAME from FOLDER/NAME.toml."""
    path, data = read(name, folder)
    for section in ("nmos", "pmos", "mim", "rules", "tables"):
        if not isinstance(data.get(section), dict):
            raise KitError(f"{path}: no [{section}] section")

    mim = {key: number(data["mim"], key, f"{path} [mim]")
           for key in ("ca_f_per_um2", "dw_um", "side_min", "side_max")}
    mim["model"] = data["mim"].get("model")
    if not isinstance(mim["model"], str) or not mim["model"]:
        raise KitError(f"{path} [mim]: needs a model name")
    rules = {key: number(data["rules"], key, f"{path} [rules]") for key in RULES}
    devices = {kind: device(data[kind], f"{path} [{kind}]") for kind in ("nmos", "pmos")}
    tables = tables_section(data, path, devices)
    typical = data.get("typical", "tt_27")
    if typical not in CORNERS:
        raise KitError(f"{path}: typical corner {typical} is not a corner of the specification")

    deck = data.get("corner_deck")
    if not isinstance(deck, str) or not (path.parent / deck).is_file():
        raise KitError(f"{path}: corner_deck must name a corner header beside the kit file")
    passive = data.get("passive")
    if (not isinstance(passive, dict) or set(passive) != set(PROCESSES)
            or not all(isinstance(word, str) and word.isalpha() for word in passive.values())):
        raise KitError(f"{path}: [passive] must pair each of {', '.join(PROCESSES)} with a corner of its passives")

    style = data.get("netlist", {})
    if not isinstance(style, dict) or not all(isinstance(style.get(key, ""), str) for key in ("length", "area",
                                                                                             "fingers")):
        raise KitError(f"{path} [netlist]: length, area and fingers are words")
    netlist = {"diffusion_um": rules["diffusion_um"], "length": style.get("length", ""),
               "area": style.get("area", ""), "fingers": style.get("fingers", "nf")}
    return Kit(name, path, typical, devices["nmos"], devices["pmos"], mim, rules,
               tables, path.parent / deck, dict(passive), netlist)
