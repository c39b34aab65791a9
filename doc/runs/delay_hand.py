#!/usr/bin/env python3
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from kontrip import kits, spice  # noqa: E402

CORNER = "tt_27"
OVERDRIVE_V = 0.05
VREF_V = 1.2
# the continuation starts this far before the near level, where only one branch exists
APPROACH_V = 0.15
AC_HZ = 1e6
FACTOR = 2.0
FIGURES = ("dc_rise", "dc_fall", "t_rise", "t_fall", "t_delay")
USAGE = "usage: doc/runs/delay_hand.py KIT [SIGNOFF_FOLDER], from the project's root after a sign-off run"


class HandError(Exception):
    pass


def read_figures(path):
    """The delay bench's figures at one corner, from the post script's output."""
    path = Path(path)
    if not path.is_file():
        raise HandError(f"{path}: missing; run the sign-off first")
    found = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=" and words[0] in FIGURES:
            try:
                found[words[0]] = float(words[2])
            except ValueError:
                raise HandError(f"{path}: '{line}' is not a number") from None
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise HandError(f"{path}: no {', '.join(missing)}")
    return found


def hand_delay(capacitance, swing, current):
    """Time for CURRENT to move CAPACITANCE through SWING."""
    if capacitance <= 0 or current == 0 or not all(math.isfinite(v) for v in (capacitance, swing, current)):
        raise HandError(f"no slew from C = {capacitance:g} F, swing {swing:g} V and current {current:g} A")
    return capacitance * abs(swing) / abs(current)


def agrees(measured, hand, factor=FACTOR):
    return hand / factor <= measured <= hand * factor


def levels(trip, sense):
    """Start of the continuation, near level and far level of one step."""
    sign = 1 if sense == "rise" else -1
    return trip - sign * (OVERDRIVE_V + APPROACH_V), trip - sign * OVERDRIVE_V, trip + sign * OVERDRIVE_V


def settled_deck(header, cell, start, near, x_side):
    return f"""* delay hand check: X settled on the near side
{header}
{cell}
xdut vstore vref pump_en 0 kontrip_sensor
vs vstore 0 {start}
vr vref 0 {VREF_V}
cl pump_en 0 {{cload}}
.nodeset v(xdut.x)={x_side}
.control
dc vs {start} {near} {(near - start) / 30}
let x_start = v(xdut.x)[length(v(xdut.x)) - 1]
let en_start = v(pump_en)[length(v(pump_en)) - 1]
print x_start en_start
.endc
.end
"""


def held_deck(header, cell, far, x_start):
    """X held by a choke at DC and free at AC, VSTORE at the far level."""
    return f"""* delay hand check: the first inverter's threshold, the current and C on X
{header}
{cell}
xdut vstore vref pump_en 0 kontrip_sensor
vs vstore 0 {far}
vr vref 0 {VREF_V}
cl pump_en 0 {{cload}}
ehalf half 0 vstore 0 0.5
vhold hold 0 {x_start}
lhold hold xdut.x 1e12
ix 0 xdut.x dc 0 ac 1
igate 0 xdut.gate_div dc 0 ac 0
* an operating point that falls back to the transient op leaves x off its hold, so x starts at it
.param x_set={x_start}
.nodeset v(xdut.x)={{x_set}}
.control
dc vhold 0.05 {far - 0.05} 0.005
meas dc x_th find v(hold) when v(xdut.en_b)=v(half) fall=LAST
let x_mid = ({x_start} + x_th) / 2
set x_th = $&x_th
set x_mid = $&x_mid
echo "x_th = $x_th"
echo "x_mid = $x_mid"
alterparam x_set=$x_mid
reset
alter vhold dc = $x_mid
op
let i_x = i(vhold)
print i_x
ac lin 1 {AC_HZ:g} {AC_HZ:g}
let c_x = imag(1 / v(xdut.x)) / (2 * pi * {AC_HZ:g})
print c_x
alter @ix[acmag] = 0
alter @igate[acmag] = 1
ac lin 1 {AC_HZ:g} {AC_HZ:g}
let y_gate = 1 / v(xdut.gate_div)
let tau_lpf = imag(y_gate) / (2 * pi * {AC_HZ:g} * real(y_gate))
print tau_lpf
.endc
.end
"""


