from pathlib import Path

import pytest

from kontrip import kits

ROOT = Path(__file__).resolve().parent.parent


def test_real_kit_has_every_corner(kit):
    assert set(kit.corners) == set(kits.CORNERS)
    assert kit.typical == "tt_27"


def test_unknown_kit_is_refused():
    with pytest.raises(kits.KitError, match="unknown kit 'nokit'"):
        kits.load("nokit", ROOT / "kits")


@pytest.mark.parametrize("start, line, message", [
    ("[tables]", "", r"\[tables\]"),
    ("w_min =", "w_min = 0.42.0", "sky130.toml"),
    ("grid_um =", "", "grid_um"),
    ("vgs_step =", "vgs_step = 0.7", "whole number of vgs_step"),
    ('deck = "sky130_tables.sp"', 'deck = "absent.sp"', "sweep deck"),
])
def test_damaged_kit_is_refused(edited_kits, start, line, message):
    folder = edited_kits(start, line)
    with pytest.raises(kits.KitError, match=message):
        kits.load("sky130", folder)


def test_kit_without_mim_model_is_refused(edited_kits):
    folder = edited_kits('model = "sky130_fd_pr__cap_mim_m3_1"', "")
    with pytest.raises(kits.KitError):
        kits.load("sky130", folder)


# DEVICE RANGE

@pytest.mark.parametrize("w, l", [(0.42, 0.5), (1000.0, 20.0), (0.421, 19.99)])
def test_size_inside_range_passes(kit, w, l):
    kit.nmos.check("M1", w, l)
    kit.pmos.check("M1", w, l)


@pytest.mark.parametrize("w, l", [(0.419, 1.0), (1000.01, 1.0), (1.0, 0.499), (1.0, 20.01)])
def test_size_past_range_is_refused(kit, w, l):
    with pytest.raises(kits.KitError, match="outside the range"):
        kit.nmos.check("M1", w, l)
