"""Noise of kontrip_sensor: the hand budget at every corner, the hysteresis margins that size the low-pass, the
kit's thermal noise of lone fully-on devices, and the noise bench's own runs on the schematic.

Densities are one-sided, in V^2/Hz or A^2/Hz, and every input-referred figure is at VSTORE.
"""

import math
import re
from pathlib import Path

import numpy
import scipy.optimize

from . import render, spice
from .kits import KitError

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
# the noise row's band
BAND_HZ = (10.0, 100e3)
# grid of the budget's integrals, points a decade
DECADE_POINTS = 200
# Gaussian noise crosses six sigma peak to peak about once in 500 samples
PEAK_SIGMAS = 6.0
# the margins below which the low-pass is refused; the hysteresis at the gate must clear them
MARGIN_MIN_V = 0.0
BENCH = Path(__file__).resolve().parents[1] / "benches" / "noise.sp"
BENCH_FIGURES = ("vn_rise", "vn_fall", "vn_kit", "lpf_ratio", "r_lpf", "vref_rise", "vref_fall", "x_th",
                 "en_10", "en_100", "en_1k", "en_10k", "en_100k")
# the lone-device runs read the drain current density at these frequencies
SPOT_HZ = (10.0, 100.0, 1e3, 1e4, 1e5)
ROLES = ("div", "ref", "mirror_diode", "mirror_out")


# what the noise bench prints for a balance on the wrong side of the inverter
BENCH_FAILING_V = 1.0


class NoiseError(KitError):
    pass


def kelvin(celsius):
    return celsius + 273.15


def grid(low, high):
    decades = math.log10(high / low)
    return numpy.geomspace(low, high, max(2, round(decades * DECADE_POINTS) + 1))


def integrate(freq, density):
    """Mean square of a density over its frequency grid."""
    return float(numpy.trapezoid(density, freq))


def lowpass(freq, corner_hz):
    """Power gain of a first-order low-pass."""
    return 1.0 / (1.0 + (numpy.asarray(freq) / corner_hz) ** 2)


def thermal(temperature_k, gm, n, current):
    """Channel white noise of a saturated device, 4kT n gamma gm.

    Gamma runs from 1/2 in weak inversion (2qI) to 2/3 in strong inversion, weighted by how close gm/I is to its
    weak-inversion value 1/(n U_T).
    """
    if gm <= 0 or n < 1 or current <= 0:
        raise NoiseError("a device's gm, slope factor or current is out of range")
    thermal_v = BOLTZMANN * temperature_k / CHARGE
    weak = min(1.0, gm * n * thermal_v / current)
    return 4 * BOLTZMANN * temperature_k * n * gm * (2 / 3 - weak / 6)


def flicker_fit(spots):
    """Coefficient and exponent of the 1/f part of a drain current density, S = F / f^ef.

    SPOTS maps SPOT_HZ to the density (A^2/Hz); the 100 kHz point stands for the white floor.
    """
    floor = spots[1e5]
    low, high = spots[10.0] - floor, spots[100.0] - floor
    if low <= 0:
        return {"f": 0.0, "ef": 1.0, "white": floor}
    exponent = math.log10(low / high) if high > 0 else 1.0
    if not 0.5 <= exponent <= 1.5:
        raise NoiseError(f"a 1/f exponent of {exponent:.2f} lies outside 0.5 to 1.5")
    return {"f": low * 10.0 ** exponent, "ef": exponent, "white": floor}


# DEVICES AT THE BALANCE

def slope(curve, vgs, vds, vsb=0.0):
    """Slope factor n = 1 + gmbs/gm of a device at one bias."""
    gm = curve.value("gm", vgs, vds, vsb)
    if gm <= 0:
        raise NoiseError(f"{curve.where}: no gm at V_GS = {vgs:.3f} V")
    return 1.0 + curve.value("gmbs", vgs, vds, vsb) / gm


def chain_slope(block, links, current, drain):
    """gm of a series chain by its gate, in both directions, and the slope factor of its bottom device."""
    step = 1e-3
    high = [(curve, squares, gate + step) for curve, squares, gate in links]
    low = [(curve, squares, gate - step) for curve, squares, gate in links]
    gm = (block.chain_current(high, drain) - block.chain_current(low, drain)) / (2 * step)
    curve, squares, gate = links[0]
    bottom = curve.drain_for(current / squares, gate, 0.0)
    if bottom is None:
        raise NoiseError(f"{block.where}: the bottom device of a chain carries no {current:.3g} A")
    return gm, slope(curve, gate, bottom)


