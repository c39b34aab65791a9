import math
import re
import tomllib
from pathlib import Path

import pytest
from conftest import bench_module

ROOT = Path(__file__).resolve().parent.parent
HEADER = ("v-sweep", "v(vstore)", "v(pump_en)", "v(xdut.tap)", "v(pred)", "v(ratio)")
DIV_TOP = ("v(xdut.x)", "v(xdut.mdiv1_1)")
SPANS = {"dc_coarse_rise.txt": (2.8, 3.3, 0.01), "dc_coarse_fall.txt": (3.3, 2.8, -0.01),
         "dc_low.txt": (1.5, 2.8, 0.05)}
FINE = ("dc_fall_a.txt", "dc_fall_b.txt", "dc_fall_rerun.txt", "dc_rise_a.txt", "dc_rise_b.txt", "dc_rise_rerun.txt")
SECTIONS = ("fall start", "fall rerun", "rise start", "rise rerun")
FINE_STEP = 0.0005
CONFIRM_STEP = 0.00035
RATIO = 0.4
PREDICTED = 3.0
TRIP_RISE = 3.00025
TRIP_FALL = 2.94275
# x follows VSTORE/2 over mdiv1_1, which gives V_DS = 0.9 V at the 2.8 V ends
DIV_SOURCE = 0.5
DIV_VDS_MIN = 0.9
FALLBACK = ("Note: Starting dynamic gmin stepping", "Note: Starting true gmin stepping",
            "Note: Starting source stepping", "Note: Transient op started")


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
    return row.get("min", -math.inf) <= value <= row.get("max", math.inf)


def near(value):
    # the post script prints seven digits
    return pytest.approx(value, abs=1e-6)


def run(dc_post, folder, capsys):
    code = dc_post.main(["dc_post.py", str(folder)])
    out, err = capsys.readouterr()
    return code, {name: float(value) for name, value in (line.split(" = ") for line in out.splitlines())}, err


# SYNTHETIC BENCH

def grid(start, stop, step):
    """The points of 'dc vs START STOP STEP'."""
    count = math.floor((stop - start) / step + 1e-6)
    return [start + index * step for index in range(count + 1)]


def row_line(values):
    return "".join(f"{value: .10e} " for value in values)


def write_pass(path, points, jumps=(), pred=PREDICTED, dips=None, div_top=False):
    """One wrdata file along POINTS, as (VSTORE, PUMP_EN) rows.

    PUMP_EN starts on the high branch (PUMP_EN = VSTORE) when VSTORE rises and on the low one when it falls, and
    changes branch at each of JUMPS. The low branch sits at half the step rather than at 0 V, which puts every
    crossing at the middle of the grid cell that holds its jump. DIPS sets PUMP_EN/VSTORE at some high points.
    DIV_TOP adds x and mdiv1_1, as the coarse passes write them.
    """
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


def first_past(rows, rising):
    """Index of the first point on the far branch, as the deck's loops find it."""
    return next((index for index, (vstore, pump_en) in enumerate(rows)
                 if index and (pump_en < vstore / 2) == rising), None)


def section(name, notes):
    return [f"dc: {name} begins", "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", *notes,
            f"dc: {name} ends"]


def write_fine(folder, sense, start, stop, jumps, notes, log, pred):
    """Passes a and b and the rerun of one direction; returns the VSTORE of pass a's first point past its jump."""
    step = math.copysign(FINE_STEP, stop - start)
    pass_a = write_pass(folder / f"dc_{sense}_a.txt", grid(start, stop, step), jumps[f"{sense}_a"], pred)
    past = first_past(pass_a, sense == "rise")
    if past is None:
        return None
    confirm_stop = pass_a[past][0] + math.copysign(0.001, step)
    write_pass(folder / f"dc_{sense}_b.txt", grid(start, confirm_stop, math.copysign(CONFIRM_STEP, step)),
               jumps[f"{sense}_b"], pred)

    # pass b's fallback notes, outside every section
    log += ["Note: Starting dynamic gmin stepping", "Note: Dynamic gmin stepping completed"]
    log += section(f"{sense} start", notes.get(f"{sense} start", ()))
    log += section(f"{sense} rerun", notes.get(f"{sense} rerun", ()))
    write_pass(folder / f"dc_{sense}_rerun.txt", grid(start, pass_a[past - 1][0], step), (), pred)
    return pass_a[past][0]


