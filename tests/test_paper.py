import pytest

from kontrip import paper


def test_equation1_scales_the_output():
    assert paper.equation1(0.4, 3.0) == pytest.approx(1.2)


def test_equation2_reference_current():
    assert paper.equation2(2e-6, 3.0, 1.2, 0.7) == pytest.approx(3e-6)


def test_equation3_divider_current():
    assert paper.equation3(2e-6, 4.0, 1.0, 0.7) == pytest.approx(2.4e-6)


def test_equation4_tap_below_reference():
    assert paper.equation4(2.0, 1.2, 0.7, 3 / 8, 3.0) == pytest.approx(2.3529411764705883, rel=1e-12)


def test_equation4_tap_above_reference():
    assert paper.equation4(2.0, 1.2, 0.7, 1 / 2, 3.0) == pytest.approx(1.25, rel=1e-12)


@pytest.mark.parametrize("alpha, v_target, v_t", [(0.5, 2.4, 0.7), (0.25, 4.8, 0.45)])
def test_equation4_is_one_when_tap_equals_reference(alpha, v_target, v_t):
    assert paper.equation4(1.0, 1.2, v_t, alpha, v_target) == 1.0


def test_equations_agree_at_the_sized_ratio():
    wl_div = paper.equation4(1.5, 1.2, 0.7, 3 / 8, 3.0)
    v_div = paper.equation1(3 / 8, 3.0)
    assert paper.equation3(1e-6, wl_div, v_div, 0.7) == pytest.approx(paper.equation2(1e-6, 1.5, 1.2, 0.7))


def test_equation4_off_reference_by_hand():
    # tap at 1.125 V, so 0.4 V of reference overdrive over 0.325 V at the tap
    assert paper.equation4(1.0, 1.2, 0.8, 0.375, 3.0) == pytest.approx(0.4 / 0.325, rel=1e-12)


@pytest.mark.parametrize("alpha, tap_overdrive", [(0.5, 0.7), (0.375, 0.325)], ids=["tap_above", "tap_below"])
def test_equation4_divides_reference_overdrive_by_tap_overdrive(alpha, tap_overdrive):
    ratio = paper.equation4(1.0, 1.2, 0.8, alpha, 3.0)
    assert ratio == pytest.approx(0.4 / tap_overdrive, rel=1e-12)
    assert ratio != pytest.approx(tap_overdrive / 0.4, rel=1e-3)
    # a tap above V_ref drives each square of M_div harder, so M_div needs fewer squares than M_ref
    assert (ratio < 1) == (tap_overdrive > 0.4)
