"""First-cut sizing of kontrip_sensor from the request, the kit's probe data and equation 4.

Transconductors follow the square law, with V_T fitted at each corner from the probe's gm/ID.
The stack follows the weak-inversion slope between the probe's points.
"""

import math
import re
import tomllib
from pathlib import Path

import numpy
import scipy.optimize

from . import paper, render, spice, tapnet
from .kits import KitError

SQUARE_LAW = 2.0
# mirror devices of W = L = 20 um keep the mirror's share of the trip spread small beside the stack's
MIRROR_SIDE_UM = 20.0
# width of the compensation MOS in the first parts run, scaled afterwards
COMP_TRIAL_W_UM = 10.0
MIM_LABELS = ("top MIM", "bottom MIM", "C_lpf")
COMP_LABEL = "compensation MOS"


class SizingError(Exception):
    pass


# REQUEST

REQUEST_NUMBERS = ("target_v", "vref_v", "hysteresis_min_v", "hysteresis_max_v", "iref_a", "load_f",
                   "stack_current_max_a", "stack_leakage_ratio", "lpf_corner_hz", "tap_ratio_tolerance",
                   "tap_ratio_cold_tolerance")


def load_request(path):
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"no design request {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: {error}") from None
    for key in REQUEST_NUMBERS:
        value = data.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise SizingError(f"{path}: {key} must be a positive number")
    kits = data.get("kits")
    if not isinstance(kits, list) or not kits or not all(isinstance(kit, str) for kit in kits):
        raise SizingError(f"{path}: kits must list kit names")
    devices = data.get("stack_devices")
    if not isinstance(devices, list) or not devices or not all(isinstance(n, int) and n >= 2 for n in devices):
        raise SizingError(f"{path}: stack_devices must list whole numbers of 2 or more")
    if data["hysteresis_min_v"] >= data["hysteresis_max_v"]:
        raise SizingError(f"{path}: hysteresis_min_v must lie below hysteresis_max_v")
    if data["vref_v"] >= data["target_v"]:
        raise SizingError(f"{path}: vref_v must lie below target_v")
    name = data.get("name", path.stem)
    if not isinstance(name, str) or not re.fullmatch(r"[A-Za-z0-9_.-]+", name):
        raise SizingError(f"{path}: name may hold only letters, digits, '_', '.' and '-'")
    request = {key: float(data[key]) for key in REQUEST_NUMBERS}
    request.update(name=name, kits=kits, stack_devices=sorted(set(devices)))
    return request


# DEVICE ESTIMATES

def nmos_fit(kit, corner):
    """Square-law V_T and the current of a W/L = 1 device at V_GS = V_ref, from the probe's three points."""
    low, mid, high = kit.corners[corner]["nmos_id"]
    v_low, v_mid, v_high = kit.probe["nmos_vgs"]
    gm = (high - low) / (v_high - v_low)
    overdrive = SQUARE_LAW * mid / gm
    per_square = mid * kit.probe["nmos_l"] / kit.probe["nmos_w"]
    return {"vt": v_mid - overdrive, "overdrive": overdrive, "id_per_square": per_square, "vgs": v_mid}


def stack_finger_current(kit, corner, vsg):
    """Current of one stack finger at V_SG, by the weak-inversion slope through the nearest probe points."""
    points = kit.probe["pmos_vsg"]
    currents = kit.corners[corner]["pmos_id"]
    index = 0 if vsg <= points[1] else 1
    slope = math.log(currents[index + 1] / currents[index]) / (points[index + 1] - points[index])
    return currents[index] * math.exp(slope * (vsg - points[index]))


def trip_at_corner(kit, corner, ratio_tap, vref, tap_design, vt_design):
    """Rising trip at a corner for a tap sized at the typical corner, by the square law."""
    vt = nmos_fit(kit, corner)["vt"]
    tap = vt + (vref - vt) * (tap_design - vt_design) / (vref - vt_design)
    return tap / ratio_tap


# TAP CHOICE

