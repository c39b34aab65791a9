import math
import re
import struct
import tomllib

import pytest
from conftest import ROOT, bench_module, passes, run_post
from dc_bench import (DIV_SOURCE, DIV_TOP, FALLBACK, HEADER, PARASITIC, RATIO, RAW, SPANS, STEP, TRIP_FALL,
                      TRIP_RISE, edit_row, fine_pass, hold_files, hold_rows, write_bench, write_hold, write_raw)

# the grid points of the synthetic passes next to their jumps
RISE_LAST, RISE_NEXT = 3.0, 3.0005
FALL_LAST, FALL_NEXT = 2.943, 2.9425


@pytest.fixture(scope="module")
def dc_post():
    return bench_module("dc_post")


@pytest.fixture(scope="module")
def limits():
    """Specification rows fed by the dc bench, keyed by figure name."""
    rows = tomllib.loads((ROOT / "signoff" / "kontrip_sky130.limits.toml").read_text())["spec"]
    return {row["figure"].split(".")[1]: row for row in rows
            if row["figure"].startswith("dc.") and "statistic" not in row}


def near(value):
    # the post script prints seven digits
    return pytest.approx(value, abs=1e-6)


def without(text, start):
    return "".join(line for line in text.splitlines(keepends=True) if not line.startswith(start))


# DECKS AND POST AGREE

def test_decks_write_what_post_reads(dc_post):
    deck = (ROOT / "benches" / "dc.sp").read_text()
    sweeps = {name: numbers for *numbers, name in
              re.findall(r"^\s*dc vs (\S+) (\S+) (\S+)\n\s*wrdata (\S+) \$columns(?: \$div_top)?$", deck, re.M)}
    written = dict(re.findall(r"^\s*wrdata (\S+) \$columns( \$div_top)?$", deck, re.M))
    assert sorted(written) == sorted(SPANS)
    assert sorted(name for name, extra in written.items() if extra) == sorted(dc_post.COARSE.values())
    assert re.search(r'^set columns = "(.*)"$', deck, re.M).group(1).split() == list(dc_post.COLUMNS)
    assert list(dc_post.COLUMNS) == list(HEADER[1:])
    assert re.search(r'^set div_top = "(.*)"$', deck, re.M).group(1).split() == list(dc_post.DIV_TOP)
    assert dc_post.DIV_TOP == DIV_TOP
    assert all(tuple(map(float, sweeps[name])) == span for name, span in SPANS.items())
    assert all(dc_post.SPANS[name] == span[:2] for name, span in SPANS.items())

    # fine passes, each to the sweep's end in 0.5 mV steps and stopped past VSTORE/2 of the whole range
    fine = re.findall(r'^\s*echo "dc: (\w+) pass begins"\n\s*stop when v\(pump_en\) ([<>]) (\S+)\n'
                      r'\s*dc vs \S+ (\S+) (\S+)\n\s*echo "dc: \1 pass ends"\n\s*delete all\n\s*write (\S+)$',
                      deck, re.M)
    assert [(sense, sign, float(end), float(step), name) for sense, sign, _, end, step, name in fine] == [
        ("fall", ">", 2.8, -STEP, "dc_fall.raw"), ("rise", "<", 3.3, STEP, "dc_rise.raw")]
    assert all(dc_post.PASS.format(sense=sense) == name for sense, *_, name in fine)
    assert float(fine[0][2]) > 3.3 / 2 and float(fine[1][2]) < 2.8 / 2
    assert dc_post.STEP_V == STEP == 0.0005

    # the hold's deck writes what the post reads, and runs to END_S
    hold = (ROOT / "benches" / "dc_hold.sp").read_text()
    assert re.findall(r"^wrdata (\S+) (.*)$", hold, re.M) == [(dc_post.HOLD_FILE, " ".join(dc_post.HOLD_COLUMNS[1:]))]
    assert f".include {dc_post.HOLD_SOURCE}" in hold.splitlines()
    step, stop, _, most = re.search(r"^tran (\S+) (\S+) (\S+) (\S+)$", hold, re.M).groups()
    assert float(stop.rstrip("m")) * 1e-3 == pytest.approx(dc_post.END_S, rel=1e-12)
    assert step == most == "50u"
    assert sorted(re.findall(r"^stop when v\(pump_en\) ([<>]) v\((\w+)\)$", hold, re.M)) == [
        ("<", "edge_low"), (">", "edge_high")]


