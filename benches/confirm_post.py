"""Slow-ramp trips against the dc trips, and the fast-ramp trip and tap ratio, from the ramps of benches/confirm.sp."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import dc_post  # noqa: E402
from dc_post import SweepError  # noqa: E402

COLUMNS = ("v(vstore)", "v(pump_en)", "v(xdut.tap)", "v(ratio)")
# PUMP_EN follows VSTORE from about 1 V, so crossings below the dc bench's low range are the start-up
ENABLED_FROM_V = 1.5
# a missing crossing reports the ramp's top, which fails every row of this bench
RAMP_TOP_V = 3.3
SLOW_END_V = 2.7


def crossings(rows, falling):
    """The dc bench's crossings above ENABLED_FROM_V."""
    return [(vstore, index) for vstore, index in dc_post.crossings(rows, falling) if vstore >= ENABLED_FROM_V]


def split_at_peak(rows):
    """The rising and falling parts of a ramp, at its highest VSTORE."""
    peak = max(range(len(rows)), key=lambda index: rows[index]["v(vstore)"])
    return rows[:peak + 1], rows[peak:]


def worst_offset(found, reference):
    """Largest distance of the crossings from the dc trip, or the failing value where either is missing."""
    if not found or reference is None:
        return RAMP_TOP_V
    return max(abs(vstore - reference) for vstore, _ in found)


def read_ramps(folder):
    """The slow and fast ramps, each checked to reach its ends."""
    folder = Path(folder)
    slow = dc_post.read_sweep(folder / "confirm_slow.txt", COLUMNS)
    fast = dc_post.read_sweep(folder / "confirm_fast.txt", COLUMNS)
    for name, rows in (("confirm_slow.txt", slow), ("confirm_fast.txt", fast)):
        if max(row["v(vstore)"] for row in rows) < RAMP_TOP_V - 1e-3:
            raise SweepError(f"{name}: the ramp stops short of {RAMP_TOP_V} V")
    if slow[-1]["v(vstore)"] > SLOW_END_V + 1e-3:
        raise SweepError(f"confirm_slow.txt: the ramp ends at {slow[-1]['v(vstore)']:.4g} V, above {SLOW_END_V} V")
    return slow, fast


def figures(dc_rise, dc_fall, slow, fast):
    up, down = split_at_peak(slow)
    rises, falls = crossings(up, falling=True), crossings(down, falling=False)
    d_rise = worst_offset(rises, dc_rise)
    d_fall = worst_offset(falls, dc_fall)

    # The fast trip is the first drop of PUMP_EN, and the tap ratio is read on the sample before it
    first = crossings(fast, falling=True)
    if first:
        trip_fast, index = first[0]
    else:
        trip_fast, index = RAMP_TOP_V, len(fast) - 1
    row = fast[index]
    tap_fast = row["v(xdut.tap)"] / row["v(vstore)"]
    tap_error = abs(tap_fast / row["v(ratio)"] - 1)
    # the slow ramp's first trip each way, or the failing value
    slow_rise = rises[0][0] if rises else RAMP_TOP_V
    slow_fall = falls[0][0] if falls else RAMP_TOP_V
    return {"d_rise": d_rise, "d_fall": d_fall, "slow_rise": slow_rise, "slow_fall": slow_fall,
            "trip_fast": trip_fast, "tap_fast": tap_fast, "tap_error": tap_error, "fast_edges": len(first)}