def stack_fingers(kit, request, stack_count, lpf_devices):
    """Finger counts that keep the stack inside its bounds: (least, most, chosen), or None."""
    vsg = request["target_v"] / stack_count
    slow = min(stack_finger_current(kit, corner, vsg) for corner in kit.corners)
    fast = max(stack_finger_current(kit, corner, vsg) for corner in kit.corners)
    leakage = 2 * lpf_devices * kit.rules["junction_leakage_a"]
    least = max(1, math.ceil(request["stack_leakage_ratio"] * leakage / slow))
    most = math.floor(request["stack_current_max_a"] / fast)
    if least > most:
        return None
    # the most fingers under the fast bound, for matching and for leakage margin at the slow end
    chosen = most
    return {"least": least, "most": most, "fingers": chosen, "leakage_a": leakage,
            "slow_a": chosen * slow, "fast_a": chosen * fast}


def compare_taps(kit, request, lpf_devices):
    """Every tap k/N of the request with its worst trip error over the corners and its stack."""
    vref, target = request["vref_v"], request["target_v"]
    vt_design = nmos_fit(kit, kit.typical)["vt"]
    rows = []
    for stack_count in request["stack_devices"]:
        for k in range(1, stack_count):
            ratio = k / stack_count
            tap = ratio * target
            row = {"n": stack_count, "k": k, "tap_v": tap, "feasible": True, "reason": ""}
            if tap <= vt_design + 0.1:
                row.update(feasible=False, reason="tap below V_T")
            else:
                errors = [trip_at_corner(kit, corner, ratio, vref, tap, vt_design) - target for corner in kit.corners]
                row["error_min_v"], row["error_max_v"] = min(errors), max(errors)
                row["error_worst_v"] = max(abs(e) for e in errors)
                stack = stack_fingers(kit, request, stack_count, lpf_devices)
                if stack is None:
                    row.update(feasible=False, reason="stack bounds cross")
                else:
                    row["stack"] = stack
                    row["fingers"] = stack["fingers"]
            rows.append(row)
    return rows


def choose_tap(rows):
    feasible = [row for row in rows if row["feasible"]]
    if not feasible:
        raise SizingError("no tap meets the stack bounds")
    return min(feasible, key=lambda row: (round(row["error_worst_v"], 6), row["n"]))


def print_taps(rows, chosen, out):
    out.write("tap comparison (square law, worst rising-trip error over 15 corners)\n")
    out.write(f"{'k/N':>6} {'tap V':>7} {'err min mV':>11} {'err max mV':>11} {'fingers':>8}  note\n")
    for row in rows:
        mark = "chosen" if row is chosen else row["reason"]
        if "error_worst_v" in row:
            fingers = row.get("fingers", "-")
            out.write(f"{row['k']:>2}/{row['n']:<3} {row['tap_v']:7.3f} {row['error_min_v'] * 1e3:11.1f} "
                      f"{row['error_max_v'] * 1e3:11.1f} {fingers:>8}  {mark}\n")
        else:
            out.write(f"{row['k']:>2}/{row['n']:<3} {row['tap_v']:7.3f} {'-':>11} {'-':>11} {'-':>8}  {mark}\n")


# HYSTERESIS

def hysteresis_at(kit, corner, share, ratio_tap):
    """Hysteresis at VSTORE for a hysteresis current SHARE of I_div, by the square law."""
    overdrive = nmos_fit(kit, corner)["overdrive"]
    return overdrive * (1 - (1 + share) ** (-1 / SQUARE_LAW)) / ratio_tap


def centred_share(kit, request, ratio_tap):
    """Hysteresis share whose extremes over the corners sit symmetrically, in ratio, in the window."""
    centre = math.sqrt(request["hysteresis_min_v"] * request["hysteresis_max_v"])

    def excess(log_share):
        values = numpy.array([hysteresis_at(kit, corner, math.exp(log_share), ratio_tap) for corner in kit.corners])
        return math.log(math.sqrt(values.min() * values.max()) / centre)

    low, high = 1e-4, 10.0
    if excess(math.log(low)) > 0 or excess(math.log(high)) < 0:
        raise SizingError(f"no hysteresis current between {low:g} and {high:g} of I_div centres the "
                          f"{request['hysteresis_min_v'] * 1e3:g} to {request['hysteresis_max_v'] * 1e3:g} mV window")
    return math.exp(scipy.optimize.brentq(excess, math.log(low), math.log(high)))


