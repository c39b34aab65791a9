"""Tap network of kontrip_sensor: its parts, their charge at the target, and the fast tap ratio.

On a fast ramp from 0 V the stack is open at the cold corners, so the tap sits where the charge of its parts
puts it. Each part is simulated on its own with the tap forced to two ratios of VSTORE, which gives its
share towards VSTORE (top) and towards VSS (bottom) at the target, nonlinear gates included.
"""

import math
import re
import tomllib
from pathlib import Path

from . import render, spice
from .kits import KitError

TAP_NETS = ("tap", "gate_div")
# below the rising trip these nets rise with VSTORE
FOLLOWS_SUPPLY = ("VSTORE", "x", "PUMP_EN", "pb", "a1")
RAMP_V_PER_S = 1000.0
REF_LIFT_V = 0.3
STEPS = 1000
# second tap ratio of the parts run, relative to k/N
PROBE_STEP = 0.01
# the stack counts as open where it settles over ten ramps or more
OPEN_RAMPS = 10.0

PARTS = (
    ("top MIM", "tap_top", "mim"),
    ("bottom MIM", "tap_bottom", "mim"),
    ("C_lpf", "lpf", "mim"),
    ("M_div gates", "div", None),
    ("hysteresis gates", "hyst", None),
    ("low-pass device", "lpf", "nmos"),
    ("stack", "stack", None),
    ("compensation MOS", "tap_comp", None),
)
WIRING = "wiring"


class TapError(KitError):
    pass


# PARTS

def part_devices(devices):
    """Devices of each part, by the part's label; parts without devices are left out."""
    found = {}
    for label, role, kind in PARTS:
        members = [d for d in devices if d["role"] == role and (kind is None or d["kind"] == kind)]
        if members:
            found[label] = members
    return found


def instance(device, nets, style, suffix=""):
    pins = ("top", "bottom") if device["kind"] == "mim" else ("d", "g", "s", "b")
    words = [f"X{device['name']}{suffix}"] + [nets(device["pins"][pin]) for pin in pins] + [device["model"]]
    device = render.junctions({"devices": [device]}, style)[0]
    return " ".join(words + [render.sizes(device, style)])


def parts_deck(header, parts, target, ratio, style):
    """Every part at two tap ratios, each with its own tap source, on a ramp of VSTORE from 0 V."""
    end = target / RAMP_V_PER_S
    lines = ["* tap network parts of kontrip_sensor, each with the tap forced to a ratio of VSTORE", header,
             f"vsup sup 0 pwl(0 0 {end:.6g} {target:.6g})"]
    names = []
    for index, (label, devices) in enumerate(parts.items()):
        for tag, share in (("a", ratio), ("b", ratio * (1 + PROBE_STEP))):
            node = f"t{index}{tag}"

            def nets(net, node=node, index=index, tag=tag):
                if net in TAP_NETS:
                    return node
                if net in FOLLOWS_SUPPLY:
                    return "sup"
                if net == "VSS":
                    return "0"
                return f"p{index}{tag}_{net}"

            lines.append(f"* {label}, tap at {share:.6g} VSTORE")
            lines.append(f"v{node} {node} 0 pwl(0 0 {end:.6g} {share * target:.6g})")
            lines += [instance(device, nets, style, f"_{index}{tag}") for device in devices]
            names.append(f"q{node}")
    lines += [".control", f"tran {end / STEPS:.6g} {end:.6g}"]
    lines += [f"meas tran {name} integ i(v{name[1:]}) from=0 to={end:.6g}" for name in names]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), names


def shares(charge_a, charge_b, target, ratio):
    """Top and bottom capacitance of a part from its charge into the tap at two tap ratios.

    The charge into the tap is C_top (V - V_tap) - C_bottom V_tap, linear in V_tap between the two runs.
    """
    total = (charge_a - charge_b) / (ratio * PROBE_STEP * target)
    top = (charge_a + total * ratio * target) / target
    return top, total - top


def stack_fractions(devices):
    """Each stack node's share of VSTORE by device count, counted from VSS."""
    stack = [d for d in devices if d["role"] == "stack"]
    fractions, net = {"VSS": 0.0}, "VSS"
    for step in range(1, len(stack) + 1):
        device = next((d for d in stack if d["pins"]["d"] == net), None)
        if device is None:
            break
        net = device["pins"]["s"]
        fractions[net] = step / len(stack)
    return fractions


def wiring_shares(wiring, devices):
    """Top and bottom capacitance of the extracted wiring on the tap network."""
    fractions = stack_fractions(devices)
    top = bottom = 0.0
    for net, other, farad in wiring:
        if other in TAP_NETS:
            continue
        share = 1.0 if other in FOLLOWS_SUPPLY else fractions.get(other, 0.0)
        top += farad * share
        bottom += farad * (1 - share)
    return top, bottom


def hand_sums(charges, labels, wiring, devices, target, ratio, estimate_f):
    """The parts table of one corner, {label: (top F, bottom F)}, and the ratio it gives."""
    table = {}
    for index, label in enumerate(labels):
        table[label] = shares(charges[f"qt{index}a"], charges[f"qt{index}b"], target, ratio)
    table[WIRING] = wiring_shares(wiring, devices) if wiring is not None else (0.0, estimate_f)
    return table, ratio_of(table)


