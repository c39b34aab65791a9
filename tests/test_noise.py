import json
import math
from pathlib import Path

import numpy
import pytest

from kontrip import noise, spice
from kontrip.kits import CORNERS

CELLS = Path(__file__).resolve().parent.parent / "cells"
KELVIN = 300.0
THERMAL_V = noise.BOLTZMANN * KELVIN / noise.CHARGE
KT = noise.BOLTZMANN * KELVIN


# CHANNEL WHITE NOISE

def test_thermal_is_shot_noise_in_weak_inversion():
    current, n = 1e-7, 1.4
    assert noise.thermal(KELVIN, current / (n * THERMAL_V), n, current) == pytest.approx(2 * noise.CHARGE * current)


def test_thermal_is_two_thirds_far_in_strong_inversion():
    current, n = 1e-4, 1.2
    gm = 1e-3 * current / (n * THERMAL_V)
    assert noise.thermal(KELVIN, gm, n, current) == pytest.approx(4 * KT * n * 2 / 3 * gm, rel=1e-3)


@pytest.mark.parametrize("gm, n, current", [(0.0, 1.2, 1e-7), (-1e-6, 1.2, 1e-7), (1e-6, 0.9, 1e-7),
                                            (1e-6, 1.2, 0.0), (1e-6, 1.2, -1e-7)],
                         ids=["no_gm", "negative_gm", "slope_under_1", "no_current", "negative_current"])
def test_thermal_refuses_a_device_out_of_range(gm, n, current):
    with pytest.raises(noise.NoiseError, match="out of range"):
        noise.thermal(KELVIN, gm, n, current)


# 1/F FIT

def spots(white, f, ef):
    return {frequency: white + f / frequency ** ef for frequency in noise.SPOT_HZ}


@pytest.mark.parametrize("ef", [0.9, 1.1])
def test_flicker_fit_recovers_coefficient_and_exponent(ef):
    fit = noise.flicker_fit(spots(1e-26, 3e-22, ef))
    assert fit["ef"] == pytest.approx(ef, abs=0.01)
    assert fit["f"] == pytest.approx(3e-22, rel=0.01)


def test_flicker_fit_of_a_flat_spectrum_has_no_coefficient():
    assert noise.flicker_fit(spots(1e-26, 0.0, 1.0))["f"] == 0.0


@pytest.mark.parametrize("ef", [0.4, 1.6])
def test_flicker_fit_refuses_an_exponent_out_of_range(ef):
    with pytest.raises(noise.NoiseError, match="outside 0.5 to 1.5"):
        noise.flicker_fit(spots(1e-26, 3e-22, ef))


# INTEGRALS

def test_resistor_behind_a_low_pass_integrates_to_kt_over_c():
    r, c = 1e6, 2e-12
    corner = 1 / (2 * math.pi * r * c)
    freq = noise.grid(corner * 1e-6, corner * 1e6)
    assert noise.integrate(freq, 4 * KT * r * noise.lowpass(freq, corner)) == pytest.approx(KT / c, rel=0.01)


def test_flat_density_over_the_band():
    freq = noise.grid(10.0, 100e3)
    assert noise.integrate(freq, numpy.full(len(freq), 1e-14)) == pytest.approx(1e-14 * (100e3 - 10))


# BUDGET

def weak(current):
    """A saturated device in weak inversion with n = 1."""
    return {"gm": current / THERMAL_V, "n": 1.0, "current": current}


STACK_A = 1e-9
DEVICES = {
    "units": 4,
    "div": {"gm": 2e-6, "n": 1.3, "current": 1e-7},
    "ref": {"gm": 1.5e-6, "n": 1.3, "current": 1e-7},
    "mirror_diode": {"gm": 5e-6, "n": 1.2, "current": 4e-7},
    "mirror_out": {"gm": 5e-6, "n": 1.2, "current": 4e-7},
    "stack": dict(weak(STACK_A), conductance=STACK_A / THERMAL_V),
}
SPECTRA = {role: {"f": 1e-22, "ef": 1.0} for role in noise.ROLES}
NETWORK = {"ratio": 0.4, "r_ohm": 8e5, "c_lpf_f": 2.5e-12, "c_tap_f": 10e-12, "n": 5, "k": 2}
WIDE = noise.grid(1e-3, 1e10)


def budget(devices=DEVICES, freq=WIDE):
    return noise.budget(devices, SPECTRA, NETWORK, KELVIN, freq)


def test_tap_network_of_weak_diodes_is_half_kt_over_c():
    integral = noise.integrate(WIDE, budget()["tap network"])
    assert integral == pytest.approx(KT / (2 * NETWORK["c_tap_f"]) / NETWORK["ratio"] ** 2, rel=0.02)


