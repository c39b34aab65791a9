import re
import tomllib

import pytest
from conftest import ROOT, bench_module, passes, run_post, with_word, without_last_value
from dc_bench import write_raw
from iq_bench import (BAND_FLOOR, EARLY_JUMP, EARLY_TRIP, FALL_JUMP, FINE_NAMES, I_HIGH, I_LOW, JUMP, LAST_HIGH, LEVEL,
                      PASS_NAMES, REF, STORE, TRIP, X_LOW, X_OFFSET, fall_pass, fine_pass, rise_pass, write_run)

FIGURES = ["high_state", "i_high", "pump_en_high", "low_state", "i_low", "pump_en_low", "iq", "fine_back",
           "band_back", "i_band", "band_v", "trip_rise"]


@pytest.fixture(scope="module")
def iq_post():
    return bench_module("iq_post")


@pytest.fixture(scope="module")
def limits():
    """The locked rows of both iq figures, keyed by figure name."""
    rows = [row for name in ("kontrip_sky130.limits.toml", "kontrip_sky130.toml")
            for row in tomllib.loads((ROOT / "signoff" / name).read_text())["spec"]]
    found = {row["name"]: row for row in rows}
    return {"iq": found["quiescent"], "i_band": found["quiescent_band"]}


def near(value):
    # the post script prints seven digits
    return pytest.approx(value, rel=1e-6)


def failed(result, message):
    code, figures, err = result
    assert (code, figures) == (1, {})
    assert err.startswith("iq_post: ")
    assert message in err


# DECKS AND POST AGREE

def test_pass_deck_writes_what_post_reads(iq_post):
    deck = (ROOT / "benches" / "iq.sp").read_text()
    lines = deck.splitlines()
    assert re.findall(r"^write (\S+)$", deck, re.M) == [iq_post.RISE, iq_post.FALL]
    assert "set filetype=binary" in lines
    # the rising pass steps 1 mV, which the fine pass's start and end take for granted
    assert re.search(r"^dc voffset \S+ \S+ (\S+)$", deck, re.M).group(1) == "0.001"

    # every vector the post reads is a node of the deck or of the cell
    elements = [line.split() for line in lines if line and line[0] in "xvc"]
    nodes = {node for words in elements for node in words[1:3]}
    assert {"vstore", "pump_en", "level"} <= nodes
    assert any(words[0] == "xdut" for words in elements)
    assert {f"v({node})" for node in ("vstore", "pump_en", "level", "xdut.x")} == set(iq_post.PASS_COLUMNS)


def test_fine_deck_writes_what_post_reads(iq_post):
    deck = (ROOT / "benches" / "iq_fine.sp").read_text()
    lines = deck.splitlines()
    assert re.findall(r"^write (\S+)$", deck, re.M) == [iq_post.FINE_FILE]
    assert {"set filetype=binary", f".include {iq_post.FINE_SOURCE}", "stop when v(pump_en) < v(edge)"} <= set(lines)
    start, end, step = re.search(r"^dc vs \$&(\w+) \$&(\w+) (\S+)$", deck, re.M).groups()
    assert float(step) == iq_post.FINE_V

    # the generated source gives the deck VSTORE, the stop level and the sweep's ends
    rise = rise_pass()
    source = iq_post.fine_source(rise, iq_post.fine_start(rise, 0), PASS_NAMES)
    assert re.search(r"^vs vstore 0 \S+$", source, re.M)
    assert re.search(r"^vedge edge 0 \S+$", source, re.M)
    assert sorted(re.findall(r"^\.csparam (\w+)=", source, re.M)) == sorted([start, end])

    # i(vs) comes from the source's VSTORE and i(vr) from the deck's VREF
    assert "vr vref 0 1.2" in lines
    assert {"i(vs)", "i(vr)"} <= set(iq_post.FINE_COLUMNS)