def ratio_of(table, wiring=True):
    """Top over total capacitance of a parts table, with or without its wiring."""
    rows = [value for label, value in table.items() if wiring or label != WIRING]
    top = sum(value[0] for value in rows)
    total = sum(value[0] + value[1] for value in rows)
    if not total > 0:
        raise TapError("the tap network has no capacitance")
    return top / total


# WHOLE CELL

def cell_deck(header, netlist, target, vref, load):
    """The cell on a 1 V/ms ramp from 0 V to the target, printing the tap there.

    VREF sits REF_LIFT_V high so that the comparator holds X high to the end. After a trip X falls, the top
    M_div devices leave saturation and their gates draw more charge from the tap, which is not the state
    that sets the trip.
    """
    end = target / RAMP_V_PER_S
    vref += REF_LIFT_V
    return "\n".join([
        "* fast tap ratio of kontrip_sensor on a 1 V/ms ramp from 0 V", header, netlist,
        "xdut vstore vref pump_en 0 kontrip_sensor",
        f"vs vstore 0 pwl(0 0 {end:.6g} {target:.6g})",
        f"vr vref 0 {vref:.6g}",
        f"cl pump_en 0 {load:.6g}",
        ".control", f"tran {end / STEPS:.6g} {end:.6g}",
        f"meas tran tap_end find v(xdut.tap) at={end:.6g}",
        ".endc", ".end", ""]), ["tap_end"]


def cell_ratios(kit, netlist, target, vref, load, corners, workers, passive=None):
    """Simulated fast ratio of the cell at each corner."""
    jobs = {corner: cell_deck(spice.corner_header(kit, corner, passive), netlist, target, vref, load)
            for corner in corners}
    results = spice.run_all(jobs, workers)
    return {corner: results[corner]["tap_end"] / target for corner in corners}


def open_corners(conductances, count, k, total_f, target):
    """Corners where the stack settles over OPEN_RAMPS ramp times or more.

    CONDUCTANCES holds dI/dV_SG of one stack device, diode-connected, at each corner.
    """
    found = []
    ramp = target / RAMP_V_PER_S
    for corner, device in conductances.items():
        # k diodes below the tap and N - k above it
        conductance = device * (1 / k + 1 / (count - k))
        if total_f / conductance >= OPEN_RAMPS * ramp:
            found.append(corner)
    return found


# EXTRACTED NETLIST

CAPACITOR = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


def read_extracted(path):
    """Wiring capacitance on the tap network of an extracted netlist, summed per pair of nets."""
    path = Path(path)
    if not path.is_file():
        raise TapError(f"no extracted netlist {path}")
    text = path.read_text()
    if not re.search(r"^\.subckt kontrip_sensor\b", text, re.MULTILINE | re.IGNORECASE):
        raise TapError(f"{path}: no .subckt kontrip_sensor")
    if not re.search(r"^\.ends\b", text, re.MULTILINE | re.IGNORECASE):
        raise TapError(f"{path}: the subcircuit has no end, so the file is cut")
    pairs = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line[:1] in ("C", "c"):
            continue
        match = CAPACITOR.match(line)
        try:
            farad = float(match[3]) if match else math.nan
        except ValueError:
            farad = math.nan
        if not match or not math.isfinite(farad) or farad < 0:
            raise TapError(f"{path}:{number}: cannot read the capacitor '{line.strip()}'")
        a, b = sorted((match[1], match[2]), key=lambda net: (net not in TAP_NETS, net))
        if a in TAP_NETS:
            pairs[(a, b)] = pairs.get((a, b), 0.0) + farad
    if not any(net == "tap" for net, _ in pairs):
        raise TapError(f"{path}: no wiring capacitance on tap")
    return [(net, other, farad) for (net, other), farad in sorted(pairs.items())]


FEEDBACK_NOTE = ("# Extracted wiring capacitance on the tap network of kontrip_sensor, generated by kontrip trim\n"
                 "# from the netlist that signoff extract made of the drawn block. kontrip size reads it.\n")


def write_feedback(wiring, source):
    lines = [FEEDBACK_NOTE, f'source = "{source}"', ""]
    for net, other, farad in wiring:
        lines += ["[[wiring]]", f'net = "{net}"', f'other = "{other}"', f"farad = {farad:.6g}", ""]
    return "\n".join(lines)


def read_feedback(path):
    """The wiring list of a feedback file, or None where the file does not exist."""
    path = Path(path)
    if not path.exists():
        return None
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise TapError(f"{path}: {error}") from None
    rows = data.get("wiring")
    if not isinstance(rows, list) or not rows:
        raise TapError(f"{path}: no [[wiring]] rows")
    wiring = []
    for row in rows:
        farad = row.get("farad") if isinstance(row, dict) else None
        if (not isinstance(row, dict) or row.get("net") not in TAP_NETS or not isinstance(row.get("other"), str)
                or isinstance(farad, bool) or not isinstance(farad, (int, float)) or not math.isfinite(farad)
                or farad < 0):
            raise TapError(f"{path}: a [[wiring]] row needs net (tap or gate_div), other and farad >= 0")
        wiring.append((row["net"], row["other"], float(farad)))
    return wiring
