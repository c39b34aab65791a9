"""Sizing of kontrip_sensor from the request and the kit's device tables.

Equation 4 gives the first guess for M_div and the hysteresis unit; the table model of the block (model.py)
corrects both at the real operating point and predicts the trips at every corner.
"""

import math
import re
import tomllib
from pathlib import Path

import numpy
import scipy.optimize

from . import model, noise, paper, render, spice, tapnet
from . import tables as device_tables
from .kits import CORNERS, KitError

# gate span beyond the two gate voltages of the alpha-power fit
FIT_SPAN_V = 0.05
# least distance of a usable tap above the transconductor's V_T
TAP_ABOVE_VT_V = 0.1
MAX_SERIES = 40
# parallel hysteresis chains tried, and the gain in the log of the share that a second chain must bring
HYST_PARALLEL_MAX = 2
HYST_SHARE_TOLERANCE = 0.01
# hysteresis shares of I_div scanned for the window
SHARES = (1e-4, 1e-3, 1e-2, 0.03, 0.1, 0.3, 1.0, 3.0, 10.0)
# width of the compensation MOS in the first parts run, scaled afterwards
COMP_TRIAL_W_UM = 10.0
MIM_LABELS = ("top MIM", "bottom MIM", "C_lpf")
COMP_LABEL = "compensation MOS"


class SizingError(Exception):
    pass


# REQUEST

REQUEST_NUMBERS = ("target_v", "vref_v", "hysteresis_min_v", "hysteresis_max_v", "iref_a", "load_f",
                   "stack_current_max_a", "stack_leakage_ratio", "lpf_corner_max_hz", "tap_ratio_tolerance",
                   "tap_ratio_cold_tolerance", "chatter_ripple_vpp", "chatter_ripple_hz", "chatter_noise_band_hz",
                   "clamp_v")
# output inverter's NMOS, in fingers no wider than the logic row's other devices
OUTPUT_NMOS_W_UM = 2.0
OUTPUT_NMOS_FINGERS = 2
# top of the dc sweeps, the rating of the SG13G2 high-voltage devices, where the clamp carries the most
SWEEP_TOP_V = 3.3
# CLAMP: the bias leg's share of the mirror's width, and the fingers of the upper bias diode and of the followers on X
# and on the hysteresis chain. At CLAMP_RATIO times the bias current the followers sit at the upper diode's V_GS, so
# X sits near the lower diode's node. Every finger has the kit's clamp finger width, which the tables hold, since a
# narrow finger's threshold differs from a wide one's by tens of mV.
CLAMP_BIAS_SHARE = 0.25
CLAMP_UPPER_FINGERS = 2
CLAMP_RATIO = 4
CLAMP_LOWER_FINGERS_MAX = 200
# the clamp's current at the first inverter's threshold, at most this share of I_ref (0.1 % moves the trip by
# about 0.5 mV)
CLAMP_LEAK_MAX = 1e-3
# C_lpf searched up to this multiple of the request's bound
LPF_CEILING = 30.0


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


# DEVICE FITS

def alpha_power(tables, kit, corner, unit_w, low, high, vds):
    """V_T, exponent and current factor of an alpha-power law I = K (V_GS - V_T)^a per square of the
    transconductor unit, fitted to the table between the gate voltages LOW and HIGH."""
    curve = tables.curve(corner, "nmos", kit.nmos.l_max, unit_w)
    gates = numpy.linspace(low - FIT_SPAN_V, high + FIT_SPAN_V, 7)
    currents = numpy.array([curve.current(v, vds) for v in gates])
    if not (currents > 0).all():
        raise SizingError(f"the transconductor carries no current near {low:.3g} V at {corner}")

    def residual(p):
        vt, exponent, log_k = p
        return numpy.log(currents) - (log_k + exponent * numpy.log(numpy.maximum(gates - vt, 1e-6)))

    highest_vt = gates[0] - 0.01
    start = [min(max(low - 0.4, 0.0), highest_vt - 0.05), 2.0, math.log(currents[3] / 0.4 ** 2)]
    fit = scipy.optimize.least_squares(residual, start, bounds=([0.0, 1.0, -60], [highest_vt, 3.0, 10]))
    vt, exponent, log_k = fit.x
    return {"vt": float(vt), "exponent": float(exponent), "k": float(math.exp(log_k))}


def equation4_ratio(fit, vref, ratio_tap, vstore):
    """(W/L)_div over (W/L)_ref from equation 4 with the fitted V_T, raised to the fitted exponent."""
    return paper.equation4(1.0, vref, fit["vt"], ratio_tap, vstore) ** fit["exponent"]


def on_grid(kit, width):
    grid = kit.rules["grid_um"]
    return round(round(width / grid) * grid, 6)


def circuit(kit, request, stack, chain, clamp=None):
    """The block as the table model reads it; CLAMP holds the widths of the clamp and its bias branch."""
    nmos, pmos = kit.nmos, kit.pmos
    mirror = {"w": kit.rules["mirror_side_um"], "l": kit.rules["mirror_side_um"]}
    extra = {} if clamp is None else {"clamp": clamp}
    return {
        **extra,
        "vref": request["vref_v"],
        "leakage_a": stack["leakage_a"],
        "stack": {"count": stack["n"], "k": stack["k"], "w": stack["finger_w"] * stack["fingers"], "l": stack["l"]},
        "ref": {"units": chain["units"], "series": chain["series"], "w": chain["unit_w"], "l": chain["unit_l"]},
        "div": {"units": chain["units"], "series": chain["series"], "w": chain["div_unit_w"], "l": chain["unit_l"]},
        "hyst": {"series": chain.get("hyst_series", chain["series"]), "chains": chain.get("hyst_chains", 1),
                 "w": chain.get("hyst_w", chain["div_unit_w"])},
        "switch": {"w": nmos.w_min, "l": nmos.l_min},
        "mirror": mirror,
        "inverter_source": mirror,
        "inverter_p": {"w": pmos.w_min, "l": pmos.l_min},
        "inverter_n": {"w": nmos.w_min, "l": nmos.l_min},
        "inverter_limit": {"w": nmos.w_min, "l": nmos.l_max},
    }


# STACK