def test_hold_deck_writes_what_post_reads(iq_post):
    deck = (ROOT / "benches" / "iq_hold.sp").read_text()
    lines = deck.splitlines()
    assert re.findall(r"^wrdata (\S+) (.*)$", deck, re.M) == [(iq_post.HOLD_FILE, " ".join(iq_post.HOLD_COLUMNS[1:]))]
    assert iq_post.HOLD_COLUMNS[0] == "time"
    assert {"set wr_singlescale", "set wr_vecnames", f".include {iq_post.HOLD_SOURCE}"} <= set(lines)
    stop = re.search(r"^tran \S+ (\S+) ", deck, re.M).group(1)
    assert float(stop.rstrip("m")) * 1e-3 == pytest.approx(iq_post.HOLD_S, rel=1e-12)

    # the generated source gives the deck VSTORE and both stop levels
    stops = re.findall(r"^stop when v\(pump_en\) ([<>]) v\((\w+)\)$", deck, re.M)
    assert sorted(stops) == [("<", "edge_low"), (">", "edge_high")]
    source = iq_post.hold_source(rise_pass()[10], PASS_NAMES, "the high state")
    assert re.search(r"^vs vstore 0 3$", source, re.M)
    assert re.search(r"^vedge_high edge_high 0 \S+$", source, re.M)
    assert re.search(r"^vedge_low edge_low 0 \S+$", source, re.M)


# NORMAL CASE

@pytest.mark.parametrize("low, i_low", [({}, I_LOW), ({"store": 1.5e-6}, 1.5e-6 - REF["low"])],
                         ids=["high_draws_more", "low_draws_more"])
def test_both_states_give_iq_the_larger_current(iq_post, capsys, tmp_path, low, i_low):
    code, figures, err = run_post(iq_post, write_run(tmp_path, low=low), capsys)
    assert (code, err) == (0, "")
    assert list(figures) == FIGURES
    assert (figures["fine_back"], figures["band_back"], figures["high_state"], figures["low_state"]) == (0, 0, 1, 1)
    # VREF's current counts by its size, whichever way it flows
    assert figures["i_high"] == near(I_HIGH)
    assert figures["i_low"] == near(i_low)
    assert figures["iq"] == near(max(I_HIGH, i_low))
    assert (figures["pump_en_high"], figures["pump_en_low"]) == (LEVEL, 0.0)
    # the band's last high point holds at once
    assert figures["trip_rise"] == near(TRIP)
    assert (figures["i_band"], figures["band_v"]) == (near(I_HIGH), near(LAST_HIGH))


def test_folder_from_signoff_dir(iq_post, capsys, monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(write_run(tmp_path)))
    assert iq_post.main(["iq_post.py"]) == 0
    assert "iq = 1.25e-06\n" in capsys.readouterr().out


# ABSENT STATES

@pytest.mark.parametrize("jump, trip, fall, states, iq", [
    (EARLY_JUMP, EARLY_TRIP, None, (0, 1), I_LOW),
    (JUMP, TRIP, FALL_JUMP, (1, 0), I_HIGH),
    (EARLY_JUMP, None, None, (0, 1), 1e-3),
    (EARLY_JUMP, EARLY_TRIP, FALL_JUMP, (0, 0), 1e-3),
], ids=["high_jumps_before_the_level", "low_pass_ends_high", "high_absence_without_a_trip",
        "low_absence_under_the_trip"])
def test_absent_state_needs_the_trip_on_its_side(iq_post, capsys, tmp_path, jump, trip, fall, states, iq):
    rise = rise_pass(jump=jump)
    folder = write_run(tmp_path, rise=rise, fall=fall_pass(jump=fall), fines=[fine_pass(rise, trip=trip)])
    # only a pass that reaches the level on its state's side gives a hold there
    assert [(folder / name).exists() for name in ("high", "low")] == [jump == JUMP, fall is None]
    code, figures, err = run_post(iq_post, folder, capsys)
    assert (code, err) == (0, "")
    assert (figures["high_state"], figures["low_state"]) == states
    assert ("i_high" in figures, "i_low" in figures) == (bool(states[0]), bool(states[1]))
    assert figures["iq"] == near(iq)
    assert figures["trip_rise"] == near(trip or 3.3)


