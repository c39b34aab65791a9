from conftest import bench_module
from dc_bench import write_raw

iq_post = bench_module("iq_post")

LEVEL = 3.0
# The rising pass steps 1 mV from 10 mV under the level and jumps between 3.005 V and 3.006 V. The falling pass
# comes down to the level in 20 steps from 3.1 V.
RISE_START = 2.99
JUMP = 3.0055
FALL_START = 3.1
# The fine pass's first low point, its last high point 10 uV under it and the band's lowest point 1 mV under it
TRIP = 3.00523
LAST_HIGH = 3.00522
BAND_FLOOR = 3.00423
# a rising pass that jumps 4.5 mV under the level, with its fine pass's trip there
EARLY_JUMP = 2.9955
EARLY_TRIP = 2.99552
# the falling pass rises 50 mV over the level and ends high
FALL_JUMP = 3.05
# x on the high branch lies this far under VSTORE, and on the low branch at this level
X_OFFSET = 0.2
X_LOW = 0.7
# what VSTORE and VREF deliver in each state, in A, and the block's currents from both
STORE = {"high": 1.2e-6, "low": 0.8e-6}
REF = {"high": 0.05e-6, "low": -0.02e-6}
I_HIGH = 1.25e-6
I_LOW = 0.82e-6
# the vectors of the 1 mV passes and of the fine pass, as ngspice writes them beside the cell's nodes
PASS_NAMES = ("v(v-sweep)", "v(vstore)", "v(pump_en)", "v(xdut.x)", "v(xdut.tap)", "v(level)", "v(vref)",
              "i(vs)", "i(vr)")
FINE_NAMES = ("v(v-sweep)", "v(vstore)", "v(pump_en)", "v(xdut.x)", "v(xdut.tap)", "v(edge)", "v(vref)", "i(vs)",
              "i(vr)")


def branch(vstore, high):
    """PUMP_EN and x on the high or the low branch."""
    return (vstore, vstore - X_OFFSET) if high else (0.0, X_LOW)


def dc_row(vstore, high, store=None):
    state = "high" if high else "low"
    pump_en, x = branch(vstore, high)
    return {"v(v-sweep)": vstore, "v(vstore)": vstore, "v(pump_en)": pump_en, "v(xdut.x)": x,
            "v(xdut.tap)": 0.4 * vstore, "v(level)": LEVEL, "v(edge)": 0.4 * vstore, "v(vref)": 1.2,
            "i(vs)": -(STORE[state] if store is None else store), "i(vr)": -REF[state]}


def amount(values, vstore, default=None):
    """The value of VALUES at VSTORE, where VALUES is one value for every point or a dict by VSTORE."""
    if not isinstance(values, dict):
        return default if values is None else values
    return next((value for point, value in values.items() if abs(point - vstore) < 1e-9), default)


# SYNTHETIC PASSES

def rise_pass(jump=JUMP, start=RISE_START):
    """The rising pass in 1 mV steps from START, which stops at its first point past JUMP as the deck's stop does."""
    rows, step = [], 0
    while True:
        vstore = round(start + step * 0.001, 9)
        rows.append(dc_row(vstore, vstore < jump))
        if vstore > jump or vstore >= 3.3:
            return rows
        step += 1


def fall_pass(jump=None):
    """The falling pass in 20 steps from FALL_START to the level, on the low branch until it rises at JUMP."""
    rows = []
    for step in range(21):
        vstore = round(FALL_START + (LEVEL - FALL_START) * step / 20, 9)
        rows.append(dc_row(vstore, jump is not None and vstore < jump))
    return rows


def fine_pass(rise, back=0, trip=TRIP, store=None, moved=None, first=None):
    """The fine pass from the rising pass's DC point BACK points under its start, in 10 uV steps up to TRIP, its
    first low point, or to its end where TRIP is None.

    STORE gives what VSTORE delivers at the points (one value or a dict by VSTORE), MOVED puts single points
    elsewhere and FIRST replaces values of the first point.
    """
    start = iq_post.fine_start(rise, back)
    last = iq_post.jump_index("rise", rise)
    begin = rise[start]["v(vstore)"]
    count = round((rise[last + 1]["v(vstore)"] + iq_post.FINE_PAST_V - begin) / iq_post.FINE_V)
    rows = []
    for step in range(count + 1):
        vstore = round(begin + step * iq_post.FINE_V, 9)
        low = trip is not None and vstore >= trip - 1e-9
        vstore = amount(moved, vstore, vstore)
        rows.append(dc_row(vstore, not low, amount(store, vstore)))
        if low:
            break
    rows[0].update(first or {})
    return rows


