import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("limited_driver", ROOT / "doc/runs/limited_driver.py")
limited_driver = importlib.util.module_from_spec(spec)
spec.loader.exec_module(limited_driver)

CELL = (ROOT / "cells/sky130/kontrip_sensor.spice").read_text()


def devices(netlist):
    return {line.split()[0]: line.split() for line in netlist.splitlines() if line[:1] == "X"}


def test_driver_fed_from_mirror():
    plain, limited = devices(CELL), devices(limited_driver.limited(CELL))
    assert limited["XMP2"][3] == "a2" and limited["XMN2"][3] == "b2"
    assert limited["XMPL2"][1:3] == ["a2", "pb"] and limited["XMNL2"][1:3] == ["b2", "VREF"]
    assert limited["XMPL2"][5:] == plain["XMPL"][5:]
    assert set(limited) - set(plain) == {"XMPL2", "XMNL2"}


def test_subcircuit_renamed():
    text = limited_driver.limited(CELL)
    assert ".subckt kontrip_sensor_limited VSTORE VREF PUMP_EN VSS" in text
    assert text.rstrip().endswith(".ends kontrip_sensor_limited")


def test_missing_driver_fails():
    cut = "\n".join(line for line in CELL.splitlines() if not line.startswith("XMN2"))
    with pytest.raises(SystemExit, match="XMN2"):
        limited_driver.limited(cut)
