import math
import shutil
from pathlib import Path

import pandas
import pytest

from kontrip import kits, model, render, sizing, spice, tables

ROOT = Path(__file__).resolve().parent.parent
SWEEP = Path(__file__).resolve().parent / "cases" / "tables" / "sweep.txt"
# grid and device of the sweep file, three gate points at two drain voltages
SWEEP_GRID = {"vgs_max": 0.4, "vgs_step": 0.2, "vds": [0.0, 1.0]}
SWEEP_DEVICE = {"name": "n1", "kind": "nmos", "w": 2.0, "l": 0.5, "vsb": [0.0]}


def table_device(kit, name):
    return next(device for device in kit.tables["devices"] if device["name"] == name)


@pytest.fixture
def kit_copy(tmp_path):
    return shutil.copytree(ROOT / "kits", tmp_path / "kits")


@pytest.fixture(scope="module")
def unit(device_tables):
    """The transconductor unit at the typical corner."""
    return device_tables.curve("tt_27", "nmos", 20.0, 0.45)


# SECOND SIMULATION

def operating_point(kit, corner, device, vgs, vds, vsb=0.0, options=()):
    """Deck of one table device at one bias, printing its drain current as id."""
    junction = render.junctions({"devices": [{"kind": device["kind"], "w": device["w"], "nf": 1}]},
                                kit.netlist)[0]
    # a pmos sits on the same sources with every voltage negated
    sign = 1 if device["kind"] == "nmos" else -1
    model = getattr(kit, device["kind"]).model
    return "\n".join([
        f"* {device['name']} at {corner}, one operating point",
        spice.corner_header(kit, corner), *options,
        f"vg g 0 {sign * vgs:g}", f"vd d 0 {sign * vds:g}", f"vb b 0 {-sign * vsb:g}",
        f"xm d g 0 b {model} w={device['w']} l={device['l']} ad={junction['ad']} as={junction['ad']} "
        f"pd={junction['pd']} ps={junction['pd']}",
        ".control", "op", f"let id = {-sign} * i(vd)", "print id", ".endc", ".end", ""])


def drain_currents(decks):
    results = spice.run_all({key: (deck, ["id"]) for key, deck in decks.items()}, workers=1, cache=None)
    return {key: value["id"] for key, value in results.items()}


@pytest.mark.parametrize("corner, name, vgs, vds, vsb", [
    ("tt_27", "nmos_l20", 1.213, 1.47, 0.13),
    ("ss_m40", "pmos_l05", 0.61, 0.61, 0.0),
], ids=["transconductor", "stack"])
def test_table_matches_ngspice_off_the_grid(kit, device_tables, corner, name, vgs, vds, vsb):
    device = table_device(kit, name)
    curve = device_tables.curve(corner, device["kind"], device["l"], device["w"])
    assert vgs not in curve.vgs and vds not in curve.vds
    simulated = drain_currents({name: operating_point(kit, corner, device, vgs, vds, vsb)})[name]
    assert curve.current(vgs, vds, vsb) * device["w"] / device["l"] == pytest.approx(simulated, rel=0.01)


@pytest.fixture(scope="module")
def stack_by_gmin(kit):
    """Drain current of one stack finger at ss_m40, V_SG = V_SD = 0.6 V, by gmin.

    The corner header sets gmin = 1e-15 and a later .option line overrides it. The 1e-12 run shows that the
    override takes effect, so the 1e-18 run is a real change.
    """
    device = table_device(kit, "pmos_l05")
    decks = {gmin: operating_point(kit, "ss_m40", device, 0.6, 0.6, options=options)
             for gmin, options in ((1e-15, ()), (1e-18, (".option gmin=1e-18",)), (1e-12, (".option gmin=1e-12",)))}
    return drain_currents(decks)


def test_stack_current_holds_when_gmin_drops(stack_by_gmin):
    assert stack_by_gmin[1e-18] == pytest.approx(stack_by_gmin[1e-15], rel=0.01)


def test_stack_table_matches_the_header_gmin(kit, device_tables, stack_by_gmin):
    device = table_device(kit, "pmos_l05")
    curve = device_tables.curve("ss_m40", "pmos", device["l"], device["w"])
    assert curve.current(0.6, 0.6) * device["w"] / device["l"] == pytest.approx(stack_by_gmin[1e-15], rel=0.01)


def test_default_gmin_moves_the_stack_current(stack_by_gmin):
    assert abs(stack_by_gmin[1e-12] / stack_by_gmin[1e-15] - 1) > 0.10


# LOOKUPS