# NORMAL CASE

def test_trips_are_the_grid_points_past_the_ramps_edges(dc_post, capsys, tmp_path):
    code, figures, err = run_post(dc_post, write_bench(tmp_path), capsys)
    assert (code, err) == (0, "")
    assert list(figures) == ["trip_rise", "trip_fall", "hyst", "en_below", "pred_err", "tap_err", "coarse_rise",
                             "coarse_fall", "fall_back", "fall_starts", "fall_ramp", "fall_walk", "fall_notes",
                             "rise_back", "rise_starts", "rise_ramp", "rise_walk", "rise_notes", "div_vds_min"]
    assert figures["trip_rise"] == near(RISE_NEXT)
    assert figures["trip_fall"] == near(FALL_NEXT)
    assert figures["hyst"] == near(RISE_NEXT - FALL_NEXT)
    # the hold's rows lie 50 us apart on a 1 V/s ramp, and the edge lies between the two around the jump
    assert abs(figures["rise_ramp"] - TRIP_RISE) <= 5e-5
    assert abs(figures["fall_ramp"] - TRIP_FALL) <= 5e-5
    assert {figures[f"{sense}_{key}"] for sense in ("rise", "fall") for key in ("back", "starts", "walk",
                                                                                "notes")} == {0}


def test_every_row_holds_in_the_normal_case(dc_post, limits, capsys, tmp_path):
    _, figures, _ = run_post(dc_post, write_bench(tmp_path), capsys)
    assert all(passes(row, figures[name]) for name, row in limits.items())


# U1: EARLY JUMP, WALKED ON BY THE LOCAL RAMPS

@pytest.mark.parametrize("sense, edge, trip, walk", [
    ("rise", 3.0031, 3.0035, 4), ("fall", 2.9396, 2.9395, 4),
    ("rise", 3.0114, 3.0115, 20), ("fall", 2.9316, 2.9315, 20),
], ids=["rise_3_mV", "fall_3_mV", "rise_just_under_10_mV", "fall_just_under_10_mV"])
def test_early_jump_is_walked_on_to_the_edge(dc_post, capsys, tmp_path, sense, edge, trip, walk):
    _, figures, _ = run_post(dc_post, write_bench(tmp_path, holds={sense: [("ramp", edge)]}), capsys)
    assert figures[f"trip_{sense}"] == near(trip)
    assert figures[f"{sense}_walk"] == walk
    assert figures[f"{sense}_ramp"] == pytest.approx(edge, abs=5e-5)


@pytest.mark.parametrize("sense, failing, other", [("rise", 3.3, "fall"), ("fall", 2.8, "rise")])
def test_no_edge_in_10_mV_of_local_ramps_fails_its_direction(dc_post, capsys, tmp_path, sense, failing, other):
    folder = write_bench(tmp_path, holds={sense: [("ramp", None)]})
    rows = (folder / f"hold_{sense}/0/dc_hold.txt").read_text().splitlines()
    assert float(rows[-1].split()[0]) == pytest.approx(bench_module("dc_post").END_S, abs=1e-9)
    _, figures, _ = run_post(dc_post, folder, capsys)
    assert figures[f"trip_{sense}"] == failing
    assert f"{sense}_ramp" not in figures and f"{sense}_walk" not in figures
    assert figures[f"trip_{other}"] == near({"rise": RISE_NEXT, "fall": FALL_NEXT}[other])


# U2 AND U4: A HOLD WITH AN EDGE REJECTS ITS POINT

@pytest.mark.parametrize("sense, time, back", [
    ("rise", 0.3e-3, 1), ("fall", 0.3e-3, 1), ("rise", 1.95e-3, 1), ("fall", 2.0e-3, 1),
    ("rise", 2.05e-3, 0), ("fall", 2.05e-3, 0),
], ids=["rise_middle_solution", "fall_middle_solution", "rise_late_in_hold", "fall_at_hold_end",
        "rise_just_after_hold", "fall_just_after_hold"])