def balance_devices(block, rise, target):
    """The noisy devices of the block at its rising balance: gm, slope factor and current of each."""
    c = block.circuit
    vstore, x, pb, gate = rise["vstore"], rise["x"], rise["pb"], rise["gate"]
    units = c["div"]["units"]
    div_links = block.div_links(gate)
    div_current = block.chain_current(div_links, x)
    div_gm, div_n = chain_slope(block, div_links, div_current, x)
    ref_curve, ref_squares = block.ref
    ref_links = [(ref_curve, ref_squares, c["vref"])] * c["ref"]["series"]
    ref_current = block.chain_current(ref_links, pb)
    ref_gm, ref_n = chain_slope(block, ref_links, ref_current, pb)
    mirror, squares = block.mirror
    vsg = vstore - pb
    stack, stack_squares = block.stack
    drop = target / c["stack"]["count"]
    return {
        "units": units,
        "div": {"gm": div_gm, "n": div_n, "current": div_current},
        "ref": {"gm": ref_gm, "n": ref_n, "current": ref_current},
        "mirror_diode": {"gm": squares * mirror.value("gm", vsg, vsg), "n": slope(mirror, vsg, vsg),
                         "current": squares * mirror.current(vsg, vsg)},
        "mirror_out": {"gm": squares * mirror.value("gm", vsg, vstore - x), "n": slope(mirror, vsg, vstore - x),
                       "current": squares * mirror.current(vsg, vstore - x)},
        "stack": {"gm": stack_squares * stack.value("gm", drop, drop), "n": slope(stack, drop, drop),
                  "current": stack_squares * stack.current(drop, drop),
                  "conductance": stack_squares * (stack.value("gm", drop, drop) + stack.value("gds", drop, drop))},
    }


# LONE DEVICES

def instance(kit, name, kind, w, l, pins):
    device = {"name": name, "kind": kind, "w": w, "l": l, "nf": 1}
    device = render.junctions({"devices": [device]}, kit.netlist)[0]
    return f"X{name} {' '.join(pins)} {getattr(kit, kind).model} {render.sizes(device, kit.netlist)}"


def chain_lines(kit, prefix, w, l, count, drain, gate):
    lines, net = [], drain
    for step in range(1, count + 1):
        after = "0" if step == count else f"{prefix.lower()}{step}"
        lines.append(instance(kit, f"{prefix}{step}", "nmos", w, l, [net, gate, after, "0"]))
        net = after
    return lines


