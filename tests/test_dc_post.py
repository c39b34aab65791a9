import shutil
import tomllib
from pathlib import Path

import pytest
from conftest import bench_module

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "dc"
RISE = ("dc_rise_low.txt", "dc_rise_mid.txt", "dc_rise_high.txt")
FALL = ("dc_fall_high.txt", "dc_fall_mid.txt", "dc_fall_low.txt")
HEADER = ("v-sweep", "v(vstore)", "v(pump_en)", "v(xdut.tap)", "v(pred)", "v(ratio)")
SEGMENTS = ((1.5, 2.85), (2.85, 3.15), (3.15, 3.3))
STEP = 0.0005


@pytest.fixture(scope="module")
def dc_post():
    return bench_module("dc_post")


@pytest.fixture(scope="module")
def limits():
    """Specification rows fed by the dc bench, keyed by figure name."""
    rows = tomllib.loads((ROOT / "signoff" / "kontrip_sky130.limits.toml").read_text())["spec"]
    return {row["figure"].split(".")[1]: row for row in rows
            if row["figure"].startswith("dc.") and "statistic" not in row}


def passes(row, value):
    return row.get("min", -float("inf")) <= value <= row.get("max", float("inf"))


def run(dc_post, folder, capsys):
    code = dc_post.main(["dc_post.py", str(folder)])
    out = capsys.readouterr().out
    return code, {name: float(value) for name, value in (line.split(" = ") for line in out.splitlines())}


# SWEEP FILES

def write_file(path, rows, pred, ratio):
    lines = [" ".join(f"{name:<17}" for name in HEADER).rstrip()]
    for vstore, pump_en, *tap in rows:
        values = (vstore, vstore, pump_en, tap[0] if tap else ratio * vstore, pred, ratio)
        lines.append(" ".join(f"{value: .10e}" for value in values))
    path.write_text("\n".join(lines) + "\n")


def write_sweeps(folder, rise, fall, pred=3.0, ratio=0.4):
    """Split rows of (VSTORE, PUMP_EN[, tap]) into the six files, each segment keeping its end points."""
    folder.mkdir(parents=True, exist_ok=True)
    for names, rows, segments in ((RISE, rise, SEGMENTS), (FALL, fall, SEGMENTS[::-1])):
        for name, (low, high) in zip(names, segments):
            write_file(folder / name, [row for row in rows if low <= row[0] <= high], pred, ratio)


def sweeps(trip_rise=3.0, trip_fall=2.95, dips=()):
    """Clean sweeps with one edge each at the given trips, PUMP_EN at DIPS times VSTORE where given.

    The two rows around each edge sit STEP either side with PUMP_EN at STEP above it, so the
    interpolated crossing lands on the trip exactly.
    """
    grid = {1.5, 2.0, 2.5, 2.6, 2.75, 2.8, 2.85, 2.9, 3.1, 3.15, 3.2, 3.3}
    dips = dict(dips)
    edges = {trip: [(trip - STEP, trip - STEP), (trip + STEP, STEP)] for trip in (trip_rise, trip_fall)}
    rise = [(v, dips.get(v, 1.0) * v if v < trip_rise else 0.0) for v in grid | set(dips)]
    fall = [(v, v if v < trip_fall else 0.0) for v in grid]
    return sorted(rise + edges[trip_rise]), sorted(fall + edges[trip_fall], reverse=True)


# DECK AND POST AGREE

def test_deck_writes_what_post_reads(dc_post):
    written = [line.split() for line in (ROOT / "benches" / "dc.sp").read_text().splitlines()
               if line.startswith("wrdata")]
    assert tuple(words[1] for words in written) == dc_post.RISE + dc_post.FALL == RISE + FALL
    assert all(tuple(words[2:]) == dc_post.COLUMNS for words in written)


# COMMITTED CASES

def test_normal_case(dc_post, capsys):
    code, figures = run(dc_post, CASES / "normal", capsys)
    trip_rise = 2.99 + 0.01 * 0.705 / 1.905
    trip_fall = 2.96 - 0.01 * 1.28 / 1.705
    assert code == 0
    assert figures["trip_rise"] == pytest.approx(trip_rise, abs=1e-6)
    assert figures["trip_fall"] == pytest.approx(trip_fall, abs=1e-6)
    assert figures["hyst"] == pytest.approx(trip_rise - trip_fall, abs=1e-6)
    assert figures["en_below"] == pytest.approx(0.999, abs=1e-6)
    assert figures["pred_err"] == pytest.approx(3.0 - trip_rise, abs=1e-6)
    assert figures["tap_err"] == pytest.approx(0.001, abs=1e-6)


def test_normal_case_meets_every_row(dc_post, limits, capsys):
    _, figures = run(dc_post, CASES / "normal", capsys)
    assert all(passes(row, figures[name]) for name, row in limits.items())


def test_no_rise_crossing_reports_sweep_end(dc_post, limits, capsys):
    code, figures = run(dc_post, CASES / "no_rise_crossing", capsys)
    assert code == 0
    assert figures["trip_rise"] == pytest.approx(3.3)
    assert not passes(limits["trip_rise"], figures["trip_rise"])