def hysteresis_units(kit, request, ratio_tap, wl_ref):
    """Units of M_div (4n) for one hysteresis unit, from equation 4 at the falling trip."""
    target, vref = request["target_v"], request["vref_v"]
    vt = nmos_fit(kit, kit.typical)["vt"]
    share = centred_share(kit, request, ratio_tap)
    falling = target - hysteresis_at(kit, kit.typical, share, ratio_tap)
    rising_wl = paper.equation4(wl_ref, vref, vt, ratio_tap, target) ** SQUARE_LAW / wl_ref ** (SQUARE_LAW - 1)
    falling_wl = paper.equation4(wl_ref, vref, vt, ratio_tap, falling) ** SQUARE_LAW / wl_ref ** (SQUARE_LAW - 1)
    unit = falling_wl - rising_wl
    if unit <= 0:
        raise SizingError(f"hysteresis unit comes out negative ({unit / rising_wl:.3g} of M_div): "
                          f"the falling trip lies above the rising trip")
    n = max(1, round(rising_wl / unit / 4))
    return {"falling_trip_v": falling, "share_wanted": unit / rising_wl, "n": n, "share": 1 / (4 * n),
            "rising_wl_ratio": rising_wl / wl_ref}


# CAPACITORS

def mim_value(kit, side):
    """Capacitance of one square MIM at nominal passives, as the model computes it."""
    return kit.mim["ca_f_per_um2"] * (side + kit.mim["dw_um"]) ** 2


def mim_split(kit, capacitance, name):
    """Equal square MIM capacitors that make CAPACITANCE, each no larger than the kit allows."""
    mim = kit.mim
    def value(side):
        return mim_value(kit, side)
    if capacitance < value(mim["side_min"]):
        raise SizingError(f"{name}: {capacitance * 1e15:.1f} fF is below the smallest MIM capacitor")
    count = math.ceil(capacitance / value(mim["side_max"]))
    each = capacitance / count
    side = round(scipy.optimize.brentq(lambda side: value(side) - each, mim["side_min"], mim["side_max"]), 2)
    return {"count": count, "side_um": side, "each_f": value(side), "total_f": count * value(side)}


# WHOLE BLOCK

