"""PUMP_EN edges in each crossing of the chatter ramp that benches/chatter.sp writes, and checks of its stimulus.

PUMP_EN is high while it lies above half of VSTORE, and an edge is any change of that level between two time
points. The rising crossing runs from the start to the top of the ramp, the falling crossing from the top to the
end. A crossing that ends on the wrong level with a single edge moved the wrong way, and counts as no edge.
"""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from dc_post import SweepError, read_sweep  # noqa: E402

TRACE = "chatter.txt"
COLUMNS = ("time", "v(vstore)", "v(pump_en)", "v(level)", "v(xdut.gate_div)", "v(noise)", "v(ref_noise)",
           "v(pred)", "v(fall)")
# the ramp starts this far under the lower predicted trip, tops this far over the higher and ends this far under
# the falling one
SPAN_V = 0.1
SPAN_TOLERANCE_V = 1e-6
# the ripple is fitted from this time until the ramp is this far under the predicted rising trip
SETTLE_S = 20e-6
RIPPLE_CLEAR_V = 0.03
# the noise density is read from means over blocks much longer than the source's hold time
BLOCK_S = 4e-6


def read_trace(path):
    rows = read_sweep(path, COLUMNS)
    times = [row["time"] for row in rows]
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise SweepError(f"{path}: time goes back")
    if times[-1] <= times[0]:
        raise SweepError(f"{path}: no time passes")
    return rows


def check_span(rows, path):
    """The ramp must start, top and end where the deck puts it, so a cut run fails."""
    pred, fall = rows[0]["v(pred)"], rows[0]["v(fall)"]
    levels = [row["v(level)"] for row in rows]
    wanted = {"start": (levels[0], min(pred, fall) - SPAN_V, 1), "top": (max(levels), max(pred, fall) + SPAN_V, -1),
              "end": (levels[-1], fall - SPAN_V, 1)}
    for name, (value, limit, sense) in wanted.items():
        if sense * (value - limit) > SPAN_TOLERANCE_V:
            raise SweepError(f"{path}: the ramp's {name} is {value:.4f} V, not {limit:.4f} V (a cut run?)")


def levels_high(rows):
    return [row["v(pump_en)"] > row["v(vstore)"] / 2 for row in rows]


def edge_indices(high):
    """Indices i where the level changes between points i - 1 and i."""
    return [i for i in range(1, len(high)) if high[i] != high[i - 1]]


def crossing_edges(high, ends_high):
    """Edges of one crossing; one edge that leaves PUMP_EN on the wrong level is none."""
    count = len(edge_indices(high))
    if count == 1 and high[-1] != ends_high:
        return 0
    return count


def level_at_edge(rows, index):
    """The ramp's level where PUMP_EN meets half of VSTORE between points index - 1 and index."""
    before, after = rows[index - 1], rows[index]
    gap_before = before["v(pump_en)"] - before["v(vstore)"] / 2
    gap_after = after["v(pump_en)"] - after["v(vstore)"] / 2
    share = gap_before / (gap_before - gap_after) if gap_before != gap_after else 1.0
    return before["v(level)"] + share * (after["v(level)"] - before["v(level)"])


def solve(matrix, vector):
    """Gaussian elimination with partial pivoting, for the small normal equations of the fit."""
    size = len(vector)
    rows = [list(matrix[i]) + [vector[i]] for i in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda i: abs(rows[i][column]))
        if rows[pivot][column] == 0:
            raise SweepError("the ripple fit is singular")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for i in range(column + 1, size):
            factor = rows[i][column] / rows[column][column]
            rows[i] = [a - factor * b for a, b in zip(rows[i], rows[column])]
    result = [0.0] * size
    for i in reversed(range(size)):
        result[i] = (rows[i][size] - sum(rows[i][j] * result[j] for j in range(i + 1, size))) / rows[i][i]
    return result


