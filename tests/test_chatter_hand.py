import tempfile
import tomllib
from pathlib import Path

import pytest
from conftest import bench_module, committed_report

from kontrip import kits, spice

ROOT = Path(__file__).resolve().parent.parent
TYPICAL = "tt_27"
# the hand checks of the chatter stimulus hold within this share
HAND_SHARE = 0.2
# trrandom repeats only with a seed that the deck sets
SEED = 1


def chatter_conditions(name):
    rows = tomllib.loads((ROOT / "signoff" / f"kontrip_{name}.limits.toml").read_text())["spec"]
    return next(row["at"] for row in rows if row["name"] == "chatter_corners")


def chatter_deck(name, at):
    """The chatter bench on the schematic at the typical corner, with the row's conditions as parameters."""
    kit = kits.load(name, ROOT / "kits")
    title, body = (ROOT / "benches" / "chatter.sp").read_text().split("\n", 1)
    return "\n".join([title + " (schematic, hand check)", spice.corner_header(kit, TYPICAL),
                      (ROOT / "cells" / name / "bench_params.spice").read_text(),
                      (ROOT / "cells" / name / "kontrip_sensor.spice").read_text(),
                      f".option seed={SEED}",
                      "".join(f".param {key}={value}\n" for key, value in sorted(at.items())), body])


@pytest.fixture(scope="module", params=["sky130", "sg13g2"])
def typical_run(request):
    """The chatter post script's figures of one schematic run at the typical corner, cached by deck."""
    name = request.param
    at = chatter_conditions(name)
    deck = chatter_deck(name, at)
    post = bench_module("chatter_post")

    def compute():
        text = spice.run_files({f"{name} chatter": (deck, [post.TRACE])}, 1)[f"{name} chatter"][post.TRACE]
        with tempfile.TemporaryDirectory(prefix="kontrip-chatter-") as folder:
            (Path(folder) / post.TRACE).write_text(text)
            return post.figures(folder, at["ripple_hz"])

    return name, at, spice.cached(deck, compute)


def test_one_edge_each_crossing(typical_run):
    _, _, found = typical_run
    assert (found["edges_rise"], found["edges_fall"]) == (1, 1)


def test_source_density_from_its_own_trace(typical_run):
    name, _, found = typical_run
    wanted = committed_report(name)["bench"]["noise_density"]
    assert found["source_density"] == pytest.approx(wanted, rel=HAND_SHARE)


def test_reference_density_from_its_own_trace(typical_run):
    _, at, found = typical_run
    assert found["ref_density"] == pytest.approx(at["ref_noise"], rel=HAND_SHARE)


def test_gate_ripple_meets_the_lowpass_by_hand(typical_run):
    # ripple times the fast tap ratio times the low-pass's gain at the ripple, from the sizing report
    name, _, found = typical_run
    hand = committed_report(name)["noise"]["corners"][TYPICAL]["ripple_gate_vpp"]
    assert found["ripple_gate"] == pytest.approx(hand, rel=HAND_SHARE)
