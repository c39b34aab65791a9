import tempfile
import tomllib
from pathlib import Path

import pytest
from conftest import bench_module, committed_report

from kontrip import kits, spice

ROOT = Path(__file__).resolve().parent.parent
TYPICAL = "tt_27"
# the bench's iq holds within this share of the sizing's sum of branch currents
HAND_SHARE = 0.2


def level(name):
    corners = tomllib.loads((ROOT / "signoff" / f"kontrip_{name}.limits.toml").read_text())["corner"]
    return next(corner["vdd"] for corner in corners if corner["name"] == TYPICAL)


def iq_deck(name):
    """The iq bench on the schematic at the typical corner, at the level that signoff gives it."""
    kit = kits.load(name, ROOT / "kits")
    title, body = (ROOT / "benches" / "iq.sp").read_text().split("\n", 1)
    return "\n".join([title + " (schematic, hand check)", spice.corner_header(kit, TYPICAL),
                      f".param vdd={level(name)}", (ROOT / "cells" / name / "bench_params.spice").read_text(),
                      (ROOT / "cells" / name / "kontrip_sensor.spice").read_text(), body])


@pytest.fixture(scope="module", params=["sky130", "sg13g2"])
def typical_run(request):
    """The iq post script's figures of one schematic run at the typical corner, cached by deck."""
    name = request.param
    deck = iq_deck(name)
    post = bench_module("iq_post")
    files = [file for file, _ in post.STATES.values()]

    def compute():
        texts = spice.run_files({f"{name} iq": (deck, files)}, 1)[f"{name} iq"]
        with tempfile.TemporaryDirectory(prefix="kontrip-iq-") as folder:
            for file, text in texts.items():
                (Path(folder) / file).write_text(text)
            return post.figures(folder)

    return name, spice.cached(deck, compute)


def test_both_states_seen(typical_run):
    _, found = typical_run
    assert found["states"] == 2


def test_iq_meets_the_sum_of_branch_currents(typical_run):
    name, found = typical_run
    predicted = committed_report(name)["prediction"]["corners"][TYPICAL]["iq_a"]
    assert found["iq"] == pytest.approx(predicted, rel=HAND_SHARE)