@pytest.mark.parametrize("name, other", [("high", I_LOW), ("low", I_HIGH)])
def test_edge_in_a_state_hold_leaves_that_state_absent(iq_post, capsys, tmp_path, name, other):
    code, figures, _ = run_post(iq_post, write_run(tmp_path, **{name: {"edge": True}}), capsys)
    assert code == 0
    assert figures[f"{name}_state"] == 0
    assert f"i_{name}" not in figures
    assert figures["iq"] == near(other)


@pytest.mark.parametrize("name, start", [
    ("high", {"v(xdut.x)": LEVEL - X_OFFSET + 0.0011}), ("high", {"v(pump_en)": 0.0}),
    ("low", {"v(xdut.x)": X_LOW - 0.0011}), ("low", {"v(pump_en)": LEVEL}),
], ids=["high_x_off", "high_pump_en_low", "low_x_off", "low_pump_en_high"])
def test_state_hold_off_its_dc_point_fails_iq(iq_post, limits, capsys, tmp_path, name, start):
    code, figures, _ = run_post(iq_post, write_run(tmp_path, **{name: {"start": start}}), capsys)
    assert code == 0
    assert figures[f"{name}_state"] == 0
    assert figures["iq"] == 1e-3
    assert not passes(limits["iq"], figures["iq"])
    # the band does not rest on the states' holds
    assert figures["i_band"] == near(I_HIGH)


# FINE PASS STEPS BACK

@pytest.mark.parametrize("first, back", [
    ({"v(xdut.x)": 3.004 - X_OFFSET + 0.0011}, 1), ({"v(xdut.x)": 3.004 - X_OFFSET - 0.0011}, 1),
    ({"v(xdut.x)": 3.004 - X_OFFSET + 0.0009}, 0), ({"v(pump_en)": 0.0}, 1),
], ids=["x_1.1_mV_above", "x_1.1_mV_below", "x_0.9_mV_above", "pump_en_low"])
def test_fine_pass_off_its_dc_point_steps_back(iq_post, capsys, tmp_path, first, back):
    rise = rise_pass()
    fines = [fine_pass(rise, first=first), fine_pass(rise, back=1)]
    code, figures, _ = run_post(iq_post, write_run(tmp_path, rise=rise, fines=fines), capsys)
    assert code == 0
    assert figures["fine_back"] == back
    assert (figures["trip_rise"], figures["i_band"], figures["iq"]) == (near(TRIP), near(I_HIGH), near(I_HIGH))


def test_fine_pass_stopped_at_its_first_point_steps_back(iq_post, capsys, tmp_path):
    rise = rise_pass()
    fines = [fine_pass(rise, first={"v(pump_en)": 0.0})[:1], fine_pass(rise, back=1)]
    code, figures, err = run_post(iq_post, write_run(tmp_path, rise=rise, fines=fines), capsys)
    assert (code, err) == (0, "")
    assert figures["fine_back"] == 1


def test_fine_pass_without_a_holding_start_fails_the_band(iq_post, limits, capsys, tmp_path):
    rise = rise_pass()
    steps = iq_post.BACK_STEPS + 1
    fines = [fine_pass(rise, back=back, first={"v(xdut.x)": 2.0}) for back in range(steps)]
    code, figures, _ = run_post(iq_post, write_run(tmp_path, rise=rise, fines=fines), capsys)
    assert code == 0
    assert "fine_back" not in figures and "band_back" not in figures
    assert (figures["i_band"], figures["trip_rise"]) == (1e-3, 3.3)
    assert not passes(limits["i_band"], figures["i_band"])
    # both states hold at the level, so iq stands
    assert figures["iq"] == near(I_HIGH)


def test_missing_fine_pass_after_a_rejected_start_is_an_error(iq_post, capsys, tmp_path):
    rise = rise_pass()
    folder = write_run(tmp_path, rise=rise, fines=[fine_pass(rise, first={"v(xdut.x)": 2.0})])
    failed(run_post(iq_post, folder, capsys), f"{folder / 'fine/1/iq_fine.raw'}: missing")


# BAND