@pytest.mark.parametrize("low, middle, high", [
    ((1.20, 1.5, 0.1), (1.213, 1.5, 0.1), (1.22, 1.5, 0.1)),
    ((1.2, 1.25, 0.1), (1.2, 1.47, 0.1), (1.2, 1.5, 0.1)),
    ((1.2, 1.5, 0.1), (1.2, 1.5, 0.13), (1.2, 1.5, 0.15)),
    ((0.5, 0.05, 0.0), (0.51, 0.05, 0.0), (0.52, 0.05, 0.0)),
], ids=["vgs", "vds", "vsb", "weak_inversion"])
def test_value_between_grid_points_lies_between_its_neighbours(unit, low, middle, high):
    for lookup in (unit.current, lambda *bias: unit.value("id", *bias), lambda *bias: unit.value("gm", *bias),
                   lambda *bias: unit.value("gds", *bias)):
        ends = sorted((lookup(*low), lookup(*high)))
        assert ends[0] < lookup(*middle) < ends[1]


@pytest.mark.parametrize("vgs, vds, vsb", [(3.3, 1.0, 0.0), (0.0, 1.0, 0.0), (1.2, 0.0, 0.0), (1.2, 3.3, 0.0),
                                           (1.2, 1.0, 1.5)],
                         ids=["vgs_top", "vgs_bottom", "vds_bottom", "vds_top", "vsb_top"])
def test_lookup_at_the_grid_edge_is_read(unit, vgs, vds, vsb):
    assert unit.current(vgs, vds, vsb) >= 0
    unit.value("gm", vgs, vds, vsb)


@pytest.mark.parametrize("vgs, vds, vsb", [(3.301, 1.0, 0.0), (-0.001, 1.0, 0.0), (1.2, -0.001, 0.0),
                                           (1.2, 3.301, 0.0), (1.2, 1.0, 1.501), (1.2, 1.0, -0.001)],
                         ids=["vgs_above", "vgs_below", "vds_below", "vds_above", "vsb_above", "vsb_below"])
def test_lookup_past_the_grid_is_refused(unit, vgs, vds, vsb):
    with pytest.raises(tables.TableError, match="outside the table"):
        unit.current(vgs, vds, vsb)
    with pytest.raises(tables.TableError, match="outside the table"):
        unit.value("gm", vgs, vds, vsb)


def test_drain_for_above_the_largest_current_is_none(unit):
    largest = max(unit.current(1.2, vds, 0.1) for vds in unit.vds)
    assert unit.drain_for(largest * 1.001, 1.2, 0.1) is None
    assert unit.drain_for(largest * 0.999, 1.2, 0.1) <= unit.vds[-1]


@pytest.mark.parametrize("vds", [0.047, 0.35])
def test_drain_for_inverts_current_in_triode(unit, vds):
    assert unit.drain_for(unit.current(1.2, vds, 0.1), 1.2, 0.1) == pytest.approx(vds, abs=1e-3)


@pytest.mark.parametrize("vgs", [0.5, 0.913, 1.213, 2.5])
@pytest.mark.parametrize("vds, vsb", [(1.5, 0.0), (1.47, 0.13)], ids=["on_grid", "off_grid"])
def test_gate_for_inverts_current(unit, vgs, vds, vsb):
    assert unit.gate_for(unit.current(vgs, vds, vsb), vds, vsb) == pytest.approx(vgs, abs=1e-3)


def test_gate_for_above_the_largest_current_is_none(unit):
    largest = unit.current(3.3, 1.5, 0.0)
    assert unit.gate_for(largest * 1.001, 1.5, 0.0) is None
    assert unit.gate_for(largest * 0.999, 1.5, 0.0) == pytest.approx(3.3, abs=0.02)


# MISSING OR GARBLED TABLES

def test_missing_table_is_refused(kit, tmp_path):
    with pytest.raises(tables.TableError, match="no device tables"):
        tables.read(tmp_path / "absent.pkl", kit)


def test_file_that_is_not_a_pickle_is_refused(kit, tmp_path):
    path = tmp_path / "table.pkl"
    path.write_text("corner,device,vsb,vds,vgs,id\n")
    with pytest.raises(tables.TableError, match="not a device table"):
        tables.read(path, kit)