def write_bench(folder, rise=TRIP_RISE, fall=TRIP_FALL, jumps=None, notes=None, dips=None, pred=PREDICTED):
    """The files of benches/dc.sp for PUMP_EN dropping at RISE on the way up and rising at FALL on the way down.

    JUMPS replaces the jumps of single passes, as in {"rise_b": (2.9952,)} or {"coarse_rise": ()}.
    NOTES puts log lines into the sections, as in {"rise rerun": [FALLBACK[0]]}. DIPS applies to the low range and
    the rising coarse pass. Fine passes start, stop and run only where the deck would run them.
    """
    jumps = {"coarse_rise": (rise,), "rise_a": (rise,), "rise_b": (rise,),
             "coarse_fall": (fall,), "fall_a": (fall,), "fall_b": (fall,)} | (jumps or {})
    folder.mkdir(parents=True, exist_ok=True)

    # COARSE PASSES AND LOW RANGE
    coarse_rise = write_pass(folder / "dc_coarse_rise.txt", grid(*SPANS["dc_coarse_rise.txt"]),
                             jumps["coarse_rise"], pred, dips, div_top=True)
    coarse_fall = write_pass(folder / "dc_coarse_fall.txt", grid(*SPANS["dc_coarse_fall.txt"]),
                             jumps["coarse_fall"], pred, div_top=True)
    write_pass(folder / "dc_low.txt", grid(*SPANS["dc_low.txt"]), (), pred, dips)
    rise_index, fall_index = first_past(coarse_rise, True), first_past(coarse_fall, False)

    # FINE PASSES
    log, notes = ["Circuit: * run at tt, 3 v, 27 c"], notes or {}
    if rise_index and fall_index:
        rise_past, fall_past = coarse_rise[rise_index][0], coarse_fall[fall_index][0]
        fall_next = write_fine(folder, "fall", rise_past + 0.005, fall_past - 0.002, jumps, notes, log, pred)
        write_fine(folder, "rise", (fall_next or fall_past) - 0.005, rise_past + 0.002, jumps, notes, log, pred)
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


def without(text, start):
    return "".join(line for line in text.splitlines(keepends=True) if not line.startswith(start))


# DECK AND POST AGREE

def test_deck_writes_what_post_reads(dc_post):
    deck = (ROOT / "benches" / "dc.sp").read_text()
    sweeps = {name: numbers for *numbers, name in
              re.findall(r"^\s*dc vs (\S+) (\S+) (\S+)\n\s*wrdata (\S+) \$columns(?: \$div_top)?$", deck, re.M)}
    written = dict(re.findall(r"^\s*wrdata (\S+) \$columns( \$div_top)?$", deck, re.M))
    assert sorted(written) == sorted([*SPANS, *FINE])
    assert sorted(name for name, extra in written.items() if extra) == sorted(dc_post.COARSE.values())
    assert re.search(r'^set columns = "(.*)"$', deck, re.M).group(1).split() == list(dc_post.COLUMNS)
    assert list(dc_post.COLUMNS) == list(HEADER[1:])
    assert re.search(r'^set div_top = "(.*)"$', deck, re.M).group(1).split() == list(dc_post.DIV_TOP)
    assert dc_post.DIV_TOP == DIV_TOP

    # spans and steps
    assert all(tuple(map(float, sweeps[name])) == span for name, span in SPANS.items())
    assert all(dc_post.SPANS[name] == span[:2] for name, span in SPANS.items())
    assert {float(sweeps[f"dc_{sense}_a.txt"][2]) for sense in ("rise", "fall")} == {FINE_STEP, -FINE_STEP}
    assert {float(sweeps[f"dc_{sense}_b.txt"][2]) for sense in ("rise", "fall")} == {CONFIRM_STEP, -CONFIRM_STEP}

    # log sections
    markers = re.findall(r'^\s*echo "dc: (\w+ \w+) (begins|ends)"$', deck, re.M)
    assert sorted(markers) == sorted((name, edge) for name in SECTIONS for edge in ("begins", "ends"))


# AGREEING JUMPS