def test_hold_with_an_edge_steps_back(dc_post, capsys, tmp_path, sense, time, back):
    last, ramp = {"rise": (RISE_LAST, TRIP_RISE), "fall": (FALL_LAST, TRIP_FALL)}[sense]
    folder = write_bench(tmp_path, holds={sense: [("hold", time), ("ramp", ramp)]})
    _, figures, _ = run_post(dc_post, folder, capsys)
    assert figures[f"{sense}_back"] == back
    assert figures[f"{sense}_starts"] == 0
    if back:
        # the point a step back holds, and its ramp gives the edge at the jump
        assert figures[f"trip_{sense}"] == near({"rise": RISE_NEXT, "fall": FALL_NEXT}[sense])
    else:
        # an edge just after the hold is the ramp's, 50 uV past the point
        assert figures[f"trip_{sense}"] == near(last + (STEP if sense == "rise" else -STEP))
        assert figures[f"{sense}_ramp"] == pytest.approx(last + (5e-5 if sense == "rise" else -5e-5), abs=5e-5)


# GRID POINT AT OR PAST AN EDGE

@pytest.mark.parametrize("sense, start, value, steps", [
    ("rise", 3.0, 3.0005 + 0.9e-6, 1), ("rise", 3.0, 3.0005 + 1.1e-6, 2), ("rise", 3.0, 3.0005 - 1e-5, 1),
    ("rise", 3.0, 2.9995, 0), ("fall", 2.943, 2.9425 - 0.9e-6, 1), ("fall", 2.943, 2.9425 - 1.1e-6, 2),
    ("fall", 2.943, 2.9425 + 1e-5, 1), ("fall", 2.943, 2.9435, 0),
], ids=["rise_0.9_uV_past", "rise_1.1_uV_past", "rise_before", "rise_behind_start", "fall_0.9_uV_past",
        "fall_1.1_uV_past", "fall_before", "fall_behind_start"])
def test_grid_steps_against_hand_values(dc_post, sense, start, value, steps):
    assert dc_post.grid_steps(sense, start, value) == steps


# AN EDGE IN THE PAUSE AT A GRID POINT

@pytest.mark.parametrize("late, steps", [(0.2e-3, 1), (0.95e-3, 1), (1.05e-3, 2)],
                         ids=["0.2_ms_into_the_pause", "late_in_the_pause", "just_after_the_pause"])
@pytest.mark.parametrize("sense", ["rise", "fall"])
def test_edge_in_a_pause_is_that_grid_point(dc_post, capsys, tmp_path, sense, late, steps):
    last, sign = {"rise": (RISE_LAST, 1), "fall": (FALL_LAST, -1)}[sense]
    # the pause at the jump's point begins 0.5 ms after the hold
    time = dc_post.HOLD_S + STEP / dc_post.RATE_V_PER_S + late
    _, figures, _ = run_post(dc_post, write_bench(tmp_path, holds={sense: [("hold", time)]}), capsys)
    assert figures[f"trip_{sense}"] == near(last + sign * steps * STEP)
    if steps == 1:
        assert figures[f"{sense}_ramp"] == pytest.approx(last + sign * STEP, abs=1e-9)


@pytest.mark.parametrize("sense, failing", [("rise", 3.3), ("fall", 2.8)])
def test_every_point_within_10_mV_rejected_fails(dc_post, capsys, tmp_path, sense, failing):
    holds = {sense: [("hold", 1e-4)] * (bench_module("dc_post").BACK_STEPS + 1)}
    folder = write_bench(tmp_path, holds=holds)
    _, figures, _ = run_post(dc_post, folder, capsys)
    assert figures[f"trip_{sense}"] == failing
    assert figures[f"{sense}_back"] == 21
    assert len([name for name in hold_files(folder) if name.startswith(f"hold_{sense}/")]) == 21


def test_missing_hold_after_a_rejected_point_is_an_error(dc_post, capsys, tmp_path):
    folder = write_bench(tmp_path, holds={"rise": [("hold", 1e-4)]})
    code, figures, err = run_post(dc_post, folder, capsys)
    assert (code, figures) == (1, {})
    assert f"{folder / 'hold_rise/1/dc_hold.txt'}: missing" in err


# U3: A CORRECT FALLING POINT WITH PUMP_EN AT 12 % OF VSTORE

