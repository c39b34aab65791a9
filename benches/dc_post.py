import math
import os
import re
import struct
import sys
from pathlib import Path

COLUMNS = ("v(vstore)", "v(pump_en)", "v(xdut.tap)", "v(pred)", "v(ratio)")
COARSE = {"rise": "dc_coarse_rise.txt", "fall": "dc_coarse_fall.txt"}
# drain and source of the top M_div device
DIV_TOP = ("v(xdut.x)", "v(xdut.mdiv1_1)")
LOW = "dc_low.txt"
SPANS = {"dc_coarse_rise.txt": (2.8, 3.3), "dc_coarse_fall.txt": (3.3, 2.8), "dc_low.txt": (1.5, 2.8)}
SPAN_TOLERANCE_V = 1e-6
LOG = "run.log"
# the sweeps' ends, which fail the trip and hysteresis rows
FAILING = {"rise": 3.3, "fall": 2.8}
TAP_CHECK_V = 2.8
BELOW_TRIP_V = 0.05
FALLBACK = re.compile(r"^Note: (Starting (dynamic gmin|true gmin|source) stepping|Transient op started)")

# the fine passes and the holds
PASS = "dc_{sense}.raw"
HOLD = "hold_{sense}/{back}"
HOLD_FILE = "dc_hold.txt"
HOLD_SOURCE = "dc_hold.spice"
HOLD_COLUMNS = ("time", "v(vstore)", "v(pump_en)", "v(xdut.x)")
STEP_V = 0.0005
HOLD_S = 2e-3
RATE_V_PER_S = 1.0
# The ramps pause at every grid point. On a steady 1 V/s ramp the low-pass on the tap delays the edge by 0.05 to
# 0.15 mV, which put the trip a grid step late wherever the fold lay that close under a grid point.
DWELL_S = 1e-3
PAST_V = 0.001
WALK_V = 0.010
BACK_V = 0.010
BACK_STEPS = round(BACK_V / STEP_V)
STAIR_STEPS = round((STEP_V + PAST_V + WALK_V) / STEP_V)
# the end of the transient in benches/dc_hold.sp, which covers the ramps from the farthest point back
END_S = HOLD_S + (BACK_STEPS + STAIR_STEPS) * (STEP_V / RATE_V_PER_S + DWELL_S)
# a value this close to a grid point counts as on it
GRID_TOLERANCE_V = 1e-6
START_X_V = 0.001
# PUMP_EN levels, as shares of VSTORE, that end the hold's transient just after an edge
EDGE_SHARE = {"rise": 0.4, "fall": 0.6}
# nodes that .nodeset sets: the netlist's own, without the models' internal nodes
NODESET = re.compile(r"^v\((xdut\.[^#()]+|pump_en)\)$")
# what rejects a point before the jump
REJECTED = ("start", "hold")


class SweepError(Exception):
    pass


def read_sweep(path, columns=COLUMNS, least=2):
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
    if len(rows) < least:
        raise SweepError(f"{path}: fewer than {least} points")
    return rows


def read_raw(path, columns=("v(vstore)", "v(pump_en)", "v(xdut.x)"), least=2):
    """Every vector of one binary rawfile of real values, as rows keyed by vector name; at least LEAST rows."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path}: missing")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise SweepError(f"{path}: no binary values")
    header = data[:marker].decode("ascii", "replace").splitlines()
    fields = {line.split(":", 1)[0]: line.split(":", 1)[1].strip() for line in header if ":" in line}
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise SweepError(f"{path}: no count of variables or points") from None
    if fields.get("Flags") != "real":
        raise SweepError(f"{path}: values are not real")
    start = header.index("Variables:") + 1 if "Variables:" in header else None
    names = [line.split()[1] for line in header[start:start + count]] if start else []
    if len(names) != count:
        raise SweepError(f"{path}: {len(names)} variable names for {count}")
    missing = [name for name in columns if name not in names]
    if missing:
        raise SweepError(f"{path}: no vector {', '.join(missing)}")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise SweepError(f"{path}: {len(body)} bytes of values for {points} points of {count} vectors")
    values = struct.unpack(f"<{count * points}d", body)
    rows = [dict(zip(names, values[index * count:(index + 1) * count])) for index in range(points)]
    if not all(math.isfinite(value) for value in values):
        raise SweepError(f"{path}: not finite")
    if points < least:
        raise SweepError(f"{path}: fewer than {least} points")
    return names, rows


def read_span(folder, name, columns=COLUMNS):
    """A sweep of fixed span, which must run from its own start to its own end."""
    rows = read_sweep(Path(folder) / name, columns)
    start, end = SPANS[name]
    first, last = rows[0]["v(vstore)"], rows[-1]["v(vstore)"]
    if abs(first - start) > SPAN_TOLERANCE_V or abs(last - end) > SPAN_TOLERANCE_V:
        raise SweepError(f"{name}: runs from {first:.6g} V to {last:.6g} V, not {start} V to {end} V")
    return rows


def crossings(rows, falling, scale="v(vstore)"):
    """Every crossing of PUMP_EN through VSTORE/2 in the given sense, as (SCALE there, index of the row before)."""
    found = []
    for index, (before, after) in enumerate(zip(rows, rows[1:])):
        a = before["v(pump_en)"] - before["v(vstore)"] / 2
        b = after["v(pump_en)"] - after["v(vstore)"] / 2
        if (falling and a > 0 >= b) or (not falling and a < 0 <= b):
            share = a / (a - b)
            found.append((before[scale] + share * (after[scale] - before[scale]), index))
    return found


def every_crossing(rows, scale="v(vstore)"):
    """Crossings of either sense in the rows' order."""
    return sorted(crossings(rows, True, scale) + crossings(rows, False, scale), key=lambda found: found[1])