# SYNTHETIC HOLDS

def hold_rows(point, edge=False, store=None, middle=None, start=None):
    """The rows of a hold from the DC point POINT, as benches/iq_hold.sp writes them: one every 0.5 ms, or up to
    just after an edge a quarter into the hold where EDGE is set.

    STORE is what VSTORE delivers (by default what it delivers at the DC point) and MIDDLE what it delivers 1 ms in.
    START replaces values of the first row. A first row with PUMP_EN on the far side ends the run at once, as the
    deck's stop does.
    """
    high = iq_post.high(point)
    vstore = point["v(vstore)"]
    delivered = -point["i(vs)"] if store is None else store

    def row(time, on_branch, store_now):
        pump_en, x = branch(vstore, high == on_branch)
        return {"time": time, "v(vstore)": vstore, "v(pump_en)": pump_en, "i(vs)": -store_now,
                "i(vr)": point["i(vr)"], "v(xdut.x)": x}

    first = dict(row(0.0, True, delivered), **(start or {}))
    if iq_post.high(first) != high:
        return [first]
    if edge:
        return [first, row(iq_post.HOLD_S / 4, False, delivered)]
    times = [iq_post.HOLD_S * quarter / 4 for quarter in range(1, 5)]
    return [first] + [row(time, True, amount(middle, vstore, delivered) if quarter == 2 else delivered)
                      for quarter, time in enumerate(times, start=1)]


def write_hold(path, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = ["".join(f" {name:<17}" for name in iq_post.HOLD_COLUMNS)]
    lines += ["".join(f" {row[name]: .16e}" for name in iq_post.HOLD_COLUMNS) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# A WHOLE RUN

def write_run(folder, rise=None, fall=None, fines=None, high=None, low=None, band=None, rest=None):
    """The files that benches/iq.py leaves in FOLDER, run by run as it decides.

    FINES gives the fine pass of each step back (by default one that starts on its point). HIGH and LOW give the
    keywords of hold_rows for each state's hold at the level. BAND gives them for holds of band points by VSTORE,
    and REST for every other point of the band.
    """
    rise = rise or rise_pass()
    fall = fall or fall_pass()
    folder.mkdir(parents=True, exist_ok=True)
    write_raw(folder / iq_post.RISE, PASS_NAMES, rise)
    write_raw(folder / iq_post.FALL, PASS_NAMES, fall)

    # STATES AT THE LEVEL
    for name, rows, keywords in (("high", rise, high), ("low", fall, low)):
        point = iq_post.level_point(rows, name)
        if point is not None:
            write_hold(folder / iq_post.HOLDS[name] / iq_post.HOLD_FILE, hold_rows(point, **(keywords or {})))

    # FINE PASS
    fines = fines if fines is not None else [fine_pass(rise)]
    accepted = None
    for back, fine in enumerate(fines):
        run = folder / iq_post.FINE.format(back=back)
        run.mkdir(parents=True, exist_ok=True)
        write_raw(run / iq_post.FINE_FILE, FINE_NAMES, fine)
        if iq_post.starts_on(rise[iq_post.fine_start(rise, back)], fine[0]):
            accepted = fine
            break

    # BAND
    found = iq_post.band_points(accepted) if accepted else None
    if found is not None:
        def hold_of(offset, point):
            held = hold_rows(point, **amount(band, point["v(vstore)"], rest or {}))
            write_hold(folder / iq_post.HOLDS["band"].format(offset=offset) / iq_post.HOLD_FILE, held)
            return iq_post.judge(point, held)

        # benches/iq.py stops at a hold that judge refuses, and so does the search here
        try:
            iq_post.band_search(found[1], hold_of)
        except iq_post.SweepError:
            pass
    return folder