def test_falling_point_with_pump_en_at_12_percent_is_accepted(dc_post, capsys, tmp_path):
    folder = write_bench(tmp_path)
    path = folder / "dc_fall.raw"
    _, rows = dc_post.read_raw(path)
    index = dc_post.jump_index("fall", rows)
    rows[index]["v(pump_en)"] = 0.12 * rows[index]["v(vstore)"]
    write_raw(path, RAW, rows)
    write_hold(folder / "hold_fall/0/dc_hold.txt", hold_rows("fall", rows[index], rows[index + 1]["v(vstore)"],
                                                             "ramp", TRIP_FALL))
    _, figures, _ = run_post(dc_post, folder, capsys)
    assert figures["trip_fall"] == near(FALL_NEXT)
    assert figures["fall_back"] == 0


# U5: A TRANSIENT THAT DOES NOT START AT ITS DC POINT

@pytest.mark.parametrize("kind, value, starts", [
    ("start", 0.0011, 1), ("start", -0.0011, 1), ("start", 0.0009, 0), ("start", -0.0009, 0), ("side", None, 1),
], ids=["x_1.1_mV_above", "x_1.1_mV_below", "x_0.9_mV_above", "x_0.9_mV_below", "pump_en_far_side"])
@pytest.mark.parametrize("sense", ["rise", "fall"])
def test_start_off_its_dc_point_rejects_the_point(dc_post, capsys, tmp_path, sense, kind, value, starts):
    ramp = {"rise": TRIP_RISE, "fall": TRIP_FALL}[sense]
    _, figures, _ = run_post(dc_post, write_bench(tmp_path, holds={sense: [(kind, value), ("ramp", ramp)]}), capsys)
    assert figures[f"{sense}_starts"] == starts
    assert figures[f"{sense}_back"] == starts
    assert figures[f"trip_{sense}"] == near({"rise": RISE_NEXT, "fall": FALL_NEXT}[sense])


@pytest.mark.parametrize("column, value, message", [
    ("time", 1e-6, "the rise hold starts at 1e-06 s"),
    ("v(vstore)", RISE_LAST + 2e-6, "not at 0 s and its DC point's 3 V"),
], ids=["late_first_row", "other_point"])
def test_hold_of_another_point_is_an_error(dc_post, capsys, tmp_path, column, value, message):
    folder = write_bench(tmp_path)
    path = folder / "hold_rise/0/dc_hold.txt"
    lines = path.read_text().splitlines()
    words = lines[1].split()
    words[dc_post.HOLD_COLUMNS.index(column)] = f"{value:.10e}"
    lines[1] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")
    code, figures, err = run_post(dc_post, folder, capsys)
    assert (code, figures) == (1, {})
    assert message in err


# FALLBACK NOTES

@pytest.mark.parametrize("line", FALLBACK)
def test_notes_are_counted_and_decide_nothing(dc_post, capsys, tmp_path, line):
    notes = {"rise pass": [line, line], "fall pass": [line]}
    _, figures, _ = run_post(dc_post, write_bench(tmp_path, notes=notes), capsys)
    assert (figures["rise_notes"], figures["fall_notes"]) == (2, 1)
    assert (figures["trip_rise"], figures["trip_fall"]) == (near(RISE_NEXT), near(FALL_NEXT))


def test_notes_outside_the_passes_are_not_counted(dc_post, capsys, tmp_path):
    folder = write_bench(tmp_path)
    log = folder / "run.log"
    log.write_text(FALLBACK[0] + "\n" + log.read_text() + FALLBACK[3] + "\n")
    _, figures, _ = run_post(dc_post, folder, capsys)
    assert (figures["rise_notes"], figures["fall_notes"]) == (0, 0)


# PASSES WITHOUT A JUMP

@pytest.mark.parametrize("sense, failing, other", [("rise", 3.3, "fall"), ("fall", 2.8, "rise")])
def test_pass_without_a_jump_fails_its_direction(dc_post, capsys, tmp_path, sense, failing, other):
    folder = write_bench(tmp_path, jumps={sense: None})
    assert not any(name.startswith(f"hold_{sense}/") for name in hold_files(folder))
    _, figures, _ = run_post(dc_post, folder, capsys)
    assert figures[f"trip_{sense}"] == failing
    assert f"{sense}_back" not in figures
    assert figures[f"{sense}_notes"] == 0
    assert figures[f"trip_{other}"] != {"rise": 3.3, "fall": 2.8}[other]


