import math
import struct
from pathlib import Path

from conftest import bench_module

dc_post = bench_module("dc_post")

HEADER = ("v-sweep", "v(vstore)", "v(pump_en)", "v(xdut.tap)", "v(pred)", "v(ratio)")
DIV_TOP = ("v(xdut.x)", "v(xdut.mdiv1_1)")
SPANS = {"dc_coarse_rise.txt": (2.8, 3.3, 0.01), "dc_coarse_fall.txt": (3.3, 2.8, -0.01),
         "dc_low.txt": (1.5, 2.8, 0.05)}
# the vectors of a fine pass: a body node that .nodeset leaves out, parasitic nodes of the extraction and the
# bench's own sources beside the cell's nodes
BODY = "v(m.xdut.x0.msky130_fd_pr__nfet_g5v0d10v5#body)"
PARASITIC = tuple(f"v(xdut.net_{index}_18_74_045)" for index in range(40))
RAW = ("v(v-sweep)", BODY, "v(xdut.x)", *PARASITIC, "v(vstore)", "v(pump_en)", "v(xdut.tap)", "v(pred)",
       "v(ratio)", "v(vref)")
RATIO = 0.4
PREDICTED = 3.0
TRIP_RISE = 3.00025
TRIP_FALL = 2.94275
# x follows VSTORE/2 over mdiv1_1, which gives V_DS = 0.9 V at the 2.8 V ends
DIV_SOURCE = 0.5
FALLBACK = ("Note: Starting dynamic gmin stepping", "Note: Starting true gmin stepping",
            "Note: Starting source stepping", "Note: Transient op started")
STEP = dc_post.STEP_V
X_HIGH_OFFSET = 0.2
X_LOW = 0.7


def grid(start, stop, step):
    """The points of 'dc vs START STOP STEP'."""
    count = math.floor((stop - start) / step + 1e-6)
    return [start + index * step for index in range(count + 1)]


def row_line(values):
    return "".join(f"{value: .10e} " for value in values)


def branch(vstore, high):
    """PUMP_EN and x on the high or the low branch. The low branch sits at a quarter of the step, which puts every
    crossing of a pass in the middle of the grid cell that holds its jump."""
    return (vstore, vstore - X_HIGH_OFFSET) if high else (STEP / 4, X_LOW)


def write_pass(path, points, jumps=(), pred=PREDICTED, dips=None, div_top=False):
    """One wrdata file along POINTS, as (VSTORE, PUMP_EN) rows, changing branch at each of JUMPS."""
    rising = points[-1] > points[0]
    low = abs(points[1] - points[0]) / 2
    header = HEADER + DIV_TOP if div_top else HEADER
    lines, rows = ["".join(f" {name:<17}" for name in header)], []
    for vstore in points:
        passed = sum(vstore > jump if rising else vstore < jump for jump in jumps)
        high = (passed % 2 == 0) == rising
        pump_en = (dips or {}).get(round(vstore, 6), 1.0) * vstore if high else low
        rows.append((vstore, pump_en))
        values = (vstore, vstore, pump_en, RATIO * vstore, pred, RATIO)
        lines.append(row_line(values + (vstore / 2, DIV_SOURCE) if div_top else values))
    path.write_text("\n".join(lines) + "\n")
    return rows