def value_at(rows, column, vstore):
    for before, after in zip(rows, rows[1:]):
        low, high = sorted((before["v(vstore)"], after["v(vstore)"]))
        if low <= vstore <= high and high > low:
            share = (vstore - before["v(vstore)"]) / (after["v(vstore)"] - before["v(vstore)"])
            return before[column] + share * (after[column] - before[column])
    raise SweepError(f"the sweep does not reach VSTORE = {vstore} V")


def sections(log):
    """Fallback notes between each 'dc: NAME begins' and 'dc: NAME ends' of the log."""
    counts, open_name = {}, None
    for line in log.splitlines():
        line = line.strip()
        marker = re.fullmatch(r"dc: (\w+ \w+) (begins|ends)", line)
        if marker:
            name, edge = marker.groups()
            if edge == "begins":
                if open_name is not None:
                    raise SweepError(f"{LOG}: '{name}' begins inside '{open_name}'")
                open_name, counts[name] = name, 0
            else:
                if open_name != name:
                    raise SweepError(f"{LOG}: '{name}' ends where it did not begin")
                open_name = None
        elif open_name is not None and FALLBACK.match(line):
            counts[open_name] += 1
    if open_name is not None:
        raise SweepError(f"{LOG}: '{open_name}' never ends")
    return counts


def high(row):
    return row["v(pump_en)"] > row["v(vstore)"] / 2


def jump_index(sense, rows):
    """Index of the pass's last row before its jump, or None where it starts on the far branch or has no jump."""
    if high(rows[0]) != (sense == "rise"):
        return None
    found = every_crossing(rows)
    return found[0][1] if found else None


def source_points(sense, vstore, end):
    """(time, VSTORE) corners of the hold at VSTORE and the ramps from there to END, a grid point of the pass."""
    sign = 1 if sense == "rise" else -1
    points, time = [(0.0, vstore), (HOLD_S, vstore)], HOLD_S
    for step in range(1, round(abs(end - vstore) / STEP_V) + 1):
        level = vstore + sign * step * STEP_V
        time += STEP_V / RATE_V_PER_S
        points.append((time, level))
        time += DWELL_S
        points.append((time, level))
    return points


def hold_source(sense, point, jump, names):
    """dc_hold.spice for the hold at POINT, a row of the pass with every vector in NAMES, and the ramps past JUMP."""
    vstore = point["v(vstore)"]
    sign = 1 if sense == "rise" else -1
    points = source_points(sense, vstore, jump + sign * (PAST_V + WALK_V))
    edge = EDGE_SHARE[sense] * vstore
    edge_high, edge_low = (2 * FAILING["rise"], edge) if sense == "rise" else (edge, -1.0)
    words = [f"{time:.10g} {level:.10g}" for time, level in points]
    lines = [f"* generated by benches/dc.py from the {sense} pass's DC point at VSTORE = {vstore:.10g} V",
             "vs vstore 0 pwl(" + " ".join(words[:4])]
    lines += ["+ " + " ".join(words[start:start + 4]) for start in range(4, len(words), 4)]
    lines[-1] += ")"
    lines += [f"vedge_high edge_high 0 {edge_high:.10g}",
              f"vedge_low edge_low 0 {edge_low:.10g}"]
    nodes = [name for name in names if NODESET.match(name)]
    if "v(xdut.x)" not in nodes:
        raise SweepError(f"the {sense} pass has no vector v(xdut.x) to start from")
    lines += [f".nodeset {name}={point[name]:.10g}" for name in nodes]
    return "\n".join(lines) + "\n"


def prove(sense, point, hold):
    """What the hold from POINT shows: 'start' or 'hold' where it rejects the point, else the VSTORE of the ramp's
    edge, or None where the ramps gave none."""
    first = hold[0]
    if abs(first["time"]) > 0 or abs(first["v(vstore)"] - point["v(vstore)"]) > SPAN_TOLERANCE_V:
        raise SweepError(f"the {sense} hold starts at {first['time']:.6g} s and {first['v(vstore)']:.7g} V, "
                         f"not at 0 s and its DC point's {point['v(vstore)']:.7g} V")
    if abs(first["v(xdut.x)"] - point["v(xdut.x)"]) > START_X_V or high(first) != high(point):
        return "start"
    edges = every_crossing(hold, "time")
    if edges and edges[0][0] <= HOLD_S:
        return "hold"
    if not edges:
        if hold[-1]["time"] < END_S * (1 - 1e-6):
            raise SweepError(f"the {sense} hold ends at {hold[-1]['time']:.6g} s without an edge, "
                             f"before {END_S:.6g} s")
        return None
    time, index = edges[0]
    before, after = hold[index], hold[index + 1]
    share = (time - before["time"]) / (after["time"] - before["time"])
    return before["v(vstore)"] + share * (after["v(vstore)"] - before["v(vstore)"])