def slew(kit_name, folder, sense, trip, workers=1):
    """X's slew for one step of the delay bench, on the extracted netlist at tt 27 C.

    X swings from its level settled 50 mV on the near side of the trip to the first inverter's threshold, where its
    output crosses half of VSTORE, with VSTORE 50 mV past it. The current is what a choke holding X halfway along
    that swing carries at the far level, C_x the imaginary part of X's admittance at 1 MHz there, and the
    low-pass's time constant that of gate_div's.
    """
    kit = kits.load(kit_name, ROOT / "kits")
    header = spice.corner_header(kit, CORNER) + (ROOT / "cells" / kit_name / "bench_params.spice").read_text()
    netlist = Path(folder) / "netlists" / "kontrip_sensor.spice"
    if not netlist.is_file():
        raise HandError(f"{netlist}: missing; run the sign-off first")
    cell = netlist.read_text()
    start, near, far = levels(trip, sense)
    where = f"{kit_name} {sense}"
    x_side = far + 0.2 if sense == "rise" else 0.0
    text = spice.run_texts({where: settled_deck(header, cell, start, near, x_side)}, workers)[where]
    settled = spice.parse(text, ("x_start", "en_start"), where)
    # PUMP_EN must still be on the side it holds before the step
    if (settled["en_start"] > near / 2) != (sense == "rise"):
        raise HandError(f"{where}: PUMP_EN is {settled['en_start']:.3g} V on the near side, the wrong state")
    text = spice.run_texts({where: held_deck(header, cell, far, settled["x_start"])}, workers)[where]
    held = spice.parse(text, ("x_th", "x_mid", "i_x", "c_x", "tau_lpf"), where)
    swing = held["x_th"] - settled["x_start"]
    hand = hand_delay(held["c_x"], swing, held["i_x"])
    return dict(held, x_start=settled["x_start"], swing=swing, hand=hand, with_lpf=hand + held["tau_lpf"])


def main(argv):
    if len(argv) not in (2, 3):
        print(USAGE, file=sys.stderr)
        return 2
    kit_name = argv[1]
    folder = Path(argv[2]) if len(argv) == 3 else ROOT / "build" / "signoff" / f"kontrip_{kit_name}"
    try:
        bench = read_figures(folder / "spec" / "delay" / CORNER / "post.log")
        rows = {sense: slew(kit_name, folder, sense, bench[f"dc_{sense}"]) for sense in ("rise", "fall")}
    except (HandError, kits.KitError) as error:
        print(f"delay_hand: {error}", file=sys.stderr)
        return 1
    print(f"{kit_name} at {CORNER}, extracted netlist of {folder}")
    print("step  x start V  threshold V  swing mV  C_x fF  current nA  slew us  low-pass us  bench us  "
          "bench/slew  bench/(slew + low-pass)")
    for sense, row in rows.items():
        measured = bench[f"t_{sense}"]
        print(f"{sense:<5} {row['x_start']:9.4f}  {row['x_th']:11.4f}  {row['swing'] * 1e3:8.1f}  "
              f"{row['c_x'] * 1e15:6.1f}  {abs(row['i_x']) * 1e9:10.2f}  {row['hand'] * 1e6:7.2f}  "
              f"{row['tau_lpf'] * 1e6:11.2f}  {measured * 1e6:8.2f}  {measured / row['hand']:10.2f}  "
              f"{measured / row['with_lpf']:23.2f}")
    worse = max(rows, key=lambda sense: bench[f"t_{sense}"])
    slew_ok = agrees(bench["t_delay"], rows[worse]["hand"])
    ok = agrees(bench["t_delay"], rows[worse]["with_lpf"])
    print(f"t_delay {bench['t_delay'] * 1e6:.2f} us ({worse}): {bench['t_delay'] / rows[worse]['hand']:.2f} times "
          f"the slew of X ({'within' if slew_ok else 'outside'} a factor of {FACTOR:g}), "
          f"{bench['t_delay'] / rows[worse]['with_lpf']:.2f} times the slew plus the low-pass's time constant "
          f"({'within' if ok else 'outside'})")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
