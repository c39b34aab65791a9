import pytest

from kontrip import paper, sizing


# REQUEST REFUSALS

@pytest.mark.parametrize("start, line", [
    ("target_v =", "target_v = = 3.0"),
    ("iref_a =", ""),
    ("load_f =", "load_f = -2e-12"),
    ("hysteresis_min_v =", "hysteresis_min_v = 0.090"),
    ("stack_devices =", "stack_devices = [1, 5]"),
    ("kits =", "kits = []"),
])
def test_garbled_request_is_refused(edited_request, start, line):
    with pytest.raises(sizing.SizingError):
        sizing.load_request(edited_request(start, line))


def test_missing_request_is_refused(tmp_path):
    with pytest.raises(sizing.SizingError, match="no design request"):
        sizing.load_request(tmp_path / "absent.toml")


def test_negative_hysteresis_unit_is_refused(design, kit, monkeypatch):
    def swapped(wl_ref, v_ref, v_t, alpha, v_target):
        return wl_ref * (alpha * v_target - v_t) / (v_ref - v_t)

    monkeypatch.setattr(paper, "equation4", swapped)
    with pytest.raises(sizing.SizingError, match="falling trip lies above the rising trip"):
        sizing.size(design, kit)


@pytest.mark.parametrize("window", [(2.0, 2.5), (1e-9, 2e-9)])
def test_hysteresis_window_out_of_reach_is_refused(design, kit, window):
    request = dict(design, hysteresis_min_v=window[0], hysteresis_max_v=window[1])
    with pytest.raises(sizing.SizingError, match="no hysteresis current"):
        sizing.size(request, kit)


# REAL REQUEST

def test_real_request_chooses_two_of_five(report):
    assert (report["tap"]["n"], report["tap"]["k"]) == (5, 2)
    assert report["tap"]["ratio"] == pytest.approx(0.4)


def test_chosen_tap_has_least_worst_error(report):
    feasible = [row for row in report["taps"] if row["feasible"]]
    chosen = next(row for row in feasible if (row["n"], row["k"]) == (5, 2))
    others = [row for row in feasible if row is not chosen]
    assert others
    assert all(chosen["error_worst_v"] < row["error_worst_v"] for row in others)


def test_stack_current_inside_its_bounds(report, design):
    stack = report["stack"]
    assert stack["fast_a"] < design["stack_current_max_a"]
    assert stack["slow_a"] >= design["stack_leakage_ratio"] * stack["leakage_a"]


def test_stack_bounds_come_from_the_extreme_corners(report):
    currents = [corner["stack_a"] for corner in report["prediction"]["corners"].values()]
    assert report["stack"]["slow_a"] == pytest.approx(min(currents), rel=1e-9)
    assert report["stack"]["fast_a"] == pytest.approx(max(currents), rel=1e-9)


def test_divider_is_4n_units_and_hysteresis_one_narrower(report, kit):
    chain = report["transconductor"]
    divider = [device for device in report["devices"] if device["role"] == "div"]
    hysteresis = [device for device in report["devices"] if device["role"] == "hyst"]
    assert chain["units"] == 4 * report["hysteresis"]["n"]
    assert len({device["name"].split("_")[0] for device in divider}) == chain["units"]
    assert len(divider) == chain["units"] * chain["series"]
    assert len(hysteresis) == chain["hyst_series"] == chain["series"] and chain["hyst_chains"] == 1
    def sizes(devices):
        return {(device["w"], device["l"], device["nf"]) for device in devices}

    assert sizes(divider) == {(chain["div_unit_w"], chain["unit_l"], 1)}
    assert sizes(hysteresis) == {(chain["hyst_w"], chain["unit_l"], 1)}
    assert kit.nmos.w_min <= chain["hyst_w"] < chain["div_unit_w"]


def test_hysteresis_share_lies_nearest_the_wanted_one(report):
    hysteresis = report["hysteresis"]
    # the unit of M_div and the narrowed unit, against the wanted share
    whole = hysteresis["share"] * report["transconductor"]["div_unit_w"] / hysteresis["w"]
    assert abs(hysteresis["share"] / hysteresis["share_wanted"] - 1) < abs(whole / hysteresis["share_wanted"] - 1)


@pytest.mark.parametrize("edge, value, refused", [
    ("hysteresis_min_v", -0.0001, True), ("hysteresis_min_v", 0.0001, False),
    ("hysteresis_max_v", 0.0001, True), ("hysteresis_max_v", -0.0001, False),
])
def test_predicted_hysteresis_just_past_the_window_is_refused(design, edge, value, refused):
    # one corner at the window's edge moved by VALUE, the other inside
    inside = (design["hysteresis_min_v"] + design["hysteresis_max_v"]) / 2
    corners = {"tt_27": {"hysteresis_v": inside}, "fs_m40": {"hysteresis_v": design[edge] + value}}
    if refused:
        with pytest.raises(sizing.SizingError, match="predicted hysteresis at fs_m40"):
            sizing.check_hysteresis(design, corners)
    else:
        sizing.check_hysteresis(design, corners)


def test_every_mos_inside_the_kit_range(report, kit):
    for device in report["devices"]:
        if device["kind"] == "mim":
            continue
        limits = getattr(kit, device["kind"])
        assert limits.w_min <= device["w"] / device["nf"] <= limits.w_max, device["name"]
        assert limits.l_min <= device["l"] <= limits.l_max, device["name"]


