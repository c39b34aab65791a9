import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("linear_gate", ROOT / "doc/runs/linear_gate.py")
linear_gate = importlib.util.module_from_spec(spec)
spec.loader.exec_module(linear_gate)

CELL = (ROOT / "cells/sky130/kontrip_sensor.spice").read_text()
WIRING = ROOT / "cells/sky130/tap_wiring.toml"
GATE_FARAD = 9e-13


def subcircuits(text):
    """Device lines of each subcircuit in TEXT, by name."""
    found, name = {}, None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == [".subckt"]:
            name, found[words[1]] = words[1], []
        elif words[:1] == [".ends"]:
            name = None
        elif name and words and not line.startswith("*"):
            found[name].append(words)
    return found


@pytest.fixture(scope="module")
def written():
    return subcircuits(linear_gate.write(CELL, linear_gate.read_wiring(WIRING), GATE_FARAD))


def test_subcircuits_and_ports():
    text = linear_gate.write(CELL, linear_gate.read_wiring(WIRING), GATE_FARAD)
    assert ".subckt kontrip_sensor_wired VSTORE VREF PUMP_EN VSS" in text
    assert ".subckt kontrip_sensor_linear VSTORE VREF PUMP_EN VSS" in text
    assert text.rstrip().endswith(".ends kontrip_sensor_linear")


def test_one_capacitor_per_wiring_entry(written):
    entries = WIRING.read_text().count("[[wiring]]")
    for name in ("kontrip_sensor_wired", "kontrip_sensor_linear"):
        assert sum(words[0].startswith("CW") for words in written[name]) == entries
    # inner nodes of the extracted M_div chains land on VSS
    wires = [words for words in written["kontrip_sensor_wired"] if words[0].startswith("CW")]
    assert not any(words[2].startswith("net_") for words in wires)
    assert sum(words[2] == "VSS" for words in wires) > WIRING.read_text().count('other = "VSS"')


def test_chain_gates_moved(written):
    wired = {words[0]: words for words in written["kontrip_sensor_wired"]}
    chains = [words for words in written["kontrip_sensor_linear"] if words[0].startswith(("XMDIV", "XMH"))]
    count = sum(line.startswith(("XMDIV", "XMH")) for line in CELL.splitlines())
    assert len(chains) == count > 0
    for words in chains:
        assert wired[words[0]][2] == "gate_div"
        assert words == wired[words[0]][:2] + ["gate_copy"] + wired[words[0]][3:]
    others = [words for words in written["kontrip_sensor_linear"] if words[0] not in ("EGATE", "CGATE")]
    assert sum("gate_copy" in words for words in others) == len(chains)


def test_copy_source_and_gate_capacitor(written):
    by_name = {words[0]: words[1:] for words in written["kontrip_sensor_linear"]}
    assert by_name["EGATE"] == ["gate_copy", "VSS", "gate_div", "VSS", "1"]
    assert by_name["CGATE"] == ["gate_div", "VSS", repr(GATE_FARAD)]
    assert "EGATE" not in {words[0] for words in written["kontrip_sensor_wired"]}


@pytest.mark.parametrize("group, prefix", [("M_div", "XMDIV"), ("hysteresis", "XMH")])
def test_missing_device_group_fails(group, prefix):
    cut = "\n".join(line for line in CELL.splitlines() if not line.startswith(prefix))
    with pytest.raises(SystemExit, match=group):
        linear_gate.write(cut, linear_gate.read_wiring(WIRING), GATE_FARAD)


def test_missing_subcircuit_fails():
    with pytest.raises(SystemExit, match="no .subckt kontrip_sensor"):
        linear_gate.write(CELL.replace("kontrip_sensor", "other_sensor"), linear_gate.read_wiring(WIRING), GATE_FARAD)


def test_missing_wiring_fails(tmp_path):
    with pytest.raises(SystemExit, match="no wiring file"):
        linear_gate.read_wiring(tmp_path / "tap_wiring.toml")


@pytest.mark.parametrize("text, reason", [
    ('[[wiring]]\nnet = "gate_div"\nother = "VSS\nfarad = 1e-15\n', "not TOML"),
    ('[[wiring]]\nnet = "gate_div"\nother = "VSS"\nfarad = "small"\n', "positive farad"),
    ('source = "build/extracted/kontrip_sensor.spice"\n', "no \\[\\[wiring\\]\\] entries"),
])
def test_garbled_wiring_fails(tmp_path, text, reason):
    path = tmp_path / "tap_wiring.toml"
    path.write_text(text)
    with pytest.raises(SystemExit, match=reason):
        linear_gate.read_wiring(path)
