import math
import sys
from pathlib import Path

import numpy as np
import pytest
from conftest import bench_module, with_word, without_column

ROOT = Path(__file__).resolve().parent.parent
HEADER = ("time", "v(vstore)", "v(pump_en)", "v(level)", "v(xdut.gate_div)", "v(noise)", "v(ref_noise)", "v(pred)",
          "v(fall)")
PRED = 3.0
FALL = 2.95
RATE = 1000.0
STEP = 200e-9
RATIO = 0.4
RIPPLE_VPP = 0.1
RIPPLE_HZ = 500e3
BAND_HZ = 1e6
HOLD = 0.5 / BAND_HZ
DENSITY = 1.2e-6
REF_DENSITY = 2e-6
# The ramp starts at 2.85 V, passes PRED at 150 us, tops at 250 us and passes FALL at 400 us. Edges sit halfway
# between grid points.
RISE_EDGE = 150.1e-6
FALL_EDGE = 400.1e-6


@pytest.fixture(scope="module")
def chatter_post():
    return bench_module("chatter_post")


@pytest.fixture(autouse=True)
def ripple_hz(monkeypatch):
    monkeypatch.setenv("SIGNOFF_RIPPLE_HZ", f"{RIPPLE_HZ:g}")


def run(chatter_post, folder, capsys):
    code = chatter_post.main(["chatter_post.py", str(folder)])
    out, err = capsys.readouterr()
    return code, out.splitlines(), err


# SYNTHETIC TRACE

def ramp(pred=PRED, fall=FALL):
    """The deck's ramp as (time, level) corners, from 100 mV under the lower trip up to 100 mV over the higher and
    down to 100 mV under FALL."""
    start, top, end = min(pred, fall) - 0.1, max(pred, fall) + 0.1, fall - 0.1
    t_top = (top - start) / RATE
    return ((0.0, start), (t_top, top), (t_top + (top - end) / RATE, end))


def held_noise(rng, times, density, hold):
    """Gaussian draws of sigma DENSITY * sqrt(1 MHz), each held for HOLD, as trrandom gives them."""
    draws = rng.normal(0.0, density * math.sqrt(BAND_HZ), int(times[-1] / hold) + 2)
    return draws[(times / hold).astype(int)]


def bench(corners=None, toggles=(RISE_EDGE, FALL_EDGE), high=True, hold=HOLD, seed=0):
    """Columns of chatter.txt on the deck's 200 ns grid.

    VSTORE is the ramp through CORNERS plus ripple and noise, and gate_div is RATIO times VSTORE. PUMP_EN starts at
    VSTORE when HIGH, else at 0 V, and changes level at each of TOGGLES.
    """
    corners = corners or ramp()
    times = np.arange(round(corners[-1][0] / STEP) + 1) * STEP
    level = np.interp(times, *zip(*corners))
    rng = np.random.default_rng(seed)
    noise = held_noise(rng, times, DENSITY, hold)
    ref_noise = held_noise(rng, times, REF_DENSITY, hold)
    vstore = level + RIPPLE_VPP / 2 * np.sin(2 * math.pi * RIPPLE_HZ * times) + noise

    # toggles before each point
    passed = np.searchsorted(np.sort(toggles), times)
    on = (passed % 2 == 0) == high
    values = (times, vstore, np.where(on, vstore, 0.0), level, RATIO * vstore, noise, ref_noise,
              np.full_like(times, PRED), np.full_like(times, FALL))
    return dict(zip(HEADER, values))


def write_trace(folder, columns):
    lines = [" ".join(f"{name:<17}" for name in columns).rstrip()]
    lines += [" ".join(f"{value: .10e}" for value in row) for row in zip(*columns.values())]
    (folder / "chatter.txt").write_text("\n".join(lines) + "\n")
    return folder


def figures(chatter_post, folder, columns):
    return chatter_post.figures(write_trace(folder, columns), RIPPLE_HZ)


