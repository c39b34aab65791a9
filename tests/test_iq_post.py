import re
import tomllib

import pytest
from conftest import ROOT, bench_module, passes, run_post, with_word, without_column, without_last_value

HEADER = ("v-sweep", "v(vstore)", "v(pump_en)", "i(vs)", "i(vr)", "v(vref)", "v(level)")
LEVEL = 3.0
VREF = 1.2
VREF_HIGH = 1.24
# each pass starts 100 mV past the trips of a sensor at 3.0 V and 2.95 V
START = {"high": 2.85, "low": 3.1}
# what VSTORE and VREF deliver at the level, in A
STORE = {"high": 1.2e-6, "low": 0.8e-6}
REF = {"high": 0.05e-6, "low": -0.02e-6}


@pytest.fixture(scope="module")
def iq_post():
    return bench_module("iq_post")


@pytest.fixture(scope="module")
def limit():
    rows = tomllib.loads((ROOT / "signoff" / "kontrip_sky130.limits.toml").read_text())["spec"]
    return next(row for row in rows if row["figure"] == "iq.iq")


# SYNTHETIC PASSES

def pass_rows(state, store=None, ref=None, high=None, start=None, end=LEVEL, vref=None):
    """One pass in 20 steps from START to END, PUMP_EN at VSTORE when HIGH and at 0 V otherwise.

    VSTORE delivers STORE and VREF delivers REF, so i(vs) and i(vr) carry the opposite signs.
    """
    store = STORE[state] if store is None else store
    ref = REF[state] if ref is None else ref
    high = state == "high" if high is None else high
    start = START[state] if start is None else start
    vref = (VREF_HIGH if state == "high" else VREF) if vref is None else vref
    rows = []
    for index in range(21):
        vstore = start + (end - start) * index / 20
        rows.append((vstore - LEVEL, vstore, vstore if high else 0.0, -store, -ref, vref, LEVEL))
    return rows