def test_agreeing_jumps_give_pass_a_crossings(dc_post, capsys, tmp_path):
    code, figures, err = run(dc_post, write_bench(tmp_path), capsys)
    assert code == 0
    assert err == ""
    assert list(figures) == ["trip_rise", "trip_fall", "hyst", "en_below", "pred_err", "tap_err",
                             "coarse_rise", "coarse_fall", "fall_gap", "fall_notes", "rise_gap", "rise_notes",
                             "div_vds_min"]
    assert figures["trip_rise"] == near(TRIP_RISE)
    assert figures["trip_fall"] == near(TRIP_FALL)
    assert figures["hyst"] == near(TRIP_RISE - TRIP_FALL)
    assert figures["en_below"] == near(1.0)
    assert figures["pred_err"] == near(TRIP_RISE - PREDICTED)
    assert figures["tap_err"] == near(0.0)
    # the coarse passes cross in the middles of their 10 mV cells
    assert figures["coarse_rise"] == near(3.005)
    assert figures["coarse_fall"] == near(2.945)

    # pass b crosses at 3.000325 V rising and 2.942725 V falling, the middles of its own cells
    assert figures["rise_gap"] == pytest.approx(0.000075, abs=1e-9)
    assert figures["fall_gap"] == pytest.approx(0.000025, abs=1e-9)
    assert figures["rise_notes"] == figures["fall_notes"] == 0
    assert figures["div_vds_min"] == near(DIV_VDS_MIN)


def test_agreeing_jumps_meet_every_row(dc_post, limits, capsys, tmp_path):
    _, figures, _ = run(dc_post, write_bench(tmp_path), capsys)
    assert all(passes(row, figures[name]) for name, row in limits.items())


# CONFIRMATION BY PASS B

@pytest.mark.parametrize("sense, jumps, failing, other", [
    ("rise", {"rise_b": (2.9952,)}, 3.3, ("trip_fall", TRIP_FALL)),
    ("fall", {"fall_b": (2.94775,)}, 2.8, ("trip_rise", TRIP_RISE)),
])
def test_pass_b_5_mV_away_fails_its_direction(dc_post, limits, capsys, tmp_path, sense, jumps, failing, other):
    code, figures, _ = run(dc_post, write_bench(tmp_path, jumps=jumps), capsys)
    assert code == 0
    assert figures[f"trip_{sense}"] == failing
    assert figures[f"{sense}_gap"] == pytest.approx(0.005, abs=0.0002)
    assert figures[other[0]] == near(other[1])
    assert not passes(limits["hyst"], figures["hyst"])


# Each pair puts pass b's crossing at the middle of one of its cells.
@pytest.mark.parametrize("sense, trip, crossing_b, gap, confirmed", [
    ("rise", 3.00025, 2.999275, 0.000975, True),
    ("rise", 3.00075, 3.001725, 0.000975, True),
    ("rise", 2.99925, 2.998225, 0.001025, False),
    ("rise", 2.99825, 2.999275, 0.001025, False),
    ("fall", 2.94175, 2.942725, 0.000975, True),
    ("fall", 2.94475, 2.943775, 0.000975, True),
    ("fall", 2.94275, 2.943775, 0.001025, False),
    ("fall", 2.94375, 2.942725, 0.001025, False),
], ids=["rise_under_b_before", "rise_under_b_after", "rise_over_b_before", "rise_over_b_after",
        "fall_under_b_before", "fall_under_b_after", "fall_over_b_before", "fall_over_b_after"])
def test_confirm_gap_against_1_mV(dc_post, capsys, tmp_path, sense, trip, crossing_b, gap, confirmed):
    code, figures, _ = run(dc_post, write_bench(tmp_path, **{sense: trip}, jumps={f"{sense}_b": (crossing_b,)}),
                           capsys)
    assert code == 0
    assert figures[f"{sense}_gap"] == pytest.approx(gap, abs=1e-9)
    assert figures[f"trip_{sense}"] == near(trip if confirmed else {"rise": 3.3, "fall": 2.8}[sense])


# FALLBACK NOTES

@pytest.mark.parametrize("line, counted", [
    *((note, 1) for note in FALLBACK),
    ("Note: Dynamic gmin stepping completed", 0),
    ("Warning: Dynamic gmin stepping failed", 0),
], ids=["dynamic_gmin", "true_gmin", "source", "transient_op", "gmin_completed", "gmin_warning"])
def test_fallback_note_in_rerun_fails_the_trip(dc_post, capsys, tmp_path, line, counted):
    code, figures, _ = run(dc_post, write_bench(tmp_path, notes={"rise rerun": [line]}), capsys)
    assert code == 0
    assert figures["rise_notes"] == counted
    assert figures["trip_rise"] == near(3.3 if counted else TRIP_RISE)
    assert figures["trip_fall"] == near(TRIP_FALL)