@pytest.mark.parametrize("sense, failing", [("rise", 3.3), ("fall", 2.8)])
def test_pass_starting_on_the_far_branch_fails(dc_post, capsys, tmp_path, sense, failing):
    folder = write_bench(tmp_path)
    path = folder / f"dc_{sense}.raw"
    _, rows = dc_post.read_raw(path)
    rows[0]["v(pump_en)"] = rows[0]["v(vstore)"] if sense == "fall" else 0.0
    write_raw(path, RAW, rows)
    _, figures, _ = run_post(dc_post, folder, capsys)
    assert figures[f"trip_{sense}"] == failing


@pytest.mark.parametrize("jumps", [{"coarse_rise": ()}, {"coarse_fall": ()}], ids=["rise", "fall"])
def test_no_coarse_jump_fails_both_trips(dc_post, limits, capsys, tmp_path, jumps):
    folder = write_bench(tmp_path, jumps=jumps)
    assert not (folder / "dc_rise.raw").exists() and not (folder / "dc_fall.raw").exists()
    code, figures, _ = run_post(dc_post, folder, capsys)
    assert code == 0
    assert (figures["trip_rise"], figures["trip_fall"]) == (3.3, 2.8)
    assert not passes(limits["trip_rise"], figures["trip_rise"])
    assert not passes(limits["hyst"], figures["hyst"])


# THE HOLD'S SOURCE

@pytest.mark.parametrize("sense, back, head, last, pairs, edges", [
    ("rise", 0, (0, 3.0, 0.002, 3.0, 0.0025, 3.0005, 0.0035, 3.0005), (0.0365, 3.0115), 48, (6.6, 1.2)),
    ("rise", 2, (0, 2.999, 0.002, 2.999, 0.0025, 2.9995, 0.0035, 2.9995), (0.0395, 3.0115), 52, (6.6, 1.1996)),
    ("fall", 0, (0, 2.943, 0.002, 2.943, 0.0025, 2.9425, 0.0035, 2.9425), (0.0365, 2.9315), 48, (1.7658, -1.0)),
], ids=["rise", "rise_two_back", "fall"])
def test_hold_source_against_hand_values(dc_post, sense, back, head, last, pairs, edges):
    rows = fine_pass(sense, 2.95 if sense == "rise" else 3.0, 3.00025 if sense == "rise" else 2.94275)
    index = dc_post.jump_index(sense, rows)
    text = dc_post.hold_source(sense, rows[index - back], rows[index + 1]["v(vstore)"], RAW)
    lines = text.splitlines()
    assert lines[0].startswith("* generated by benches/dc.py")
    # the hold, then 1 V/s ramps that pause 1 ms at each 0.5 mV grid point up to 11 mV past the jump's point
    source = re.search(r"^vs vstore 0 pwl\((.*?)\)$", text.replace("\n+ ", " "), re.M).group(1)
    numbers = tuple(float(word) for word in source.split())
    assert numbers[:8] == pytest.approx(head, abs=1e-9)
    assert numbers[-2:] == pytest.approx(last, abs=1e-9)
    assert len(numbers) == 2 * pairs
    assert float(re.search(r"^vedge_high edge_high 0 (\S+)$", text, re.M).group(1)) == pytest.approx(edges[0])
    assert float(re.search(r"^vedge_low edge_low 0 (\S+)$", text, re.M).group(1)) == pytest.approx(edges[1])
    # the netlist's own nodes and PUMP_EN, without body nodes or the bench's sources
    nodeset = dict(re.findall(r"^\.nodeset (\S+)=(\S+)$", text, re.M))
    assert sorted(nodeset) == sorted(["v(xdut.x)", "v(xdut.tap)", "v(pump_en)", *PARASITIC])
    assert all(float(value) == pytest.approx(rows[index - back][name], abs=1e-9) for name, value in nodeset.items())


def test_hold_source_without_x_is_an_error(dc_post):
    rows = fine_pass("rise", 2.95, 3.00025)
    names = [name for name in RAW if name != "v(xdut.x)"]
    with pytest.raises(dc_post.SweepError, match="no vector v\\(xdut.x\\)"):
        dc_post.hold_source("rise", rows[0], 3.0005, names)


# DAMAGED FILES

