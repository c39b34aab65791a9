import math
import re
import tomllib
from pathlib import Path

import pytest
from conftest import bench_module, passes

ROOT = Path(__file__).resolve().parent.parent
HEADER = ("time", "v(vstore)", "v(pump_en)", "v(xdut.tap)", "v(ratio)")
RATIO = 0.4
STEP = 0.0005
WINDOW = 0.02
START_UP_V = 1.0
DC_RISE = 3.0
DC_FALL = 2.95

# The behavioural sensor of the hand check, its comparator gain and its hysteresis feedback at the tap
GAIN = 2000.0
FEEDBACK = 0.004
VREF = 1.2
SENSOR = f"""* kontrip_sensor as a divider and a bistable node x, PUMP_EN following x through 100 kohm
.subckt kontrip_sensor vstore vref pump_en vss
rtop vstore tap {(1 - RATIO) * 1e6:g}
rbot tap vss {RATIO * 1e6:g}
bdiff diff vss v = v(vref) - v(tap) + {FEEDBACK:g} * (v(x) / max(v(vstore), 0.1) - 0.5)
bx vss x i = 1u * (v(vstore) * 0.5 * (1 + tanh({GAIN:g} * v(diff))) - v(x))
cx x vss 1p
bpump drive vss v = v(x)
rpump drive pump_en 100k
* the dc bench's probe under the top M_div device
bdiv mdiv1_1 vss v = v(x) / 2
.ends
"""
PARAMS = f"""* bench parameters of the behavioural sensor
.param trip_pred=3.0 tap_ratio={RATIO:g} cload=2p
"""


@pytest.fixture(scope="module")
def confirm():
    return bench_module("confirm")


@pytest.fixture(scope="module")
def confirm_post(confirm):
    return confirm.confirm_post


@pytest.fixture(scope="module")
def limits():
    """Specification rows fed by the confirm bench, keyed by figure name."""
    rows = [row for name in ("kontrip_sky130.limits.toml", "kontrip_sky130.toml")
            for row in tomllib.loads((ROOT / "signoff" / name).read_text())["spec"]]
    return {row["figure"].split(".")[1]: row for row in rows if row["figure"].startswith("confirm.")}


# RAMP FILES

def leg(start, stop, edges, high):
    """(VSTORE, PUMP_EN) in 0.1 V steps from START to STOP, PUMP_EN toggling at each of EDGES.

    PUMP_EN is VSTORE while high and STEP while low, and 0 V at 0 V, where STEP would read as a drop. Each edge
    gets a row STEP either side, so that a drop on the way up or a rise on the way down interpolates onto the edge
    exactly.
    """
    sense = 1 if stop > start else -1
    grid = [start + sense * 0.1 * index for index in range(round(abs(stop - start) / 0.1))] + [stop]
    points = [v for v in grid if all(abs(v - edge) > 2 * STEP for edge in edges)]
    points += [edge + side for edge in edges for side in (-STEP, STEP)]
    rows = []
    for v in sorted(points, key=lambda v: sense * v):
        passed = sum(sense * (v - edge) > 0 for edge in edges)
        rows.append((v, v if high == (passed % 2 == 0) else min(STEP, v)))
    return rows