def size(request, kit, wiring=None, workers=2):
    """The sizing report of one kit: every device, every prediction.

    WIRING is the extracted wiring on the tap network from the trim's feedback file, or None before the first
    extraction, when the kit's wiring estimate stands in.
    """
    target, vref = request["target_v"], request["vref_v"]
    typical = nmos_fit(kit, kit.typical)
    lpf_devices = 1

    rows = compare_taps(kit, request, lpf_devices)
    chosen = choose_tap(rows)
    stack_count, k = chosen["n"], chosen["k"]
    ratio_tap = k / stack_count
    tap = ratio_tap * target

    # transconductor units: 4n equal chains of long devices
    hysteresis = hysteresis_units(kit, request, ratio_tap, 1.0)
    units = 4 * hysteresis["n"]
    unit_l = kit.nmos.l_max
    series = 1
    while True:
        unit_w = request["iref_a"] * series * unit_l / (units * typical["id_per_square"])
        if unit_w >= kit.nmos.w_min:
            break
        series += 1
        if series > 20:
            raise SizingError("no chain of 20 devices brings a unit above the kit's least width")
    div_w = unit_w * hysteresis["rising_wl_ratio"]

    # stack
    stack = chosen["stack"]
    finger_w, stack_l = kit.probe["pmos_w"], kit.probe["pmos_l"]

    # low-pass resistor and capacitor
    overdrive_r = target - tap - typical["vt"]
    kp = SQUARE_LAW * typical["id_per_square"] / typical["overdrive"] ** 2
    r_lpf = lpf_devices * (kit.nmos.l_max / kit.nmos.w_min) / (kp * overdrive_r)
    c_lpf = 1 / (2 * math.pi * request["lpf_corner_hz"] * r_lpf)
    lpf_caps = mim_split(kit, c_lpf, "C_lpf")

    # tap network: k parts on top, N - k parts at the bottom, C_lpf and strays among them
    rules = kit.rules
    gate_f = finger_w * stack["fingers"] * stack_l * rules["gate_f_per_um2"]
    junction_f = 2 * finger_w * stack["fingers"] * rules["diffusion_um"] * rules["junction_f_per_um2"]
    well_side_w = finger_w + 2 * rules["nwell_margin_um"]
    well_side_l = stack["fingers"] * (stack_l + rules["diffusion_um"]) + 2 * rules["nwell_margin_um"]
    well_f = well_side_w * well_side_l * rules["nwell_f_per_um2"]
    lpf_junction_f = kit.nmos.w_min * rules["diffusion_um"] * rules["junction_f_per_um2"]
    stray_f = gate_f + junction_f + well_f + lpf_junction_f + rules["wiring_f"]
    part = lpf_caps["total_f"] / 1.0
    top_caps = mim_split(kit, k * part, "C_top")
    bottom_wanted = top_caps["total_f"] * (stack_count - k) / k - lpf_caps["total_f"] - stray_f
    if bottom_wanted <= 0:
        raise SizingError("C_lpf and the strays exceed the bottom of the tap network")
    bottom_caps = mim_split(kit, bottom_wanted, "C_bottom")

    # devices
    devices = []
    def mos(name, role, kind, w, l, nf, d, g, s, b):
        device = getattr(kit, kind)
        device.check(name, w / nf, l)
        devices.append({"name": name, "role": role, "model": device.model, "kind": kind,
                        "w": round(w, 3), "l": round(l, 3), "nf": nf, "pins": {"d": d, "g": g, "s": s, "b": b}})

    nodes = ["VSS"] + [f"n{i}" for i in range(1, stack_count)] + ["VSTORE"]
    nodes[k] = "tap"
    for index in range(stack_count, 0, -1):
        mos(f"MS{index}", "stack", "pmos", finger_w * stack["fingers"], stack_l, stack["fingers"],
            nodes[index - 1], nodes[index - 1], nodes[index], nodes[index])
    mos("MR1", "lpf", "nmos", kit.nmos.w_min, kit.nmos.l_max, 1, "tap", "VSTORE", "gate_div", "VSS")

    def chain(prefix, role, w, drain, gate):
        net = drain
        for step in range(1, series + 1):
            after = "VSS" if step == series else f"{prefix.lower()}_{step}"
            mos(f"{prefix}_{step}", role, "nmos", w, unit_l, 1, net, gate, after, "VSS")
            net = after

    for unit in range(1, units + 1):
        chain(f"MREF{unit}", "ref", unit_w, "pb", "VREF")
    for unit in range(1, units + 1):
        chain(f"MDIV{unit}", "div", div_w, "x", "gate_div")
    chain("MH", "hyst", div_w, "hs", "gate_div")
    mos("MSW", "hyst_switch", "nmos", kit.nmos.w_min, kit.nmos.l_min, 1, "x", "en_b", "hs", "VSS")
    mos("MPD", "mirror", "pmos", MIRROR_SIDE_UM, MIRROR_SIDE_UM, 1, "pb", "pb", "VSTORE", "VSTORE")
    mos("MPM", "mirror", "pmos", MIRROR_SIDE_UM, MIRROR_SIDE_UM, 1, "x", "pb", "VSTORE", "VSTORE")
    mos("MPL", "inv1_source", "pmos", MIRROR_SIDE_UM, MIRROR_SIDE_UM, 1, "a1", "pb", "VSTORE", "VSTORE")
    mos("MP1", "inv1", "pmos", kit.pmos.w_min, kit.pmos.l_min, 1, "en_b", "x", "a1", "VSTORE")
    mos("MN1", "inv1", "nmos", kit.nmos.w_min, kit.nmos.l_min, 1, "en_b", "x", "b1", "VSS")
    mos("MNL", "inv1_source", "nmos", kit.nmos.w_min, kit.nmos.l_max, 1, "b1", "VREF", "VSS", "VSS")
    mos("MP2", "inv2", "pmos", 2.0, kit.pmos.l_min, 1, "PUMP_EN", "en_b", "VSTORE", "VSTORE")
    mos("MN2", "inv2", "nmos", 1.0, kit.nmos.l_min, 1, "PUMP_EN", "en_b", "VSS", "VSS")

    def caps(prefix, role, split, top, bottom):
        for index in range(1, split["count"] + 1):
            devices.append({"name": f"{prefix}{index}", "role": role, "model": kit.mim["model"], "kind": "mim",
                            "w": split["side_um"], "l": split["side_um"], "pins": {"top": top, "bottom": bottom}})

    caps("CT", "tap_top", top_caps, "tap", "VSTORE")
    caps("CB", "tap_bottom", bottom_caps, "tap", "VSS")
    caps("CL", "lpf", lpf_caps, "gate_div", "VSS")

    # tap network from its simulated parts
    mos("MC", "tap_comp", "pmos", COMP_TRIAL_W_UM, kit.pmos.l_max, 1, "tap", "VSTORE", "tap", "tap")
    tap_info = {"n": stack_count, "k": k, "ratio": ratio_tap}
    network = tap_network(kit, request, devices, wiring, tap_info, stack, workers)

    # predictions
    corners = {}
    for corner in kit.corners:
        fit = nmos_fit(kit, corner)
        corners[corner] = {
            "trip_rise_v": trip_at_corner(kit, corner, ratio_tap, vref, tap, typical["vt"]),
            "hysteresis_v": hysteresis_at(kit, corner, hysteresis["share"], ratio_tap),
            "vt_v": fit["vt"],
            "stack_a": stack["fingers"] * stack_finger_current(kit, corner, target / stack_count),
            "iref_a": units * fit["id_per_square"] * unit_w / (series * unit_l),
        }

    return {
        "cell": "kontrip_sensor", "kit": kit.name, "request": request["name"],
        "ports": ["VSTORE", "VREF", "PUMP_EN", "VSS"], "labels": ["tap", "gate_div", "x"],
        "tap": {"n": stack_count, "k": k, "ratio": ratio_tap, "tap_v": tap},
        "taps": [{key: value for key, value in row.items() if key != "stack"} for row in rows],
        "stack": stack,
        "transconductor": {"units": units, "n": hysteresis["n"], "series": series, "unit_w": round(unit_w, 3),
                           "div_unit_w": round(div_w, 3), "unit_l": unit_l},
        "hysteresis": hysteresis,
        "lpf": {"devices": lpf_devices, "r_ohm": r_lpf, "c_f": lpf_caps["total_f"]},
        "tap_network": network,
        "prediction": {"trip_rise_v": corners[kit.typical]["trip_rise_v"], "corners": corners},
        "bench": {"trip_pred": corners[kit.typical]["trip_rise_v"], "tap_ratio": ratio_tap, "cload": request["load_f"]},
        "devices": devices,
    }


