import dataclasses
import math

import pytest

from kontrip import model, render, sizing, tables


# KIT

def test_kit_reads_sizes_in_metres(sg13g2_kit):
    assert sg13g2_kit.netlist == {"diffusion_um": 0.34, "length": "u", "area": "p", "fingers": "ng"}
    assert sg13g2_kit.passive == {"tt": "typ", "ss": "wcs", "ff": "bcs", "sf": "typ", "fs": "typ"}


def test_netlist_carries_units(sg13g2_report, sg13g2_kit):
    text = render.netlist(sg13g2_report, sg13g2_kit.netlist)
    stack = next(line for line in text.splitlines() if line.startswith("XMS1 "))
    assert " w=10.0u l=4.0u ad=" in stack
    assert all(word.endswith("p") for word in stack.split() if word.startswith(("ad=", "as=")))
    fingered = [d for d in sg13g2_report["devices"] if d.get("nf", 1) > 1]
    assert fingered
    for device in fingered:
        line = next(line for line in text.splitlines() if line.startswith(f"X{device['name']} "))
        assert f" ng={device['nf']} " in line and " nf=" not in line
    mim = next(line for line in text.splitlines() if line.startswith("XCT1 "))
    assert mim.endswith("u") and " w=" in mim


# DEVICE BUDGET

def test_units_stay_inside_the_device_budget(sg13g2_report, sg13g2_kit):
    chain = sg13g2_report["transconductor"]
    assert chain["units"] * chain["series"] <= sg13g2_kit.rules["chain_devices_max"]
    assert chain["units"] == 4
    assert chain["hyst_series"] > chain["series"]
    hysteresis = [d for d in sg13g2_report["devices"] if d["role"] == "hyst"]
    assert len(hysteresis) == chain["hyst_chains"] * chain["hyst_series"]


@pytest.mark.parametrize("budget, units", [(32, 8), (31, 4)])
def test_budget_just_past_the_units_takes_fewer(kit, design, budget, units):
    # sky130 sizes two units per hysteresis step, 8 chains of 4 devices
    tight = dataclasses.replace(kit, rules=dict(kit.rules, chain_devices_max=budget))
    device_tables = tables.load(kit, workers=2)
    assert sizing.fewest_units(tight, device_tables, design, 2)["units"] == units


def test_hysteresis_chain_is_the_nearest_share(sg13g2_report, sg13g2_kit, design):
    chain = dict(sg13g2_report["transconductor"])
    hysteresis = sg13g2_report["hysteresis"]
    stack = sg13g2_report["stack"]
    device_tables = tables.load(sg13g2_kit, workers=2)
    block = model.Block(device_tables, sg13g2_kit.typical, sizing.circuit(sg13g2_kit, design, stack, chain))
    state = block.state(hysteresis["falling_trip_v"])
    gate = block.tap(hysteresis["falling_trip_v"])
    pulled = chain["units"] * block.chain_current(block.div_links(gate), state["x"])

    def error(count):
        share = block.chain_current(block.div_links(gate)[:1] * count, state["x"]) / pulled
        return abs(math.log(share / hysteresis["share_wanted"]))

    count = chain["hyst_series"]
    assert error(count) <= error(count - 1)
    assert error(count) <= error(count + 1)


# PREDICTION

def test_prediction_inside_the_window(sg13g2_report, design):
    for corner, row in sg13g2_report["prediction"]["corners"].items():
        assert abs(row["trip_rise_v"] - design["target_v"]) < 0.075, corner
        assert design["hysteresis_min_v"] < row["hysteresis_v"] < design["hysteresis_max_v"], corner
