import shutil

import pytest
from conftest import ROOT, bench_module
from iq_bench import (EARLY_JUMP, EARLY_TRIP, FALL_JUMP, I_HIGH, LAST_HIGH, TRIP, fall_pass, fine_pass, rise_pass,
                      write_run)

HEADER = "header.spice"
NETLIST = "cells.spice"


@pytest.fixture(scope="module")
def iq():
    return bench_module("iq")


@pytest.fixture
def planted(iq, monkeypatch, tmp_path):
    """Plants the files of one run and stands in for dc.run, which copies the files planted for its folder.

    Returns the run's folder and the list of runs as (folder, deck) that the bench asks for.
    """
    def plant(**run):
        source = write_run(tmp_path / "planted", **run)
        target = tmp_path / "run"
        calls = []

        def copy(folder, text):
            relative = folder.relative_to(target)
            calls.append((relative.as_posix(), text))
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "run.sp").write_text(text)
            for path in (source / relative).glob("*"):
                if path.is_file():
                    shutil.copy(path, folder)
            return ""

        monkeypatch.setattr(iq.dc, "run", copy)
        return target, calls
    return plant


def folders(calls):
    return [folder for folder, _ in calls]


def test_normal_run_holds_both_states_and_the_last_high_point(iq, planted):
    folder, calls = planted()
    figures = iq.figures(folder, HEADER, NETLIST)
    assert folders(calls) == [".", "high", "low", "fine/0", "band/0"]
    assert (figures["iq"], figures["i_band"], figures["trip_rise"]) == (pytest.approx(I_HIGH), pytest.approx(I_HIGH),
                                                                        pytest.approx(TRIP))

    # each run is its bench's deck behind the run's models and cells
    decks = {".": "iq.sp", "high": "iq_hold.sp", "low": "iq_hold.sp", "fine/0": "iq_fine.sp", "band/0": "iq_hold.sp"}
    for run, text in calls:
        assert text == iq.dc.deck(ROOT / "benches" / decks[run], HEADER, NETLIST)

    # the generated sources start from the DC points that the post script judges the runs by
    post = iq.iq_post
    names, rise = post.read_raw(folder / post.RISE, post.PASS_COLUMNS)
    fall_names, fall = post.read_raw(folder / post.FALL, post.PASS_COLUMNS)
    fine_names, fine = post.read_raw(folder / "fine/0" / post.FINE_FILE, post.FINE_COLUMNS)
    assert (folder / "high" / post.HOLD_SOURCE).read_text() == post.hold_source(
        rise[post.level_index(rise)], names, "the high state")
    assert (folder / "low" / post.HOLD_SOURCE).read_text() == post.hold_source(fall[-1], fall_names, "the low state")
    assert (folder / "fine/0" / post.FINE_SOURCE).read_text() == post.fine_source(rise, post.fine_start(rise, 0), names)
    point = post.band_points(fine)[1][0]
    assert point["v(vstore)"] == pytest.approx(LAST_HIGH)
    assert (folder / "band/0" / post.HOLD_SOURCE).read_text() == post.hold_source(point, fine_names,
                                                                                  "a point of the band")


@pytest.mark.parametrize("first", [{"v(xdut.x)": 2.0}, {"v(pump_en)": 0.0}], ids=["x_off", "pump_en_low"])
def test_fine_pass_off_its_dc_point_runs_again_a_point_back(iq, planted, first):
    rise = rise_pass()
    folder, calls = planted(rise=rise, fines=[fine_pass(rise, first=first), fine_pass(rise, back=1)])
    figures = iq.figures(folder, HEADER, NETLIST)
    assert folders(calls) == [".", "high", "low", "fine/0", "fine/1", "band/0"]
    assert figures["fine_back"] == 1
    post = iq.iq_post
    names, _ = post.read_raw(folder / post.RISE, post.PASS_COLUMNS)
    assert (folder / "fine/1" / post.FINE_SOURCE).read_text() == post.fine_source(rise, post.fine_start(rise, 1), names)