@pytest.mark.parametrize("currents, top", [
    pytest.param({LAST_HIGH: 1.5e-6, 3.0047: 1.3e-6}, LAST_HIGH, id="higher_nearer_the_trip"),
    pytest.param({LAST_HIGH: 1.3e-6, 3.0047: 1.5e-6}, 3.0047, id="higher_further_under", marks=pytest.mark.xfail(
        strict=True, reason="band_search stops at the held point nearest the trip and never compares currents, so a "
        "higher held current further under the trip is left out of i_band")),
])
def test_band_takes_the_highest_held_current(iq_post, capsys, tmp_path, currents, top):
    rise = rise_pass()
    folder = write_run(tmp_path, rise=rise, fines=[fine_pass(rise, store=currents)])
    _, figures, _ = run_post(iq_post, folder, capsys)
    assert figures["i_band"] == near(1.5e-6 + REF["high"])
    assert figures["band_v"] == near(top)
    # the band decides nothing of the state at the level
    assert figures["iq"] == near(I_HIGH)


def test_band_search_doubles_then_halves(iq_post, capsys, tmp_path):
    # points within 130 uV of the trip follow the middle branch and give an edge
    holding = {round(LAST_HIGH - offset * 1e-5, 9): {} for offset in range(13, 100)}
    folder = write_run(tmp_path, band=holding, rest={"edge": True})
    _, figures, _ = run_post(iq_post, folder, capsys)
    assert figures["band_back"] == 13
    assert figures["band_v"] == near(LAST_HIGH - 13e-5)
    assert sorted(int(path.name) for path in (folder / "band").iterdir()) == [0, 1, 2, 4, 8, 12, 13, 14, 16]


@pytest.mark.parametrize("hold, back", [
    ({"edge": True}, 1), ({"start": {"v(xdut.x)": LAST_HIGH - X_OFFSET + 0.0011}}, 1),
    ({"start": {"v(pump_en)": 0.0}}, 1), ({"store": STORE["high"] * 1.06}, 1), ({"store": STORE["high"] * 1.04}, 0),
    ({"middle": STORE["high"] * 1.02}, 1),
], ids=["edge", "x_off", "pump_en_low", "current_6_percent_over_dc", "current_4_percent_over_dc", "moving"])
def test_band_point_that_does_not_hold_steps_back(iq_post, capsys, tmp_path, hold, back):
    _, figures, _ = run_post(iq_post, write_run(tmp_path, band={LAST_HIGH: hold}), capsys)
    assert figures["band_back"] == back
    assert figures["band_v"] == near(LAST_HIGH - back * 1e-5)


@pytest.mark.parametrize("moved, point, counts", [
    (None, BAND_FLOOR, True), ({BAND_FLOOR: BAND_FLOOR - 0.5e-6}, BAND_FLOOR - 0.5e-6, True),
    ({BAND_FLOOR: BAND_FLOOR - 3e-6}, BAND_FLOOR - 3e-6, False), (None, BAND_FLOOR - 1e-5, False),
], ids=["1_mV_under", "0.5_uV_further", "3_uV_further", "10_uV_further"])
def test_band_ends_1_mV_under_the_trip(iq_post, limits, capsys, tmp_path, moved, point, counts):
    # only POINT holds, so the band has a figure only where it takes POINT in
    rise = rise_pass()
    folder = write_run(tmp_path, rise=rise, fines=[fine_pass(rise, moved=moved)], band={point: {}},
                       rest={"edge": True})
    code, figures, _ = run_post(iq_post, folder, capsys)
    assert code == 0
    assert figures["trip_rise"] == near(TRIP)
    assert figures["i_band"] == (near(I_HIGH) if counts else 1e-3)
    assert ("band_v" in figures and figures["band_v"] == near(point)) == counts
    assert passes(limits["i_band"], figures["i_band"]) == counts