@pytest.mark.parametrize("sense, trip, failing", [("rise", TRIP_RISE, 3.3), ("fall", TRIP_FALL, 2.8)])
@pytest.mark.parametrize("start, rerun", [(1, 1), (3, 3), (0, 1), (1, 2), (1, 0), (3, 2)],
                         ids=["one_matched", "three_matched", "one_in_rerun", "one_more_in_rerun",
                              "one_in_start", "one_more_in_start"])
def test_rerun_notes_beyond_the_start_point(dc_post, capsys, tmp_path, sense, trip, failing, start, rerun):
    notes = {f"{sense} start": FALLBACK[:start], f"{sense} rerun": FALLBACK[:rerun]}
    code, figures, _ = run(dc_post, write_bench(tmp_path, notes=notes), capsys)
    assert code == 0
    assert figures[f"{sense}_notes"] == rerun - start
    assert figures[f"trip_{sense}"] == near(trip if start == rerun else failing)


# JUMP COUNT

@pytest.mark.parametrize("jumps, sense, failing", [
    ({"rise_a": (3.00025, 3.00525)}, "rise", 3.3),
    ({"rise_b": (3.00025, 3.0006)}, "rise", 3.3),
    ({"fall_a": (2.94275, 2.93975)}, "fall", 2.8),
    ({"fall_b": (2.94275, 2.9424)}, "fall", 2.8),
], ids=["rise_a", "rise_b", "fall_a", "fall_b"])
def test_pass_back_on_its_first_branch_fails(dc_post, capsys, tmp_path, jumps, sense, failing):
    code, figures, _ = run(dc_post, write_bench(tmp_path, jumps=jumps), capsys)
    assert code == 0
    assert figures[f"trip_{sense}"] == failing
    assert f"{sense}_gap" not in figures
    assert f"{sense}_notes" not in figures


@pytest.mark.parametrize("sense, name, failing, other", [
    ("rise", "a", 3.3, ("trip_fall", TRIP_FALL)),
    ("rise", "b", 3.3, ("trip_fall", TRIP_FALL)),
    ("fall", "a", 2.8, ("trip_rise", TRIP_RISE)),
    ("fall", "b", 2.8, ("trip_rise", TRIP_RISE)),
])
def test_pass_starting_on_the_far_branch_fails(dc_post, capsys, tmp_path, sense, name, failing, other):
    # the pass is mirrored, so it crosses once and in the wrong sense
    folder = write_bench(tmp_path)
    path = folder / f"dc_{sense}_{name}.txt"
    for line in path.read_text().splitlines()[1:]:
        vstore, pump_en = (float(word) for word in line.split()[1:3])
        edit_row(path, vstore, "v(pump_en)", 1e-11 if pump_en > vstore / 2 else vstore)
    code, figures, _ = run(dc_post, folder, capsys)
    assert code == 0
    assert figures[f"trip_{sense}"] == failing
    assert figures[other[0]] == near(other[1])


@pytest.mark.parametrize("jumps, sense, trip", [
    ({"rise_a": (3.00025, 3.00075, 3.00125)}, "rise", TRIP_RISE),
    ({"rise_b": (3.00025, 3.0006, 3.001)}, "rise", TRIP_RISE),
    ({"fall_a": (2.94275, 2.94225, 2.94175)}, "fall", TRIP_FALL),
    ({"fall_b": (2.94275, 2.9424, 2.9419)}, "fall", TRIP_FALL),
], ids=["rise_a", "rise_b", "fall_a", "fall_b"])
def test_flips_after_the_jump_keep_the_first_crossing(dc_post, capsys, tmp_path, jumps, sense, trip):
    code, figures, _ = run(dc_post, write_bench(tmp_path, jumps=jumps), capsys)
    assert code == 0
    assert figures[f"trip_{sense}"] == near(trip)
    assert figures[f"{sense}_gap"] < 0.0002


