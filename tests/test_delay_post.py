import itertools
import re
import tomllib

import pytest
from conftest import ROOT, bench_module, passes, run_post, with_word, without_column, without_last_value

HEADER = ("time", "v(vstore)", "v(pump_en)", "v(trip)")
SEARCH_HEADER = ("v-sweep", "v(vstore)", "v(pump_en)", "v(trip)")
SEARCH_LOW = 2.85
SEARCH_STEP = 0.01
TRIP_RISE = 3.005
TRIP_FALL = 2.945
OVERDRIVE = 0.05
STEP_TIME = 100e-9
WATCH = 200e-6
RATE = 1000.0
RAMP_HIGH = 3.3
RAMP_HOLD = 10e-3
# Each step starts its trace at 0.1 ms and settles 2 ms, so VSTORE passes the trip at 2.10005 ms
START = 0.1e-3
MIDDLE = START + 2e-3 + STEP_TIME / 2
# A low PUMP_EN sits at LOW_V on the ramps and the rows either side of a ramp's edge lie LOW_V from it, which puts
# the interpolated edge on its level exactly
LOW_V = 0.001
RISE_DELAY = 3e-6
FALL_DELAY = 7e-6
RAMP_RISE = 3.004
RAMP_FALL = 2.947


@pytest.fixture(scope="module")
def delay_post():
    return bench_module("delay_post")


@pytest.fixture(scope="module")
def limit():
    rows = tomllib.loads((ROOT / "signoff" / "kontrip_sky130.limits.toml").read_text())["spec"]
    return next(row for row in rows if row["figure"] == "delay.t_delay")


# SYNTHETIC FILES