def flicker_deck(kit, corner, circuit, bias):
    """Drain current noise of one M_div unit, one M_ref unit and the two mirror devices, alone at their bias.

    Each drain sits at its balance voltage through a 0 V source, whose current a 1 ohm transresistance reads.
    """
    c, b = circuit, bias
    side = c["mirror"]["w"]
    lines = [f"* lone devices of kontrip_sensor for their drain current noise, {corner}",
             spice.corner_header(kit, corner),
             f"vgd gd 0 dc {b['gate']:.6f} ac 1", f"vxd xd 0 {b['x']:.6f}", "vad xd dd 0", "hd od 0 vad 1",
             *chain_lines(kit, "MD", c["div"]["w"], c["div"]["l"], c["div"]["series"], "dd", "gd"),
             f"vgr gr 0 dc {b['vref']:.6f} ac 1", f"vpr pr 0 {b['pb']:.6f}", "var pr dr 0", "hr or 0 var 1",
             *chain_lines(kit, "MR", c["ref"]["w"], c["ref"]["l"], c["ref"]["series"], "dr", "gr"),
             f"vst st 0 {b['vstore']:.6f}", f"vgp gp 0 dc {b['pb']:.6f} ac 1",
             f"vxm xm 0 {b['x']:.6f}", "vam dm xm 0", "hm om 0 vam 1",
             instance(kit, "MPM", "pmos", side, side, ["dm", "gp", "st", "st"]),
             f"vpd pd 0 {b['pb']:.6f}", "vap dp pd 0", "hp op 0 vap 1",
             instance(kit, "MPD", "pmos", side, side, ["dp", "gp", "st", "st"]),
             ".control", "option numdgt=10"]
    for role, output, source in (("div", "od", "vgd"), ("ref", "or", "vgr"), ("mirror_out", "om", "vgp"),
                                 ("mirror_diode", "op", "vgp")):
        lines += [f"noise v({output}) {source} dec 1 10 100k", "setplot previous"]
        for index, frequency in enumerate(SPOT_HZ):
            lines += [f"let spot = onoise_spectrum[{index}]", f'echo "{role}_{frequency:g} = $&spot"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def flicker_names():
    return [f"{role}_{frequency:g}" for role in ROLES for frequency in SPOT_HZ]


def read_flicker(values):
    """The 1/f fit of each role from one lone-device run's spectra (A/sqrt(Hz))."""
    return {role: flicker_fit({f: values[f"{role}_{f:g}"] ** 2 for f in SPOT_HZ}) for role in ROLES}


THERMAL_DEVICES = ("lpf", "switch", "output")


def thermal_deck(kit, corner, lpf, switch, output, target, tap):
    """Three devices alone, fully on with no drain voltage: the low-pass resistor's device at the tap, and the
    hysteresis switch and the output NMOS at VSS.

    At the falling balance the switch passes the hysteresis chain's current as a cascode. It is fully on once x
    has fallen to VSS after the trip, where it is set here.

    Each device's far end floats on 1 pF, its near end is the noise input, and a 1 A AC current into the far end
    reads its resistance at 100 Hz. The kit's density there is set against 4kT R.
    """
    ends = {"lpf": (lpf, tap), "switch": (switch, 0.0), "output": (output, 0.0)}
    lines = [f"* lone fully-on devices of kontrip_sensor against 4kTR, {corner}",
             spice.corner_header(kit, corner),
             f"vg g 0 {target:.6f}", "btemp kelvin 0 v=temper+273.15"]
    for name, (size, bias) in ends.items():
        lines += [f"v{name} {name}_a 0 dc {bias:.6f} ac 1", f"c{name} {name}_b 0 1p", f"i{name} 0 {name}_b dc 0 ac 1",
                  instance(kit, f"M{name.upper()}", "nmos", size["w"], size["l"], [f"{name}_b", "g", f"{name}_a", "0"])]
    lines += [".control", "option numdgt=10", "op", "let t = kelvin", "set t = $&t", "ac lin 1 100 100"]
    for name in ends:
        lines += [f"let r = real({name}_b) - 1", f'echo "{name}_r = $&r"', f"set {name}_r = $&r"]
    for name in ends:
        lines += [f"noise v({name}_b) v{name} lin 1 100 100",
                  f"let ratio = onoise_spectrum^2 / (4 * {BOLTZMANN} * $t * ${name}_r)",
                  f'echo "{name}_ratio = $&ratio"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_thermal(text, where):
    """Resistance and kit-over-4kTR ratio of each device; a negative density reads as nan."""
    names = [f"{device}_{quantity}" for device in THERMAL_DEVICES for quantity in ("r", "ratio")]
    try:
        found = spice.parse(text, names, where, finite=False)
    except spice.SpiceError as error:
        raise NoiseError(str(error)) from None
    for device in THERMAL_DEVICES:
        value = found[f"{device}_r"]
        if not math.isfinite(value) or value <= 0:
            raise NoiseError(f"{where}: {device}_r = {value} is no resistance")
    return found


def thermal_runs(jobs, workers):
    """read_thermal() of every deck in JOBS, a dict of corner to deck."""
    texts = spice.run_texts(jobs, workers)
    return {corner: read_thermal(text, corner) for corner, text in texts.items()}


# BUDGET

def budget(devices, spectra, network, temperature_k, freq):
    """Input-referred density of each part of the block at its rising balance, over FREQ.

    NETWORK holds the tap ratio, the stack's count and k, the low-pass R and C, and the tap's own capacitance.
    """
    ratio, r, c_lpf, c_tap = network["ratio"], network["r_ohm"], network["c_lpf_f"], network["c_tap_f"]
    count, k = network["n"], network["k"]
    four_kt = 4 * BOLTZMANN * temperature_k
    freq = numpy.asarray(freq)
    h2 = lowpass(freq, 1 / (2 * math.pi * r * c_lpf))
    units = devices["units"]
    gain2 = (ratio * units * devices["div"]["gm"]) ** 2 * h2

    def current(role, copies):
        device, fit = devices[role], spectra[role]
        white = thermal(temperature_k, device["gm"], device["n"], device["current"])
        return copies * (white + fit["f"] / freq ** fit["ef"])

    parts = {
        "M_div": current("div", units) / gain2,
        "M_ref": current("ref", units) / gain2,
        "mirror": (current("mirror_diode", 1) + current("mirror_out", 1)) / gain2,
    }

    # Resistor noise drives C_lpf against the tap's capacitance, in series, so part of it reaches the gate
    series = c_tap * c_lpf / (c_tap + c_lpf)
    share = c_tap / (c_tap + c_lpf)
    gate = four_kt * r * share ** 2 * lowpass(freq, 1 / (2 * math.pi * r * series))
    parts["low-pass R"] = gate / (ratio ** 2 * h2)

    # Every stack diode, k below the tap and N - k above it, sends its voltage noise through the other side's share
    stack = devices["stack"]
    per_diode = thermal(temperature_k, stack["gm"], stack["n"], stack["current"]) / stack["conductance"] ** 2
    divided = per_diode * ((count - k) * (k / count) ** 2 + k * ((count - k) / count) ** 2)
    resistance = k * (count - k) / count / stack["conductance"]
    parts["tap network"] = divided * lowpass(freq, 1 / (2 * math.pi * resistance * c_tap)) / ratio ** 2
    return parts


def rms(parts, freq, low, high):
    freq = numpy.asarray(freq)
    inside = (freq >= low * (1 - 1e-9)) & (freq <= high * (1 + 1e-9))
    return {name: math.sqrt(integrate(freq[inside], density[inside])) for name, density in parts.items()}


def total(values):
    return math.sqrt(sum(value ** 2 for value in values.values()))


# MARGINS

def margins(hysteresis_v, parts, freq, network, chatter, density):
    """Margins of the hysteresis at the gate of M_div over the peak noise and over the chatter conditions.

    PARTS is the budget over FREQ (up to the chatter's noise band), DENSITY the white density (V/sqrt(Hz)) that
    the chatter bench puts on VSTORE.
    """
    ratio = network["ratio"]
    freq = numpy.asarray(freq)
    corner_hz = 1 / (2 * math.pi * network["r_ohm"] * network["c_lpf_f"])
    h2 = lowpass(freq, corner_hz)
    low, high = BAND_HZ
    hyst_gate = ratio * hysteresis_v
    device = sum(parts.values())
    # referred to the gate, the low-pass shapes every part as it shapes VSTORE
    sigma = ratio * total(rms({"all": device * h2}, freq, low, high))
    chatter_sigma = ratio * math.sqrt(integrate(freq, (device + density ** 2) * h2))
    ripple = chatter["ripple_vpp"] * ratio * math.sqrt(float(lowpass(chatter["ripple_hz"], corner_hz)))
    return {
        "corner_hz": corner_hz, "hyst_gate_v": hyst_gate, "sigma_gate_v": sigma,
        "noise_margin_v": hyst_gate - PEAK_SIGMAS * sigma,
        "ripple_gate_vpp": ripple, "chatter_sigma_v": chatter_sigma,
        "chatter_margin_v": hyst_gate - ripple - PEAK_SIGMAS * chatter_sigma,
    }


def worst(rows, key):
    """The corner whose KEY is least, and its value."""
    if not rows:
        raise NoiseError("no corners to compare")
    corner = min(rows, key=lambda name: rows[name][key])
    return corner, rows[corner][key]


def smallest_lpf(evaluate, floor_f, ceiling_f):
    """The least C_lpf from FLOOR_F up whose worst margin over the corners clears MARGIN_MIN_V.

    EVALUATE(c) gives the worst margin at C_lpf = c. Refused where even CEILING_F does not clear it.
    """
    if evaluate(floor_f) >= MARGIN_MIN_V:
        return floor_f
    if evaluate(ceiling_f) < MARGIN_MIN_V:
        raise NoiseError(f"even C_lpf = {ceiling_f * 1e12:.3g} pF leaves the hysteresis under the noise and ripple")
    return scipy.optimize.brentq(lambda c: evaluate(c) - MARGIN_MIN_V, floor_f, ceiling_f, xtol=1e-16, rtol=1e-6)


# BENCH ON THE SCHEMATIC

def bench_deck(header, netlist, params):
    body = BENCH.read_text().split("\n", 1)[1]
    return "\n".join(["* noise bench on the schematic", header, netlist, params, body])


def bench_runs(kit, netlist, params, workers):
    """The noise bench's figures at every corner, on NETLIST with the bench parameters PARAMS.

    A rising balance that the bench found on the wrong side of the inverter reads its failing value, which would
    become the chatter bench's density, so it is refused. A falling one stays in the report as it reads, since a
    block sized for a planted fault can lose it and still has to be drawn.
    """
    jobs = {corner: (bench_deck(spice.corner_header(kit, corner), netlist, params), BENCH_FIGURES)
            for corner in kit.corners}
    found = spice.run_all(jobs, workers)
    for corner, figures in found.items():
        if figures["vn_rise"] >= BENCH_FAILING_V:
            raise NoiseError(f"the noise bench on the schematic found no rising balance at {corner} "
                             f"(vn_rise = {figures['vn_rise']:g} V at VREF = {figures['vref_rise']:g} V)")
    return found


# the main noise runs of the bench, and the file each writes its per-device summary to
SUMMARY_RUNS = {"rise": "set vn_rise = $&inoise_total", "fall": "set vn_fall = $&inoise_total"}
SUMMARY_LINE = re.compile(r"^inoise_total[._](\w)\.xdut\.(x\w+?)\.(\S+?)\s*=\s*(\S+)\s*$")
SUMMARY_GROUPS = (("low-pass R", re.compile(r"^xmr\d+$")), ("hysteresis switch", re.compile(r"^xmsw$")),
                  ("first inverter NMOS", re.compile(r"^xmn1$")), ("output NMOS", re.compile(r"^xmn2$")))


def summary_deck(deck):
    """The bench deck with ngspice's per-device summary after the mended rising run and the falling run."""
    for name, line in SUMMARY_RUNS.items():
        run = f"noise v(xdut.x) vs dec 20 10 100k\n{line}\n"
        if deck.count(run) != 1:
            raise NoiseError(f"the noise bench has no single '{line}' run to summarise")
        deck = deck.replace(run, f"noise v(xdut.x) vs dec 20 10 100k 1\n{line}\nprint all > {name}.txt\n")
    return deck


def read_summary(text, where):
    """Integrated input-referred power (V^2) of the summary's groups, the compensator and the whole.

    A device's line is its shortest name; a negative power, which ngspice prints as nan, stays nan.
    """
    devices = {}
    whole = compensator = None
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("inoise_total ") or line.startswith("inoise_total="):
            whole = float(line.split("=", 1)[1])
            continue
        if re.match(r"^inoise_total[._]rcomp\s*=", line):
            compensator = float(line.split("=", 1)[1])
            continue
        match = SUMMARY_LINE.match(line)
        if match:
            name, model = match[2], match[3]
            if name not in devices or len(model) < len(devices[name][0]):
                devices[name] = (model, float(match[4]))
    if whole is None or not devices:
        raise NoiseError(f"{where}: no per-device summary")
    found = {"total": whole ** 2, "compensator": (compensator or 0.0) ** 2}
    for group, pattern in SUMMARY_GROUPS:
        members = [value for name, (_, value) in devices.items() if pattern.match(name)]
        if not members:
            raise NoiseError(f"{where}: the summary has no device of the {group}")
        found[group] = sum(value ** 2 for value in members)
    return found


def summary_runs(kit, corner, netlist, params):
    """read_summary() of both balances of the bench on NETLIST at CORNER."""
    deck = summary_deck(bench_deck(spice.corner_header(kit, corner), netlist, params))

    # ngspice prints the summary at every frequency, so this run takes ten times the bench's
    def compute():
        files = spice.run_files({corner: (deck, [f"{name}.txt" for name in SUMMARY_RUNS])}, 1)[corner]
        return {name: read_summary(files[f"{name}.txt"], f"{corner} {name}") for name in SUMMARY_RUNS}

    return spice.cached(deck, compute)


def equivalent_density(vn_v):
    """White density with the same rms as VN_V over the noise row's band."""
    low, high = BAND_HZ
    return vn_v / math.sqrt(high - low)