@pytest.mark.parametrize("content", [
    pandas.DataFrame({"corner": ["tt_27"], "device": ["nmos_l20"], "vgs": [1.2], "id": [1e-7]}),
    {"corner": ["tt_27"], "device": ["nmos_l20"], "vsb": [0.0], "vds": [1.5], "vgs": [1.2], "id": [1e-7]},
], ids=["columns_missing", "not_a_frame"])
def test_pickle_that_is_not_a_table_is_refused(kit, tmp_path, content):
    path = tmp_path / "table.pkl"
    pandas.to_pickle(content, path)
    with pytest.raises(tables.TableError, match="not a device table"):
        tables.read(path, kit)


@pytest.fixture(scope="module")
def stack_frame(device_tables):
    """The stack finger's table alone, small enough to write under tmp_path."""
    frame = device_tables.frame
    return frame[frame["device"] == "pmos_l05"]


@pytest.mark.parametrize("corner", ["tt_m40", "ss_27", "fs_85"])
def test_table_missing_a_corner_is_refused(kit, tmp_path, stack_frame, corner):
    path = tmp_path / "table.pkl"
    stack_frame.to_pickle(path)
    tables.read(path, kit)
    stack_frame[stack_frame["corner"] != corner].to_pickle(path)
    with pytest.raises(tables.TableError, match=f"no table at {corner}$"):
        tables.read(path, kit)


def test_device_missing_from_the_table_is_refused(kit, tmp_path, stack_frame):
    path = tmp_path / "table.pkl"
    stack_frame.to_pickle(path)
    found = tables.read(path, kit)
    assert found.curve("ss_m40", "pmos", 0.5, 20.0).w == 10.0
    with pytest.raises(tables.TableError, match="no pmos_l05_narrow table at ss_m40"):
        found.curve("ss_m40", "pmos", 0.5, 0.42)
    with pytest.raises(tables.TableError, match="no nmos table at L = 1"):
        found.curve("ss_m40", "nmos", 1.0, 0.42)


# SWEEP FILES

@pytest.mark.parametrize("kind, sign", [("nmos", 1.0), ("pmos", -1.0)])
def test_sweep_file_read_per_square(kind, sign):
    frame = tables.parse(SWEEP.read_text(), dict(SWEEP_DEVICE, kind=kind), SWEEP_GRID, "sweep")
    assert list(frame["vds"]) == [0.0] * 3 + [1.0] * 3
    assert list(frame["vgs"]) == pytest.approx([0.0, 0.2, 0.4] * 2)
    last = frame.iloc[-1]
    # four squares, and one um2 of gate
    assert (last["id"], last["gm"], last["gds"], last["cgg"]) == (
        pytest.approx(sign * 2e-8), pytest.approx(1e-8), pytest.approx(1e-10), pytest.approx(4e-15))


def drop_row(text):
    lines = text.splitlines(keepends=True)
    return "".join(lines[:4] + lines[5:])


def drop_field(text):
    lines = text.splitlines(keepends=True)
    lines[2] = " ".join(lines[2].split()[:-1]) + "\n"
    return "".join(lines)


@pytest.mark.parametrize("edit", [
    drop_row,
    drop_field,
    lambda text: text.replace("4.000000000e-08", "4.0e-08x", 1),
    lambda text: text.replace("-8.000000000e-08", "nan"),
    lambda text: text.replace(" 2.000000000e-01 -4", " 2.100000000e-01 -4"),
    pytest.param(lambda text: "", marks=pytest.mark.filterwarnings("ignore:loadtxt")),
], ids=["missing_row", "missing_field", "not_a_number", "nan", "wrong_gate", "empty"])
def test_damaged_sweep_file_is_refused(edit):
    with pytest.raises(tables.TableError, match="n1"):
        tables.parse(edit(SWEEP.read_text()), SWEEP_DEVICE, SWEEP_GRID, "sweep")


# KIT FILE

def test_unedited_kit_copy_loads(edited_kits):
    folder = edited_kits("kit =", 'kit = "sky130"')
    assert [device["name"] for device in kits.load("sky130", folder).tables["devices"]] == [
        "nmos_l20", "nmos_l05", "nmos_l05_wide", "pmos_l05", "pmos_l05_narrow", "pmos_l20"]


@pytest.mark.parametrize("start, line, message", [
    ("[tables]", "[sweeps]", r"\[tables\]: deck must name"),
    ('deck = "sky130_tables.sp"', "", "deck must name"),
    ("vgs_max =", 'vgs_max = "3.3"', "vgs_max must be a number"),
    ("vgs_step =", "vgs_step = 0.02.0", "sky130.toml"),
    ("vds =", "vds = [0.0, 0.5, 0.5,", "vds needs rising voltages"),
    ("vsb =", "vsb = [0.0, -0.05]", "vsb needs rising voltages"),
    ('kind = "nmos"', 'kind = "cmos"', "a kind of nmos or pmos"),
    ('name = "nmos_l05"', 'name = "nmos_l20"', "device names repeat"),
    ("w = 0.45", "w = 0.41", "outside the range"),
], ids=["section_renamed", "no_deck", "vgs_max_text", "garbled", "vds_repeats", "vsb_negative", "kind", "names_repeat",
        "width_below_kit"])
