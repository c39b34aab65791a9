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


def test_parse_reads_all_six_currents():
    found = probe.parse(LOG, "tt_27")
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
        probe.parse(log, "tt_27")


def test_deck_for_sets_corner_and_temperature(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    deck = probe.deck_for(".lib $PDK_ROOT/x.lib CORNER\n.temp TEMP\n", "sf_m40")
    assert deck == ".lib /pdk/x.lib sf\n.temp -40\n"


def test_table_matches_the_kit_file(kit):
    frame = pandas.DataFrame(
        [kit.corners[corner]["nmos_id"] + kit.corners[corner]["pmos_id"] for corner in kits.CORNERS],
        index=list(kits.CORNERS), columns=list(probe.NAMES))
    table = probe.corners_table(frame)
    written = [line for line in Path(kit.path).read_text().splitlines() if line.split(" = ")[0] in kits.CORNERS]
    assert table.splitlines()[1:] == written


def test_unknown_kit_has_no_probe():
    with pytest.raises(kits.KitError, match="unknown kit 'nokit'"):
        probe.probe("nokit")