# TAP NETWORK

def significant(value):
    return float(f"{value:.6g}")


def parts_runs(kit, request, devices, wiring, ratio, workers):
    """The parts table and hand-summed ratio of every corner."""
    target = request["target_v"]
    parts = tapnet.part_devices(devices)
    jobs = {corner: tapnet.parts_deck(spice.corner_header(kit, corner), parts, target, ratio,
                                      kit.rules["diffusion_um"]) for corner in kit.corners}
    results = spice.run_all(jobs, workers)
    return {corner: tapnet.hand_sums(results[corner], list(parts), wiring, devices, target, ratio,
                                     kit.rules["wiring_f"]) for corner in kit.corners}


def tap_network(kit, request, devices, wiring, tap, stack, workers):
    """Size the compensation MOS and the bottom MIM in DEVICES, then compare the hand sum with the cell."""
    target, ratio, k, count = request["target_v"], tap["ratio"], tap["k"], tap["n"]
    share = k / (count - k)
    comp = next(d for d in devices if d["role"] == "tap_comp")
    bottoms = [d for d in devices if d["role"] == "tap_bottom"]
    first = parts_runs(kit, request, devices, wiring, ratio, workers)
    total_f = sum(v[0] + v[1] for label, v in first[kit.typical][0].items() if label != "stack")
    opened = tapnet.open_corners(kit, stack["fingers"], count, k, total_f, target, stack_finger_current)
    # the stack conducts at warm corners, so the shares are taken where it is open
    reference = next((c for c in opened if kit.process(c) == kit.process(kit.typical)), (opened or [kit.typical])[0])

    # Non-MIM parts divide k : (N - k) like the MIMs, so a MIM corner moves both sides alike
    table = first[reference][0]
    comp_top, comp_bottom = table[COMP_LABEL]
    top = sum(v[0] for label, v in table.items() if label not in MIM_LABELS and label != COMP_LABEL)
    bottom = sum(v[1] for label, v in table.items() if label not in MIM_LABELS and label != COMP_LABEL)
    gain = comp_top - share * comp_bottom
    if gain <= 0:
        raise SizingError("the compensation MOS adds no capacitance towards VSTORE")
    scale = (share * bottom - top) / gain
    comp_w = round(scale * comp["w"], 2)
    if comp_w < kit.pmos.w_min:
        devices.remove(comp)
        scale = 0.0
    else:
        kit.pmos.check("MC", comp_w, comp["l"])
        scale = comp_w / comp["w"]
        comp["w"] = comp_w

    # Bottom MIM side that centres the open corners on k/N
    side_now, dw = bottoms[0]["w"], kit.mim["dw_um"]
    sides = []
    for corner in opened or [kit.typical]:
        parts = first[corner][0]
        tops = sum(v[0] * (scale if label == COMP_LABEL else 1) for label, v in parts.items())
        others = sum(v[1] * (scale if label == COMP_LABEL else 1) for label, v in parts.items()
                     if label != "bottom MIM")
        wanted = tops / share - others
        if wanted <= 0:
            raise SizingError("C_lpf and the other parts exceed the bottom of the tap network")
        sides.append((side_now + dw) * math.sqrt(wanted / parts["bottom MIM"][1]) - dw)
    side = round((min(sides) + max(sides)) / 2, 2)
    if not kit.mim["side_min"] <= side <= kit.mim["side_max"]:
        raise SizingError(f"C_bottom: a side of {side:.2f} um lies outside the kit's "
                          f"{kit.mim['side_min']:g} to {kit.mim['side_max']:g} um")
    for device in bottoms:
        device["w"] = device["l"] = side

    # Hand sum and simulated cell at every corner
    final = parts_runs(kit, request, devices, wiring, ratio, workers)
    netlist = render.netlist({"kit": kit.name, "request": request["name"], "devices": devices},
                             kit.rules["diffusion_um"])
    simulated = tapnet.cell_ratios(kit, netlist, target, request["vref_v"], request["load_f"], list(kit.corners),
                                   workers)
    return {
        "reference": reference,
        "wiring": "extracted" if wiring is not None else "kit estimate",
        "compensation_w_um": comp_w if scale else 0.0,
        "bottom_side_um": side,
        "open_corners": opened,
        "parts": {label: {"top_f": significant(v[0]), "bottom_f": significant(v[1])}
                  for label, v in final[reference][0].items()},
        "corners": {corner: {"designed": significant(final[corner][1]),
                             "hand": significant(tapnet.ratio_of(final[corner][0], wiring=False)),
                             "simulated": significant(simulated[corner]), "open": corner in opened}
                    for corner in kit.corners},
    }