@pytest.mark.parametrize("name", [*SPANS, "dc_fall.raw", "dc_rise.raw", "run.log", "hold_fall/0/dc_hold.txt",
                                  "hold_rise/0/dc_hold.txt"])
def test_missing_file_is_an_error(dc_post, capsys, tmp_path, name):
    folder = write_bench(tmp_path)
    (folder / name).unlink()
    code, figures, err = run_post(dc_post, folder, capsys)
    assert (code, figures) == (1, {})
    assert f"{name}: missing" in err


def cut_before_edge(text):
    """The hold cut in the ramp before its edge, as a run that died there leaves it."""
    lines = text.splitlines()
    return "\n".join(line for line in lines if line.split()[0] == "time" or float(line.split()[0]) < 2.2e-3) + "\n"


def raw_edit(edit):
    return lambda data: edit(bytearray(data))


@pytest.mark.parametrize("name, edit, message", [
    ("hold_rise/0/dc_hold.txt", cut_before_edge, "the rise hold ends at 0.00215 s without an edge, before 0.0665 s"),
    ("hold_fall/0/dc_hold.txt", lambda text: text[:-30], "dc_hold.txt:"),
    ("hold_fall/0/dc_hold.txt", lambda text: text.replace("2.9430000000e+00", "2.943O000000e+00", 1), "not a number"),
    ("hold_rise/0/dc_hold.txt", lambda text: "", "dc_hold.txt: empty"),
    ("hold_rise/0/dc_hold.txt", lambda text: text.splitlines()[0] + "\n", "dc_hold.txt: fewer than 1 points"),
    ("dc_low.txt", lambda text: text.replace("2.0000000000e+00", "2.0O00000000e+00", 1), "dc_low.txt:12: not a number"),
    ("dc_coarse_fall.txt", lambda text: "", "dc_coarse_fall.txt: empty"),
    ("dc_coarse_rise.txt", lambda text: "\n".join(text.splitlines()[:40]) + "\n",
     "dc_coarse_rise.txt: runs from 2.8 V to 3.18 V, not 2.8 V to 3.3 V"),
    ("run.log", lambda text: without(text, "dc: rise pass ends"), "run.log: 'rise pass' never ends"),
    ("run.log", lambda text: without(text, "dc: fall pass"), "run.log: no section 'fall pass'"),
    ("run.log", lambda text: without(text, "dc: fall pass ends"), "run.log: 'rise pass' begins inside 'fall pass'"),
], ids=["hold_cut_before_edge", "hold_cut_line", "hold_garbled", "hold_empty", "hold_header_only", "low_garbled",
        "coarse_empty", "coarse_cut", "section_never_ends", "section_missing", "section_inside_section"])
def test_damaged_file_is_an_error(dc_post, capsys, tmp_path, name, edit, message):
    path = write_bench(tmp_path) / name
    path.write_text(edit(path.read_text()))
    code, figures, err = run_post(dc_post, tmp_path, capsys)
    assert (code, figures) == (1, {})
    assert err.startswith("dc_post: ")
    assert message in err


def cut_values(data):
    return data[:-12]


def complex_flags(data):
    return data.replace(b"Flags: real", b"Flags: complex")


def no_binary(data):
    return data.replace(b"Binary:\n", b"Values:\n")


def nan_value(data):
    marker = data.index(b"Binary:\n") + len(b"Binary:\n")
    return data[:marker] + struct.pack("<d", math.nan) + data[marker + 8:]


def fewer_names(data):
    return data.replace(b"No. Variables: 49", b"No. Variables: 50")


def no_x(data):
    return data.replace(b"v(xdut.x)\t", b"v(xdut.y)\t")


@pytest.mark.parametrize("edit, message", [
    (cut_values, "bytes of values for"), (complex_flags, "values are not real"), (no_binary, "no binary values"),
    (nan_value, "not finite"), (fewer_names, "49 variable names for 50"), (no_x, "no vector v(xdut.x)"),
    (lambda data: b"", "no binary values"),
], ids=["cut", "complex", "ascii", "nan", "count", "no_x", "empty"])
@pytest.mark.parametrize("sense", ["rise", "fall"])
def test_damaged_rawfile_is_an_error(dc_post, capsys, tmp_path, sense, edit, message):
    assert len(RAW) == 49
    path = write_bench(tmp_path) / f"dc_{sense}.raw"
    path.write_bytes(edit(path.read_bytes()))
    code, figures, err = run_post(dc_post, tmp_path, capsys)
    assert (code, figures) == (1, {})
    assert message in err


