import json
from pathlib import Path

import pytest

from kontrip import model, render, sizing, spice

ROOT = Path(__file__).resolve().parent.parent
COMMITTED = ROOT / "cells" / "sky130" / "kontrip_sensor.json"
CORNER = "tt_27"
# the transconductor's bias near the trip
GATE_V = 1.2
DRAIN_V = 2.0


@pytest.fixture(scope="module")
def committed():
    return json.loads(COMMITTED.read_text())


def committed_circuit(kit, request, committed, **chain):
    """The committed block as the model reads it, with CHAIN overriding the transconductor's numbers."""
    numbers = {key: committed["transconductor"][key] for key in ("units", "series", "unit_w", "div_unit_w", "unit_l",
                                                                   "hyst_series", "hyst_chains", "hyst_w")}
    clamp = {key: committed["clamp"][key] for key in sizing.clamp_widths(kit, 0)}
    return sizing.circuit(kit, request, committed["stack"], dict(numbers, **chain), clamp)


@pytest.fixture(scope="module")
def block(kit, design, device_tables, committed):
    return model.Block(device_tables, CORNER, committed_circuit(kit, design, committed))


@pytest.fixture(scope="module")
def rising(block, design):
    return block.trip(design["target_v"])


# CHAINS

def test_one_device_chain_is_the_device(block):
    curve, squares = block.div
    found = block.chain_current([(curve, squares, GATE_V)], DRAIN_V)
    assert found == pytest.approx(squares * curve.current(GATE_V, DRAIN_V, 0.0), rel=1e-9)


def test_two_device_chain_balances_at_its_middle_node(block):
    curve, squares = block.div
    one = block.chain_current([(curve, squares, GATE_V)], DRAIN_V)
    two = block.chain_current([(curve, squares, GATE_V)] * 2, DRAIN_V)
    assert 0 < two < one
    # lower device in triode, upper device with its source at the middle node and its body at VSS
    node = curve.drain_for(two / squares, GATE_V, 0.0)
    assert 0 < node < DRAIN_V
    assert squares * curve.current(GATE_V - node, DRAIN_V - node, node) == pytest.approx(two, rel=1e-6)


def chain_deck(kit, curve):
    """The table device alone and two of it in series, printing their currents as one and two."""
    junction = render.junctions({"devices": [{"kind": "nmos", "w": curve.w, "nf": 1}]}, kit.netlist)[0]

    def instance(name, drain, source):
        return (f"x{name} {drain} g {source} 0 {kit.nmos.model} w={curve.w} l={curve.l} "
                f"ad={junction['ad']} as={junction['ad']} pd={junction['pd']} ps={junction['pd']}")

    return "\n".join([
        f"* transconductor unit alone and two in series at {CORNER}", spice.corner_header(kit, CORNER),
        f"vg g 0 {GATE_V:g}", f"va a 0 {DRAIN_V:g}", f"vb b 0 {DRAIN_V:g}",
        instance("m1", "a", "0"), instance("m2", "b", "mid"), instance("m3", "mid", "0"),
        ".control", "op", "let one = -i(va)", "let two = -i(vb)", "print one", "print two", ".endc", ".end", ""])


def test_chains_match_ngspice(kit, block):
    curve, _ = block.div
    simulated = spice.run_all({"chains": (chain_deck(kit, curve), ["one", "two"])}, workers=1, cache=None)["chains"]
    for count, name in ((1, "one"), (2, "two")):
        found = block.chain_current([(curve, curve.w / curve.l, GATE_V)] * count, DRAIN_V)
        assert found == pytest.approx(simulated[name], rel=0.01)


# TRIPS

def test_trips_match_the_committed_prediction(committed, block, rising):
    falling = block.trip(rising["vstore"], falling=True)
    predicted = committed["prediction"]["corners"][CORNER]
    assert rising["vstore"] == pytest.approx(predicted["trip_rise_v"], abs=1e-6)
    assert falling["vstore"] == pytest.approx(predicted["trip_fall_v"], abs=1e-6)
    assert falling["vstore"] < rising["vstore"]


@pytest.mark.parametrize("scale, lower", [(1.05, True), (0.95, False)], ids=["wider", "narrower"])
def test_divider_width_moves_the_trip_against_it(kit, design, device_tables, committed, rising, scale, lower):
    circuit = committed_circuit(kit, design, committed, div_unit_w=committed["transconductor"]["div_unit_w"] * scale)
    found = model.Block(device_tables, CORNER, circuit).trip(design["target_v"])["vstore"]
    assert (found < rising["vstore"]) == lower
    assert found != pytest.approx(rising["vstore"], abs=1e-3)


@pytest.mark.parametrize("shift", [0.01, -0.01], ids=["up", "down"])
def test_reference_moves_the_trip_through_the_tap_ratio(kit, design, device_tables, committed, rising, shift):
    request = dict(design, vref_v=design["vref_v"] + shift)
    found = model.Block(device_tables, CORNER, committed_circuit(kit, request, committed)).trip(design["target_v"])
    assert found["vstore"] - rising["vstore"] == pytest.approx(shift / committed["tap"]["ratio"], rel=0.2)


# FIRST INVERTER OVER A CLAMPED X

@pytest.mark.parametrize("chain_a, source_wins", [(1e-3, True), (1e-12, False)], ids=["source_less", "chain_less"])
def test_inverter_current_is_the_lesser_path(block, design, monkeypatch, chain_a, source_wins):
    vstore = design["target_v"]
    _, pb = block.reference(vstore)
    monkeypatch.setattr(block, "chain_current", lambda links, v_drain: chain_a)
    found = block.inverter_current(vstore, pb, 0.6)
    squares = block.circuit["inverter_source"]["w"] / block.circuit["inverter_source"]["l"]
    wanted = squares * block.mirror[0].current(vstore - pb, vstore) if source_wins else chain_a
    assert found == pytest.approx(wanted, rel=1e-9)


def test_low_state_carries_the_first_inverter(block, design, monkeypatch):
    vstore = design["target_v"]
    _, pb = block.reference(vstore)
    inverter = block.inverter_current(vstore, pb, block.clamped(vstore)["x"])
    with_inverter = block.quiescent(vstore)
    monkeypatch.setattr(block, "inverter_current", lambda vstore, pb, x: 0.0)
    without = block.quiescent(vstore)
    assert inverter > 0
    assert with_inverter["above"] - without["above"] == pytest.approx(inverter, rel=1e-9)
    assert with_inverter["below"] == without["below"]


def test_low_state_carries_the_follower_sink(kit, design, device_tables, committed):
    # a block without the sink's fingers draws the sink's table current less, with PUMP_EN low alone
    vstore = design["target_v"]
    full = model.Block(device_tables, CORNER, committed_circuit(kit, design, committed))
    bare = model.Block(device_tables, CORNER, committed_circuit(kit, design, committed))
    bare.circuit = dict(bare.circuit, clamp=dict(bare.circuit["clamp"], sink_w=0.0))
    clamp = full.circuit["clamp"]
    nb = full.clamped(vstore)["nb"]
    sink = clamp["sink_w"] / clamp["l"] * full.clamp_finger[0].current(nb, vstore / 2)
    assert sink > 0
    assert full.quiescent(vstore)["above"] - bare.quiescent(vstore)["above"] == pytest.approx(sink, rel=1e-9)
    assert full.quiescent(vstore)["below"] == bare.quiescent(vstore)["below"]