def stack_fingers(kit, tables, request, stack_count, leakage):
    """Finger counts that keep the stack inside its bounds at its share of the target, or None."""
    vsg = request["target_v"] / stack_count
    finger_w, stack_l = kit.rules["stack_finger_w_um"], kit.rules["stack_l_um"]
    currents = {corner: finger_w / stack_l * tables.curve(corner, "pmos", stack_l, finger_w).current(vsg, vsg)
                for corner in CORNERS}
    slow_corner, fast_corner = worst(currents, min), worst(currents, max)
    least = max(1, math.ceil(request["stack_leakage_ratio"] * leakage / currents[slow_corner]))
    most = math.floor(request["stack_current_max_a"] / currents[fast_corner])
    if least > most:
        return None
    # the most fingers under the fast bound, for matching and for leakage margin at the slow end
    chosen = most
    return {"least": least, "most": most, "fingers": chosen, "leakage_a": leakage, "finger_w": finger_w,
            "l": stack_l, "slow_corner": slow_corner, "fast_corner": fast_corner,
            "slow_a": chosen * currents[slow_corner], "fast_a": chosen * currents[fast_corner]}


def worst(values, pick):
    """The key whose value PICK (min or max) selects; the first such key in CORNERS order on a tie."""
    best = pick(values.values())
    return next(key for key, value in values.items() if value == best)


# REFERENCE CHAIN

def reference_chain(kit, tables, request, units):
    """Series count and unit width that carry I_ref at the typical corner with the mirror at its diode."""
    target, typical = request["target_v"], kit.typical
    widths = [d["w"] for d in kit.tables["devices"] if d["kind"] == "nmos" and math.isclose(d["l"], kit.nmos.l_max)]
    if not widths:
        raise SizingError(f"{kit.path}: no nmos table at L = {kit.nmos.l_max:g} um for the transconductors")
    table_w = widths[0]
    for series in range(1, MAX_SERIES + 1):
        chain = {"units": units, "series": series, "unit_w": table_w, "div_unit_w": table_w,
                 "unit_l": kit.nmos.l_max}
        stack = {"n": 2, "k": 1, "finger_w": 1.0, "fingers": 1, "l": kit.rules["stack_l_um"], "leakage_a": 0.0}
        block = model.Block(tables, typical, circuit(kit, request, stack, chain))
        pb = target - block.diode(*block.mirror, request["iref_a"])
        links = [(block.ref[0], block.ref[1], request["vref_v"])] * series
        per_width = block.chain_current(links, pb) / table_w
        unit_w = on_grid(kit, request["iref_a"] / (units * per_width))
        if unit_w >= kit.nmos.w_min:
            return {"units": units, "series": series, "unit_w": unit_w, "unit_l": kit.nmos.l_max, "pb_v": pb}
    raise SizingError(f"no chain of {MAX_SERIES} devices brings a unit above the kit's least width")


def mirror_states(kit, tables, request, stack, chain):
    """The mirror side of the comparison at the target, at every corner; it does not depend on the tap."""
    states = {}
    for corner in CORNERS:
        block = model.Block(tables, corner, circuit(kit, request, stack, chain))
        states[corner] = block.state(request["target_v"])
    return states


# TAP CHOICE

def corrected_width(block, state, chain, gate):
    """Unit width of M_div that balances the mirror at the typical corner, from the tables."""
    links = block.div_links(gate)
    pulled = chain["units"] * block.chain_current(links, state["x"])
    return chain["div_unit_w"] * state["i_x"] / pulled


def tap_trips(kit, tables, request, stack, chain, states):
    """Rising trip at every corner, the mirror side frozen at its state at the target."""
    trips = {}
    for corner in CORNERS:
        block = model.Block(tables, corner, circuit(kit, request, stack, chain))
        try:
            gate = block.gate_at_balance(states[corner], falling=False)
            trips[corner] = block.vstore_for_tap(gate, request["target_v"])
        except model.ModelError:
            raise model.ModelError(f"no trip inside the tables at {corner}") from None
    return trips


def compare_taps(kit, tables, request, chain, states, leakage):
    """Every tap k/N of the request: equation 4, its correction and the trip error over the corners."""
    vref, target, typical = request["vref_v"], request["target_v"], kit.typical
    rows = []
    vt = alpha_power(tables, kit, typical, chain["unit_w"], vref, vref, chain["pb_v"])["vt"]
    for stack_count in request["stack_devices"]:
        stack = stack_fingers(kit, tables, request, stack_count, leakage)
        for k in range(1, stack_count):
            ratio = k / stack_count
            tap = ratio * target
            row = {"n": stack_count, "k": k, "tap_v": tap, "feasible": True, "reason": ""}
            if tap <= vt + TAP_ABOVE_VT_V:
                row.update(feasible=False, reason="tap below V_T")
                rows.append(row)
                continue
            fit = alpha_power(tables, kit, typical, chain["unit_w"], min(tap, vref), max(tap, vref),
                              chain["pb_v"])
            sized = stack or {"fingers": 1, "finger_w": kit.rules["stack_finger_w_um"],
                              "l": kit.rules["stack_l_um"], "leakage_a": leakage}
            sized = dict(sized, n=stack_count, k=k)
            first = equation4_ratio(fit, vref, ratio, target)
            trial = dict(chain, div_unit_w=chain["unit_w"] * first)
            block = model.Block(tables, typical, circuit(kit, request, sized, trial))
            try:
                width = corrected_width(block, states[typical], trial, block.tap(target))
                trips = tap_trips(kit, tables, request, sized, dict(trial, div_unit_w=width), states)
            except model.ModelError as error:
                row.update(feasible=False, reason=str(error))
                rows.append(row)
                continue
            errors = [trips[corner] - target for corner in CORNERS]
            row.update(eq4_ratio=first, corrected_ratio=width / chain["unit_w"], error_min_v=min(errors),
                       error_max_v=max(errors), error_worst_v=max(abs(e) for e in errors))
            if stack is None:
                row.update(feasible=False, reason="stack bounds cross")
            else:
                row.update(stack=dict(stack, n=stack_count, k=k), fingers=stack["fingers"])
            rows.append(row)
    return rows