def test_no_fall_crossing_reports_sweep_end(dc_post, limits, capsys):
    code, figures = run(dc_post, CASES / "no_fall_crossing", capsys)
    assert code == 0
    assert figures["trip_fall"] == pytest.approx(1.5)
    assert not passes(limits["hyst"], figures["hyst"])


def test_last_crossing_wins(dc_post, capsys):
    _, figures = run(dc_post, CASES / "two_crossings", capsys)
    assert figures["trip_rise"] == pytest.approx(2.99 + 0.01 * 1.495 / 2.995, abs=1e-6)
    assert figures["trip_fall"] == pytest.approx(2.94 - 0.01 * 1.47 / 2.935, abs=1e-6)


def test_falling_sweep_needs_rising_edge(dc_post, capsys):
    _, figures = run(dc_post, CASES / "swapped_edge", capsys)
    assert figures["trip_fall"] == pytest.approx(1.5)


# LIMITS

@pytest.mark.parametrize("figure, value, trips, meets", [
    ("hyst", 0.0299, dict(trip_fall=2.9701), False),
    ("hyst", 0.0301, dict(trip_fall=2.9699), True),
    ("hyst", 0.0801, dict(trip_fall=2.9199), False),
    ("hyst", 0.0799, dict(trip_fall=2.9201), True),
    ("trip_rise", 3.0751, dict(trip_rise=3.0751, trip_fall=3.0251), False),
    ("trip_rise", 3.0749, dict(trip_rise=3.0749, trip_fall=3.0249), True),
    ("trip_rise", 2.9249, dict(trip_rise=2.9249, trip_fall=2.8749), False),
    ("trip_rise", 2.9251, dict(trip_rise=2.9251, trip_fall=2.8751), True),
    ("en_below", 0.8999, dict(dips={2.6: 0.8999}), False),
    ("en_below", 0.9001, dict(dips={2.6: 0.9001}), True),
    ("pred_err", 0.0201, dict(trip_rise=3.0201, trip_fall=2.9701), False),
    ("pred_err", 0.0199, dict(trip_rise=3.0199, trip_fall=2.9699), True),
])
def test_figure_on_the_right_side_of_its_limit(dc_post, limits, capsys, tmp_path, figure, value, trips, meets):
    write_sweeps(tmp_path, *sweeps(**trips))
    code, figures = run(dc_post, tmp_path, capsys)
    assert code == 0
    assert figures[figure] == pytest.approx(value, abs=1e-7)
    assert passes(limits[figure], figures[figure]) is meets


@pytest.mark.parametrize("dips", [{1.6: 0.93, 2.7: 0.97}, {1.6: 0.97, 2.7: 0.93}], ids=["low_early", "low_late"])
def test_en_below_is_the_least_ratio(dc_post, capsys, tmp_path, dips):
    write_sweeps(tmp_path, *sweeps(dips=dips))
    _, figures = run(dc_post, tmp_path, capsys)
    assert figures["en_below"] == pytest.approx(0.93, abs=1e-7)


def test_en_below_ignores_the_last_50_mV(dc_post, capsys, tmp_path):
    write_sweeps(tmp_path, *sweeps(dips={2.94: 0.95, 2.96: 0.8}))
    _, figures = run(dc_post, tmp_path, capsys)
    assert figures["en_below"] == pytest.approx(0.95, abs=1e-7)


# DAMAGED FILES

def drop_file(folder):
    (folder / "dc_fall_mid.txt").unlink()


def cut_last_line(folder):
    path = folder / "dc_rise_mid.txt"
    path.write_text(path.read_text()[:-40])


def garble_number(folder):
    path = folder / "dc_rise_mid.txt"
    path.write_text(path.read_text().replace("2.9000000000e+00", "2.9O00000000e+00", 1))


def put_nan(folder):
    path = folder / "dc_fall_mid.txt"
    path.write_text(path.read_text().replace("2.9000000000e+00", "nan", 1))


def keep_one_row(folder):
    path = folder / "dc_rise_high.txt"
    path.write_text("\n".join(path.read_text().splitlines()[:2]) + "\n")


def cut_at_line_end(folder):
    path = folder / "dc_rise_mid.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:len(lines) // 2]) + "\n")


def start_late(folder):
    path = folder / "dc_fall_low.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:1] + lines[3:]) + "\n")


@pytest.mark.parametrize("damage", [drop_file, cut_last_line, garble_number, put_nan, keep_one_row, cut_at_line_end,
                                    start_late])
def test_damaged_file_exits_1(dc_post, capsys, tmp_path, damage):
    folder = tmp_path / "dc"
    shutil.copytree(CASES / "normal", folder)
    damage(folder)
    code = dc_post.main(["dc_post.py", str(folder)])
    out, err = capsys.readouterr()
    assert code == 1
    assert out == ""
    assert err.startswith("dc_post: ")