def ripple_vpp(times, values, hertz):
    """Peak-to-peak amplitude at HERTZ, fitted by least squares beside a quadratic drift."""
    if len(times) < 10 or times[-1] - times[0] < 5 / hertz:
        raise SweepError("fewer than five ripple periods to fit")
    start, span = times[0], times[-1] - times[0]
    omega = 2 * math.pi * hertz
    basis = []
    for t in times:
        u = (t - start) / span
        basis.append((1.0, u, u * u, math.sin(omega * t), math.cos(omega * t)))
    normal = [[sum(b[i] * b[j] for b in basis) for j in range(5)] for i in range(5)]
    right = [sum(b[i] * v for b, v in zip(basis, values)) for i in range(5)]
    fit = solve(normal, right)
    return 2 * math.hypot(fit[3], fit[4])


def block_means(times, values, block=BLOCK_S):
    """Means of the trace over whole blocks from the first time point, by the trapezoid rule."""
    means, edge, area = [], times[0] + block, 0.0
    for i in range(1, len(times)):
        t0, v0, t1, v1 = times[i - 1], values[i - 1], times[i], values[i]
        if t1 == t0:
            continue
        while t1 >= edge:
            v_edge = v0 + (v1 - v0) * (edge - t0) / (t1 - t0)
            area += (v0 + v_edge) / 2 * (edge - t0)
            means.append(area / block)
            area, t0, v0, edge = 0.0, edge, v_edge, edge + block
        area += (v0 + v1) / 2 * (t1 - t0)
    return means


def density(times, values, block=BLOCK_S):
    """One-sided white density (V/sqrt(Hz)) from the spread of block means: var = S / (2 T)."""
    means = block_means(times, values, block)
    if len(means) < 20:
        raise SweepError(f"{len(means)} noise blocks, fewer than 20")
    average = sum(means) / len(means)
    variance = sum((m - average) ** 2 for m in means) / (len(means) - 1)
    return math.sqrt(2 * block * variance)


def figures(folder, ripple_hz):
    path = Path(folder) / TRACE
    rows = read_trace(path)
    check_span(rows, path)
    top = max(range(len(rows)), key=lambda i: rows[i]["v(level)"])
    rise, fall = rows[:top + 1], rows[top:]
    high = levels_high(rows)

    rise_edges = edge_indices(high[:top + 1])
    fall_edges = edge_indices(high[top:])
    v_trip = level_at_edge(rise, rise_edges[0]) if rise_edges else rise[-1]["v(level)"]
    v_trip_fall = level_at_edge(fall, fall_edges[0]) if fall_edges else fall[-1]["v(level)"]

    pred = rows[0]["v(pred)"]
    window = [row for row in rise if row["time"] >= SETTLE_S and row["v(level)"] <= pred - RIPPLE_CLEAR_V]
    times = [row["time"] for row in rows]
    return {
        "edges_rise": crossing_edges(high[:top + 1], False),
        "edges_fall": crossing_edges(high[top:], True),
        "v_trip": v_trip,
        "v_trip_fall": v_trip_fall,
        "ripple_gate": ripple_vpp([row["time"] for row in window], [row["v(xdut.gate_div)"] for row in window],
                                  ripple_hz),
        "source_density": density(times, [row["v(noise)"] for row in rows]),
        "ref_density": density(times, [row["v(ref_noise)"] for row in rows]),
    }


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        ripple_hz = float(os.environ["SIGNOFF_RIPPLE_HZ"])
    except (KeyError, ValueError):
        ripple_hz = math.nan
    if not (math.isfinite(ripple_hz) and ripple_hz > 0):
        print("chatter_post: SIGNOFF_RIPPLE_HZ is not set to a positive number", file=sys.stderr)
        return 1
    try:
        result = figures(folder, ripple_hz)
    except SweepError as error:
        print(f"chatter_post: {error}", file=sys.stderr)
        return 1
    print(f"edges = {result['edges_rise']}")
    print(f"edges = {result['edges_fall']}")
    for name, value in result.items():
        print(f"{name} = {value:.7g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