def choose_tap(rows):
    feasible = [row for row in rows if row["feasible"]]
    if not feasible:
        raise SizingError("no tap meets the stack bounds")
    return min(feasible, key=lambda row: (round(row["error_worst_v"], 6), row["n"]))


def print_taps(rows, chosen, out):
    out.write("tap comparison (tables, worst rising-trip error over 15 corners; M_div over M_ref from equation 4 "
              "and corrected at the typical corner)\n")
    out.write(f"{'k/N':>6} {'tap V':>7} {'eq 4':>7} {'tables':>7} {'err min mV':>11} {'err max mV':>11} "
              f"{'fingers':>8}  note\n")
    for row in rows:
        mark = "chosen" if row is chosen else row["reason"]
        if "error_worst_v" in row:
            fingers = row.get("fingers", "-")
            out.write(f"{row['k']:>2}/{row['n']:<3} {row['tap_v']:7.3f} {row['eq4_ratio']:7.4f} "
                      f"{row['corrected_ratio']:7.4f} {row['error_min_v'] * 1e3:11.1f} "
                      f"{row['error_max_v'] * 1e3:11.1f} {fingers:>8}  {mark}\n")
        else:
            out.write(f"{row['k']:>2}/{row['n']:<3} {row['tap_v']:7.3f} {'-':>7} {'-':>7} {'-':>11} {'-':>11} "
                      f"{'-':>8}  {mark}\n")


# HYSTERESIS

def hysteresis_spread(blocks, rising, states, share, target):
    """Hysteresis at every corner for a hysteresis current SHARE of I_div, the mirror side frozen."""
    values = {}
    for corner, block in blocks.items():
        state = dict(states[corner], i_x=states[corner]["i_x"] / (1 + share))
        gate = block.gate_at_balance(state, falling=False)
        values[corner] = rising[corner] - block.vstore_for_tap(gate, target)
    return values


def hysteresis_units(kit, tables, request, stack, chain, fit):
    """Units of M_div (4n) for one hysteresis unit.

    Equation 4 at the falling trip gives the first guess; the tables then give the share whose extremes over
    the corners sit symmetrically, in ratio, in the window.
    """
    target, vref = request["target_v"], request["vref_v"]
    ratio_tap = stack["k"] / stack["n"]
    centre = math.sqrt(request["hysteresis_min_v"] * request["hysteresis_max_v"])
    blocks, states, rising = {}, {}, {}
    for corner in CORNERS:
        blocks[corner] = model.Block(tables, corner, circuit(kit, request, stack, chain))
        found = blocks[corner].trip(target)
        states[corner], rising[corner] = found, found["vstore"]

    def excess(log_share):
        values = hysteresis_spread(blocks, rising, states, math.exp(log_share), target).values()
        if min(values) <= 0:
            return -math.inf
        return math.log(math.sqrt(min(values) * max(values)) / centre)

    # scan up from the least share; a falling trip that leaves the tables ends the scan unresolved
    low, high = SHARES[0], SHARES[-1]
    bracket = None
    last = None
    for share in SHARES:
        try:
            value = excess(math.log(share))
        except model.ModelError:
            break
        if value >= 0:
            bracket = (last, share) if last is not None else None
            break
        last = share
    if bracket is None:
        raise SizingError(f"no hysteresis current between {low:g} and {high:g} of I_div centres the "
                          f"{request['hysteresis_min_v'] * 1e3:g} to {request['hysteresis_max_v'] * 1e3:g} mV window")
    share = math.exp(scipy.optimize.brentq(excess, *map(math.log, bracket), xtol=1e-6))
    falling = rising[kit.typical] - hysteresis_spread({kit.typical: blocks[kit.typical]}, rising, states, share,
                                                      target)[kit.typical]

    # equation 4 at the falling trip, the first guess
    rising_wl = equation4_ratio(fit, vref, ratio_tap, target)
    falling_wl = equation4_ratio(fit, vref, ratio_tap, falling)
    unit = falling_wl - rising_wl
    if unit <= 0:
        raise SizingError(f"hysteresis unit comes out negative ({unit / rising_wl:.3g} of M_div): "
                          f"the falling trip lies above the rising trip")
    n = max(1, round(1 / (4 * share)))
    return {"falling_trip_v": falling, "share_eq4": unit / rising_wl, "share_wanted": share, "n": n,
            "share": 1 / (4 * n)}


def fewest_units(kit, tables, request, n):
    """The reference chain of 4n units, or of fewer units where 4n chains would pass the kit's device budget."""
    for count in range(n, 0, -1):
        chain = reference_chain(kit, tables, request, 4 * count)
        if count == 1 or chain["units"] * chain["series"] <= kit.rules["chain_devices_max"]:
            return chain


def hysteresis_chain(kit, tables, request, stack, chain, hysteresis):
    """Parallel chains, series count, unit width and share of I_div of the hysteresis unit, whose share lies nearest
    the wanted one.

    The candidates are one unit of M_div narrowed towards the share, down to the kit's least width, and chains of the
    M_div device. A longer chain carries less than a unit, so the share holds with fewer units, and two chains in
    parallel reach the shares between two lengths.
    """
    block = model.Block(tables, kit.typical, circuit(kit, request, stack, chain))
    state = block.state(hysteresis["falling_trip_v"])
    gate = block.tap(hysteresis["falling_trip_v"])
    pulled = chain["units"] * block.chain_current(block.div_links(gate), state["x"])
    wanted, width = hysteresis["share_wanted"], chain["div_unit_w"]

    def share_of(count):
        return block.chain_current(block.div_links(gate)[:1] * count, state["x"]) / pulled

    unit = share_of(chain["series"])
    narrow = max(on_grid(kit, width * wanted / unit), kit.nmos.w_min)
    candidates = []
    if narrow < width:
        candidates.append((1, chain["series"], narrow, unit * narrow / width))
    for parallel in range(1, HYST_PARALLEL_MAX + 1):
        for count in range(chain["series"], 4 * MAX_SERIES + 1):
            share = parallel * share_of(count)
            candidates.append((parallel, count, width, share))
            if share < wanted:
                break
    # the first of nearly equal candidates, so fewer devices win a tie
    best = None
    for candidate in candidates:
        error = abs(math.log(candidate[3] / wanted))
        if best is None or error < best[0] - HYST_SHARE_TOLERANCE:
            best = (error, candidate)
    return best[1]