def test_lowpass_resistor_at_the_gate_is_kt_over_series_c():
    c_lpf, c_tap, r = NETWORK["c_lpf_f"], NETWORK["c_tap_f"], NETWORK["r_ohm"]
    series, share = c_tap * c_lpf / (c_tap + c_lpf), c_tap / (c_tap + c_lpf)
    h2 = noise.lowpass(WIDE, 1 / (2 * math.pi * r * c_lpf))
    gate = budget()["low-pass R"] * NETWORK["ratio"] ** 2 * h2
    assert noise.integrate(WIDE, gate) == pytest.approx(KT / series * share ** 2, rel=0.02)


def test_lowpass_resistor_at_vstore_over_a_band():
    # 4kTR share^2 (1 + (f/f_lpf)^2) / (1 + (f/f_series)^2), integrated in closed form
    c_lpf, c_tap, r = NETWORK["c_lpf_f"], NETWORK["c_tap_f"], NETWORK["r_ohm"]
    share = c_tap / (c_tap + c_lpf)
    f_series = (c_tap + c_lpf) / (2 * math.pi * r * c_tap * c_lpf)
    low, high = 10.0, 1e6
    freq = noise.grid(low, high)
    hand = 4 * KT * r / NETWORK["ratio"] ** 2 * (
        high - low - (1 - share ** 2) * f_series * (math.atan(high / f_series) - math.atan(low / f_series)))
    assert noise.integrate(freq, budget(freq=freq)["low-pass R"]) == pytest.approx(hand, rel=0.02)


def test_twice_the_gm_of_m_div_quarters_the_other_devices():
    before = budget()
    after = budget(dict(DEVICES, div=dict(DEVICES["div"], gm=2 * DEVICES["div"]["gm"])))
    for name in ("M_ref", "mirror"):
        assert after[name] == pytest.approx(before[name] / 4)
    for name in ("low-pass R", "tap network"):
        assert after[name] == pytest.approx(before[name])


def test_twice_the_units_halve_the_chains_and_quarter_the_mirror():
    # each chain's own noise grows with its units, the gain of M_div with them too
    before, after = budget(), budget(dict(DEVICES, units=2 * DEVICES["units"]))
    assert after["M_div"] == pytest.approx(before["M_div"] / 2)
    assert after["M_ref"] == pytest.approx(before["M_ref"] / 2)
    assert after["mirror"] == pytest.approx(before["mirror"] / 4)


# MARGINS

def test_margins_by_hand():
    r, density = 1e6, 1e-14
    network = {"ratio": 0.4, "r_ohm": r, "c_lpf_f": 1 / (2 * math.pi * 80e3 * r)}
    freq = noise.grid(10.0, 1e6)
    found = noise.margins(0.04, {"flat": numpy.full(len(freq), density)}, freq, network,
                          {"ripple_vpp": 0.1, "ripple_hz": 500e3}, 1e-7)
    assert found["ripple_gate_vpp"] == pytest.approx(0.1 * 0.4 / math.sqrt(1 + (500 / 80) ** 2), rel=1e-3)
    # the flat part through the low-pass over the noise row's band
    sigma = 0.4 * math.sqrt(density * 80e3 * (math.atan(100e3 / 80e3) - math.atan(10 / 80e3)))
    assert found["noise_margin_v"] == pytest.approx(0.4 * 0.04 - 6 * sigma, rel=1e-5)


@pytest.mark.parametrize("rows", [{"a": {"m": 1.0}, "b": {"m": 2.0}}, {"b": {"m": 2.0}, "a": {"m": 1.0}}],
                         ids=["least_first", "least_last"])
def test_worst_picks_the_least(rows):
    assert noise.worst(rows, "m") == ("a", 1.0)


def test_worst_of_no_corners_fails():
    with pytest.raises(noise.NoiseError, match="no corners"):
        noise.worst({}, "m")


# LOW-PASS CAPACITOR

def test_floor_is_kept_when_it_clears():
    assert noise.smallest_lpf(lambda c: 1e-3, 2e-12, 60e-12) == 2e-12


def test_root_just_past_the_floor():
    found = noise.smallest_lpf(lambda c: (c - 2.02e-12) * 1e9, 2e-12, 60e-12)
    assert found == pytest.approx(2.02e-12, rel=1e-5)


def test_ceiling_that_does_not_clear_is_refused():
    with pytest.raises(noise.NoiseError, match="even C_lpf = 60 pF"):
        noise.smallest_lpf(lambda c: -1e-3, 2e-12, 60e-12)


# RUN OUTPUT

THERMAL_TEXT = """Circuit: lone devices
lpf_r = 7.872960000e+05
switch_r = 3.095000000e+05
lpf_ratio = 8.180000000e-01
switch_ratio = 6.358000000e-01
output_r = 2.100000000e+04
output_ratio = 6.900000000e-01
"""


def test_thermal_text_parses():
    found = noise.read_thermal(THERMAL_TEXT, "tt_27")
    assert found == {"lpf_r": 787296.0, "switch_r": 309500.0, "output_r": 21000.0,
                     "lpf_ratio": 0.818, "switch_ratio": 0.6358, "output_ratio": 0.69}