def print_network(report, out):
    network = report["tap_network"]
    out.write(f"tap network at {network['reference']}, charge shares at the target on a 1 V/ms ramp from 0 V "
              f"(wiring: {network['wiring']})\n")
    out.write(f"{'part':<18} {'top fF':>9} {'bottom fF':>10}\n")
    for label, part in network["parts"].items():
        out.write(f"{label:<18} {part['top_f'] * 1e15:9.2f} {part['bottom_f'] * 1e15:10.2f}\n")
    out.write(f"fast tap ratio against k/N = {report['tap']['ratio']:.4f}: the devices' hand sum beside the "
              f"simulated schematic, and the design with its wiring\n")
    out.write(f"{'corner':<8} {'hand':>8} {'cell':>8} {'diff %':>7} {'wired':>8}  stack\n")
    for corner, row in network["corners"].items():
        diff = (row["hand"] / row["simulated"] - 1) * 100
        out.write(f"{corner:<8} {row['hand']:8.5f} {row['simulated']:8.5f} {diff:7.3f} {row['designed']:8.5f}  "
                  f"{'open' if row['open'] else 'settles'}\n")


def check_kit_name(name):
    if not isinstance(name, str) or not name.replace("_", "").isalnum():
        raise KitError(f"'{name}' is not a kit name")
    return name