def check_hysteresis(request, corners):
    """Refuse a hysteresis unit whose predicted hysteresis leaves the window at a corner."""
    low, high = request["hysteresis_min_v"], request["hysteresis_max_v"]
    for corner, row in corners.items():
        if not low <= row["hysteresis_v"] <= high:
            raise SizingError(f"the predicted hysteresis at {corner} is {row['hysteresis_v'] * 1e3:.1f} mV, outside "
                              f"{low * 1e3:g} to {high * 1e3:g} mV")


# CLAMP

def clamp_widths(kit, lower_fingers):
    """Widths of the clamp, its bias branch and the sink of the output NMOS's follower, half the lower diode's fingers
    on the diode's node."""
    side, finger = kit.rules["mirror_side_um"], kit.rules["clamp_finger_w_um"]
    return {"bias_w": on_grid(kit, side * CLAMP_BIAS_SHARE), "bias_l": side, "l": kit.nmos.l_min, "finger_w": finger,
            "upper_w": round(CLAMP_UPPER_FINGERS * finger, 6),
            "clamp_w": round(CLAMP_RATIO * CLAMP_UPPER_FINGERS * finger, 6),
            "lower_w": round(lower_fingers * finger, 6),
            "sink_w": round(max(1, lower_fingers // 2) * finger, 6)}


def size_clamp(kit, tables, request, stack, chain):
    """Fingers of the lower bias diode that put the clamped X nearest clamp_v at the typical corner, and the clamp at
    every corner.

    X follows the NMOS threshold over the corners, as the first inverter's threshold does.
    """
    target, wanted = request["target_v"], request["clamp_v"]

    def level(fingers, corner=kit.typical):
        block = model.Block(tables, corner, circuit(kit, request, stack, chain, clamp_widths(kit, fingers)))
        i_bias = block.clamp(target, 1e-12)["i_bias"]
        return block.clamp(target, CLAMP_RATIO * i_bias)["x"]

    # more fingers lower the level
    low, high = 1, CLAMP_LOWER_FINGERS_MAX
    try:
        if not level(high) <= wanted <= level(low):
            raise SizingError(f"no lower clamp diode of 1 to {CLAMP_LOWER_FINGERS_MAX} fingers holds X at "
                              f"{wanted:g} V")
        while high - low > 1:
            middle = (low + high) // 2
            if level(middle) > wanted:
                low = middle
            else:
                high = middle
        fingers = min((low, high), key=lambda n: abs(level(n) - wanted))
    except model.ModelError as error:
        raise SizingError(f"clamp: {error}") from None
    widths = clamp_widths(kit, fingers)

    corners = {}
    for corner in CORNERS:
        block = model.Block(tables, corner, circuit(kit, request, stack, chain, widths))
        state = block.state(target)
        held = block.clamped(SWEEP_TOP_V)
        gate = block.tap(SWEEP_TOP_V)
        # a threshold above the bias leaves the clamp off, where V_GS = 0 gives an upper bound
        finger = block.clamp_finger[0]
        leak = widths["clamp_w"] / widths["l"] * finger.current(
            max(held["bias"] - state["x"], 0.0), target - state["x"], min(state["x"], finger.vsb[-1]))
        corners[corner] = {"bias_v": held["bias"], "i_bias_a": held["i_bias"], "x_v": held["x"],
                           "clamp_a": held["current"], "threshold_v": state["x"],
                           "leak_share": leak / state["i_ref"],
                           "div_vds_v": block.top_vds(block.div_links(gate), held["x"])}
        if corners[corner]["leak_share"] > CLAMP_LEAK_MAX:
            raise SizingError(f"clamp: at {corner} the clamp sources {corners[corner]['leak_share']:.2%} of I_ref "
                              f"at the first inverter's threshold ({state['x']:.3f} V), more than "
                              f"{CLAMP_LEAK_MAX:.1%}")
    return dict(widths, clamp_v=wanted, corners=corners)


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
    target, vref, typical = request["target_v"], request["vref_v"], kit.typical
    tables = device_tables.load(kit, workers)
    lpf_devices = round(kit.rules["lpf_devices"])
    leakage = 2 * lpf_devices * kit.rules["junction_leakage_a"]

    # tap: every k/N with a provisional reference chain of four units
    chain = reference_chain(kit, tables, request, 4)
    placeholder = {"n": 2, "k": 1, "finger_w": 1.0, "fingers": 1, "l": kit.rules["stack_l_um"], "leakage_a": 0.0}
    states = mirror_states(kit, tables, request, placeholder, dict(chain, div_unit_w=chain["unit_w"]))
    rows = compare_taps(kit, tables, request, chain, states, leakage)
    chosen = choose_tap(rows)
    stack = chosen["stack"]
    stack_count, k = chosen["n"], chosen["k"]
    ratio_tap = k / stack_count
    tap = ratio_tap * target

    # transconductor units (4n equal chains) and the hysteresis unit, until both settle
    for _ in range(3):
        fit = alpha_power(tables, kit, typical, chain["unit_w"], min(tap, vref), max(tap, vref), chain["pb_v"])
        first = equation4_ratio(fit, vref, ratio_tap, target)
        trial = dict(chain, div_unit_w=chain["unit_w"] * first)
        block = model.Block(tables, typical, circuit(kit, request, stack, trial))
        corrected = corrected_width(block, block.state(target), trial, block.tap(target))
        chain = dict(trial, div_unit_w=on_grid(kit, corrected))
        hysteresis = hysteresis_units(kit, tables, request, stack, chain, fit)
        wanted = fewest_units(kit, tables, request, hysteresis["n"])
        if chain["units"] == wanted["units"]:
            break
        chain = wanted
    else:
        raise SizingError("the hysteresis unit and the transconductor units do not settle")
    found = hysteresis_chain(kit, tables, request, stack, chain, hysteresis)
    chain["hyst_chains"], chain["hyst_series"], chain["hyst_w"], hysteresis["share"] = found
    hysteresis.update(chains=chain["hyst_chains"], series=chain["hyst_series"], w=chain["hyst_w"])
    units, series, unit_w, unit_l = chain["units"], chain["series"], chain["unit_w"], chain["unit_l"]
    div_w = chain["div_unit_w"]
    # refused before the noise and tap network runs, which would fail in ngspice on a size without a model
    for name, width in (("M_div unit", div_w), ("M_ref unit", unit_w)):
        try:
            kit.nmos.check(name, width, unit_l)
        except KitError as error:
            raise SizingError(f"a target of {target:g} V with the tap at {k}/{stack_count}: {error}") from None
    correction = {"vt_v": fit["vt"], "exponent": fit["exponent"], "eq4_ratio": first,
                  "eq4_unit_w": unit_w * first, "corrected_unit_w": corrected, "div_unit_w": div_w}

    # stack
    finger_w, stack_l = stack["finger_w"], stack["l"]

    # clamp on X and its bias branch
    clamp = size_clamp(kit, tables, request, stack, chain)
    widths = {key: clamp[key] for key in clamp_widths(kit, 0)}

    # predictions at every corner from the tables
    model_circuit = circuit(kit, request, stack, chain, widths)
    corners, states = {}, {}
    for corner in CORNERS:
        block = model.Block(tables, corner, model_circuit)
        rise = block.trip(target)
        fall = block.trip(rise["vstore"], falling=True)
        quiescent = block.quiescent(target)
        states[corner] = (block, rise, fall)
        corners[corner] = {
            "trip_rise_v": rise["vstore"], "trip_fall_v": fall["vstore"],
            "hysteresis_v": rise["vstore"] - fall["vstore"],
            "iq_a": max(quiescent.values()), "stack_a": block.stack_current(target),
            "iref_a": rise["i_ref"], "x_v": rise["x"], "pb_v": rise["pb"],
            "tap_v": block.tap(target),
        }
    check_hysteresis(request, corners)

    # low-pass resistor, its devices in triode between the tap and the gate of M_div, at every corner
    def lpf_resistance(corner):
        resistor = tables.curve(corner, "nmos", kit.nmos.l_max, kit.nmos.w_min)
        return lpf_devices / (resistor.value("gds", target - tap, 0.0, tap) * kit.nmos.w_min / kit.nmos.l_max)

    resistances = {corner: lpf_resistance(corner) for corner in CORNERS}
    r_lpf = resistances[typical]

    # C_lpf: the least that holds the hysteresis margins at every corner, and no less than the request's bound
    spectra = noise_spectra(kit, model_circuit, states, workers)
    devices_noise = {corner: noise.balance_devices(block, rise, target) for corner, (block, rise, _) in states.items()}
    floor_f = 1 / (2 * math.pi * request["lpf_corner_max_hz"] * r_lpf)

    def margin_of(c, density=None):
        return lpf_margins(kit, request, corners, devices_noise, spectra, resistances,
                           {"n": stack_count, "k": k, "ratio": ratio_tap}, c, density)

    def evaluate(c):
        return worst_margin(margin_of(c))

    c_lpf = noise.smallest_lpf(evaluate, floor_f, LPF_CEILING * floor_f)
    lpf_caps = mim_split(kit, c_lpf, "C_lpf")
    # what the margins alone would allow, for the report
    c_margins = noise.smallest_lpf(evaluate, floor_f / LPF_CEILING, LPF_CEILING * floor_f)

    # tap network: k parts on top, N - k parts at the bottom, C_lpf and strays among them
    rules = kit.rules
    gate_per_um2 = tables.curve(typical, "pmos", stack_l, finger_w).value(
        "cgg", target / stack_count, target / stack_count)
    gate_f = finger_w * stack["fingers"] * stack_l * gate_per_um2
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
    lpf_nets = ["tap"] + [f"lpf_{index}" for index in range(1, lpf_devices)] + ["gate_div"]
    for index in range(1, lpf_devices + 1):
        mos(f"MR{index}", "lpf", "nmos", kit.nmos.w_min, kit.nmos.l_max, 1, lpf_nets[index - 1], "VSTORE",
            lpf_nets[index], "VSS")

    def series_chain(prefix, role, w, drain, gate, count=series):
        net = drain
        for step in range(1, count + 1):
            after = "VSS" if step == count else f"{prefix.lower()}_{step}"
            mos(f"{prefix}_{step}", role, "nmos", w, unit_l, 1, net, gate, after, "VSS")
            net = after

    for unit in range(1, units + 1):
        series_chain(f"MREF{unit}", "ref", unit_w, "pb", "VREF")
    for unit in range(1, units + 1):
        series_chain(f"MDIV{unit}", "div", div_w, "x", "gate_div")
    for index in range(1, chain["hyst_chains"] + 1):
        series_chain(f"MH{index}", "hyst", chain["hyst_w"], "hs", "gate_div", chain["hyst_series"])
    # A transmission gate, since an NMOS alone loses its drive as x rises towards VSTORE less V_T and cuts the
    # hysteresis current gradually, which leaves a steep stretch before the falling jump
    mos("MSW", "hyst_switch", "nmos", kit.nmos.w_min, kit.nmos.l_min, 1, "x", "en_b", "hs", "VSS")
    mos("MSWP", "hyst_switch", "pmos", kit.pmos.w_min, kit.pmos.l_min, 1, "x", "PUMP_EN", "hs", "VSTORE")
    side = kit.rules["mirror_side_um"]
    mos("MPD", "mirror", "pmos", side, side, 1, "pb", "pb", "VSTORE", "VSTORE")
    mos("MPM", "mirror", "pmos", side, side, 1, "x", "pb", "VSTORE", "VSTORE")
    mos("MPL", "inv1_source", "pmos", side, side, 1, "a1", "pb", "VSTORE", "VSTORE")
    mos("MP1", "inv1", "pmos", kit.pmos.w_min, kit.pmos.l_min, 1, "en_b", "x", "a1", "VSTORE")
    mos("MN1", "inv1", "nmos", kit.nmos.w_min, kit.nmos.l_min, 1, "en_b", "x", "b1", "VSS")
    mos("MNL", "inv1_source", "nmos", kit.nmos.w_min, kit.nmos.l_max, 1, "b1", "VREF", "VSS", "VSS")
    # Followers on X and on the hysteresis chain, both on the clamp's own bias branch. Above the trip the switch
    # joins the chain to X; below it the follower holds the chain's drain, so neither M_div nor the chain leaves
    # saturation. A switch pair from VSTORE would push current into X while both switches conduct.
    def fingers(width):
        return round(width / clamp["finger_w"])

    mos("MBP", "clamp_bias", "pmos", clamp["bias_w"], clamp["bias_l"], 1, "vclamp", "pb", "VSTORE", "VSTORE")
    mos("MBU", "clamp_bias", "nmos", clamp["upper_w"], clamp["l"], fingers(clamp["upper_w"]), "vclamp", "vclamp",
        "nb", "VSS")
    mos("MBL", "clamp_bias", "nmos", clamp["lower_w"], clamp["l"], fingers(clamp["lower_w"]), "nb", "nb", "VSS",
        "VSS")
    for name, drain in (("MCX", "x"), ("MCH", "hs")):
        mos(name, "clamp", "nmos", clamp["clamp_w"], clamp["l"], fingers(clamp["clamp_w"]), "VSTORE", "vclamp",
            drain, "VSS")
    mos("MP2", "inv2", "pmos", 2.0, kit.pmos.l_min, 1, "PUMP_EN", "en_b", "VSTORE", "VSTORE")
    # The output NMOS takes its gate one follower V_GS below en_b. Near the rising trip en_b rests wherever the
    # current-limited first inverter puts it until the hysteresis switch closes the loop, and there the shifted gate
    # keeps the NMOS off instead of conducting against the PMOS. The follower's sink is a mirror of the clamp's lower
    # diode, so the shift costs a few tens of nA with PUMP_EN low and nothing with it high.
    mos("MN2", "inv2", "nmos", OUTPUT_NMOS_W_UM, kit.nmos.l_min, OUTPUT_NMOS_FINGERS, "PUMP_EN", "en_n", "VSS",
        "VSS")
    mos("MNF", "inv2_shift", "nmos", kit.nmos.w_min, kit.nmos.l_max, 1, "VSTORE", "en_b", "en_n", "VSS")
    mos("MNS", "inv2_shift", "nmos", clamp["sink_w"], clamp["l"], fingers(clamp["sink_w"]), "en_n", "nb", "VSS",
        "VSS")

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
    conductances = {corner: model.Block(tables, corner, circuit(kit, request, stack, chain)).stack_conductance(target)
                    for corner in CORNERS}
    network = tap_network(kit, request, devices, wiring, tap_info, conductances, workers)

    # the lone-device checks, then the budget with the drawn C_lpf beside the bench on the schematic
    thermal = thermal_checks(kit, states, target, workers)

    def margin_drawn(density):
        return margin_of(lpf_caps["total_f"], density)

    report = {
        "cell": "kontrip_sensor", "kit": kit.name, "request": request["name"],
        "ports": ["VSTORE", "VREF", "PUMP_EN", "VSS"], "labels": ["tap", "gate_div", "x", "mdiv1_1"],
        "tap": {"n": stack_count, "k": k, "ratio": ratio_tap, "tap_v": tap},
        "taps": [{key: value for key, value in row.items() if key != "stack"} for row in rows],
        "stack": stack,
        "transconductor": {"units": units, "n": hysteresis["n"], "series": series,
                           "hyst_series": chain["hyst_series"], "hyst_chains": chain["hyst_chains"],
                           "hyst_w": chain["hyst_w"], "unit_w": unit_w,
                           "div_unit_w": div_w, "unit_l": unit_l, "correction": correction},
        "hysteresis": hysteresis,
        "clamp": clamp,
        "lpf": {"devices": lpf_devices, "r_ohm": r_lpf, "c_f": lpf_caps["total_f"], "c_wanted_f": c_lpf,
                "c_margins_f": c_margins, "margins_at_least": c_margins <= floor_f / LPF_CEILING * (1 + 1e-9)},
        "tap_network": network,
        "prediction": {"trip_rise_v": corners[typical]["trip_rise_v"], "corners": corners},
        "bench": {"trip_pred": corners[typical]["trip_rise_v"], "fall_pred": corners[typical]["trip_fall_v"],
                  "tap_ratio": ratio_tap, "cload": request["load_f"]},
        "devices": devices,
    }
    report["noise"] = noise_report(kit, request, report, margin_drawn, thermal, floor_f, workers)
    report["bench"]["noise_density"] = report["noise"]["chatter_density"]
    return report


# NOISE

def noise_spectra(kit, model_circuit, states, workers):
    """1/f fits of the transconductor units and the mirror devices, alone at their rising balance, every corner."""
    jobs = {}
    for corner, (block, rise, _) in states.items():
        bias = {"vstore": rise["vstore"], "x": rise["x"], "pb": rise["pb"], "gate": rise["gate"],
                "vref": model_circuit["vref"]}
        jobs[corner] = (noise.flicker_deck(kit, corner, model_circuit, bias), noise.flicker_names())
    results = spice.run_all(jobs, workers)
    return {corner: noise.read_flicker(values) for corner, values in results.items()}


def lpf_margins(kit, request, corners, devices_noise, spectra, resistances, tap, c_lpf, density=None):
    """Budget and margins at every corner with C_lpf, the tap's own capacitance taken as N - 1 parts of C_lpf.

    The chatter noise on VSTORE has DENSITY, or where it is None the largest equivalent density of the budget.
    """
    chatter = {"ripple_vpp": request["chatter_ripple_vpp"], "ripple_hz": request["chatter_ripple_hz"]}
    freq = noise.grid(noise.BAND_HZ[0], request["chatter_noise_band_hz"])
    low, high = noise.BAND_HZ
    rows, parts_of = {}, {}
    for corner in corners:
        network = dict(tap, r_ohm=resistances[corner], c_lpf_f=c_lpf, c_tap_f=(tap["n"] - 1) * c_lpf)
        parts = noise.budget(devices_noise[corner], spectra[corner], network,
                             noise.kelvin(kit.temperature(corner)), freq)
        parts_of[corner] = (parts, network)
        rows[corner] = {"parts_v": noise.rms(parts, freq, low, high)}
        rows[corner]["vn_v"] = noise.total(rows[corner]["parts_v"])
    if density is None:
        density = max(noise.equivalent_density(row["vn_v"]) for row in rows.values())
    for corner, row in rows.items():
        parts, network = parts_of[corner]
        row.update(noise.margins(corners[corner]["hysteresis_v"], parts, freq, network, chatter, density))
        row["r_lpf_ohm"] = network["r_ohm"]
    return {"density": density, "corners": rows}


def worst_margin(found):
    return min(min(row["noise_margin_v"], row["chatter_margin_v"]) for row in found["corners"].values())


def thermal_checks(kit, states, target, workers):
    """The kit's thermal noise of the low-pass device, the hysteresis switch and the output NMOS against 4kTR."""
    jobs = {}
    lpf = {"w": kit.nmos.w_min, "l": kit.nmos.l_max}
    switch = {"w": kit.nmos.w_min, "l": kit.nmos.l_min}
    output = {"w": OUTPUT_NMOS_W_UM, "l": kit.nmos.l_min}
    for corner, (block, rise, _) in states.items():
        tap = block.tap(rise["vstore"])
        jobs[corner] = noise.thermal_deck(kit, corner, lpf, switch, output, target, tap)
    return noise.thermal_runs(jobs, workers)


def noise_report(kit, request, report, margin_drawn, thermal, floor_f, workers):
    """The noise section of the report: budget, margins, the lone-device checks and the bench's own figures.

    The margins take the chatter bench's density, the largest over the corners of the bench on the schematic.
    """
    netlist = render.netlist(report, kit.netlist)
    params = render.bench_params(dict(report, bench=dict(report["bench"], noise_density=0.0)), kit.netlist)
    bench = noise.bench_runs(kit, netlist, params, workers)
    density = max(noise.equivalent_density(bench[corner]["vn_rise"]) for corner in bench)
    lpf_noise = margin_drawn(density)
    summary = noise.summary_runs(kit, kit.typical, netlist, params)
    corners = {}
    for corner, row in lpf_noise["corners"].items():
        corners[corner] = dict(row, bench_rise_v=bench[corner]["vn_rise"], bench_fall_v=bench[corner]["vn_fall"],
                               bench_kit_v=bench[corner]["vn_kit"], bench_lpf_ratio=bench[corner]["lpf_ratio"],
                               bench_r_lpf_ohm=bench[corner]["r_lpf"], bench_vref_rise_v=bench[corner]["vref_rise"],
                               bench_vref_fall_v=bench[corner]["vref_fall"], thermal=thermal[corner])
    # a negative density reads as nan, which JSON cannot hold; it is kept as null
    for row in corners.values():
        row["thermal"] = {name: None if math.isnan(value) else value for name, value in row["thermal"].items()}
    for groups in summary.values():
        for name, value in groups.items():
            groups[name] = None if math.isnan(value) else value
    return {
        "band_hz": list(noise.BAND_HZ),
        "lpf_corner_max_hz": request["lpf_corner_max_hz"],
        "lpf_floor_f": floor_f,
        "hand_density": lpf_noise["density"],
        "chatter_density": density,
        "summary": {"corner": kit.typical, "balances": summary},
        "corners": corners,
    }


# TAP NETWORK

def significant(value):
    return float(f"{value:.6g}")


def parts_runs(kit, request, devices, wiring, ratio, workers):
    """The parts table and hand-summed ratio of every corner."""
    target = request["target_v"]
    parts = tapnet.part_devices(devices)
    jobs = {corner: tapnet.parts_deck(spice.corner_header(kit, corner), parts, target, ratio,
                                      kit.netlist) for corner in kit.corners}
    results = spice.run_all(jobs, workers)
    return {corner: tapnet.hand_sums(results[corner], list(parts), wiring, devices, target, ratio,
                                     kit.rules["wiring_f"]) for corner in kit.corners}


def tap_network(kit, request, devices, wiring, tap, conductances, workers):
    """Size the compensation MOS and the bottom MIM in DEVICES, then compare the hand sum with the cell."""
    target, ratio, k, count = request["target_v"], tap["ratio"], tap["k"], tap["n"]
    share = k / (count - k)
    comp = next(d for d in devices if d["role"] == "tap_comp")
    bottoms = [d for d in devices if d["role"] == "tap_bottom"]
    first = parts_runs(kit, request, devices, wiring, ratio, workers)
    total_f = sum(v[0] + v[1] for label, v in first[kit.typical][0].items() if label != "stack")
    opened = tapnet.open_corners(conductances, count, k, total_f, target)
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
        # fingers where one gate would pass the model's widest
        fingers = math.ceil(comp_w / kit.pmos.w_max)
        kit.pmos.check("MC", comp_w / fingers, comp["l"])
        scale = comp_w / comp["w"]
        comp["w"], comp["nf"] = comp_w, fingers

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
    netlist = render.netlist({"kit": kit.name, "request": request["name"], "devices": devices}, kit.netlist)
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


def print_correction(report, out):
    chain, hysteresis = report["transconductor"], report["hysteresis"]
    fix = chain["correction"]
    out.write(f"M_div: equation 4 with V_T = {fix['vt_v']:.4f} V and exponent {fix['exponent']:.3f} gives "
              f"{fix['eq4_ratio']:.4f} of M_ref, unit W = {fix['eq4_unit_w']:.4f} um; the tables at the operating "
              f"point give {fix['corrected_unit_w']:.4f} um, drawn {chain['div_unit_w']:g} um "
              f"(M_ref unit {chain['unit_w']:g} um, {chain['units']} units of {chain['series']} in series)\n")
    out.write(f"hysteresis unit: equation 4 at the falling trip ({hysteresis['falling_trip_v']:.4f} V) gives "
              f"{hysteresis['share_eq4']:.4f} of M_div, the tables centre the window at "
              f"{hysteresis['share_wanted']:.4f}, drawn as {hysteresis['chains']} chain(s) of {hysteresis['series']} "
              f"of {hysteresis['w']:g} um ({hysteresis['share']:.4f}) beside {chain['units']} units of "
              f"{chain['series']}\n")


def print_prediction(report, out):
    out.write("prediction from the tables\n")
    out.write(f"{'corner':<8} {'rise V':>8} {'fall V':>8} {'hyst mV':>8} {'iq uA':>7} {'stack nA':>9} "
              f"{'I_ref nA':>9} {'X V':>6}\n")
    for corner, row in report["prediction"]["corners"].items():
        out.write(f"{corner:<8} {row['trip_rise_v']:8.4f} {row['trip_fall_v']:8.4f} {row['hysteresis_v'] * 1e3:8.1f} "
                  f"{row['iq_a'] * 1e6:7.3f} {row['stack_a'] * 1e9:9.4g} {row['iref_a'] * 1e9:9.1f} "
                  f"{row['x_v']:6.3f}\n")


def print_clamp(report, out):
    clamp = report["clamp"]
    out.write(f"clamp: followers {clamp['clamp_w']:g}/{clamp['l']:g} um on X and on the hysteresis chain, bias leg "
              f"{clamp['bias_w']:g}/{clamp['bias_l']:g} um into diodes of {clamp['upper_w']:g} and "
              f"{clamp['lower_w']:g} um, fingers of {clamp['finger_w']:g} um, X at {clamp['clamp_v']:g} V at the "
              f"typical corner; at {SWEEP_TOP_V:g} V "
              f"above the trip, and the first inverter's threshold at the target\n")
    out.write(f"{'corner':<8} {'bias V':>7} {'I_b nA':>7} {'X V':>6} {'clamp nA':>9} {'M_div V_DS':>10} "
              f"{'thresh V':>9} {'leak %':>7}\n")
    for corner, row in clamp["corners"].items():
        out.write(f"{corner:<8} {row['bias_v']:7.3f} {row['i_bias_a'] * 1e9:7.1f} {row['x_v']:6.3f} "
                  f"{row['clamp_a'] * 1e9:9.1f} {row['div_vds_v']:10.3f} {row['threshold_v']:9.3f} "
                  f"{row['leak_share'] * 100:7.3f}\n")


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


def print_noise(report, out):
    section = report["noise"]
    low, high = section["band_hz"]
    lpf = report["lpf"]
    out.write(f"noise at VSTORE over {low:g} Hz to {high / 1e3:g} kHz at the rising balance: the hand budget by part "
              f"beside the noise bench on the schematic (mended, the kit's own reading, and the falling balance)\n")
    first = next(iter(section["corners"].values()))
    names = list(first["parts_v"])
    out.write(f"{'corner':<8} " + " ".join(f"{name:>11}" for name in names)
              + f" {'hand uV':>8} {'bench':>7} {'kit':>7} {'fall':>7} {'ratio':>6}\n")
    for corner, row in section["corners"].items():
        parts = " ".join(f"{row['parts_v'][name] * 1e6:11.1f}" for name in names)
        out.write(f"{corner:<8} {parts} {row['vn_v'] * 1e6:8.1f} {row['bench_rise_v'] * 1e6:7.1f} "
                  f"{row['bench_kit_v'] * 1e6:7.1f} {row['bench_fall_v'] * 1e6:7.1f} "
                  f"{row['vn_v'] / row['bench_rise_v']:6.3f}\n")
    margins = f"{lpf['c_margins_f'] * 1e12:.3f} pF"
    if lpf["margins_at_least"]:
        margins = f"at most {margins}"
    corner_hz = 1 / (2 * math.pi * lpf["r_ohm"] * lpf["c_margins_f"])
    out.write(f"low-pass: C_lpf {lpf['c_f'] * 1e12:.3f} pF drawn for {lpf['c_wanted_f'] * 1e12:.3f} pF, the larger of "
              f"{section['lpf_floor_f'] * 1e12:.3f} pF from the {section['lpf_corner_max_hz'] / 1e3:g} kHz bound and "
              f"{margins} from the margins ({corner_hz / 1e3:.0f} kHz at the typical corner); chatter noise density "
              f"{section['chatter_density'] * 1e6:.3f} uV/sqrt(Hz)\n")
    out.write("hysteresis at the gate of M_div against six sigma of noise, and against the filtered ripple and six "
              "sigma of the chatter noise\n")
    out.write(f"{'corner':<8} {'corner kHz':>10} {'hyst mV':>8} {'sigma uV':>9} {'margin mV':>10} {'ripple mV':>10} "
              f"{'sigma uV':>9} {'margin mV':>10}\n")
    for corner, row in section["corners"].items():
        out.write(f"{corner:<8} {row['corner_hz'] / 1e3:10.1f} {row['hyst_gate_v'] * 1e3:8.2f} "
                  f"{row['sigma_gate_v'] * 1e6:9.1f} {row['noise_margin_v'] * 1e3:10.2f} "
                  f"{row['ripple_gate_vpp'] * 1e3:10.2f} {row['chatter_sigma_v'] * 1e6:9.1f} "
                  f"{row['chatter_margin_v'] * 1e3:10.2f}\n")
    corner, value = noise.worst(section["corners"], "chatter_margin_v")
    out.write(f"least chatter margin {value * 1e3:.2f} mV at {corner}\n")
    summary = section["summary"]
    out.write(f"shares of vn_in^2 at {summary['corner']} from ngspice's per-device summary\n")
    for balance, groups in summary["balances"].items():
        shares = ", ".join(f"{group} " + ("negative" if power is None else f"{power / groups['total'] * 100:.3g} %")
                           for group, power in groups.items() if group != "total")
        out.write(f"{balance}: vn_in {math.sqrt(groups['total']) * 1e6:.1f} uV, {shares}\n")
    out.write("the kit's thermal noise over 4kTR, lone devices fully on with no drain voltage (neg: negative)\n")
    out.write(f"{'corner':<8} {'low-pass R':>11} {'ratio':>6} {'switch R':>10} {'ratio':>6} {'output R':>10} "
              f"{'ratio':>6}\n")
    for corner, row in section["corners"].items():
        check = row["thermal"]
        ratio = {name: "   neg" if check[f"{name}_ratio"] is None else f"{check[name + '_ratio']:6.3f}"
                 for name in noise.THERMAL_DEVICES}
        out.write(f"{corner:<8} {check['lpf_r'] / 1e3:9.1f} k {ratio['lpf']} {check['switch_r'] / 1e3:8.1f} k "
                  f"{ratio['switch']} {check['output_r'] / 1e3:8.1f} k {ratio['output']}\n")