def write_raw(path, names, rows):
    """A binary rawfile of real vectors, as ngspice writes one."""
    header = ["Title: * dc", "Date: Thu Dec 24 10:12:28  2026", "Plotname: DC transfer characteristic",
              "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    values = [row[name] for row in rows for name in names]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + struct.pack(f"<{len(values)}d", *values))


def fine_pass(sense, start, jump, pred=PREDICTED, stop=None):
    """The rows of one fine pass from START, which stops at its first point past JUMP as the deck's stop does."""
    rising = sense == "rise"
    end = stop if stop is not None else (3.3 if rising else 2.8)
    rows = []
    for vstore in grid(start, end, STEP if rising else -STEP):
        past = jump is not None and (vstore > jump if rising else vstore < jump)
        pump_en, x = branch(vstore, past != rising)
        row = {name: 0.0 for name in RAW}
        row.update({"v(v-sweep)": vstore, "v(vstore)": vstore, "v(pump_en)": pump_en, "v(xdut.x)": x,
                    "v(xdut.tap)": RATIO * vstore, "v(pred)": pred, "v(ratio)": RATIO, "v(vref)": 1.2,
                    BODY: 0.1})
        row.update({name: 0.01 * index + vstore / 10 for index, name in enumerate(PARASITIC)})
        rows.append(row)
        if past:
            break
    return rows


def hold_rows(sense, point, jump, kind="ramp", value=None):
    """The rows of one hold from POINT, a row of the pass, as benches/dc_hold.sp writes them.

    KIND "ramp": no edge in the hold, an edge on the ramps at VSTORE = VALUE (none where VALUE is None).
    "hold": an edge in the hold at time VALUE. "start": x at t = 0 lies VALUE from the point's, and the ramp gives
    the edge halfway to JUMP.
    "side": PUMP_EN starts on the far branch, and the run stops at once.
    """
    rising = sense == "rise"
    sign = 1 if rising else -1
    vstore = point["v(vstore)"]
    points = dc_post.source_points(sense, vstore, jump + sign * (dc_post.PAST_V + dc_post.WALK_V))

    def source(time):
        for (start, low), (end, high) in zip(points, points[1:]):
            if time <= end:
                return low + (high - low) * (time - start) / (end - start)
        return points[-1][1]

    def row(time, high):
        source_v = source(time)
        pump_en, x = branch(source_v, high)
        return {"time": time, "v(vstore)": source_v, "v(pump_en)": pump_en, "v(xdut.x)": x}

    start_high = point["v(pump_en)"] > vstore / 2
    if kind == "start":
        kind, offset, value = "ramp", value, (vstore + jump) / 2
    else:
        offset = 0.0
    if kind == "side":
        return [row(0.0, not start_high)]
    rows, time = [], 0.0
    while time <= dc_post.END_S + 1e-12:
        flipped = ((kind == "hold" and time >= value) or
                   (kind == "ramp" and value is not None and sign * (source(time) - value) >= 0))
        rows.append(row(time, start_high != flipped))
        if flipped:
            break
        time = round(time + 5e-5, 9)
    first = dict(rows[0], **{"v(pump_en)": point["v(pump_en)"], "v(xdut.x)": point["v(xdut.x)"]})
    first["v(xdut.x)"] += offset
    rows[0] = first
    return rows


def write_hold(path, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = ["".join(f" {name:<17}" for name in dc_post.HOLD_COLUMNS)]
    lines += [row_line(row[name] for name in dc_post.HOLD_COLUMNS) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def first_past(rows, rising):
    """Index of the first point on the far branch, as the deck's loops find it."""
    return next((index for index, (vstore, pump_en) in enumerate(rows)
                 if index and (pump_en < vstore / 2) == rising), None)


def section(name, notes):
    return [f"dc: {name} begins", "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", *notes,
            f"dc: {name} ends"]


def write_bench(folder, rise=TRIP_RISE, fall=TRIP_FALL, jumps=None, notes=None, dips=None, pred=PREDICTED,
                holds=None, write_holds=True):
    """The files of benches/dc.py for PUMP_EN dropping at RISE on the way up and rising at FALL on the way down.

    JUMPS replaces the jumps of single passes, as in {"rise": 2.9952} or {"coarse_rise": ()}, where None leaves a
    fine pass without a jump. NOTES puts log lines into the sections, as in {"rise pass": [FALLBACK[0]]}. HOLDS
    gives each direction its holds, one (kind, value) a point back, as hold_rows takes them; by default one hold
    whose ramp gives the edge at the jump.
    """
    jumps = {"coarse_rise": (rise,), "rise": rise, "coarse_fall": (fall,), "fall": fall} | (jumps or {})
    holds = holds or {}
    folder.mkdir(parents=True, exist_ok=True)

    # COARSE PASSES AND LOW RANGE
    coarse_rise = write_pass(folder / "dc_coarse_rise.txt", grid(*SPANS["dc_coarse_rise.txt"]),
                             jumps["coarse_rise"], pred, dips, div_top=True)
    coarse_fall = write_pass(folder / "dc_coarse_fall.txt", grid(*SPANS["dc_coarse_fall.txt"]),
                             jumps["coarse_fall"], pred, div_top=True)
    write_pass(folder / "dc_low.txt", grid(*SPANS["dc_low.txt"]), (), pred, dips)
    rise_index, fall_index = first_past(coarse_rise, True), first_past(coarse_fall, False)

    # FINE PASSES AND HOLDS
    log, notes = ["Circuit: * run at tt, 3 v, 27 c"], notes or {}
    if rise_index and fall_index:
        rise_past, fall_past = coarse_rise[rise_index][0], coarse_fall[fall_index][0]
        passes = {"fall": fine_pass("fall", rise_past + 0.005, jumps["fall"], pred)}
        last = passes["fall"][-1]
        fall_next = last["v(vstore)"] if last["v(pump_en)"] > last["v(vstore)"] / 2 else fall_past
        passes["rise"] = fine_pass("rise", fall_next - 0.005, jumps["rise"], pred)
        for sense, rows in passes.items():
            log += section(f"{sense} pass", notes.get(f"{sense} pass", ()))
            write_raw(folder / dc_post.PASS.format(sense=sense), RAW, rows)
            index = dc_post.jump_index(sense, rows)
            if index is None or not write_holds:
                continue
            jump = rows[index + 1]["v(vstore)"]
            for back, (kind, value) in enumerate(holds.get(sense, [("ramp", jumps[sense])])):
                write_hold(folder / dc_post.HOLD.format(sense=sense, back=back) / dc_post.HOLD_FILE,
                           hold_rows(sense, rows[index - back], jump, kind, value))
    (folder / "run.log").write_text("\n".join(log) + "\n")
    return folder


def edit_row(path, vstore, column, value):
    """Set COLUMN to VALUE in the row of PATH at VSTORE."""
    lines = path.read_text().splitlines()
    index = lines[0].split().index(column)
    for number, line in enumerate(lines[1:], start=1):
        values = [float(word) for word in line.split()]
        if abs(values[1] - vstore) < 1e-9:
            values[index] = value
            lines[number] = row_line(values)
    path.write_text("\n".join(lines) + "\n")


def hold_files(folder):
    return sorted(str(path.relative_to(folder)) for path in Path(folder).glob("hold_*/*/" + dc_post.HOLD_FILE))