def grid_steps(sense, start, value):
    """0.5 mV steps from START to the first grid point at or past VALUE, none where VALUE lies before START."""
    sign = 1 if sense == "rise" else -1
    return max(0, math.ceil(sign * (value - start) / STEP_V - GRID_TOLERANCE_V / STEP_V))


def hold_path(folder, sense, back):
    return Path(folder) / HOLD.format(sense=sense, back=back) / HOLD_FILE


def judge(sense, rows, folder):
    """The trip of one direction from its pass and the holds in FOLDER; the trip is None where no hold proves it.

    A hold that rejects its point moves the next one a step back along the pass, up to BACK_V.
    """
    result = {"trip": None, "back": None, "starts": None, "ramp": None, "walk": None}
    index = jump_index(sense, rows)
    if index is None:
        return result
    sign = 1 if sense == "rise" else -1
    past = rows[index + 1]["v(vstore)"] + sign * PAST_V
    result["back"], result["starts"] = 0, 0
    for back in range(min(BACK_STEPS, index) + 1):
        point = rows[index - back]
        verdict = prove(sense, point, read_sweep(hold_path(folder, sense, back), HOLD_COLUMNS, least=1))
        if verdict in REJECTED:
            result["back"] += 1
            result["starts"] += verdict == "start"
            continue
        if verdict is not None:
            result["ramp"] = verdict
            result["walk"] = grid_steps(sense, past, verdict)
            result["trip"] = point["v(vstore)"] + sign * grid_steps(sense, point["v(vstore)"], verdict) * STEP_V
        break
    return result


def figures(folder):
    """The bench's figures from the files in FOLDER."""
    folder = Path(folder)
    coarse = {sense: read_span(folder, name, COLUMNS + DIV_TOP) for sense, name in COARSE.items()}
    low = read_span(folder, LOW)
    found = {sense: crossings(coarse[sense], sense == "rise") for sense in coarse}

    checks, notes = {}, {}
    if found["rise"] and found["fall"]:
        log = folder / LOG
        if not log.is_file():
            raise SweepError(f"{log}: missing")
        counts = sections(log.read_text())
        for sense in ("fall", "rise"):
            name = f"{sense} pass"
            if name not in counts:
                raise SweepError(f"{LOG}: no section '{name}'")
            notes[sense] = counts[name]
            _, rows = read_raw(folder / PASS.format(sense=sense))
            checks[sense] = judge(sense, rows, folder)

    trips = {sense: (checks[sense]["trip"] if sense in checks else None) for sense in ("rise", "fall")}
    trip_rise = trips["rise"] if trips["rise"] is not None else FAILING["rise"]
    trip_fall = trips["fall"] if trips["fall"] is not None else FAILING["fall"]

    # the enable level is read below the coarse jump, which the continuation from 2.8 V finds to 10 mV
    coarse_rise = found["rise"][0][0] if found["rise"] else FAILING["rise"]
    rising = low + coarse["rise"]
    below = [row["v(pump_en)"] / row["v(vstore)"] for row in rising
             if row["v(vstore)"] <= coarse_rise - BELOW_TRIP_V and row["v(vstore)"] > 0]
    en_below = min(below) if below else 0.0
    first = coarse["rise"][0]
    tap_err = value_at(coarse["rise"], "v(xdut.tap)", TAP_CHECK_V) - first["v(ratio)"] * TAP_CHECK_V

    coarse_fall = found["fall"][0][0] if found["fall"] else FAILING["fall"]
    result = {"trip_rise": trip_rise, "trip_fall": trip_fall, "hyst": trip_rise - trip_fall,
              "en_below": en_below, "pred_err": abs(trip_rise - first["v(pred)"]), "tap_err": tap_err,
              "coarse_rise": coarse_rise, "coarse_fall": coarse_fall}
    for sense, check in checks.items():
        for key in ("back", "starts", "ramp", "walk"):
            if check[key] is not None:
                result[f"{sense}_{key}"] = check[key]
        result[f"{sense}_notes"] = notes[sense]

    drain, source = DIV_TOP
    result["div_vds_min"] = min(row[drain] - row[source] for rows in coarse.values() for row in rows)
    return result


def print_figures(script, figures_of, argv):
    """A post script's main: FIGURES_OF the run's folder printed as figures, or exit code 1 on a bad input."""
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        result = figures_of(folder)
    except SweepError as error:
        print(f"{script}: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.7g}")
    return 0


def main(argv):
    return print_figures("dc_post", figures, argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
