"""Trip points, hysteresis and enable level from the sweeps that benches/dc.sp writes."""

import math
import os
import sys
from pathlib import Path

RISE = ("dc_rise_low.txt", "dc_rise_mid.txt", "dc_rise_high.txt")
FALL = ("dc_fall_high.txt", "dc_fall_mid.txt", "dc_fall_low.txt")
SPANS = {"dc_rise_low.txt": (1.5, 2.85), "dc_rise_mid.txt": (2.85, 3.15), "dc_rise_high.txt": (3.15, 3.3),
         "dc_fall_high.txt": (3.3, 3.15), "dc_fall_mid.txt": (3.15, 2.85), "dc_fall_low.txt": (2.85, 1.5)}
SPAN_TOLERANCE_V = 1e-6
COLUMNS = ("v(vstore)", "v(pump_en)", "v(xdut.tap)", "v(pred)", "v(ratio)")
TAP_CHECK_V = 2.8
BELOW_TRIP_V = 0.05


class SweepError(Exception):
    pass


def read_sweep(path, columns=COLUMNS):
    """Rows of one wrdata file as dicts keyed by vector name."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path}: missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise SweepError(f"{path}: empty")
    header, rows = lines[0], []
    missing = [name for name in columns if name not in header]
    if missing:
        raise SweepError(f"{path}: no column {', '.join(missing)}")
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(header):
            raise SweepError(f"{path}:{number}: {len(words)} values for {len(header)} columns")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise SweepError(f"{path}:{number}: not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise SweepError(f"{path}:{number}: not finite")
        rows.append(dict(zip(header, values)))
    if len(rows) < 2:
        raise SweepError(f"{path}: fewer than two points")
    return rows


def read_direction(folder, names):
    """One direction's sweeps in order, each from its own start to its own end."""
    rows = []
    for name in names:
        part = read_sweep(Path(folder) / name)
        start, end = SPANS[name]
        first, last = part[0]["v(vstore)"], part[-1]["v(vstore)"]
        if abs(first - start) > SPAN_TOLERANCE_V or abs(last - end) > SPAN_TOLERANCE_V:
            raise SweepError(f"{name}: runs from {first:.6g} V to {last:.6g} V, not {start} V to {end} V")
        rows += part
    return rows


def crossings(rows, falling):
    """Every crossing of PUMP_EN through VSTORE/2 in the given sense, as (VSTORE, index of the row before)."""
    found = []
    for index, (before, after) in enumerate(zip(rows, rows[1:])):
        a = before["v(pump_en)"] - before["v(vstore)"] / 2
        b = after["v(pump_en)"] - after["v(vstore)"] / 2
        if (falling and a > 0 >= b) or (not falling and a < 0 <= b):
            share = a / (a - b)
            found.append((before["v(vstore)"] + share * (after["v(vstore)"] - before["v(vstore)"]), index))
    return found


def last_crossing(rows, falling):
    """VSTORE where PUMP_EN last crosses VSTORE/2 in the given sense, or None."""
    found = crossings(rows, falling)
    return found[-1][0] if found else None


def value_at(rows, column, vstore):
    for before, after in zip(rows, rows[1:]):
        low, high = sorted((before["v(vstore)"], after["v(vstore)"]))
        if low <= vstore <= high and high > low:
            share = (vstore - before["v(vstore)"]) / (after["v(vstore)"] - before["v(vstore)"])
            return before[column] + share * (after[column] - before[column])
    raise SweepError(f"the sweep does not reach VSTORE = {vstore} V")


def figures(rise, fall):
    """The bench's figures. A sweep without its crossing reports the sweep's end, which fails the rows."""
    trip_rise = last_crossing(rise, falling=True)
    if trip_rise is None:
        trip_rise = rise[-1]["v(vstore)"]
    trip_fall = last_crossing(fall, falling=False)
    if trip_fall is None:
        trip_fall = fall[-1]["v(vstore)"]

    below = [row["v(pump_en)"] / row["v(vstore)"] for row in rise
             if row["v(vstore)"] <= trip_rise - BELOW_TRIP_V and row["v(vstore)"] > 0]
    en_below = min(below) if below else 0.0

    ratio = rise[0]["v(ratio)"]
    tap_err = value_at(rise, "v(xdut.tap)", TAP_CHECK_V) - ratio * TAP_CHECK_V
    pred_err = abs(trip_rise - rise[0]["v(pred)"])

    return {"trip_rise": trip_rise, "trip_fall": trip_fall, "hyst": trip_rise - trip_fall,
            "en_below": en_below, "pred_err": pred_err, "tap_err": tap_err}


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        result = figures(read_direction(folder, RISE), read_direction(folder, FALL))
    except SweepError as error:
        print(f"dc_post: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.7g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