# ENABLE LEVEL

@pytest.mark.parametrize("dips", [{2.0: 0.93, 2.9: 0.97}, {2.0: 0.97, 2.9: 0.93}], ids=["low_range", "coarse_pass"])
def test_en_below_is_the_least_ratio(dc_post, capsys, tmp_path, dips):
    _, figures, _ = run_post(dc_post, write_bench(tmp_path, dips=dips), capsys)
    assert figures["en_below"] == near(0.93)


# The coarse rising pass crosses at 3.005 V, so the window ends at 2.955 V.
@pytest.mark.parametrize("dips, en_below", [({2.95: 0.95}, 0.95), ({2.96: 0.8, 2.99: 0.7}, 1.0)],
                         ids=["dip_55_mV_under", "dips_in_last_50_mV"])
def test_en_below_stops_50_mV_under_the_coarse_jump(dc_post, capsys, tmp_path, dips, en_below):
    _, figures, _ = run_post(dc_post, write_bench(tmp_path, dips=dips), capsys)
    assert figures["en_below"] == near(en_below)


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
    _, figures, _ = run_post(dc_post, folder, capsys)
    assert figures["tap_err"] == near(tap_err)


@pytest.mark.parametrize("pred, pred_err", [(2.99, 0.0105), (3.01, 0.0095)], ids=["trip_above", "trip_below"])
def test_pred_err_is_the_distance_to_the_prediction(dc_post, capsys, tmp_path, pred, pred_err):
    _, figures, _ = run_post(dc_post, write_bench(tmp_path, pred=pred), capsys)
    assert figures["pred_err"] == near(pred_err)


# TOP M_DIV DEVICE

def set_vds(folder, name, vstore, vds):
    edit_row(folder / name, vstore, "v(xdut.x)", DIV_SOURCE + vds)


@pytest.mark.parametrize("rise, fall", [(0.62, 0.65), (0.65, 0.62)], ids=["rising_pass", "falling_pass"])
def test_div_vds_min_is_the_least_of_both_passes(dc_post, capsys, tmp_path, rise, fall):
    folder = write_bench(tmp_path)
    set_vds(folder, "dc_coarse_rise.txt", 3.0, rise)
    set_vds(folder, "dc_coarse_fall.txt", 2.95, fall)
    _, figures, _ = run_post(dc_post, folder, capsys)
    assert figures["div_vds_min"] == near(0.62)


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
    _, figures, _ = run_post(dc_post, folder, capsys)
    assert figures["div_vds_min"] == near(least)


# ROWS AT THEIR LIMITS

@pytest.mark.parametrize("figure, bench, value, meets", [
    ("trip_rise", dict(rise=2.92425, fall=2.86725), 2.9245, False),
    ("trip_rise", dict(rise=2.92525, fall=2.86775), 2.9255, True),
    ("trip_rise", dict(rise=3.07425, fall=3.01725), 3.0745, True),
    ("trip_rise", dict(rise=3.07525, fall=3.01775), 3.0755, False),
    ("hyst", dict(fall=2.97125), 0.0295, False),
    ("hyst", dict(fall=2.97025), 0.0305, True),
    ("hyst", dict(fall=2.92125), 0.0795, True),
    ("hyst", dict(fall=2.92025), 0.0805, False),
    ("en_below", dict(dips={2.0: 0.8999}), 0.8999, False),
    ("en_below", dict(dips={2.0: 0.9001}), 0.9001, True),
    ("pred_err", dict(rise=2.97925, fall=2.92225), 0.0205, False),
    ("pred_err", dict(rise=2.98025, fall=2.92275), 0.0195, True),
    ("pred_err", dict(rise=3.01925, fall=2.96225), 0.0195, True),
    ("pred_err", dict(rise=3.02025, fall=2.96275), 0.0205, False),
])
def test_figure_on_the_right_side_of_its_limit(dc_post, limits, capsys, tmp_path, figure, bench, value, meets):
    code, figures, _ = run_post(dc_post, write_bench(tmp_path, **bench), capsys)
    assert code == 0
    assert figures[figure] == near(value)
    assert passes(limits[figure], figures[figure]) is meets
