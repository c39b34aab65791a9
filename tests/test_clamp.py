from pathlib import Path

import pytest

from kontrip import model, sizing, spice

ROOT = Path(__file__).resolve().parent.parent
# above the trip, where the clamp carries the most
TOP_V = sizing.SWEEP_TOP_V


def committed_chain(report):
    chain = report["transconductor"]
    return {key: chain[key] for key in ("units", "series", "unit_w", "div_unit_w", "unit_l", "hyst_series",
                                          "hyst_chains", "hyst_w")}


@pytest.fixture(scope="module")
def clamp_of(kit, design, device_tables, report):
    """The clamp sized afresh for the committed block, with CHANGES to the request."""
    def size(**changes):
        return sizing.size_clamp(kit, device_tables, dict(design, **changes), report["stack"],
                                 committed_chain(report))
    return size


# SIZING

def test_committed_clamp_is_sized_again(clamp_of, report):
    assert clamp_of()["lower_w"] == report["clamp"]["lower_w"]


def test_typical_level_is_the_request(kit, design, device_tables, report):
    widths = {key: report["clamp"][key] for key in sizing.clamp_widths(kit, 0)}
    block = model.Block(device_tables, kit.typical,
                        sizing.circuit(kit, design, report["stack"], committed_chain(report), widths))
    bias = block.clamp(design["target_v"], 1e-12)["i_bias"]
    held = block.clamp(design["target_v"], sizing.CLAMP_RATIO * bias)
    assert held["x"] == pytest.approx(design["clamp_v"], abs=0.005)


@pytest.mark.parametrize("level", [0.1, 1.5])
def test_level_out_of_reach_is_refused(clamp_of, level):
    with pytest.raises(sizing.SizingError, match="no lower clamp diode"):
        clamp_of(clamp_v=level)


def test_leak_just_past_its_limit_is_refused(clamp_of, report, monkeypatch):
    corners = report["clamp"]["corners"]
    worst = max(corners, key=lambda corner: corners[corner]["leak_share"])
    monkeypatch.setattr(sizing, "CLAMP_LEAK_MAX", corners[worst]["leak_share"] * 0.99)
    with pytest.raises(sizing.SizingError, match=f"at {worst} the clamp sources"):
        clamp_of()
    monkeypatch.setattr(sizing, "CLAMP_LEAK_MAX", corners[worst]["leak_share"] * 1.01)
    assert clamp_of()["corners"][worst]["leak_share"] == pytest.approx(corners[worst]["leak_share"])


def test_clamp_stays_under_the_first_inverter_threshold(report):
    for row in report["clamp"]["corners"].values():
        assert row["x_v"] < row["threshold_v"] - 0.1


# SECOND SIMULATION
# The cell above the trip at the sweep's top, x set low to pick the branch, against the model's figures

def clamp_deck(kit, corner):
    return "\n".join([
        f"* clamp of kontrip_sensor at {corner}", spice.corner_header(kit, corner),
        f".include {ROOT / 'cells' / kit.name / 'kontrip_sensor.spice'}",
        "xdut vstore vref pump_en 0 kontrip_sensor", f"vs vstore 0 {TOP_V}", "vr vref 0 1.2", "cl pump_en 0 2p",
        ".nodeset v(xdut.x)=0.3",
        ".control", "op", "let x = v(xdut.x)", "let bias = v(xdut.vclamp)", "let vds = v(xdut.x) - v(xdut.mdiv1_1)",
        "let en = v(pump_en)", "print x bias vds en", ".endc", ".end", ""])


@pytest.fixture(scope="module")
def simulated(kit):
    jobs = {corner: (clamp_deck(kit, corner), ["x", "bias", "vds", "en"]) for corner in ("tt_27", "ss_m40", "ff_85")}
    return spice.run_all(jobs, workers=2, cache=None)


@pytest.mark.parametrize("corner", ["tt_27", "ss_m40", "ff_85"])
def test_model_clamp_matches_ngspice(simulated, report, corner):
    found, row = simulated[corner], report["clamp"]["corners"][corner]
    assert found["en"] < 0.1
    # the model puts x 30 to 60 mV under ngspice at these corners, and the bias up to 50 mV
    assert row["bias_v"] == pytest.approx(found["bias"], abs=0.06)
    assert row["x_v"] == pytest.approx(found["x"], abs=0.075)
    assert row["div_vds_v"] == pytest.approx(found["vds"], rel=0.25)