def cut(columns, end):
    """The trace up to time END."""
    keep = columns["time"] <= end
    return {name: values[keep] for name, values in columns.items()}


# DECK AND POST AGREE

def test_deck_writes_what_post_reads(chatter_post):
    deck = (ROOT / "benches" / "chatter.sp").read_text()
    written = [line.split() for line in deck.splitlines() if line.startswith("wrdata")]
    assert written == [["wrdata", chatter_post.TRACE, *chatter_post.COLUMNS[1:]]]
    assert chatter_post.COLUMNS == HEADER


# EDGE COUNT

@pytest.mark.parametrize("toggles, high, edges", [
    ((), True, (0, 0)),
    ((), False, (0, 0)),
    ((RISE_EDGE, FALL_EDGE), True, (1, 1)),
    ((RISE_EDGE, 200.1e-6), True, (2, 0)),
    ((RISE_EDGE, 380.1e-6, FALL_EDGE), True, (1, 2)),
    ((110.1e-6, 110.3e-6, RISE_EDGE, FALL_EDGE), True, (3, 1)),
    ((RISE_EDGE, FALL_EDGE, 450.1e-6, 450.3e-6), True, (1, 3)),
    ((RISE_EDGE,), False, (0, 0)),
    ((FALL_EDGE,), True, (0, 0)),
    ((249.9e-6, FALL_EDGE), True, (1, 1)),
    ((250.1e-6, FALL_EDGE), True, (0, 2)),
], ids=["never_trips_flat_at_vstore", "flat_at_0_V", "normal", "two_in_rise", "two_in_fall", "glitch_in_rise",
        "glitch_in_fall", "wrong_way_in_rise", "wrong_way_in_fall", "last_step_of_rise", "first_step_of_fall"])
def test_edges_per_crossing(chatter_post, tmp_path, toggles, high, edges):
    result = figures(chatter_post, tmp_path, bench(toggles=toggles, high=high))
    assert (result["edges_rise"], result["edges_fall"]) == edges


# TRIP LEVEL

# The two points either side of each edge lie at 150.0 and 150.2 us rising, 400.0 and 400.2 us falling.
@pytest.mark.parametrize("figure, before, pump_en, level", [
    ("v_trip", 750, (2.1, 0.3), 3.0 + 0.0002 / 3),
    ("v_trip_fall", 2000, (0.3, 2.1), 2.95 - 0.0002 * 2 / 3),
], ids=["rise", "fall"])
def test_trip_level_is_interpolated_between_two_points(chatter_post, tmp_path, figure, before, pump_en, level):
    columns = bench()
    columns["v(vstore)"][before:before + 2] = 3.0
    columns["v(pump_en)"][before:before + 2] = pump_en
    # PUMP_EN - VSTORE/2 runs between 0.6 V and -1.2 V
    assert figures(chatter_post, tmp_path, columns)[figure] == pytest.approx(level, abs=1e-12)


@pytest.mark.parametrize("figure, toggles, level", [
    ("v_trip", (110.1e-6, 110.3e-6, RISE_EDGE, FALL_EDGE), 2.9601),
    ("v_trip", (RISE_EDGE, 170.1e-6, 170.3e-6, FALL_EDGE), 3.0001),
    ("v_trip_fall", (RISE_EDGE, 350.1e-6, 350.3e-6, FALL_EDGE), 2.9999),
    ("v_trip_fall", (RISE_EDGE, FALL_EDGE, 450.1e-6, 450.3e-6), 2.9499),
], ids=["rise_glitch_first", "rise_edge_first", "fall_glitch_first", "fall_edge_first"])
def test_trip_level_is_the_first_edge(chatter_post, tmp_path, figure, toggles, level):
    # the ripple moves VSTORE between the two points, which shifts the crossing by under a microvolt
    result = figures(chatter_post, tmp_path, bench(toggles=toggles))
    assert result[figure] == pytest.approx(level, abs=1e-5)


