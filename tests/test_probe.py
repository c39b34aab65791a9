from pathlib import Path

import pandas
import pytest

from kontrip import kits, probe

LOG = """Circuit: * kits/sky130_probe.sp
nmos_id_1v18 = 2.991940e-07
nmos_id_1v20 = 3.295486e-07
nmos_id_1v22 = 3.613869e-07
pmos_id_0v55 = 4.175629e-10
pmos_id_0v60 = 1.259387e-09
pmos_id_0v65 = 3.746856e-09
"""


ROOT = Path(__file__).resolve().parents[1]
NAMES = ("nmos_id_1v18", "nmos_id_1v20", "nmos_id_1v22", "pmos_id_0v55", "pmos_id_0v60", "pmos_id_0v65")


def test_labels_follow_the_bias_points(kit):
    assert probe.labels(kit.probe) == NAMES


def test_parse_reads_all_six_currents():
    found = probe.parse(LOG, "tt_27", NAMES)
    assert found["nmos_id_1v20"] == pytest.approx(3.295486e-07)
    assert found["pmos_id_0v65"] == pytest.approx(3.746856e-09)


@pytest.mark.parametrize("log, message", [
    (LOG.replace("pmos_id_0v60 = 1.259387e-09\n", ""), "printed no pmos_id_0v60"),
    (LOG.replace("3.613869e-07", "3.61e-0x7"), "not a number"),
    (LOG.replace("4.175629e-10", "-4.175629e-10"), "not positive"),
    ("", "printed no"),
])
def test_parse_refuses_a_short_or_garbled_log(log, message):
    with pytest.raises(kits.KitError, match=message):
        probe.parse(log, "tt_27", NAMES)


def test_deck_for_sets_corner_and_temperature(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "kitroot")
    deck = probe.deck_for(".lib {{ models }} {{ process }}\n.temp {{ temperature }}\n",
                          {"models": "$PDK_ROOT/x.lib"}, "sf_m40")
    assert deck == ".lib kitroot/x.lib sf\n.temp -40\n"


def test_deck_carries_the_kit_probe_section(kit):
    deck = probe.deck_for((ROOT / "kits/sky130_probe.sp").read_text(), probe.kit_facts("sky130", ROOT / "kits"),
                          "tt_27")
    stack = next(line for line in deck.splitlines() if line.startswith("xp "))
    assert f"{kit.pmos.model} w={kit.probe['pmos_w']} l={kit.probe['pmos_l']} " in stack
    assert "ad=5.8 as=5.8 pd=21.16 ps=21.16" in stack
    assert [line for line in deck.splitlines() if line.startswith("alter vsp")] == [
        f"alter vsp dc={volts}" for volts in kit.probe["pmos_vsg"]]


def test_deck_with_an_unknown_name_fails():
    with pytest.raises(kits.KitError, match="probe deck"):
        probe.deck_for(".lib {{ model_file }}\n", {"models": "x.lib"}, "tt_27")


def test_kit_without_probe_section_fails(tmp_path, edited_kits):
    folder = edited_kits("[probe]", "[probe_points]")
    with pytest.raises(kits.KitError, match="no \\[probe\\] section"):
        probe.kit_facts("sky130", folder)


def test_table_matches_the_kit_file(kit):
    frame = pandas.DataFrame(
        [kit.corners[corner]["nmos_id"] + kit.corners[corner]["pmos_id"] for corner in kits.CORNERS],
        index=list(kits.CORNERS), columns=list(NAMES))
    table = probe.corners_table(frame)
    written = [line for line in Path(kit.path).read_text().splitlines() if line.split(" = ")[0] in kits.CORNERS]
    assert table.splitlines()[1:] == written


def test_unknown_kit_has_no_probe():
    with pytest.raises(kits.KitError, match="unknown kit 'nokit'"):
        probe.probe("nokit")