def write_rows(path, rows):
    lines = [" ".join(f"{name:<17}" for name in HEADER).rstrip()]
    lines += [" ".join(f"{value: .10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def write_passes(folder, high=None, low=None):
    write_rows(folder / "iq_high.txt", high or pass_rows("high"))
    write_rows(folder / "iq_low.txt", low or pass_rows("low"))
    return folder


# DECK AND POST AGREE

def test_deck_writes_what_post_reads(iq_post):
    deck = (ROOT / "benches" / "iq.sp").read_text()
    assert re.findall(r"^wrdata (\S+) \$columns$", deck, re.M) == [file for file, _ in iq_post.STATES.values()]
    assert re.search(r'^set columns = "(.*)"$', deck, re.M).group(1).split() == list(iq_post.COLUMNS)
    assert iq_post.COLUMNS == HEADER[1:]


# FIGURES

@pytest.mark.parametrize("store, ref, i_high, i_low", [
    ((1.2e-6, 0.8e-6), (0.05e-6, -0.02e-6), 1.25e-6, 0.82e-6),
    ((0.6e-6, 1.5e-6), (-0.03e-6, 0.1e-6), 0.63e-6, 1.6e-6),
], ids=["high_draws_more", "low_draws_more"])
def test_iq_is_the_worse_state(iq_post, capsys, tmp_path, store, ref, i_high, i_low):
    # VREF's current counts by its size, whichever way it flows
    folder = write_passes(tmp_path, pass_rows("high", store[0], ref[0]), pass_rows("low", store[1], ref[1]))
    code, result, err = run_post(iq_post, folder, capsys)
    assert (code, err) == (0, "")
    assert list(result) == ["i_high", "pump_en_high", "i_low", "pump_en_low", "states", "iq"]
    assert result["i_high"] == pytest.approx(i_high, rel=1e-6)
    assert result["i_low"] == pytest.approx(i_low, rel=1e-6)
    assert result["iq"] == pytest.approx(max(i_high, i_low), rel=1e-6)
    assert result["pump_en_high"] == pytest.approx(LEVEL, abs=1e-6)
    assert result["pump_en_low"] == 0.0
    assert result["states"] == 2


def test_only_the_level_counts(iq_post, capsys, tmp_path):
    high = pass_rows("high", store=5e-6)
    high[-1] = pass_rows("high")[-1]
    code, result, _ = run_post(iq_post, write_passes(tmp_path, high=high), capsys)
    assert code == 0
    assert result["i_high"] == pytest.approx(1.25e-6, rel=1e-6)


def test_folder_from_signoff_dir(iq_post, capsys, monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(write_passes(tmp_path)))
    assert iq_post.main(["iq_post.py"]) == 0
    assert "iq = 1.25e-06\n" in capsys.readouterr().out


# MISSING STATE

@pytest.mark.parametrize("high, low, states", [(False, False, 1), (True, True, 1), (False, True, 0)],
                         ids=["high_pass_ends_low", "low_pass_ends_high", "both_swapped"])
def test_missing_state_fails_iq(iq_post, limit, capsys, tmp_path, high, low, states):
    folder = write_passes(tmp_path, pass_rows("high", high=high), pass_rows("low", high=low))
    code, result, err = run_post(iq_post, folder, capsys)
    assert (code, err) == (0, "")
    assert result["iq"] == iq_post.FAILING_A
    assert result["states"] == states
    assert not passes(limit, result["iq"])
    assert passes(limit, 1.25e-6)


# LEVEL TOLERANCE

@pytest.mark.parametrize("state", ["high", "low"])
@pytest.mark.parametrize("shift, fails", [(0.9e-6, False), (-0.9e-6, False), (1.1e-6, True), (-1.1e-6, True)])
def test_last_point_on_the_level(iq_post, capsys, tmp_path, state, shift, fails):
    folder = write_passes(tmp_path, **{state: pass_rows(state, end=LEVEL + shift)})
    code, _, err = run_post(iq_post, folder, capsys)
    assert code == (1 if fails else 0)
    assert ("not on the level 3.000000 V (a cut run?)" in err) if fails else err == ""


# DAMAGED INPUT

@pytest.mark.parametrize("name, edit, message", [
    ("iq_low.txt", None, "iq_low.txt: missing"),
    ("iq_high.txt", lambda text: "", "iq_high.txt: empty"),
    ("iq_high.txt", lambda text: without_column(text, 4), "iq_high.txt: no column i(vr)"),
    ("iq_low.txt", lambda text: with_word(text, 6, 1, "3.O8e+00"), "iq_low.txt:7: not a number"),
    ("iq_low.txt", without_last_value, "iq_low.txt:22: 6 values for 7 columns"),
], ids=["missing", "empty", "missing_column", "not_a_number", "short_row"])
def test_damaged_file_fails(iq_post, capsys, tmp_path, name, edit, message):
    path = write_passes(tmp_path) / name
    if edit:
        path.write_text(edit(path.read_text()))
    else:
        path.unlink()
    code, result, err = run_post(iq_post, tmp_path, capsys)
    assert (code, result) == (1, {})
    assert err.startswith("iq_post: ")
    assert message in err


def swapped(rows, first):
    rows[first], rows[first + 1] = rows[first + 1], rows[first]
    return rows


@pytest.mark.parametrize("high, low, message", [
    (None, swapped(pass_rows("low"), 8), "iq_low.txt: VSTORE does not move monotonically"),
    (swapped(pass_rows("high"), 3), None, "iq_high.txt: VSTORE does not move monotonically"),
    (pass_rows("high", start=3.1), None, "iq_high.txt: the pass starts at 3.100000 V, on the wrong side"),
    (None, pass_rows("low", start=2.85), "iq_low.txt: the pass starts at 2.850000 V, on the wrong side"),
    (pass_rows("high", vref=VREF), None, "VREF is not raised for the high state"),
    (pass_rows("high", vref=VREF - 0.04), None, "VREF is not raised for the high state"),
    (pass_rows("high", store=0.0), None, "VSTORE delivers 0 A at the level"),
    (None, pass_rows("low", store=-0.1e-6), "VSTORE delivers -1e-07 A at the level"),
], ids=["low_not_monotonic", "high_not_monotonic", "high_from_above", "low_from_below", "vref_equal",
        "vref_lowered", "no_store_current", "store_sinks"])
def test_wrong_pass_fails(iq_post, capsys, tmp_path, high, low, message):
    code, result, err = run_post(iq_post, write_passes(tmp_path, high, low), capsys)
    assert (code, result) == (1, {})
    assert err.startswith("iq_post: ")
    assert message in err