def test_fine_pass_without_a_jump_fails_the_band(iq_post, capsys, tmp_path):
    rise = rise_pass()
    code, figures, _ = run_post(iq_post, write_run(tmp_path, rise=rise, fines=[fine_pass(rise, trip=None)]), capsys)
    assert code == 0
    assert figures["fine_back"] == 0
    assert "band_back" not in figures and "band_v" not in figures
    assert (figures["i_band"], figures["trip_rise"]) == (1e-3, 3.3)
    assert (figures["high_state"], figures["iq"]) == (1, near(I_HIGH))


# SETTLING

@pytest.mark.parametrize("name, current", [("high", I_HIGH), ("low", I_LOW)], ids=["high", "low"])
@pytest.mark.parametrize("sign", [1, -1], ids=["from_above", "from_below"])
@pytest.mark.parametrize("over, settles", [(-1e-10, True), (1e-10, False)], ids=["just_inside", "just_outside"])
def test_state_current_must_settle(iq_post, capsys, tmp_path, name, current, sign, over, settles):
    limit = iq_post.SETTLE_SHARE * current + iq_post.SETTLE_A
    folder = write_run(tmp_path, **{name: {"middle": STORE[name] + sign * (limit + over)}})
    code, figures, _ = run_post(iq_post, folder, capsys)
    assert code == 0
    assert figures[f"{name}_state"] == int(settles)
    assert figures["iq"] == (near(I_HIGH) if settles else 1e-3)


# DAMAGED INPUT

@pytest.mark.parametrize("name", ["iq_rise.raw", "iq_fall.raw", "high/iq_hold.txt", "low/iq_hold.txt",
                                  "fine/0/iq_fine.raw", "band/0/iq_hold.txt"])
def test_missing_file_is_an_error(iq_post, capsys, tmp_path, name):
    folder = write_run(tmp_path)
    (folder / name).unlink()
    failed(run_post(iq_post, folder, capsys), f"{name}: missing")


def cut(count):
    return lambda text: "".join(text.splitlines(keepends=True)[:-count])


@pytest.mark.parametrize("name, edit, message", [
    ("high/iq_hold.txt", lambda text: with_word(text, 3, 3, "-1.2O0e-06"), "iq_hold.txt:4: not a number"),
    ("band/0/iq_hold.txt", lambda text: with_word(text, 2, 1, "3.0O5e+00"), "iq_hold.txt:3: not a number"),
    ("low/iq_hold.txt", without_last_value, "iq_hold.txt:6: 5 values for 6 columns"),
    ("low/iq_hold.txt", cut(1), "a hold ends at 0.0015 s without an edge, before 0.002 s"),
    ("band/0/iq_hold.txt", cut(2), "a hold ends at 0.001 s without an edge, before 0.002 s"),
    ("high/iq_hold.txt", lambda text: text.splitlines()[0] + "\n", "iq_hold.txt: fewer than 1 points"),
    ("high/iq_hold.txt", lambda text: with_word(text, 1, 1, f"{LEVEL + 2e-6:.10e}"),
     "a hold starts at 0 s and 3.000002 V, not at 0 s and its DC point's 3 V"),
    ("low/iq_hold.txt", lambda text: with_word(text, 1, 0, "1e-06"), "a hold starts at 1e-06 s"),
], ids=["high_garbled", "band_garbled", "low_short_row", "low_cut", "band_cut", "high_header_only",
        "high_other_point", "low_late_first_row"])
def test_damaged_hold_is_an_error(iq_post, capsys, tmp_path, name, edit, message):
    path = write_run(tmp_path) / name
    path.write_text(edit(path.read_text()))
    failed(run_post(iq_post, tmp_path, capsys), message)


@pytest.mark.parametrize("keywords, message", [
    ({"high": {"store": 0.0}}, "VSTORE delivers 0 A at 3 V"),
    ({"low": {"store": -1e-7}}, "VSTORE delivers -1e-07 A at 3 V"),
    ({"band": {LAST_HIGH: {"store": 0.0}}}, "VSTORE delivers 0 A at 3.00522 V"),
], ids=["high_state", "low_state", "band_point"])
def test_store_that_delivers_no_current_is_an_error(iq_post, capsys, tmp_path, keywords, message):
    failed(run_post(iq_post, write_run(tmp_path, **keywords), capsys), message)