def test_damaged_tables_section_is_refused(edited_kits, start, line, message):
    with pytest.raises(kits.KitError, match=message):
        kits.load("sky130", edited_kits(start, line))


def test_kit_without_tables_is_refused(kit_copy):
    path = kit_copy / "sky130.toml"
    text = path.read_text()
    path.write_text(text[:text.index("\n[tables]")])
    with pytest.raises(kits.KitError, match=r"no \[tables\] section"):
        kits.load("sky130", kit_copy)


# TABLE KEY

def test_key_ignores_the_kit_folder(kit, kit_copy):
    assert tables.key(kits.load("sky130", kit_copy)) == tables.key(kit)


@pytest.mark.parametrize("name, old, new", [
    ("sky130.toml", "w = 0.45", "w = 0.5"),
    ("sky130_tables.sp", "option numdgt=10", "option numdgt=12"),
    ("sky130_corner.spice", "reltol=1e-4", "reltol=1e-5"),
], ids=["kit_file", "sweep_deck", "corner_header"])
def test_key_follows_each_input(kit, kit_copy, name, old, new):
    path = kit_copy / name
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    assert tables.key(kits.load("sky130", kit_copy)) != tables.key(kit)


def test_key_follows_the_pdk(kit, monkeypatch, tmp_path):
    before = tables.key(kit)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    assert tables.key(kit) != before


# WEAK INVERSION OUT OF REACH
# With the tap on V_ref the transconductor sits at V_GS = 1.2 V, in moderate inversion at every corner, and its
# width does not move it: only a lower gate would

GATE_V = 1.2
GATE_STEP_V = 0.005
CHAIN_DRAIN_V = 2.0


def chain_gm_over_id(kit, device_tables, report, corner):
    chain = report["transconductor"]
    circuit = sizing.circuit(kit, sizing.load_request(ROOT / "designs" / "sensor_3v0.toml"), report["stack"],
                             dict(chain, div_unit_w=chain["div_unit_w"]))
    block = model.Block(device_tables, corner, circuit)
    low, high = (block.chain_current(block.div_links(GATE_V + sign * GATE_STEP_V), CHAIN_DRAIN_V) for sign in (-1, 1))
    return math.log(high / low) / (2 * GATE_STEP_V)


def test_unit_chain_stays_in_moderate_inversion_at_every_corner(kit, device_tables, report):
    values = [chain_gm_over_id(kit, device_tables, report, corner) for corner in kit.corners]
    assert 3.5 < min(values) and max(values) < 8.0


def chain_deck(kit, corner, width, series, length):
    """One unit chain at GATE_V and CHAIN_DRAIN_V, printing gm/ID from two operating points."""
    model_name = kit.nmos.model
    nets = ["d"] + [f"n{index}" for index in range(1, series)] + ["0"]
    devices = [f"xm{index} {nets[index]} g {nets[index + 1]} 0 {model_name} w={width} l={length}"
               for index in range(series)]
    return "\n".join([
        f"* unit chain of {series} at {corner}, W = {width} um", spice.corner_header(kit, corner),
        f"vg g 0 {GATE_V - GATE_STEP_V}", f"vd d 0 {CHAIN_DRAIN_V}", *devices,
        ".control", f"dc vg {GATE_V - GATE_STEP_V} {GATE_V + GATE_STEP_V} {2 * GATE_STEP_V}",
        f"let gm_over_id = ln(i(vd)[1] / i(vd)[0]) / {2 * GATE_STEP_V}", "print gm_over_id", ".endc", ".end", ""])


def test_four_times_the_width_leaves_gm_over_id(kit, report):
    chain = report["transconductor"]
    decks = {f"w{scale}": (chain_deck(kit, "tt_27", chain["div_unit_w"] * scale, chain["series"], chain["unit_l"]),
                           ["gm_over_id"]) for scale in (1, 4)}
    found = spice.run_all(decks, workers=1, cache=None)
    assert 3.5 < found["w1"]["gm_over_id"] < 8.0
    assert found["w4"]["gm_over_id"] == pytest.approx(found["w1"]["gm_over_id"], rel=0.08)
