import math
import tomllib

import pytest
from conftest import ROOT, bench_module, committed_report

from kontrip import kits, spice

TYPICAL = "tt_27"
# the bench's iq holds within this share of the sizing's sum of branch currents
HAND_SHARE = 0.2
# The band's held current against a plain DC pass at its point, and the bench's trip against the pass's crossing.
# Two continuations from different starts leave the branch up to about ten 10 uV steps apart near the fold.
BAND_SHARE = 0.05
TRIP_V = 2e-4
# the DC pass starts this far under the bench's trip, on a whole number of mV from the level, with x set high
PASS_BELOW_MV = 15
PASS_PAST_V = 5e-4
# ngspice's start-up file as signoff writes it for a command bench of each kit, which sets hsa for sky130 alone
INIT = {"sky130": spice.SPICE_INIT, "sg13g2": "set num_threads=1\nset ng_nomodcheck\n"}
BENCH_FILES = ("iq.sp", "iq_fine.sp", "iq_hold.sp", "iq.py", "iq_post.py", "dc.py", "dc_post.py")


def level(name):
    corners = tomllib.loads((ROOT / "signoff" / f"kontrip_{name}.limits.toml").read_text())["corner"]
    return next(corner["vdd"] for corner in corners if corner["name"] == TYPICAL)


def header(name):
    """The models, options and bench parameters of the typical corner, as signoff's header gives them."""
    kit = kits.load(name, ROOT / "kits")
    return "\n".join([spice.corner_header(kit, TYPICAL), f".param vdd={level(name)}",
                      (ROOT / "cells" / name / "bench_params.spice").read_text()])


def netlist(name):
    return (ROOT / "cells" / name / "kontrip_sensor.spice").read_text()


def bench_run(name, folder):
    """The iq bench's figures on the schematic, run as signoff runs the command bench."""
    iq = bench_module("iq")
    (folder / "header.spice").write_text(header(name))
    (folder / "cells.spice").write_text(netlist(name))
    return iq.figures(folder / "run", folder / "header.spice", folder / "cells.spice")


def band_deck(name, found):
    """A DC pass through the rising trip in the fine pass's steps, on the grid of the level, and its current at the
    band's point."""
    trip = found.get("trip_rise", level(name))
    start = level(name) + (math.floor((trip - level(name)) * 1000) - PASS_BELOW_MV) / 1000
    return "\n".join([
        f"* iq band hand check of {name}", header(name), netlist(name),
        "xdut vstore vref pump_en 0 kontrip_sensor", f"vs vstore 0 {start}", "vr vref 0 1.2",
        "cl pump_en 0 {cload}", ".nodeset v(xdut.x)=3.3", ".control", "option numdgt=10",
        f"dc vs {start} {trip + PASS_PAST_V} 1e-5",
        "let supply = -i(vs) + abs(i(vr))",
        "let gap = v(pump_en) - v(vstore) / 2",
        "let first_gap = gap[0]",
        "echo \"first_gap = $&first_gap\"",
        "meas dc dc_trip when gap=0 fall=1",
        # the band's point, or the pass's last step where the pass left the branch before it
        f"let at_v = {found.get('band_v', trip)}",
        "if at_v > dc_trip - 1e-5", "  let at_v = dc_trip - 1e-5", "end",
        "meas dc dc_band find supply at=$&at_v",
        ".endc", ".end"])


@pytest.fixture(scope="module", params=["sky130", "sg13g2"])
def typical_run(request, tmp_path_factory):
    """The bench's figures of one schematic run at the typical corner and the DC pass beside it, both run as signoff
    runs a command bench and cached by input."""
    name = request.param
    key = "\n".join([INIT[name], header(name), netlist(name)]
                    + [(ROOT / "benches" / file).read_text() for file in BENCH_FILES] + [band_deck(name, {})])
    folder = tmp_path_factory.mktemp(f"iq-{name}")
    init = folder / "init"
    init.mkdir()
    (init / ".spiceinit").write_text(INIT[name])

    def compute():
        found = bench_run(name, folder)
        log = bench_module("dc").run(folder / "band", band_deck(name, found))
        return {"found": found, "checked": spice.parse(log, ["first_gap", "dc_trip", "dc_band"], f"{name} iq band")}

    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("SPICE_USERINIT_DIR", str(init))
        both = spice.cached(key, compute)
    return name, both["found"], both["checked"]


def test_both_states_held(typical_run):
    _, found, _ = typical_run
    assert (found["high_state"], found["low_state"]) == (1, 1)


def test_iq_meets_the_sum_of_branch_currents(typical_run):
    name, found, _ = typical_run
    predicted = committed_report(name)["prediction"]["corners"][TYPICAL]["iq_a"]
    assert found["iq"] == pytest.approx(predicted, rel=HAND_SHARE)


def test_band_meets_a_dc_pass(typical_run):
    _, found, checked = typical_run
    assert checked["first_gap"] > 0
    assert abs(found["trip_rise"] - checked["dc_trip"]) <= TRIP_V
    assert found["i_band"] == pytest.approx(checked["dc_band"], rel=BAND_SHARE)