def test_fine_pass_stopped_at_its_first_point_runs_again_a_point_back(iq, planted):
    rise = rise_pass()
    folder, calls = planted(rise=rise, fines=[fine_pass(rise, first={"v(pump_en)": 0.0})[:1], fine_pass(rise, back=1)])
    iq.figures(folder, HEADER, NETLIST)
    assert folders(calls) == [".", "high", "low", "fine/0", "fine/1", "band/0"]


def test_fine_passes_stop_after_5_mV_back(iq, planted):
    rise = rise_pass()
    steps = iq.iq_post.BACK_STEPS + 1
    folder, calls = planted(rise=rise, fines=[fine_pass(rise, back=back, first={"v(xdut.x)": 2.0})
                                              for back in range(steps)])
    figures = iq.figures(folder, HEADER, NETLIST)
    assert folders(calls) == [".", "high", "low", *(f"fine/{back}" for back in range(steps))]
    assert figures["i_band"] == 1e-3


@pytest.mark.parametrize("run, holds", [
    ({"fall": fall_pass(jump=FALL_JUMP)}, ["high"]),
    ({"rise": rise_pass(jump=EARLY_JUMP), "fines": [fine_pass(rise_pass(jump=EARLY_JUMP), trip=EARLY_TRIP)]}, ["low"]),
], ids=["falling_pass_ends_high", "rising_pass_jumps_before_the_level"])
def test_state_hold_only_where_its_pass_reaches_the_level(iq, planted, run, holds):
    folder, calls = planted(**run)
    iq.figures(folder, HEADER, NETLIST)
    assert folders(calls) == [".", *holds, "fine/0", "band/0"]
    assert [(folder / name).exists() for name in ("high", "low")] == [name in holds for name in ("high", "low")]


def test_band_holds_run_as_the_search_asks(iq, planted):
    # the nearest 13 points under the trip give an edge
    holding = {round(LAST_HIGH - offset * 1e-5, 9): {} for offset in range(13, 100)}
    folder, calls = planted(band=holding, rest={"edge": True})
    figures = iq.figures(folder, HEADER, NETLIST)
    assert folders(calls)[4:] == [f"band/{offset}" for offset in (0, 1, 2, 4, 8, 16, 12, 14, 13)]
    assert figures["band_back"] == 13


def test_no_band_holds_without_a_fine_jump(iq, planted):
    rise = rise_pass()
    folder, calls = planted(rise=rise, fines=[fine_pass(rise, trip=None)])
    figures = iq.figures(folder, HEADER, NETLIST)
    assert folders(calls) == [".", "high", "low", "fine/0"]
    assert (figures["i_band"], figures["trip_rise"]) == (1e-3, 3.3)


# COMMAND

@pytest.fixture
def signoff(monkeypatch):
    def point(folder):
        monkeypatch.setenv("SIGNOFF_DIR", str(folder))
        monkeypatch.setenv("SIGNOFF_HEADER", HEADER)
        monkeypatch.setenv("SIGNOFF_NETLIST", NETLIST)
    return point


def test_command_prints_the_figures(iq, planted, signoff, capsys):
    folder, _ = planted()
    signoff(folder)
    assert iq.main() == 0
    out, err = capsys.readouterr()
    assert err == ""
    assert "iq = 1.25e-06\n" in out and "trip_rise = 3.00523\n" in out


def test_command_without_a_hold_exits_1_and_prints_nothing(iq, planted, signoff, capsys, tmp_path):
    folder, _ = planted()
    (tmp_path / "planted" / "low" / "iq_hold.txt").unlink()
    signoff(folder)
    assert iq.main() == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert err.startswith("iq: ") and "low/iq_hold.txt: missing" in err


def test_command_without_signoff_dir_exits_2(iq, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setenv("SIGNOFF_HEADER", HEADER)
    monkeypatch.setenv("SIGNOFF_NETLIST", NETLIST)
    assert iq.main() == 2
    assert "SIGNOFF_DIR" in capsys.readouterr().err
