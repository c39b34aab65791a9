import json
import os

import pytest
from conftest import ROOT, bench_module
from dc_bench import STEP, TRIP_FALL, TRIP_RISE, hold_files, write_bench

STUB = ROOT / "tests" / "cases" / "dc_stub"


@pytest.fixture(scope="module")
def dc():
    return bench_module("dc")


@pytest.fixture
def stub(monkeypatch, tmp_path):
    """Runs dc.figures with the stand-in ngspice on a synthetic bench; returns the figures and the run folders."""
    monkeypatch.setenv("PATH", f"{STUB}{os.pathsep}{os.environ['PATH']}")

    def run(dc, error=None, **bench):
        planted = write_bench(tmp_path / "planted", **bench)
        plan = {"bench": str(planted), "calls": str(tmp_path / "calls.txt"), "error": error}
        (tmp_path / "plan.json").write_text(json.dumps(plan))
        monkeypatch.setenv("DC_STUB_PLAN", str(tmp_path / "plan.json"))
        figures = dc.figures(tmp_path / "run", "header.spice", "cells.spice")
        calls = (tmp_path / "calls.txt").read_text().split()
        return figures, [str(os.path.relpath(call, tmp_path / "run")) for call in calls]
    return run


def test_one_hold_a_direction_in_the_normal_case(dc, stub, tmp_path):
    figures, calls = stub(dc)
    assert calls == [".", "hold_fall/0", "hold_rise/0"]
    assert hold_files(tmp_path / "run") == hold_files(tmp_path / "planted")
    assert (figures["trip_rise"], figures["trip_fall"]) == (pytest.approx(3.0005), pytest.approx(2.9425))

    # each hold starts from the pass's last point before its jump
    dc_post = dc.dc_post
    for sense in ("rise", "fall"):
        names, rows = dc_post.read_raw(tmp_path / "run" / f"dc_{sense}.raw")
        index = dc_post.jump_index(sense, rows)
        source = (tmp_path / "run" / f"hold_{sense}" / "0" / "dc_hold.spice").read_text()
        assert source == dc_post.hold_source(sense, rows[index], rows[index + 1]["v(vstore)"], names)
        run_deck = (tmp_path / "run" / f"hold_{sense}" / "0" / "run.sp").read_text().splitlines()
        assert run_deck[1:3] == [".include header.spice", ".include cells.spice"]


def test_rejected_points_send_the_hold_back(dc, stub, tmp_path):
    holds = {"rise": [("hold", 1e-4), ("start", 0.002), ("ramp", TRIP_RISE)]}
    figures, calls = stub(dc, holds=holds)
    assert calls == [".", "hold_fall/0", "hold_rise/0", "hold_rise/1", "hold_rise/2"]
    assert (figures["rise_back"], figures["rise_starts"]) == (2, 1)
    assert figures["trip_rise"] == pytest.approx(3.0005)

    # two steps back, from 1 mV before the jump's last point
    source = (tmp_path / "run" / "hold_rise" / "2" / "dc_hold.spice").read_text()
    assert "VSTORE = 2.999 V" in source.splitlines()[0]
    assert source.splitlines()[1] == "vs vstore 0 pwl(0 2.999 0.002 2.999 0.0025 2.9995 0.0035 2.9995"


def test_holds_stop_after_10_mV_back(dc, stub, tmp_path):
    steps = dc.dc_post.BACK_STEPS
    holds = {"fall": [("hold", 1e-4)] * (steps + 1)}
    figures, calls = stub(dc, holds=holds)
    assert calls == [".", *(f"hold_fall/{back}" for back in range(steps + 1)), "hold_rise/0"]
    assert figures["trip_fall"] == 2.8
    assert figures["fall_back"] == steps + 1
    source = (tmp_path / "run" / "hold_fall" / str(steps) / "dc_hold.spice").read_text()
    assert f"VSTORE = {2.943 + steps * STEP:.10g} V" in source.splitlines()[0]


def test_pass_without_a_jump_runs_no_hold(dc, stub):
    figures, calls = stub(dc, jumps={"fall": None})
    assert calls == [".", "hold_rise/0"]
    assert figures["trip_fall"] == 2.8


def test_ramp_without_an_edge_sends_no_hold_back(dc, stub):
    figures, calls = stub(dc, holds={"rise": [("ramp", None)]})
    assert calls == [".", "hold_fall/0", "hold_rise/0"]
    assert figures["trip_rise"] == 3.3
    assert figures["trip_fall"] == pytest.approx(TRIP_FALL - 0.00025)


def test_error_in_a_hold_run_is_raised(dc, stub):
    with pytest.raises(dc.BenchError, match="hold_rise/0/run.sp: ngspice: Error: no such vector"):
        stub(dc, error="rise/0")


def test_hold_without_its_file_is_an_error(dc, stub, tmp_path):
    with pytest.raises(dc.dc_post.SweepError, match="dc_hold.txt: missing"):
        stub(dc, holds={"rise": []})


# COMMAND

def test_without_signoff_dir_exits_2(dc, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "netlist.spice")
    assert dc.main() == 2
    out, err = capsys.readouterr()
    assert out == ""
    assert err.startswith("dc: ") and "SIGNOFF_DIR" in err


def test_failed_run_exits_1_and_prints_nothing(dc, monkeypatch, capsys, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "netlist.spice")
    monkeypatch.setattr(dc, "run", lambda folder, text: "")
    assert dc.main() == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert err.startswith("dc: ") and "missing" in err