def test_every_mim_inside_the_kit_range(report, kit):
    for device in report["devices"]:
        if device["kind"] == "mim":
            assert kit.mim["side_min"] <= device["w"] <= kit.mim["side_max"], device["name"]
            assert device["l"] == device["w"], device["name"]


def test_designed_ratio_holds_at_every_corner(report):
    ratio = report["tap"]["ratio"]
    for corner, row in report["tap_network"]["corners"].items():
        assert row["designed"] == pytest.approx(ratio, rel=0.005), corner


def test_open_corners_are_the_cold_slow_stacks(report):
    opened = set(report["tap_network"]["open_corners"])
    assert {"ss_m40", "sf_m40"} <= opened
    assert all(corner.endswith("_m40") for corner in opened)


def test_mims_match_the_model_formula(report, kit):
    top = [device["w"] for device in report["devices"] if device["role"] == "tap_top"]
    # 2 fF/um2 on (w + 0.15 um) squared, the model's nominal figures
    assert sizing.mim_value(kit, top[0]) == pytest.approx(2e-15 * (top[0] + 0.15) ** 2, rel=1e-12)
    parts = report["tap_network"]["parts"]
    simulated = parts["top MIM"]["top_f"]
    assert simulated == pytest.approx(len(top) * sizing.mim_value(kit, top[0]), rel=1e-3)


def test_compensation_balances_the_non_mim_parts(report):
    parts = report["tap_network"]["parts"]
    tap = report["tap"]
    others = [value for label, value in parts.items() if label not in sizing.MIM_LABELS]
    top = sum(value["top_f"] for value in others)
    bottom = sum(value["bottom_f"] for value in others)
    assert top / bottom == pytest.approx(tap["k"] / (tap["n"] - tap["k"]), rel=0.05)


def test_typical_prediction_lands_near_target(report, design, kit):
    # M_div's width moves by whole grid steps, one of which moves the trip by about 6 mV
    chain, fix = report["transconductor"], report["transconductor"]["correction"]
    overdrive = design["vref_v"] - fix["vt_v"]
    step_v = kit.rules["grid_um"] / chain["div_unit_w"] * overdrive / fix["exponent"] / report["tap"]["ratio"]
    half_step_v = step_v / 2
    assert report["bench"]["trip_pred"] == report["prediction"]["corners"][kit.typical]["trip_rise_v"]
    assert abs(report["bench"]["trip_pred"] - design["target_v"]) < half_step_v


def test_correction_lies_near_the_first_guess(report):
    fix = report["transconductor"]["correction"]
    assert fix["eq4_ratio"] == pytest.approx(1.0, abs=1e-9)
    assert fix["corrected_unit_w"] == pytest.approx(fix["eq4_unit_w"], rel=0.03)
    assert abs(fix["div_unit_w"] - fix["corrected_unit_w"]) <= 0.0025 + 1e-9


def test_prediction_orders_the_trips(report):
    for corner, row in report["prediction"]["corners"].items():
        assert row["trip_fall_v"] < row["trip_rise_v"], corner
        assert row["hysteresis_v"] == pytest.approx(row["trip_rise_v"] - row["trip_fall_v"], abs=1e-12), corner


# TAP CHOICE

def tap_row(n, k, worst, feasible=True):
    return {"n": n, "k": k, "feasible": feasible, "error_worst_v": worst}


@pytest.mark.parametrize("rows", [
    [tap_row(5, 2, 0.010), tap_row(8, 3, 0.020)],
    [tap_row(8, 3, 0.020), tap_row(5, 2, 0.010)],
])
def test_least_worst_error_wins_in_either_order(rows):
    assert (sizing.choose_tap(rows)["n"], sizing.choose_tap(rows)["k"]) == (5, 2)


@pytest.mark.parametrize("rows", [
    [tap_row(10, 4, 0.010), tap_row(5, 2, 0.010)],
    [tap_row(5, 2, 0.010), tap_row(10, 4, 0.010)],
])
def test_equal_errors_take_the_shorter_stack(rows):
    assert sizing.choose_tap(rows)["n"] == 5


def test_infeasible_tap_is_never_chosen():
    rows = [tap_row(5, 2, 0.0, feasible=False), tap_row(8, 3, 0.060)]
    assert sizing.choose_tap(rows)["n"] == 8


def test_no_feasible_tap_is_refused():
    with pytest.raises(sizing.SizingError, match="no tap meets the stack bounds"):
        sizing.choose_tap([tap_row(5, 2, 0.0, feasible=False)])


# WORST CORNER

@pytest.mark.parametrize("values, pick, expected", [
    ({"ss_m40": 1e-12, "ff_85": 4e-7}, min, "ss_m40"),
    ({"ff_85": 4e-7, "ss_m40": 1e-12}, min, "ss_m40"),
    ({"ss_m40": 1e-12, "ff_85": 4e-7}, max, "ff_85"),
    ({"ff_85": 4e-7, "ss_m40": 1e-12}, max, "ff_85"),
])
def test_worst_corner_in_either_order(values, pick, expected):
    assert sizing.worst(values, pick) == expected


def test_stack_bounds_name_their_corners(report):
    stack = report["stack"]
    assert stack["slow_corner"].endswith("_m40")
    assert stack["fast_corner"].endswith("_85")
