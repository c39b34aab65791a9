import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from dc_post import SweepError, print_figures, read_sweep  # noqa: E402

SEARCH = {"rise": "delay_search_rise.txt", "fall": "delay_search_fall.txt"}
STEP = {"rise": "delay_rise.txt", "fall": "delay_fall.txt"}
RAMP = {"rise": "delay_ramp_rise.txt", "fall": "delay_ramp_fall.txt"}
SEARCH_COLUMNS = ("v-sweep", "v(pump_en)")
COLUMNS = ("time", "v(vstore)", "v(pump_en)", "v(trip)")
# how long each step is watched in benches/delay.sp, and how far each ramp runs past its dc trip
WATCH_S = 200e-6
RAMP_PAST_V = 0.1
# ngspice puts values into its commands with six significant digits, so the deck's levels lie within this of
# the search's trips
TOLERANCE_V = 1e-5
# no edge within the watch reports the watch itself, which fails the delay row
FAILING_S = WATCH_S


def high(row):
    return row["v(pump_en)"] > row["v(vstore)"] / 2


def search_high(row):
    # A point that fails gmin and source stepping can come back with VSTORE at 0 V, so the sweep's own value
    # stands for it
    return row["v(pump_en)"] > row["v-sweep"] / 2


def search_trip(rows, sense):
    """The middle of the first step of the search past its jump, or None without a jump."""
    wanted_high = sense == "fall"
    for before, after in zip(rows, rows[1:]):
        if search_high(after) == wanted_high:
            return (before["v-sweep"] + after["v-sweep"]) / 2
    return None


def read_search(folder, sense):
    rows = read_sweep(folder / SEARCH[sense], SEARCH_COLUMNS)
    steps = [later["v-sweep"] - earlier["v-sweep"] for earlier, later in zip(rows, rows[1:])]
    if any((step <= 0) if sense == "rise" else (step >= 0) for step in steps):
        raise SweepError(f"{SEARCH[sense]}: VSTORE does not move {'up' if sense == 'rise' else 'down'} throughout")
    if search_high(rows[0]) != (sense == "rise"):
        raise SweepError(f"{SEARCH[sense]}: the search starts with PUMP_EN on the wrong level")
    return search_trip(rows, sense)


def read_trace(path, trip):
    rows = read_sweep(path, COLUMNS)
    times = [row["time"] for row in rows]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise SweepError(f"{path}: time does not move forward")
    if any(abs(row["v(trip)"] - trip) > TOLERANCE_V for row in rows):
        raise SweepError(f"{path}: the trace is set around {rows[0]['v(trip)']:.6f} V, not the search's "
                         f"{trip:.6f} V")
    return rows


def crossing(before, after, gap):
    """Share of the way from BEFORE to AFTER where GAP passes zero."""
    first, second = gap(before), gap(after)
    return first / (first - second) if first != second else 1.0


def between(before, after, share, name):
    return before[name] + share * (after[name] - before[name])


def edges(rows):
    """Indices i where PUMP_EN changes level between points i - 1 and i."""
    return [i for i in range(1, len(rows)) if high(rows[i]) != high(rows[i - 1])]


def step_delay(rows, sense, path):
    """Time from VSTORE passing the trip in its step to the first PUMP_EN edge after it, and the edges."""
    trip = rows[0]["v(trip)"]
    sign = 1 if sense == "rise" else -1
    near, past = rows[0]["v(vstore)"], rows[-1]["v(vstore)"]
    if sign * (trip - near) <= 0 or sign * (past - trip) <= 0:
        raise SweepError(f"{path}: the step runs from {near:.4f} V to {past:.4f} V, not across {trip:.4f} V")
    if abs((trip - near) - (past - trip)) > TOLERANCE_V:
        raise SweepError(f"{path}: the step is not centred on the trip ({near:.4f} V, {trip:.4f} V, {past:.4f} V)")
    middle = next((i for i in range(1, len(rows)) if sign * (rows[i]["v(vstore)"] - trip) >= 0), None)
    if middle is None:
        raise SweepError(f"{path}: VSTORE never reaches the trip")
    share = crossing(rows[middle - 1], rows[middle], lambda row: row["v(vstore)"] - trip)
    t_middle = between(rows[middle - 1], rows[middle], share, "time")
    if rows[-1]["time"] - t_middle < WATCH_S * (1 - 1e-6):
        raise SweepError(f"{path}: the trace ends {rows[-1]['time'] - t_middle:.4g} s after the step, short of "
                         f"{WATCH_S:g} s (a cut run?)")
    found = edges(rows)
    early = [i for i in found if i < middle]
    late = [i for i in found if i >= middle]
    result = {"edges": len(late), "early": len(early), "overdrive": abs(past - trip)}
    if early or high(rows[0]) != (sense == "rise") or not late:
        return dict(result, delay=FAILING_S)
    first = late[0]
    share = crossing(rows[first - 1], rows[first], lambda row: row["v(pump_en)"] - row["v(vstore)"] / 2)
    return dict(result, delay=between(rows[first - 1], rows[first], share, "time") - t_middle)


def ramp_trip(rows, sense, path):
    """VSTORE where PUMP_EN first leaves the level it starts the ramp on, or the ramp's end without an edge."""
    trip = rows[0]["v(trip)"]
    end = rows[-1]["v(vstore)"]
    wanted = trip + RAMP_PAST_V if sense == "rise" else trip - RAMP_PAST_V
    if abs(end - wanted) > TOLERANCE_V:
        raise SweepError(f"{path}: the ramp ends at {end:.4f} V, not {wanted:.4f} V (a cut run?)")
    if high(rows[0]) != (sense == "rise"):
        return end
    found = edges(rows)
    if not found:
        return end
    first = found[0]
    share = crossing(rows[first - 1], rows[first], lambda row: row["v(pump_en)"] - row["v(vstore)"] / 2)
    return between(rows[first - 1], rows[first], share, "v(vstore)")


def figures(folder):
    folder = Path(folder)
    trips = {sense: read_search(folder, sense) for sense in SEARCH}
    if None in trips.values():
        return {"t_delay": FAILING_S}
    result = {"dc_rise": trips["rise"], "dc_fall": trips["fall"]}
    for sense in STEP:
        path = folder / STEP[sense]
        found = step_delay(read_trace(path, trips[sense]), sense, path)
        result[f"t_{sense}"] = found["delay"]
        result[f"edges_{sense}"] = found["edges"]
        result[f"early_{sense}"] = found["early"]
        result[f"overdrive_{sense}"] = found["overdrive"]
    result["t_delay"] = max(result["t_rise"], result["t_fall"])
    for sense in RAMP:
        path = folder / RAMP[sense]
        result[f"ramp_{sense}"] = ramp_trip(read_trace(path, trips[sense]), sense, path)
    result["window"] = result["ramp_rise"] - result["ramp_fall"]
    return result


def main(argv):
    return print_figures("delay_post", figures, argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