# LIMITS

@pytest.mark.parametrize("corner, shift, name", [
    (0, 0.9e-6, None), (0, 1.1e-6, "start"),
    (1, -0.9e-6, None), (1, -1.1e-6, "top"),
    (2, 0.9e-6, None), (2, 1.1e-6, "end"),
], ids=["start_inside", "start_past", "top_inside", "top_past", "end_inside", "end_past"])
def test_ramp_span_against_its_tolerance(chatter_post, capsys, tmp_path, corner, shift, name):
    corners = list(ramp())
    corners[corner] = (corners[corner][0], corners[corner][1] + shift)
    code, _, err = run(chatter_post, write_trace(tmp_path, bench(corners)), capsys)
    assert code == (1 if name else 0)
    assert (f"the ramp's {name} is" in err) if name else err == ""


def test_start_under_the_rising_trip_alone_fails(chatter_post, capsys, tmp_path):
    # 100 mV under PRED is only 50 mV under FALL, where a sample's falling trip and the ripple can start PUMP_EN low
    corners = ((0.0, PRED - 0.1), (200e-6, PRED + 0.1), (450e-6, FALL - 0.1))
    code, _, err = run(chatter_post, write_trace(tmp_path, bench(corners, toggles=(100.1e-6, 350.1e-6))), capsys)
    assert code == 1
    assert "the ramp's start is 2.9000 V, not 2.8500 V" in err


@pytest.mark.parametrize("end, name", [(450e-6, "end"), (200e-6, "top")], ids=["after_top", "before_top"])
def test_cut_run_fails(chatter_post, capsys, tmp_path, end, name):
    code, _, err = run(chatter_post, write_trace(tmp_path, cut(bench(), end)), capsys)
    assert code == 1
    assert f"the ramp's {name} is" in err


# The ramp reaches 30 mV under PRED at 40 us, which leaves 20 us of ripple after the settling time.
@pytest.mark.parametrize("end, blocks", [(79.8e-6, 19), (80.2e-6, 20)])
def test_twenty_noise_blocks_are_needed(chatter_post, capsys, tmp_path, end, blocks):
    corners = ((0.0, 2.85), (40e-6, 2.97), (60e-6, 3.1), (end, 2.85))
    code, _, err = run(chatter_post, write_trace(tmp_path, bench(corners, toggles=())), capsys)
    assert code == (1 if blocks < 20 else 0)
    assert ("19 noise blocks, fewer than 20" in err) if blocks < 20 else err == ""


# The ripple window runs from 20 us to 120 us.
@pytest.mark.parametrize("hertz, periods", [(45e3, 4.5), (55e3, 5.5)])
def test_five_ripple_periods_are_needed(chatter_post, capsys, monkeypatch, tmp_path, hertz, periods):
    monkeypatch.setenv("SIGNOFF_RIPPLE_HZ", f"{hertz:g}")
    code, _, err = run(chatter_post, write_trace(tmp_path, bench()), capsys)
    assert code == (1 if periods < 5 else 0)
    assert ("fewer than five ripple periods" in err) if periods < 5 else err == ""


# RIPPLE FIT

@pytest.mark.parametrize("vpp", [0.006, 0.012])
def test_ripple_on_a_quadratic_drift(chatter_post, tmp_path, vpp):
    columns = bench()
    times = columns["time"]
    drift = 1.16 + 400 * times - 2e6 * times ** 2
    ripple = vpp / 2 * np.sin(2 * math.pi * RIPPLE_HZ * times + 0.7)
    columns["v(xdut.gate_div)"] = drift + ripple + np.random.default_rng(1).normal(0.0, 50e-6, len(times))
    assert figures(chatter_post, tmp_path, columns)["ripple_gate"] == pytest.approx(vpp, rel=0.01)


# NOISE DENSITY

