import tomllib
from pathlib import Path

import pytest
from conftest import bench_module

ROOT = Path(__file__).resolve().parent.parent
DC_HEADER = ("v-sweep", "v(vstore)", "v(pump_en)", "v(xdut.tap)", "v(pred)", "v(ratio)")
RAMP_HEADER = ("time", "v(vstore)", "v(pump_en)", "v(xdut.tap)", "v(ratio)")
RISE = (("dc_rise_low.txt", 1.5, 2.85), ("dc_rise_mid.txt", 2.85, 3.15), ("dc_rise_high.txt", 3.15, 3.3))
FALL = (("dc_fall_high.txt", 3.15, 3.3), ("dc_fall_mid.txt", 2.85, 3.15), ("dc_fall_low.txt", 1.5, 2.85))
DC_GRID = (1.5, 2.0, 2.5, 2.85, 2.9, 2.95, 3.0, 3.05, 3.1, 3.15, 3.2, 3.3)
RAMP_GRID = (0.0, 0.5, 1.0, 1.5, 2.0, 2.5, 2.7, 2.8, 2.9, 3.0, 3.1, 3.2, 3.3)
STEP = 0.0005
RATIO = 0.4


@pytest.fixture(scope="module")
def confirm_post():
    return bench_module("confirm_post")


@pytest.fixture(scope="module")
def limits():
    rows = tomllib.loads((ROOT / "signoff" / "kontrip_sky130.limits.toml").read_text())["spec"]
    return {row["figure"]: row for row in rows if row["figure"].startswith("confirm.")}


def run(confirm_post, folder, capsys):
    code = confirm_post.main(["confirm_post.py", str(folder)])
    out = capsys.readouterr().out
    return code, {name: float(value) for name, value in (line.split(" = ") for line in out.splitlines())}


# BENCH FILES

def leg(grid, edges):
    """(VSTORE, PUMP_EN) along one direction, PUMP_EN high below the first edge and toggling at each edge.

    Each edge gets a row STEP either side, the low one at PUMP_EN = STEP, so that a crossing from high
    to low interpolates onto the edge exactly.
    """
    points = {v for v in grid if all(abs(v - edge) > 2 * STEP for edge in edges)}
    points |= {edge + side for edge in edges for side in (-STEP, STEP)}
    return [(v, v if sum(edge < v for edge in edges) % 2 == 0 else STEP) for v in sorted(points)]