def swapped(rows, first):
    rows[first], rows[first + 1] = rows[first + 1], rows[first]
    return rows


def level_moved(rows):
    rows[-1] = dict(rows[-1], **{"v(vstore)": LEVEL + 2e-6})
    return rows


@pytest.mark.parametrize("name, rows, message", [
    ("iq_rise.raw", rise_pass(start=3.001), "iq_rise.raw: starts at 3.001000 V, not under the level 3.000000 V"),
    ("iq_fall.raw", rise_pass(), "iq_fall.raw: starts at 2.990000 V, not over the level 3.000000 V"),
    ("iq_fall.raw", level_moved(fall_pass()), "ends at 3.000002 V, not on the level 3.000000 V (a cut run?)"),
    ("iq_rise.raw", swapped(rise_pass(), 3), "iq_rise.raw: VSTORE does not move monotonically"),
    ("iq_fall.raw", swapped(fall_pass(), 8), "iq_fall.raw: VSTORE does not move monotonically"),
], ids=["rise_from_above", "fall_from_below", "fall_cut", "rise_not_monotonic", "fall_not_monotonic"])
def test_wrong_pass_is_an_error(iq_post, capsys, tmp_path, name, rows, message):
    folder = write_run(tmp_path)
    write_raw(folder / name, PASS_NAMES, rows)
    failed(run_post(iq_post, folder, capsys), message)


@pytest.mark.parametrize("name, names", [("iq_rise.raw", PASS_NAMES), ("fine/0/iq_fine.raw", FINE_NAMES)])
def test_cut_rawfile_is_an_error(iq_post, capsys, tmp_path, name, names):
    path = write_run(tmp_path) / name
    path.write_bytes(path.read_bytes()[:-12])
    result = run_post(iq_post, tmp_path, capsys)
    failed(result, f"{name}: ")
    assert "bytes of values for" in result[2]


# LOCKED ROWS

@pytest.mark.parametrize("total, holds", [(1.999e-6, True), (2.001e-6, False)], ids=["just_under", "just_over"])
def test_figures_against_the_locked_rows(iq_post, limits, capsys, tmp_path, total, holds):
    assert limits["iq"]["max"] == limits["i_band"]["max"] == 2e-6
    rise = rise_pass()
    store = total - REF["high"]
    folder = write_run(tmp_path, rise=rise, fines=[fine_pass(rise, store=store)], high={"store": store})
    code, figures, _ = run_post(iq_post, folder, capsys)
    assert code == 0
    assert (figures["iq"], figures["i_band"]) == (near(total), near(total))
    assert passes(limits["iq"], figures["iq"]) == holds
    assert passes(limits["i_band"], figures["i_band"]) == holds


# A LEVEL INSIDE THE BAND

# the rising pass's last high point lies on the level, and the fine pass trips 400 uV over it
LEVEL_JUMP = 3.0005
LEVEL_TRIP = 3.0004


@pytest.mark.parametrize("holding, state, iq", [
    # held points end 100 uV under the level, so the level lies where the band search found none
    (LEVEL - 1e-4, 0, I_LOW),
    # held points reach 100 uV over the level, so the level's own hold had to hold
    (LEVEL + 1e-4, None, 1e-3),
], ids=["level_past_the_held_band", "level_under_the_held_band"])
def test_level_point_that_does_not_hold(iq_post, capsys, tmp_path, holding, state, iq):
    rise = rise_pass(jump=LEVEL_JUMP)
    band = {round(LEVEL_TRIP - offset * 1e-5, 9): {} for offset in range(1, 101)
            if LEVEL_TRIP - offset * 1e-5 <= holding + 1e-9}
    folder = write_run(tmp_path, rise=rise, fines=[fine_pass(rise, trip=LEVEL_TRIP)], band=band,
                       rest={"edge": True}, high={"start": {"v(xdut.x)": LEVEL - X_OFFSET + 0.27}})
    _, figures, _ = run_post(iq_post, folder, capsys)
    assert figures["high_state"] == 0
    assert figures["band_v"] == near(holding)
    assert figures["iq"] == near(iq)