def test_density_of_held_noise(chatter_post, tmp_path):
    result = figures(chatter_post, tmp_path, bench())
    assert result["source_density"] == pytest.approx(DENSITY, rel=0.2)
    assert result["ref_density"] == pytest.approx(REF_DENSITY, rel=0.2)


def test_longer_hold_reads_higher(chatter_post, tmp_path):
    # a 1 us hold doubles the density's square at the same sigma
    result = figures(chatter_post, tmp_path, bench(hold=1e-6))
    assert result["source_density"] == pytest.approx(math.sqrt(2) * DENSITY, rel=0.2)
    assert result["source_density"] > 1.2 * DENSITY


# DAMAGED INPUT

def test_missing_trace_fails(chatter_post, capsys, tmp_path):
    code, out, err = run(chatter_post, tmp_path, capsys)
    assert code == 1
    assert out == []
    assert err.startswith("chatter_post: ")
    assert "chatter.txt: missing" in err


@pytest.mark.parametrize("edit, message", [
    (lambda text: "", "chatter.txt: empty"),
    (lambda text: without_column(text, 6), "chatter.txt: no column v(ref_noise)"),
    (lambda text: with_word(text, 40, 3, "2.9O78e+00"), "chatter.txt:41: not a number"),
    (lambda text: text[:-40], "chatter.txt:2502: 7 values for 9 columns"),
    (lambda text: with_word(text, 11, 0, text.splitlines()[9].split()[0]), "chatter.txt: time goes back"),
], ids=["empty", "missing_column", "not_a_number", "cut_last_line", "time_goes_back"])
def test_damaged_trace_fails(chatter_post, capsys, tmp_path, edit, message):
    path = write_trace(tmp_path, bench()) / "chatter.txt"
    path.write_text(edit(path.read_text()))
    code, out, err = run(chatter_post, tmp_path, capsys)
    assert code == 1
    assert out == []
    assert err.startswith("chatter_post: ")
    assert message in err


@pytest.mark.parametrize("value", [None, "", "500 kHz"], ids=["unset", "blank", "with_unit"])
def test_ripple_frequency_must_be_a_number(chatter_post, capsys, monkeypatch, tmp_path, value):
    if value is None:
        monkeypatch.delenv("SIGNOFF_RIPPLE_HZ")
    else:
        monkeypatch.setenv("SIGNOFF_RIPPLE_HZ", value)
    code, out, err = run(chatter_post, write_trace(tmp_path, bench()), capsys)
    assert code == 1
    assert out == []
    assert err == "chatter_post: SIGNOFF_RIPPLE_HZ is not set to a positive number\n"


@pytest.mark.parametrize("value", ["nan", "inf", "0", "-500000"])
def test_ripple_frequency_must_be_finite_and_positive(chatter_post, capsys, monkeypatch, tmp_path, value):
    monkeypatch.setenv("SIGNOFF_RIPPLE_HZ", value)
    code, out, err = run(chatter_post, write_trace(tmp_path, bench()), capsys)
    assert code == 1
    assert out == []
    assert err.startswith("chatter_post: ")


# OUTPUT

def test_main_prints_edges_then_figures(chatter_post, capsys, tmp_path):
    columns = bench(toggles=(RISE_EDGE, FALL_EDGE, 450.1e-6, 450.3e-6))
    code, out, err = run(chatter_post, write_trace(tmp_path, columns), capsys)
    assert code == 0
    assert err == ""
    assert out[:2] == ["edges = 1", "edges = 3"]
    named = dict(line.split(" = ") for line in out[2:])
    assert list(named) == ["edges_rise", "edges_fall", "v_trip", "v_trip_fall", "ripple_gate", "source_density",
                           "ref_density"]
    assert float(named["v_trip"]) == pytest.approx(3.0001, abs=1e-5)
    assert float(named["ripple_gate"]) == pytest.approx(RATIO * RIPPLE_VPP, rel=0.01)