def write_table(path, header, rows):
    lines = [" ".join(f"{name:<17}" for name in header).rstrip()]
    lines += [" ".join(f"{value: .10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def write_bench(folder, trip_rise=3.0, trip_fall=2.95, rises=(3.002,), falls=(2.948,), drops=(3.01,),
                tap=RATIO, slow_top=3.3, slow_end=2.7, fast_top=3.3):
    """The six dc sweeps with one edge at each trip, the slow ramp with its edges at RISES on the way up
    and FALLS on the way down, and the fast ramp with its edges at DROPS and the tap at TAP times VSTORE."""
    folder.mkdir(parents=True, exist_ok=True)

    # DC SWEEPS
    for files, trip, order in ((RISE, trip_rise, 1), (FALL, trip_fall, -1)):
        rows = leg(DC_GRID, [trip] if trip else [])[::order]
        for name, low, high in files:
            write_table(folder / name, DC_HEADER, [(v, v, pump, RATIO * v, 3.0, RATIO) for v, pump in rows
                                                   if low <= v <= high])

    # SLOW RAMP, 1 V/s up to SLOW_TOP and down to SLOW_END
    up = leg([v for v in RAMP_GRID if v < slow_top] + [slow_top], rises)
    down = leg([v for v in RAMP_GRID if slow_end < v < slow_top] + [slow_end, slow_top], falls)[::-1][1:]
    slow = [(v, v, pump, RATIO * v, RATIO) for v, pump in up]
    slow += [(2 * slow_top - v, v, pump, RATIO * v, RATIO) for v, pump in down]
    write_table(folder / "confirm_slow.txt", RAMP_HEADER, slow)

    # FAST RAMP, 1 V/ms
    fast = leg([v for v in RAMP_GRID if v < fast_top] + [fast_top], drops)
    write_table(folder / "confirm_fast.txt", RAMP_HEADER, [(v * 1e-3, v, pump, tap * v, RATIO) for v, pump in fast])
    return folder


# DECK AND POST AGREE

def test_deck_writes_what_post_reads(confirm_post):
    written = {words[1]: tuple(words[2:]) for words in
               (line.split() for line in (ROOT / "benches" / "confirm.sp").read_text().splitlines())
               if words and words[0] == "wrdata"}
    dc_post = confirm_post.dc_post
    assert all(written[name] == dc_post.COLUMNS for name in dc_post.RISE + dc_post.FALL)
    assert written["confirm_slow.txt"] == written["confirm_fast.txt"] == confirm_post.COLUMNS


# FIGURES

def test_normal_case(confirm_post, capsys, tmp_path):
    code, figures = run(confirm_post, write_bench(tmp_path, tap=0.401), capsys)
    assert code == 0
    assert figures["d_rise"] == pytest.approx(0.002, abs=1e-6)
    assert figures["d_fall"] == pytest.approx(0.002, abs=1e-6)
    assert figures["trip_fast"] == pytest.approx(3.01, abs=1e-6)
    assert figures["tap_fast"] == pytest.approx(0.401, abs=1e-6)
    assert figures["fast_edges"] == 1


def test_no_slow_crossing_reports_ramp_top(confirm_post, capsys, tmp_path):
    code, figures = run(confirm_post, write_bench(tmp_path, rises=(), falls=()), capsys)
    assert code == 0
    assert figures["d_rise"] == pytest.approx(3.3)
    assert figures["d_fall"] == pytest.approx(3.3)


def test_no_fast_drop_reports_ramp_top(confirm_post, capsys, tmp_path):
    code, figures = run(confirm_post, write_bench(tmp_path, drops=()), capsys)
    assert code == 0
    assert figures["trip_fast"] == pytest.approx(3.3)
    assert figures["fast_edges"] == 0


def test_no_dc_crossing_fails_d_rise(confirm_post, capsys, tmp_path):
    code, figures = run(confirm_post, write_bench(tmp_path, trip_rise=None), capsys)
    assert code == 0
    assert figures["d_rise"] == pytest.approx(3.3)
    assert figures["d_fall"] == pytest.approx(0.002, abs=1e-6)


@pytest.mark.parametrize("rises, distance", [((2.998, 3.0, 3.004), 0.004), ((2.995, 2.997, 3.001), 0.005)],
                         ids=["nearer_first", "farther_first"])
def test_chatter_reports_the_farther_crossing(confirm_post, capsys, tmp_path, rises, distance):
    _, figures = run(confirm_post, write_bench(tmp_path, rises=rises), capsys)
    assert figures["d_rise"] == pytest.approx(distance, abs=1e-6)


def test_start_up_crossing_is_ignored(confirm_post, capsys, tmp_path):
    _, figures = run(confirm_post, write_bench(tmp_path, rises=(1.0, 1.2, 3.002), drops=(1.0, 1.2, 3.01)), capsys)
    assert figures["d_rise"] == pytest.approx(0.002, abs=1e-6)
    assert figures["trip_fast"] == pytest.approx(3.01, abs=1e-6)
    assert figures["fast_edges"] == 1


def test_trip_past_the_confirm_limit(confirm_post, limits, capsys, tmp_path):
    _, figures = run(confirm_post, write_bench(tmp_path, rises=(3.0051,)), capsys)
    assert figures["d_rise"] == pytest.approx(0.0051, abs=1e-7)
    assert figures["d_rise"] > limits["confirm.d_rise"]["max"]


def test_tap_error_against_the_ratio(confirm_post, capsys, tmp_path):
    # the drop sits one step above 3.0 V, so the tap is read at 3.0 V
    _, figures = run(confirm_post, write_bench(tmp_path, drops=(3.0 + STEP,), tap=0.402), capsys)
    assert figures["tap_fast"] == pytest.approx(1.206 / 3.0, abs=1e-7)
    assert figures["tap_error"] == pytest.approx(0.005, abs=1e-7)


# DAMAGED FILES

def cut_last_value(folder):
    path = folder / "confirm_slow.txt"
    lines = path.read_text().splitlines()
    lines[-1] = lines[-1].rsplit(maxsplit=1)[0]
    path.write_text("\n".join(lines) + "\n")


def drop_fast(folder):
    (folder / "confirm_fast.txt").unlink()


@pytest.mark.parametrize("build, damage", [
    ({}, cut_last_value),
    ({}, drop_fast),
    ({"fast_top": 3.2}, None),
    ({"slow_top": 3.2}, None),
    ({"slow_end": 2.8}, None),
], ids=["cut_line", "missing_fast", "fast_short", "slow_short", "slow_ends_high"])
def test_damaged_bench_exits_1(confirm_post, capsys, tmp_path, build, damage):
    folder = write_bench(tmp_path, **build)
    if damage:
        damage(folder)
    code = confirm_post.main(["confirm_post.py", str(folder)])
    out, err = capsys.readouterr()
    assert code == 1
    assert out == ""
    assert err.startswith("confirm_post: ")
