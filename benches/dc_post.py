"""Trip points, hysteresis and enable level from the passes that benches/dc.sp writes, judged by continuation.

Each direction has a 0.5 mV pass through its jump (a), a 0.35 mV pass that confirms it (b) and a rerun of pass a
up to its last point before the jump. A pass's jump is its first crossing, and the pass must end on the other
branch. The two jumps must lie within CONFIRM_V, and the rerun's fallback notes in the log beyond those of its start
point alone must be none. A trip that fails either test, or has no jump, reads as the failing value of its
direction, the end of the coarse sweep. div_vds_min is the least V_DS of the top M_div device, x less mdiv1_1, over
every row of both coarse passes, which must carry both nodes.
"""

import math
import os
import re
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
CONFIRM_V = 0.001
TAP_CHECK_V = 2.8
BELOW_TRIP_V = 0.05
FALLBACK = re.compile(r"^Note: (Starting (dynamic gmin|true gmin|source) stepping|Transient op started)")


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


def read_span(folder, name, columns=COLUMNS):
    """A sweep of fixed span, which must run from its own start to its own end."""
    rows = read_sweep(Path(folder) / name, columns)
    start, end = SPANS[name]
    first, last = rows[0]["v(vstore)"], rows[-1]["v(vstore)"]
    if abs(first - start) > SPAN_TOLERANCE_V or abs(last - end) > SPAN_TOLERANCE_V:
        raise SweepError(f"{name}: runs from {first:.6g} V to {last:.6g} V, not {start} V to {end} V")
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


def every_crossing(rows):
    """Crossings of either sense in sweep order."""
    return sorted(crossings(rows, True) + crossings(rows, False), key=lambda found: found[1])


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


def judge(sense, a, b, rerun, notes):
    """The trip of one direction and its checks; the trip is None where a check fails."""
    found_a, found_b = every_crossing(a), every_crossing(b)
    result = {"gap": None, "notes": None, "trip": None}
    # a pass that starts on the far branch, or ends on the branch it started from, has no jump
    high = sense == "rise"
    if any((rows[0]["v(pump_en)"] > rows[0]["v(vstore)"] / 2) != high for rows in (a, b)):
        return result
    if len(found_a) % 2 == 0 or len(found_b) % 2 == 0:
        return result
    # the first crossing ends the continuation; a point past it may still return to the first branch
    (jump_a, index), (jump_b, _) = found_a[0], found_b[0]
    result["gap"] = abs(jump_a - jump_b)

    # the rerun must be pass a from its start to its last point before the jump
    last = a[index]["v(vstore)"]
    if (abs(rerun[0]["v(vstore)"] - a[0]["v(vstore)"]) > SPAN_TOLERANCE_V
            or abs(rerun[-1]["v(vstore)"] - last) > SPAN_TOLERANCE_V):
        raise SweepError(f"the {sense} rerun runs from {rerun[0]['v(vstore)']:.6g} V to {rerun[-1]['v(vstore)']:.6g} V, "
                         f"not pass a's {a[0]['v(vstore)']:.6g} V to {last:.6g} V")
    for name in (f"{sense} start", f"{sense} rerun"):
        if name not in notes:
            raise SweepError(f"{LOG}: no section '{name}'")
    result["notes"] = notes[f"{sense} rerun"] - notes[f"{sense} start"]
    if result["gap"] <= CONFIRM_V and result["notes"] == 0:
        result["trip"] = jump_a
    return result


def figures(folder):
    """The bench's figures from the files in FOLDER."""
    folder = Path(folder)
    coarse = {sense: read_span(folder, name, COLUMNS + DIV_TOP) for sense, name in COARSE.items()}
    low = read_span(folder, LOW)
    found = {sense: crossings(coarse[sense], sense == "rise") for sense in coarse}

    checks = {}
    if found["rise"] and found["fall"]:
        log = folder / LOG
        if not log.is_file():
            raise SweepError(f"{log}: missing")
        notes = sections(log.read_text())
        for sense in ("fall", "rise"):
            a = read_sweep(folder / f"dc_{sense}_a.txt")
            if not every_crossing(a):
                checks[sense] = {"gap": None, "notes": None, "trip": None}
                continue
            b = read_sweep(folder / f"dc_{sense}_b.txt")
            rerun = read_sweep(folder / f"dc_{sense}_rerun.txt")
            checks[sense] = judge(sense, a, b, rerun, notes)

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
        if check["gap"] is not None:
            result[f"{sense}_gap"] = check["gap"]
        if check["notes"] is not None:
            result[f"{sense}_notes"] = check["notes"]

    drain, source = DIV_TOP
    result["div_vds_min"] = min(row[drain] - row[source] for rows in coarse.values() for row in rows)
    return result


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        result = figures(folder)
    except SweepError as error:
        print(f"dc_post: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.7g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