@pytest.mark.parametrize("sense, failing, other", [
    ("rise", 3.3, ("trip_fall", TRIP_FALL)),
    ("fall", 2.8, ("trip_rise", TRIP_RISE)),
])
def test_pass_a_without_a_jump_fails_its_direction(dc_post, capsys, tmp_path, sense, failing, other):
    folder = write_bench(tmp_path, jumps={f"{sense}_a": ()})
    assert not (folder / f"dc_{sense}_b.txt").exists()
    code, figures, _ = run(dc_post, folder, capsys)
    assert code == 0
    assert figures[f"trip_{sense}"] == failing
    assert figures[other[0]] == near(other[1])
    assert f"{sense}_gap" not in figures


@pytest.mark.parametrize("jumps", [{"coarse_rise": ()}, {"coarse_fall": ()}, {"coarse_rise": (), "coarse_fall": ()}],
                         ids=["rise", "fall", "both"])
def test_no_coarse_jump_fails_both_trips(dc_post, limits, capsys, tmp_path, jumps):
    folder = write_bench(tmp_path, jumps=jumps)
    assert not any((folder / name).exists() for name in FINE)
    code, figures, _ = run(dc_post, folder, capsys)
    assert code == 0
    assert figures["trip_rise"] == 3.3
    assert figures["trip_fall"] == 2.8
    assert figures["hyst"] == near(0.5)
    assert not any(name.endswith(("_gap", "_notes")) for name in figures)
    for sense, failing in (("rise", 3.3), ("fall", 2.8)):
        assert (figures[f"coarse_{sense}"] == failing) == (f"coarse_{sense}" in jumps)
    assert not passes(limits["trip_rise"], figures["trip_rise"])
    assert not passes(limits["hyst"], figures["hyst"])


# RERUN

@pytest.mark.parametrize("sense", ["rise", "fall"])
@pytest.mark.parametrize("first, extra", [(0, -1), (0, 1), (1, 0)], ids=["ends_early", "ends_late", "starts_late"])
def test_rerun_off_pass_a_is_an_error(dc_post, capsys, tmp_path, sense, first, extra):
    folder = write_bench(tmp_path)
    pass_a = (folder / f"dc_{sense}_a.txt").read_text().splitlines()
    rerun = folder / f"dc_{sense}_rerun.txt"
    count = len(rerun.read_text().splitlines())
    rerun.write_text("\n".join(pass_a[:1] + pass_a[1 + first:count + extra]) + "\n")
    code, figures, err = run(dc_post, folder, capsys)
    assert code == 1
    assert figures == {}
    assert f"dc_post: the {sense} rerun runs from" in err


# DAMAGED FILES

@pytest.mark.parametrize("name", [*SPANS, *FINE, "run.log"])
def test_missing_file_is_an_error(dc_post, capsys, tmp_path, name):
    folder = write_bench(tmp_path)
    (folder / name).unlink()
    code, figures, err = run(dc_post, folder, capsys)
    assert code == 1
    assert figures == {}
    assert f"{name}: missing" in err


def drop_column(text):
    return "\n".join(" ".join(line.split()[:3] + line.split()[4:]) for line in text.splitlines()) + "\n"


@pytest.mark.parametrize("name, edit, message", [
    ("dc_fall_b.txt", lambda text: text[:-40], "dc_fall_b.txt:212: 4 values for 6 columns"),
    ("dc_low.txt", lambda text: text.replace("2.0000000000e+00", "2.0O00000000e+00", 1), "dc_low.txt:12: not a number"),
    ("dc_rise_a.txt", lambda text: text.replace("3.0000000000e+00", "nan", 1), "dc_rise_a.txt:2: not finite"),
    ("dc_rise_rerun.txt", drop_column, "dc_rise_rerun.txt: no column v(xdut.tap)"),
    ("dc_coarse_fall.txt", lambda text: "", "dc_coarse_fall.txt: empty"),
    ("dc_rise_b.txt", lambda text: text.splitlines()[0] + "\n", "dc_rise_b.txt: fewer than two points"),
    ("dc_coarse_rise.txt", lambda text: "\n".join(text.splitlines()[:40]) + "\n",
     "dc_coarse_rise.txt: runs from 2.8 V to 3.18 V, not 2.8 V to 3.3 V"),
    ("run.log", lambda text: without(text, "dc: rise rerun ends"), "run.log: 'rise rerun' never ends"),
    ("run.log", lambda text: without(text, "dc: fall start"), "run.log: no section 'fall start'"),
    ("run.log", lambda text: without(text, "dc: fall start ends"), "run.log: 'fall rerun' begins inside 'fall start'"),
    ("run.log", lambda text: without(text, "dc: rise rerun begins"),
     "run.log: 'rise rerun' ends where it did not begin"),
], ids=["cut_line", "garbled_number", "nan", "missing_column", "empty", "header_only", "coarse_cut_at_line_end",
        "section_never_ends", "section_missing", "section_inside_section", "end_without_begin"])