def write_ramp(path, rows):
    lines = [" ".join(f"{name:<17}" for name in HEADER).rstrip()]
    lines += [" ".join(f"{value: .10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def write_ramps(folder, rises=(3.002,), falls=(2.948,), drops=(3.01,), tap=RATIO, slow_top=3.3, slow_end=2.7,
                fast_top=3.3):
    """Both ramps, PUMP_EN low up to START_UP_V and then toggling at RISES and FALLS on the slow ramp's way up and
    down and at DROPS on the fast ramp. The tap is TAP times VSTORE on the fast sample before each drop and RATIO
    times VSTORE elsewhere."""
    folder.mkdir(parents=True, exist_ok=True)

    # SLOW RAMP, 1 V/s
    up = leg(0.0, slow_top, (START_UP_V, *rises), high=False)
    down = leg(slow_top, slow_end, falls, high=len(rises) % 2 == 0)[1:]
    slow = [(v, v, pump, RATIO * v, RATIO) for v, pump in up]
    slow += [(2 * slow_top - v, v, pump, RATIO * v, RATIO) for v, pump in down]
    write_ramp(folder / "confirm_slow.txt", slow)

    # FAST RAMP, 1 V/ms
    before = {drop - STEP for drop in drops}
    fast = leg(0.0, fast_top, (START_UP_V, *drops), high=False)
    write_ramp(folder / "confirm_fast.txt",
               [(v * 1e-3, v, pump, (tap if v in before else RATIO) * v, RATIO) for v, pump in fast])
    return folder


def figures(confirm_post, folder):
    return confirm_post.figures(DC_RISE, DC_FALL, *confirm_post.read_ramps(folder))


# DECK AND SCRIPTS AGREE

def test_deck_and_scripts_agree(confirm, confirm_post):
    text = (ROOT / "benches" / "confirm.sp").read_text()
    written = {words[1]: tuple(words[2:]) for words in (line.split() for line in text.splitlines())
               if words and words[0] == "wrdata"}
    assert written == {"confirm_slow.txt": confirm_post.COLUMNS, "confirm_fast.txt": confirm_post.COLUMNS}
    assert HEADER[1:] == confirm_post.COLUMNS
    assert ".include confirm_slow.spice" in text.splitlines()
    assert (confirm_post.RAMP_TOP_V, confirm_post.SLOW_END_V) == (confirm.SLOW_TOP_V, confirm.SLOW_END_V)


# FIGURES

def test_normal_case(confirm_post, tmp_path):
    result = figures(confirm_post, write_ramps(tmp_path))
    assert result["d_rise"] == pytest.approx(0.002, abs=1e-7)
    assert result["d_fall"] == pytest.approx(0.002, abs=1e-7)
    assert result["trip_fast"] == pytest.approx(3.01, abs=1e-7)
    assert result["tap_fast"] == pytest.approx(RATIO, abs=1e-9)
    assert result["tap_error"] == pytest.approx(0.0, abs=1e-9)
    assert result["fast_edges"] == 1
    assert result["slow_rise"] == pytest.approx(3.002, abs=1e-7)
    assert result["slow_fall"] == pytest.approx(2.948, abs=1e-7)


def test_slow_trips_are_the_first_crossings(confirm_post, tmp_path):
    result = figures(confirm_post, write_ramps(tmp_path, rises=(2.995, 2.999, 3.002), falls=(2.955, 2.952, 2.948)))
    assert result["slow_rise"] == pytest.approx(2.995, abs=1e-7)
    assert result["slow_fall"] == pytest.approx(2.955, abs=1e-7)


@pytest.mark.parametrize("build, figure, distance", [
    (dict(rises=(2.995, 2.999, 3.002)), "d_rise", 0.005),
    (dict(rises=(2.998, 3.001, 3.004)), "d_rise", 0.004),
    (dict(falls=(2.955, 2.952, 2.948)), "d_fall", 0.005),
    (dict(falls=(2.952, 2.949, 2.946)), "d_fall", 0.004),
], ids=["rise_far_first", "rise_far_last", "fall_far_first", "fall_far_last"])
def test_farthest_slow_crossing_counts(confirm_post, tmp_path, build, figure, distance):
    result = figures(confirm_post, write_ramps(tmp_path, **build))
    assert result[figure] == pytest.approx(distance, abs=1e-7)


@pytest.mark.parametrize("build, figure", [(dict(rises=()), "d_rise"), (dict(falls=()), "d_fall")],
                         ids=["no_rise", "no_fall"])
def test_missing_slow_crossing_fails(confirm_post, limits, tmp_path, build, figure):
    result = figures(confirm_post, write_ramps(tmp_path, **build))
    assert result[figure] == 3.3
    assert not passes(limits[figure], result[figure])


def test_fast_trip_is_the_first_drop(confirm_post, tmp_path):
    result = figures(confirm_post, write_ramps(tmp_path, drops=(3.01, 3.02, 3.03)))
    assert result["trip_fast"] == pytest.approx(3.01, abs=1e-7)
    assert result["fast_edges"] == 2


def test_tap_read_on_the_sample_before_the_drop(confirm_post, tmp_path):
    result = figures(confirm_post, write_ramps(tmp_path, tap=0.402))
    assert result["tap_fast"] == pytest.approx(0.402, abs=1e-9)
    assert result["tap_error"] == pytest.approx(0.005, abs=1e-9)


def test_no_fast_drop_fails(confirm_post, limits, tmp_path):
    result = figures(confirm_post, write_ramps(tmp_path, drops=()))
    assert result["trip_fast"] == 3.3
    assert result["fast_edges"] == 0
    assert not passes(limits["trip_fast"], result["trip_fast"])


def test_start_up_crossings_are_ignored(confirm_post, tmp_path):
    result = figures(confirm_post, write_ramps(tmp_path, rises=(1.2, 1.3, 3.002), drops=(1.2, 1.3, 3.01)))
    assert result["d_rise"] == pytest.approx(0.002, abs=1e-7)
    assert result["trip_fast"] == pytest.approx(3.01, abs=1e-7)
    assert result["fast_edges"] == 1


# LIMITS

@pytest.mark.parametrize("figure, build, value, meets", [
    ("d_rise", dict(rises=(3.0049,)), 0.0049, True),
    ("d_rise", dict(rises=(2.9949,)), 0.0051, False),
    ("d_fall", dict(falls=(2.9451,)), 0.0049, True),
    ("d_fall", dict(falls=(2.9551,)), 0.0051, False),
    ("trip_fast", dict(drops=(2.9249,)), 2.9249, False),
    ("trip_fast", dict(drops=(2.9251,)), 2.9251, True),
    ("trip_fast", dict(drops=(3.0749,)), 3.0749, True),
    ("trip_fast", dict(drops=(3.0751,)), 3.0751, False),
    ("tap_error", dict(tap=RATIO * 1.0049), 0.0049, True),
    ("tap_error", dict(tap=RATIO * 0.9949), 0.0051, False),
])
def test_figure_on_the_right_side_of_its_limit(confirm_post, limits, tmp_path, figure, build, value, meets):
    result = figures(confirm_post, write_ramps(tmp_path, **build))
    assert result[figure] == pytest.approx(value, abs=1e-7)
    assert passes(limits[figure], result[figure]) is meets


# DAMAGED FILES

def drop_fast(folder):
    (folder / "confirm_fast.txt").unlink()


def cut_slow(folder):
    path = folder / "confirm_slow.txt"
    path.write_text(path.read_text()[:-30])


def garble_fast(folder):
    path = folder / "confirm_fast.txt"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("build, damage, says", [
    (dict(slow_top=3.2), None, r"confirm_slow\.txt: the ramp stops short"),
    (dict(fast_top=3.2), None, r"confirm_fast\.txt: the ramp stops short"),
    (dict(slow_end=2.8), None, r"confirm_slow\.txt: the ramp ends at 2\.8 V"),
    ({}, drop_fast, r"confirm_fast\.txt: missing"),
    ({}, cut_slow, r"confirm_slow\.txt:\d+: 4 values for 5 columns"),
    ({}, garble_fast, r"confirm_fast\.txt:6: not a number"),
], ids=["slow_short", "fast_short", "slow_ends_high", "missing_fast", "cut_slow", "garbled_fast"])
def test_damaged_ramp_raises(confirm_post, tmp_path, build, damage, says):
    folder = write_ramps(tmp_path, **build)
    if damage:
        damage(folder)
    with pytest.raises(confirm_post.SweepError, match=says):
        confirm_post.read_ramps(folder)


# SLOW SOURCE

def pwl_points(text):
    """(time, VSTORE) pairs of the slow source card."""
    card = re.search(r"^vslow vslow 0 pwl\(([^)]*)\)$", text, re.MULTILINE)
    assert card, text
    values = [float(word) for word in card.group(1).split()]
    return list(zip(values[::2], values[1::2]))


def window(trip, low, high):
    """Breakpoints every STEP within WINDOW of TRIP, those strictly between LOW and HIGH."""
    points = (round(trip - WINDOW + index * STEP, 9) for index in range(round(2 * WINDOW / STEP) + 1))
    return sorted(v for v in points if low < v < high)


TRIPS = [
    pytest.param(3.0, 2.95, id="normal"),
    pytest.param(3.01234, 2.96789, id="off_grid"),
    pytest.param(3.3, 2.8, id="failing_values"),
    pytest.param(3.29, 3.285, id="near_top"),
    pytest.param(3.0, 2.705, id="near_end"),
    pytest.param(0.01, 2.95, id="near_start"),
]


@pytest.mark.parametrize("trip_rise, trip_fall", TRIPS + [
    pytest.param(math.nextafter(3.29, 0), 2.95, id="rounding_step_under_3v29"),
])
def test_slow_source_follows_the_ramp(confirm, trip_rise, trip_fall):
    points = pwl_points(confirm.slow_ramp(trip_rise, trip_fall))
    times = [time for time, _ in points]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert points[0] == (0.0, 0.0)
    assert (3.3, 3.3) in points
    assert points[-1] == (3.9, 2.7)
    for time, volts in points:
        assert volts == pytest.approx(time if time <= 3.3 else 6.6 - time, abs=1e-8)


@pytest.mark.parametrize("trip_rise, trip_fall", TRIPS)
def test_slow_source_breakpoints(confirm, trip_rise, trip_fall):
    volts = [v for _, v in pwl_points(confirm.slow_ramp(trip_rise, trip_fall))]
    expected = [0.0, *window(trip_rise, 0.0, 3.3), 3.3, *window(trip_fall, 2.7, 3.3)[::-1], 2.7]
    assert volts == pytest.approx(expected, abs=1e-8)


# NGSPICE RUNS

# ngspice 45 exits 0 after an unknown command, so only its log tells
@pytest.mark.parametrize("line, reason", [
    ("m1 a a 0 0 nosuchmodel w=1u l=1u", "could not find a valid modelname"),
    (".include nosuchfile.spice", None),
    (".control\nnosuchcommand 3\n.endc", None),
], ids=["unknown_model", "missing_include", "unknown_command"])
def test_rejected_deck_raises(confirm, tmp_path, line, reason):
    text = f"* rejected\nv1 a 0 1\n{line}\n.control\nop\n.endc\n.end\n"
    with pytest.raises(confirm.dc.BenchError) as caught:
        confirm.dc.run(tmp_path / "bad", text)
    deck, said = str(caught.value).split(": ngspice: ")
    assert deck == str(tmp_path / "bad" / "run.sp")
    lines = [line.strip() for line in (tmp_path / "bad" / "run.log").read_text().splitlines() if line.strip()]
    assert any(said == line or said.startswith(f"{line} ") for line in lines)
    if reason:
        assert said.endswith(reason)


def test_good_deck_returns_the_log(confirm, tmp_path):
    text = "* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nprint v(b)\n.endc\n.end\n"
    log = confirm.dc.run(tmp_path / "good", text)
    assert log == (tmp_path / "good" / "run.log").read_text()
    assert re.search(r"^v\(b\) = 5\.0+e-01$", log, re.MULTILINE)


# COMMAND

def test_without_signoff_dir_exits_2(confirm, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "netlist.spice")
    assert confirm.main() == 2
    out, err = capsys.readouterr()
    assert out == ""
    assert err.startswith("confirm: ") and "SIGNOFF_DIR" in err


def test_missing_dc_files_exit_1(confirm, monkeypatch, capsys, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "netlist.spice")
    monkeypatch.setattr(confirm.dc, "run", lambda folder, text: "")
    assert confirm.main() == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert err.startswith("confirm: ") and "missing" in err


# HAND CHECK

def hand_trips():
    """VSTORE at the two folds of the behavioural sensor, where the loop gain around x falls to one."""
    loop = GAIN * FEEDBACK / 2
    share = math.sqrt(1 - 1 / loop)
    offset = (loop * share - math.atanh(share)) / GAIN
    return (VREF + offset) / RATIO, (VREF - offset) / RATIO


def test_behavioural_sensor_against_hand_trips(confirm, monkeypatch, capsys, tmp_path):
    (tmp_path / "params.spice").write_text(PARAMS)
    (tmp_path / "sensor.spice").write_text(SENSOR)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "params.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "sensor.spice"))
    assert confirm.main() == 0
    result = {name: float(value) for name, value in
              (line.split(" = ") for line in capsys.readouterr().out.splitlines())}

    # dc trips against the folds
    trip_rise, trip_fall = hand_trips()
    assert result["dc_rise"] == pytest.approx(trip_rise, abs=STEP)
    assert result["dc_fall"] == pytest.approx(trip_fall, abs=STEP)

    # slow ramp against the dc trips
    assert result["d_rise"] < STEP and result["d_fall"] < STEP
    ramps = tmp_path / "run" / "ramps"
    samples = [float(line.split()[0]) for line in (ramps / "confirm_slow.txt").read_text().splitlines()[1:]]
    for time, _ in pwl_points((ramps / "confirm_slow.spice").read_text()):
        assert min(abs(sample - time) for sample in samples) < 1e-9

    # The 1 us node and the 0.2 us output delay the fast trip by a few us, a few mV at 1 V/ms
    assert result["dc_rise"] < result["trip_fast"] < result["dc_rise"] + 0.005
    assert result["fast_edges"] == 1
    assert result["tap_fast"] == pytest.approx(RATIO, abs=1e-6)
    assert result["tap_error"] < 1e-5
