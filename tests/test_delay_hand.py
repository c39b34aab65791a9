import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("delay_hand", ROOT / "doc/runs/delay_hand.py")
delay_hand = importlib.util.module_from_spec(spec)
spec.loader.exec_module(delay_hand)

POST = """dc_rise = 3.0015
dc_fall = 2.9471
t_rise = 6.65e-06
t_fall = 9.47e-06
t_delay = 9.47e-06
window = 0.094
"""


# SLEW

def test_slew_by_hand():
    # 100 fF through 1 V at 100 nA takes 1 us, whichever way X and the current go
    assert delay_hand.hand_delay(100e-15, 1.0, 100e-9) == pytest.approx(1e-6)
    assert delay_hand.hand_delay(100e-15, -1.0, -100e-9) == pytest.approx(1e-6)
    assert delay_hand.hand_delay(50e-15, 0.5, 100e-9) == pytest.approx(0.25e-6)


@pytest.mark.parametrize("capacitance, current", [(0.0, 1e-7), (-1e-13, 1e-7), (1e-13, 0.0), (float("nan"), 1e-7)],
                         ids=["no_capacitance", "negative_capacitance", "no_current", "not_a_number"])
def test_no_slew_without_a_capacitance_and_a_current(capacitance, current):
    with pytest.raises(delay_hand.HandError, match="no slew"):
        delay_hand.hand_delay(capacitance, 1.0, current)


@pytest.mark.parametrize("measured, inside", [(1.99e-6, True), (2.01e-6, False), (0.501e-6, True), (0.499e-6, False)],
                         ids=["under_twice", "over_twice", "over_half", "under_half"])
def test_factor_of_two_on_both_sides(measured, inside):
    assert delay_hand.agrees(measured, 1e-6) is inside


# LEVELS

def test_rising_step_starts_under_the_trip():
    start, near, far = delay_hand.levels(3.0, "rise")
    assert (start, near, far) == pytest.approx((2.8, 2.95, 3.05))


def test_falling_step_starts_over_the_trip():
    start, near, far = delay_hand.levels(2.95, "fall")
    assert (start, near, far) == pytest.approx((3.15, 3.0, 2.9))


# BENCH FIGURES

def test_figures_read_from_the_post_output(tmp_path):
    path = tmp_path / "post.log"
    path.write_text(POST)
    found = delay_hand.read_figures(path)
    assert found["t_fall"] == pytest.approx(9.47e-6)
    assert found["dc_rise"] == pytest.approx(3.0015)
    assert "window" not in found


def test_missing_post_output_fails(tmp_path):
    with pytest.raises(delay_hand.HandError, match="missing"):
        delay_hand.read_figures(tmp_path / "post.log")


def test_missing_figure_fails(tmp_path):
    path = tmp_path / "post.log"
    path.write_text(POST.replace("t_rise = 6.65e-06\n", ""))
    with pytest.raises(delay_hand.HandError, match="no t_rise"):
        delay_hand.read_figures(path)


def test_garbled_figure_fails(tmp_path):
    path = tmp_path / "post.log"
    path.write_text(POST.replace("t_fall = 9.47e-06", "t_fall = 9.4?e-06"))
    with pytest.raises(delay_hand.HandError, match="not a number"):
        delay_hand.read_figures(path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(delay_hand.HandError, match="missing"):
        delay_hand.slew("sky130", tmp_path, "rise", 3.0)