def test_damaged_file_is_an_error(dc_post, capsys, tmp_path, name, edit, message):
    path = write_bench(tmp_path) / name
    path.write_text(edit(path.read_text()))
    code, figures, err = run(dc_post, tmp_path, capsys)
    assert code == 1
    assert figures == {}
    assert err.startswith("dc_post: ")
    assert message in err


# ENABLE LEVEL

@pytest.mark.parametrize("dips", [{2.0: 0.93, 2.9: 0.97}, {2.0: 0.97, 2.9: 0.93}], ids=["low_range", "coarse_pass"])
def test_en_below_is_the_least_ratio(dc_post, capsys, tmp_path, dips):
    _, figures, _ = run(dc_post, write_bench(tmp_path, dips=dips), capsys)
    assert figures["en_below"] == near(0.93)


# The coarse rising pass crosses at 3.005 V, so the window ends at 2.955 V.
@pytest.mark.parametrize("dips, en_below", [({2.95: 0.95}, 0.95), ({2.96: 0.8, 2.99: 0.7}, 1.0)],
                         ids=["dip_55_mV_under", "dips_in_last_50_mV"])
def test_en_below_stops_50_mV_under_the_coarse_jump(dc_post, capsys, tmp_path, dips, en_below):
    _, figures, _ = run(dc_post, write_bench(tmp_path, dips=dips), capsys)
    assert figures["en_below"] == near(en_below)


def test_en_below_follows_the_first_coarse_crossing(dc_post, capsys, tmp_path):
    jumps = {"coarse_rise": (2.9755, 2.9855, TRIP_RISE)}
    _, figures, _ = run(dc_post, write_bench(tmp_path, jumps=jumps, dips={2.93: 0.95, 2.92: 0.97}), capsys)
    assert figures["en_below"] == near(0.97)


# TAP AND PREDICTION

@pytest.mark.parametrize("name, vstore, offset, tap_err", [
    ("dc_coarse_rise.txt", 2.8, 0.001, 0.001),
    ("dc_coarse_rise.txt", 2.8, -0.0005, -0.0005),
    ("dc_coarse_rise.txt", 2.81, 0.001, 0.0),
    ("dc_low.txt", 2.8, 0.001, 0.0),
], ids=["coarse_above", "coarse_below", "coarse_next_point", "low_range"])
def test_tap_err_is_read_on_the_coarse_pass_at_2_8_V(dc_post, capsys, tmp_path, name, vstore, offset, tap_err):
    folder = write_bench(tmp_path)
    edit_row(folder / name, vstore, "v(xdut.tap)", RATIO * vstore + offset)
    _, figures, _ = run(dc_post, folder, capsys)
    assert figures["tap_err"] == near(tap_err)


@pytest.mark.parametrize("pred, pred_err", [(2.99, 0.01025), (3.01, 0.00975)], ids=["trip_above", "trip_below"])
def test_pred_err_is_the_distance_to_the_prediction(dc_post, capsys, tmp_path, pred, pred_err):
    _, figures, _ = run(dc_post, write_bench(tmp_path, pred=pred), capsys)
    assert figures["pred_err"] == near(pred_err)


# TOP M_DIV DEVICE

def set_vds(folder, name, vstore, vds):
    edit_row(folder / name, vstore, "v(xdut.x)", DIV_SOURCE + vds)


@pytest.mark.parametrize("rise, fall", [(0.62, 0.65), (0.65, 0.62)], ids=["rising_pass", "falling_pass"])
def test_div_vds_min_is_the_least_of_both_passes(dc_post, capsys, tmp_path, rise, fall):
    folder = write_bench(tmp_path)
    set_vds(folder, "dc_coarse_rise.txt", 3.0, rise)
    set_vds(folder, "dc_coarse_fall.txt", 2.95, fall)
    code, figures, _ = run(dc_post, folder, capsys)
    assert code == 0
    assert figures["div_vds_min"] == near(0.62)