def write_rows(path, rows, header=HEADER):
    lines = [" ".join(f"{name:<17}" for name in header).rstrip()]
    lines += [" ".join(f"{value: .10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def search_rows(sense, jump, failed=None):
    """The search from 2.85 V to 3.1 V in 10 mV, up or down, PUMP_EN leaving its start level past JUMP.

    PUMP_EN is the level while high and LOW_V while low. The point at FAILED comes back with VSTORE at 0 V.
    """
    levels = [round(SEARCH_LOW + SEARCH_STEP * index, 6) for index in range(26)]
    rise = sense == "rise"
    rows = []
    for level in (levels if rise else levels[::-1]):
        past = jump is not None and (level > jump if rise else level < jump)
        pump_en = level if past != rise else LOW_V
        rows.append((level, 0.0 if level == failed else level, pump_en, 0.0))
    return rows


def step_rows(sense, trip, delays, high=None, shift=0.0, watch=WATCH + STEP_TIME / 2):
    """A step from OVERDRIVE before TRIP to OVERDRIVE + SHIFT past it, PUMP_EN changing level at each of DELAYS
    after VSTORE passes the trip.

    PUMP_EN starts high on the rising step unless HIGH says otherwise, sits at VSTORE while high and 0 V while low,
    and gets a row 10 ns either side of each edge. The trace ends WATCH after the middle of the step.
    """
    sign = 1 if sense == "rise" else -1
    near, past = trip - sign * OVERDRIVE, trip + sign * (OVERDRIVE + shift)
    high = sense == "rise" if high is None else high
    toggles = sorted(MIDDLE + delay for delay in delays)
    step, end = MIDDLE - STEP_TIME / 2, MIDDLE + watch
    times = {START, START + 1e-3, step, step + STEP_TIME, end}
    times |= {toggle + side for toggle in toggles for side in (-10e-9, 10e-9)}
    rows = []
    for time in sorted(time for time in times if time <= end):
        vstore = near + (past - near) * min(max((time - step) / STEP_TIME, 0.0), 1.0)
        on = high == (sum(time > toggle for toggle in toggles) % 2 == 0)
        rows.append((time, vstore, vstore if on else 0.0, trip))
    return rows


def ramp_rows(sense, trip, edges, high=None, shift=0.0):
    """A 1 V/ms ramp up from the search's low end, or down from 3.3 V after the 10 ms hold, to 100 mV + SHIFT past
    TRIP, PUMP_EN changing level at each of EDGES, given as VSTORE."""
    sign = 1 if sense == "rise" else -1
    start = SEARCH_LOW if sense == "rise" else RAMP_HIGH
    end = trip + sign * 0.1 + shift
    high = sense == "rise" if high is None else high
    grid = [start + sign * 0.01 * index for index in range(round(abs(end - start) / 0.01))] + [end]
    levels = [v for v in grid if all(abs(v - edge) > 2 * LOW_V for edge in edges)]
    levels += [edge + side for edge in edges for side in (-LOW_V, LOW_V)]
    rows = []
    for v in sorted(levels, key=lambda v: sign * v):
        on = high == (sum(sign * (v - edge) > 0 for edge in edges) % 2 == 0)
        time = v / RATE if sense == "rise" else RAMP_HOLD + (RAMP_HIGH - v) / RATE
        rows.append((time, v, v if on else LOW_V, trip))
    return rows


def write_bench(folder, rise=(RISE_DELAY,), fall=(FALL_DELAY,), ramp_rise=(RAMP_RISE,), ramp_fall=(RAMP_FALL,)):
    write_rows(folder / "delay_search_rise.txt", search_rows("rise", TRIP_RISE), SEARCH_HEADER)
    write_rows(folder / "delay_search_fall.txt", search_rows("fall", TRIP_FALL), SEARCH_HEADER)
    write_rows(folder / "delay_rise.txt", step_rows("rise", TRIP_RISE, rise))
    write_rows(folder / "delay_fall.txt", step_rows("fall", TRIP_FALL, fall))
    write_rows(folder / "delay_ramp_rise.txt", ramp_rows("rise", TRIP_RISE, ramp_rise))
    write_rows(folder / "delay_ramp_fall.txt", ramp_rows("fall", TRIP_FALL, ramp_fall))
    return folder


def keyed(rows):
    """Rows as read_sweep gives them."""
    return [dict(zip(HEADER, row)) for row in rows]


def trip(sense):
    return TRIP_RISE if sense == "rise" else TRIP_FALL


# DECK AND POST AGREE

def test_deck_writes_what_post_reads(delay_post):
    deck = (ROOT / "benches" / "delay.sp").read_text()
    written = re.findall(r"^\s*wrdata (\S+) \$columns$", deck, re.M)
    assert sorted(written) == sorted([*delay_post.SEARCH.values(), *delay_post.STEP.values(),
                                      *delay_post.RAMP.values()])
    columns = re.search(r'^set columns = "(.*)"$', deck, re.M).group(1).split()
    assert columns == list(delay_post.COLUMNS[1:]) == list(HEADER[1:])
    assert delay_post.SEARCH_COLUMNS[1] in columns
    assert float(re.search(r"\bwatch=(\d+)u\b", deck).group(1)) * 1e-6 == pytest.approx(delay_post.WATCH_S)
    assert float(re.search(r"\bramp_past=(\S+)", deck).group(1)) == delay_post.RAMP_PAST_V


# NORMAL CASE

def test_normal_case(delay_post, capsys, tmp_path):
    code, result, err = run_post(delay_post, write_bench(tmp_path), capsys)
    assert (code, err) == (0, "")
    assert list(result) == ["dc_rise", "dc_fall", "t_rise", "edges_rise", "early_rise", "overdrive_rise", "t_fall",
                            "edges_fall", "early_fall", "overdrive_fall", "t_delay", "ramp_rise", "ramp_fall",
                            "window"]
    assert result["dc_rise"] == pytest.approx(3.005, abs=1e-9)
    assert result["dc_fall"] == pytest.approx(2.945, abs=1e-9)
    assert result["t_rise"] == pytest.approx(3e-6, abs=1e-10)
    assert result["t_fall"] == pytest.approx(7e-6, abs=1e-10)
    assert result["t_delay"] == pytest.approx(7e-6, abs=1e-10)
    assert (result["edges_rise"], result["edges_fall"], result["early_rise"], result["early_fall"]) == (1, 1, 0, 0)
    assert result["overdrive_rise"] == pytest.approx(0.05, abs=1e-9)
    assert result["overdrive_fall"] == pytest.approx(0.05, abs=1e-9)
    assert result["ramp_rise"] == pytest.approx(3.004, abs=1e-9)
    assert result["ramp_fall"] == pytest.approx(2.947, abs=1e-9)
    assert result["window"] == pytest.approx(0.057, abs=1e-9)


@pytest.mark.parametrize("rise, fall, slower", [(9e-6, 2e-6, "t_rise"), (1.5e-6, 4e-6, "t_fall")],
                         ids=["rise_slower", "fall_slower"])
def test_t_delay_is_the_slower_step(delay_post, capsys, tmp_path, rise, fall, slower):
    code, result, _ = run_post(delay_post, write_bench(tmp_path, rise=(rise,), fall=(fall,)), capsys)
    assert code == 0
    assert result["t_rise"] == pytest.approx(rise, abs=1e-10)
    assert result["t_fall"] == pytest.approx(fall, abs=1e-10)
    assert result["t_delay"] == result[slower]


def test_first_edge_after_the_step_counts(delay_post, capsys, tmp_path):
    folder = write_bench(tmp_path, rise=(2e-6, 4e-6, 6e-6), fall=(5e-6, 50e-6, 60e-6, 70e-6))
    code, result, _ = run_post(delay_post, folder, capsys)
    assert code == 0
    assert result["t_rise"] == pytest.approx(2e-6, abs=1e-10)
    assert result["t_fall"] == pytest.approx(5e-6, abs=1e-10)
    assert (result["edges_rise"], result["edges_fall"]) == (3, 4)


@pytest.mark.parametrize("ramp_rise, ramp_fall, window", [
    ((3.012,), (2.936,), 0.076),
    ((2.991, 3.021, 3.031), (2.958, 2.928, 2.918), 0.033),
], ids=["late_edges", "first_of_three"])
def test_window_from_the_ramps_first_edges(delay_post, capsys, tmp_path, ramp_rise, ramp_fall, window):
    code, result, _ = run_post(delay_post, write_bench(tmp_path, ramp_rise=ramp_rise, ramp_fall=ramp_fall), capsys)
    assert code == 0
    assert result["ramp_rise"] == pytest.approx(ramp_rise[0], abs=1e-9)
    assert result["ramp_fall"] == pytest.approx(ramp_fall[0], abs=1e-9)
    assert result["window"] == pytest.approx(window, abs=1e-9)


@pytest.mark.parametrize("sense, high", [("rise", None), ("rise", False), ("fall", None), ("fall", True)],
                         ids=["rise_no_edge", "rise_starts_low", "fall_no_edge", "fall_starts_high"])
def test_ramp_without_its_edge_reports_its_end(delay_post, sense, high):
    rows = keyed(ramp_rows(sense, trip(sense), () if high is None else (trip(sense),), high=high))
    end = trip(sense) + (0.1 if sense == "rise" else -0.1)
    assert delay_post.ramp_trip(rows, sense, "ramp") == pytest.approx(end, abs=1e-9)


# FAILING DELAYS

@pytest.mark.parametrize("sense", ["rise", "fall"])
def test_no_edge_after_the_step_fails(delay_post, limit, capsys, tmp_path, sense):
    code, result, _ = run_post(delay_post, write_bench(tmp_path, **{sense: ()}), capsys)
    assert code == 0
    assert result[f"t_{sense}"] == result["t_delay"] == delay_post.FAILING_S
    assert (result[f"edges_{sense}"], result[f"early_{sense}"]) == (0, 0)
    assert not passes(limit, result["t_delay"])
    assert passes(limit, FALL_DELAY)


@pytest.mark.parametrize("sense", ["rise", "fall"])
@pytest.mark.parametrize("delays, early, edges", [((-1e-3,), 1, 0), ((-1e-3, -0.9e-3, 3e-6), 2, 1)],
                         ids=["trips_in_the_hold", "glitch_in_the_hold"])
def test_edge_during_the_hold_fails(delay_post, capsys, tmp_path, sense, delays, early, edges):
    code, result, _ = run_post(delay_post, write_bench(tmp_path, **{sense: delays}), capsys)
    assert code == 0
    assert result[f"t_{sense}"] == result["t_delay"] == delay_post.FAILING_S
    assert (result[f"early_{sense}"], result[f"edges_{sense}"]) == (early, edges)


@pytest.mark.parametrize("sense", ["rise", "fall"])
def test_step_starting_on_the_wrong_level_fails(delay_post, sense):
    rows = keyed(step_rows(sense, trip(sense), (3e-6,), high=sense == "fall"))
    found = delay_post.step_delay(rows, sense, "step")
    assert (found["delay"], found["edges"], found["early"]) == (delay_post.FAILING_S, 1, 0)


@pytest.mark.parametrize("jumps", [(None, TRIP_FALL), (TRIP_RISE, None), (None, None)],
                         ids=["no_rise", "no_fall", "neither"])
def test_search_without_a_jump_prints_only_t_delay(delay_post, capsys, tmp_path, jumps):
    for sense, jump in zip(("rise", "fall"), jumps):
        write_rows(tmp_path / f"delay_search_{sense}.txt", search_rows(sense, jump), SEARCH_HEADER)
    assert delay_post.main(["delay_post.py", str(tmp_path)]) == 0
    assert capsys.readouterr() == ("t_delay = 0.0002\n", "")


# SEARCH

@pytest.mark.parametrize("sense, failed", [("rise", 2.95), ("rise", 3.01), ("fall", 3.05), ("fall", 2.94)],
                         ids=["rise_before_jump", "rise_past_jump", "fall_before_jump", "fall_past_jump"])
def test_point_at_0_V_keeps_the_trip(delay_post, tmp_path, sense, failed):
    write_rows(tmp_path / f"delay_search_{sense}.txt", search_rows(sense, trip(sense), failed), SEARCH_HEADER)
    assert delay_post.read_search(tmp_path, sense) == pytest.approx(trip(sense), abs=1e-9)


@pytest.mark.parametrize("sense, jump, found", [("rise", 3.0651, 3.065), ("fall", 2.8849, 2.885)])
def test_trip_is_the_middle_of_the_step_over_the_jump(delay_post, tmp_path, sense, jump, found):
    write_rows(tmp_path / f"delay_search_{sense}.txt", search_rows(sense, jump), SEARCH_HEADER)
    assert delay_post.read_search(tmp_path, sense) == pytest.approx(found, abs=1e-9)


# TOLERANCES

# just inside and just past the 10 uV tolerance, each way
SHIFTS = [(0.9e-5, False), (-0.9e-5, False), (1.1e-5, True), (-1.1e-5, True)]


@pytest.mark.parametrize("name, shift, fails", [(name, shift, fails) for name, (shift, fails) in
                                                itertools.product(("delay_rise.txt", "delay_ramp_fall.txt"), SHIFTS)])
def test_trace_set_around_the_search_trip(delay_post, capsys, tmp_path, name, shift, fails):
    folder = write_bench(tmp_path)
    if name == "delay_rise.txt":
        write_rows(folder / name, step_rows("rise", TRIP_RISE + shift, (RISE_DELAY,)))
    else:
        write_rows(folder / name, ramp_rows("fall", TRIP_FALL + shift, (RAMP_FALL,)))
    code, _, err = run_post(delay_post, folder, capsys)
    assert code == (1 if fails else 0)
    assert (f"{name}: the trace is set around" in err) if fails else err == ""


@pytest.mark.parametrize("sense", ["rise", "fall"])
@pytest.mark.parametrize("shift, fails", SHIFTS)
def test_step_centred_on_the_trip(delay_post, capsys, tmp_path, sense, shift, fails):
    folder = write_bench(tmp_path)
    write_rows(folder / f"delay_{sense}.txt", step_rows(sense, trip(sense), (3e-6,), shift=shift))
    code, result, err = run_post(delay_post, folder, capsys)
    assert code == (1 if fails else 0)
    assert ("the step is not centred on the trip" in err) if fails else result[f"t_{sense}"] == pytest.approx(
        3e-6, abs=1e-9)


@pytest.mark.parametrize("sense", ["rise", "fall"])
@pytest.mark.parametrize("shift, fails", SHIFTS)
def test_ramp_ends_past_the_trip(delay_post, capsys, tmp_path, sense, shift, fails):
    folder = write_bench(tmp_path)
    edge = RAMP_RISE if sense == "rise" else RAMP_FALL
    write_rows(folder / f"delay_ramp_{sense}.txt", ramp_rows(sense, trip(sense), (edge,), shift=shift))
    code, result, err = run_post(delay_post, folder, capsys)
    assert code == (1 if fails else 0)
    assert ("(a cut run?)" in err) if fails else result[f"ramp_{sense}"] == pytest.approx(edge, abs=1e-9)


@pytest.mark.parametrize("sense", ["rise", "fall"])
@pytest.mark.parametrize("watch, fails", [(WATCH * (1 - 0.5e-6), False), (WATCH * (1 - 2e-6), True)],
                         ids=["inside", "short"])
def test_watch_after_the_step(delay_post, capsys, tmp_path, sense, watch, fails):
    folder = write_bench(tmp_path)
    write_rows(folder / f"delay_{sense}.txt", step_rows(sense, trip(sense), (3e-6,), watch=watch))
    code, _, err = run_post(delay_post, folder, capsys)
    assert code == (1 if fails else 0)
    assert ("short of 0.0002 s (a cut run?)" in err) if fails else err == ""


# DAMAGED INPUT

def time_back(text):
    lines = text.splitlines()
    return with_word(text, 3, 0, lines[1].split()[0])


def repeat_level(text):
    lines = text.splitlines()
    return "\n".join(lines[:6] + [lines[5]] + lines[6:]) + "\n"


@pytest.mark.parametrize("name, edit, message", [
    ("delay_fall.txt", None, "delay_fall.txt: missing"),
    ("delay_search_rise.txt", None, "delay_search_rise.txt: missing"),
    ("delay_ramp_rise.txt", lambda text: "", "delay_ramp_rise.txt: empty"),
    ("delay_rise.txt", lambda text: without_column(text, 3), "delay_rise.txt: no column v(trip)"),
    ("delay_search_fall.txt", lambda text: without_column(text, 2), "delay_search_fall.txt: no column v(pump_en)"),
    ("delay_fall.txt", lambda text: with_word(text, 4, 2, "2.9x5e+00"), "delay_fall.txt:5: not a number"),
    ("delay_ramp_fall.txt", without_last_value, "values for 4 columns"),
    ("delay_rise.txt", time_back, "delay_rise.txt: time does not move forward"),
    ("delay_ramp_fall.txt", time_back, "delay_ramp_fall.txt: time does not move forward"),
    ("delay_search_rise.txt", repeat_level, "delay_search_rise.txt: VSTORE does not move up throughout"),
    ("delay_search_fall.txt", repeat_level, "delay_search_fall.txt: VSTORE does not move down throughout"),
], ids=["missing_step", "missing_search", "empty", "step_without_trip", "search_without_pump_en", "not_a_number",
        "short_row", "step_time_back", "ramp_time_back", "search_not_up", "search_not_down"])
def test_damaged_file_fails(delay_post, capsys, tmp_path, name, edit, message):
    path = write_bench(tmp_path) / name
    if edit:
        path.write_text(edit(path.read_text()))
    else:
        path.unlink()
    code, result, err = run_post(delay_post, tmp_path, capsys)
    assert (code, result) == (1, {})
    assert err.startswith("delay_post: ")
    assert message in err


@pytest.mark.parametrize("name, rows, message", [
    ("delay_search_rise.txt", search_rows("fall", TRIP_RISE), "VSTORE does not move up throughout"),
    ("delay_search_rise.txt", search_rows("rise", TRIP_RISE)[16:], "starts with PUMP_EN on the wrong level"),
    ("delay_search_fall.txt", search_rows("fall", TRIP_FALL)[22:], "starts with PUMP_EN on the wrong level"),
    ("delay_rise.txt", step_rows("fall", TRIP_RISE, (3e-6,)), "not across 3.0050 V"),
    ("delay_fall.txt", step_rows("fall", TRIP_FALL, (3e-6,), watch=-0.5e-3), "not across 2.9450 V"),
], ids=["search_rise_goes_down", "search_rise_starts_past_jump", "search_fall_starts_past_jump",
        "step_the_wrong_way", "step_cut_in_the_hold"])
def test_wrong_run_fails(delay_post, capsys, tmp_path, name, rows, message):
    folder = write_bench(tmp_path)
    write_rows(folder / name, rows, SEARCH_HEADER if "search" in name else HEADER)
    code, result, err = run_post(delay_post, folder, capsys)
    assert (code, result) == (1, {})
    assert message in err