@pytest.mark.parametrize("old, new, message", [
    ("switch_ratio = 6.358000000e-01\n", "", "printed no switch_ratio"),
    ("lpf_ratio = 8.180000000e-01", "lpf_ratio = 8.18OOe-01", "is not a number"),
    ("lpf_r = 7.872960000e+05", "lpf_r = nan", "lpf_r = nan is no resistance"),
    ("switch_r = 3.095000000e+05", "switch_r = -3.095e+05", "is no resistance"),
], ids=["missing", "garbled", "nan_resistance", "negative_resistance"])
def test_damaged_thermal_text_is_refused(old, new, message):
    with pytest.raises(noise.NoiseError, match=message):
        noise.read_thermal(THERMAL_TEXT.replace(old, new), "tt_27")


def test_negative_density_reads_as_nan():
    found = noise.read_thermal(THERMAL_TEXT.replace("lpf_ratio = 8.180000000e-01", "lpf_ratio = -nan"), "tt_27")
    assert math.isnan(found["lpf_ratio"])


def test_flicker_values_missing_a_spot_fail():
    values = {name: 1e-12 for name in noise.flicker_names()}
    del values["mirror_out_1000"]
    with pytest.raises(KeyError):
        noise.read_flicker(values)


# COMMITTED REPORTS

def section(name):
    return json.loads((CELLS / name / "kontrip_sensor.json").read_text())["noise"]


@pytest.mark.parametrize("name", ["sky130", "sg13g2"])
def test_hand_budget_meets_the_bench_at_typical(name):
    row = section(name)["corners"]["tt_27"]
    assert 1 / 1.5 < row["vn_v"] / row["bench_rise_v"] < 1.5


@pytest.mark.parametrize("name", ["sky130", "sg13g2"])
def test_margins_positive_at_every_corner(name):
    corners = section(name)["corners"]
    assert list(corners) == list(CORNERS)
    assert all(row["noise_margin_v"] > 0 and row["chatter_margin_v"] > 0 for row in corners.values())


def test_sky130_lowpass_device_reads_low():
    assert all(row["thermal"]["lpf_ratio"] < 1 for row in section("sky130")["corners"].values())


def test_sg13g2_lowpass_device_reads_4ktr():
    assert all(row["thermal"]["lpf_ratio"] == pytest.approx(1, rel=0.02)
               for row in section("sg13g2")["corners"].values())


def refuse(constant):
    raise ValueError(f"{constant} is no JSON number")


@pytest.mark.parametrize("name", ["sky130", "sg13g2"])
def test_committed_report_is_strict_json(name):
    json.loads((CELLS / name / "kontrip_sensor.json").read_text(), parse_constant=refuse)


# KIT RUN

def test_sky130_lowpass_device_against_4ktr(kit):
    deck = noise.thermal_deck(kit, "tt_27", {"w": 0.42, "l": 20.0}, {"w": 0.42, "l": 0.5}, {"w": 1.0, "l": 0.5},
                              3.0, 1.2)
    found = noise.read_thermal(spice.run_texts({"tt_27": deck}, workers=1)["tt_27"], "tt_27")
    assert 0.7 < found["lpf_ratio"] < 0.95
    assert 0.5e6 < found["lpf_r"] < 1.2e6


# BENCH REFUSAL

def bench_figures(vn_rise, vn_fall):
    found = dict.fromkeys(noise.BENCH_FIGURES, 1e-4)
    found.update(vn_rise=vn_rise, vn_fall=vn_fall, vref_rise=1.2, vref_fall=1.19)
    return found


def test_bench_rising_balance_on_the_wrong_side_is_refused(monkeypatch, kit):
    monkeypatch.setattr(noise.spice, "run_all", lambda jobs, workers: {
        corner: bench_figures(1.0 if corner == "fs_27" else 4e-4, 4e-4) for corner in jobs})
    with pytest.raises(noise.NoiseError, match="no rising balance at fs_27"):
        noise.bench_runs(kit, "", "", 1)


def test_bench_falling_balance_on_the_wrong_side_stays(monkeypatch, kit):
    monkeypatch.setattr(noise.spice, "run_all", lambda jobs, workers: {
        corner: bench_figures(4e-4, 1.0 if corner == "fs_27" else 4e-4) for corner in jobs})
    assert noise.bench_runs(kit, "", "", 1)["fs_27"]["vn_fall"] == 1.0


def test_bench_just_under_the_failing_value_passes(monkeypatch, kit):
    monkeypatch.setattr(noise.spice, "run_all", lambda jobs, workers: {corner: bench_figures(0.999, 0.999)
                                                                       for corner in jobs})
    assert set(noise.bench_runs(kit, "", "", 1)) == set(kit.corners)
