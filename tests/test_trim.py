import io
from pathlib import Path

import pytest

from kontrip import kits, tapnet, trim

ROOT = Path(__file__).resolve().parent.parent
REQUEST = ROOT / "designs" / "sensor_3v0.toml"
KITS = ROOT / "kits"
RATIO = 0.4
TOLERANCE = 0.005
COLD_TOLERANCE = 0.0015
WIRING = [("tap", "VSS", 2.4078e-13), ("tap", "VSTORE", 2.2428e-13)]
FEEDBACK = "cells/sky130/tap_wiring.toml"


# VERDICT

@pytest.mark.parametrize("factor, held", [(1.00501, False), (1.00499, True), (0.99499, False), (0.99501, True)])
def test_tolerance_at_every_corner(factor, held):
    found = trim.verdict({"tt_27": RATIO, "ff_85": RATIO * factor}, RATIO, [], TOLERANCE, COLD_TOLERANCE)
    assert found[0] is held


@pytest.mark.parametrize("ratios", [
    {"tt_27": RATIO * 1.002, "ss_85": RATIO * 0.996},
    {"ss_85": RATIO * 0.996, "tt_27": RATIO * 1.002},
], ids=["worst_last", "worst_first"])
def test_worst_corner_in_either_order(ratios):
    _, every, cold, found = trim.verdict(ratios, RATIO, [], TOLERANCE, COLD_TOLERANCE)
    assert every == "ss_85"
    assert cold is None
    assert found["ss_85"] == pytest.approx(-0.004)


@pytest.mark.parametrize("opened, held", [(["tt_m40"], False), (["ss_m40"], True)], ids=["open", "settles"])
def test_cold_tolerance_only_at_open_corners(opened, held):
    ratios = {"tt_m40": RATIO * 1.0016, "ss_m40": RATIO}
    held_found, _, cold, _ = trim.verdict(ratios, RATIO, opened, TOLERANCE, COLD_TOLERANCE)
    assert held_found is held
    assert cold == opened[0]


def test_no_corner_is_refused():
    with pytest.raises(trim.TrimError):
        trim.verdict({}, RATIO, [], TOLERANCE, COLD_TOLERANCE)


# TRIM LOOP

@pytest.fixture
def commands(tmp_path, monkeypatch):
    """Flow commands of a trim run in tmp_path, with no make, Magic or signoff behind them."""
    monkeypatch.chdir(tmp_path)
    (tmp_path / "cells" / "sky130").mkdir(parents=True)
    report = {"tap": {"ratio": RATIO}, "tap_network": {"open_corners": ["tt_m40", "ss_m40", "sf_m40"]}}
    monkeypatch.setattr(trim, "written_report", lambda kit_name: report)
    return []


def fake_measure(monkeypatch, errors):
    """Measure that gives every corner the next relative error of ERRORS at each pass."""
    passes = iter(errors)

    def measure(kit, request, netlist_path, workers):
        error = next(passes)
        return WIRING, {corner: RATIO * (1 + error) for corner in kit.corners}

    monkeypatch.setattr(trim, "measure", measure)


def run_trim(commands, out, kit_name="sky130"):
    return trim.trim(REQUEST, kit_name, out, KITS, flow=lambda command, log: commands.append(command))


def one_pass():
    return [["make", "layout-sky130"], ["signoff", "extract", "signoff/kontrip_sky130.toml"]]


def test_trim_holds_at_the_second_pass(commands, monkeypatch, tmp_path):
    fake_measure(monkeypatch, [0.006, 0.001])
    out = io.StringIO()
    assert run_trim(commands, out) == 2
    assert commands == one_pass() * 2
    assert out.getvalue().count(f"wrote {FEEDBACK}") == 1
    wiring = tapnet.read_feedback(tmp_path / FEEDBACK)
    assert wiring == [(net, other, pytest.approx(farad)) for net, other, farad in WIRING]


def test_trim_gives_up_after_three_passes(commands, monkeypatch):
    fake_measure(monkeypatch, [0.006] * 4)
    out = io.StringIO()
    with pytest.raises(trim.TrimError, match="after 3 passes"):
        run_trim(commands, out)
    assert commands == one_pass() * 3
    assert out.getvalue().count(f"wrote {FEEDBACK}") == 2


def test_garbled_extract_stops_the_trim(commands, tmp_path):
    netlist = tmp_path / trim.EXTRACTED
    netlist.parent.mkdir(parents=True)
    text = (Path(__file__).resolve().parent / "cases" / "tapnet" / "extracted.spice").read_text()
    netlist.write_text(text.replace("2.4078e-13", "2.4078e-l3"))
    with pytest.raises(tapnet.TapError):
        run_trim(commands, io.StringIO())
    assert commands == one_pass()
    assert not (tmp_path / FEEDBACK).exists()


def test_unknown_kit_runs_no_flow(commands):
    with pytest.raises(kits.KitError):
        run_trim(commands, io.StringIO(), "nokit")
    assert commands == []