@pytest.mark.parametrize("name, vstore", [("dc_coarse_rise.txt", 2.8), ("dc_coarse_rise.txt", 3.3),
                                          ("dc_coarse_fall.txt", 3.3), ("dc_coarse_fall.txt", 2.8)],
                         ids=["rise_first", "rise_last", "fall_first", "fall_last"])
def test_div_vds_min_at_a_single_row(dc_post, capsys, tmp_path, name, vstore):
    folder = write_bench(tmp_path)
    set_vds(folder, name, vstore, 0.4)
    _, figures, _ = run(dc_post, folder, capsys)
    assert figures["div_vds_min"] == near(0.4)


def test_div_vds_min_against_the_written_rows(dc_post, capsys, tmp_path):
    folder = write_bench(tmp_path)
    set_vds(folder, "dc_coarse_rise.txt", 3.1, 0.75)
    set_vds(folder, "dc_coarse_fall.txt", 2.9, 0.7)
    # the rows by hand, x less mdiv1_1 from the text of both files
    least = math.inf
    for name in dc_post.COARSE.values():
        header, *lines = (folder / name).read_text().splitlines()
        drain, source = (header.split().index(column) for column in DIV_TOP)
        for line in lines:
            words = line.split()
            least = min(least, float(words[drain]) - float(words[source]))
    assert least == pytest.approx(0.7, abs=1e-9)
    _, figures, _ = run(dc_post, folder, capsys)
    assert figures["div_vds_min"] == near(least)


@pytest.mark.parametrize("name", list(SPANS)[:2])
@pytest.mark.parametrize("column", DIV_TOP)
def test_coarse_pass_without_a_div_column_is_an_error(dc_post, capsys, tmp_path, name, column):
    path = write_bench(tmp_path) / name
    lines = [line.split() for line in path.read_text().splitlines()]
    index = lines[0].index(column)
    path.write_text("\n".join(" ".join(words[:index] + words[index + 1:]) for words in lines) + "\n")
    code, figures, err = run(dc_post, tmp_path, capsys)
    assert code == 1
    assert figures == {}
    assert f"dc_post: {tmp_path / name}: no column {column}" in err


def test_non_numeric_div_value_is_an_error(dc_post, capsys, tmp_path):
    path = write_bench(tmp_path) / "dc_coarse_fall.txt"
    lines = path.read_text().splitlines()
    # line 32 holds VSTORE = 3.0 V
    lines[31] = " ".join(lines[31].split()[:-1] + ["0.5V"])
    path.write_text("\n".join(lines) + "\n")
    code, figures, err = run(dc_post, tmp_path, capsys)
    assert code == 1
    assert figures == {}
    assert "dc_coarse_fall.txt:32: not a number" in err


# ROWS AT THEIR LIMITS

@pytest.mark.parametrize("figure, bench, value, meets", [
    ("trip_rise", dict(rise=2.92475, fall=2.86725), 2.92475, False),
    ("trip_rise", dict(rise=2.92525, fall=2.86775), 2.92525, True),
    ("trip_rise", dict(rise=3.07475, fall=3.01725), 3.07475, True),
    ("trip_rise", dict(rise=3.07525, fall=3.01775), 3.07525, False),
    ("hyst", dict(fall=2.97075), 0.0295, False),
    ("hyst", dict(fall=2.96975), 0.0305, True),
    ("hyst", dict(fall=2.92075), 0.0795, True),
    ("hyst", dict(fall=2.91975), 0.0805, False),
    ("en_below", dict(dips={2.0: 0.8999}), 0.8999, False),
    ("en_below", dict(dips={2.0: 0.9001}), 0.9001, True),
    ("pred_err", dict(rise=2.97975, fall=2.92225), 0.02025, False),
    ("pred_err", dict(rise=2.98025, fall=2.92275), 0.01975, True),
    ("pred_err", dict(rise=3.01975, fall=2.96225), 0.01975, True),
    ("pred_err", dict(rise=3.02025, fall=2.96275), 0.02025, False),
])
def test_figure_on_the_right_side_of_its_limit(dc_post, limits, capsys, tmp_path, figure, bench, value, meets):
    code, figures, _ = run(dc_post, write_bench(tmp_path, **bench), capsys)
    assert code == 0
    assert figures[figure] == near(value)
    assert passes(limits[figure], figures[figure]) is meets
