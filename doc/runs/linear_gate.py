#!/usr/bin/env python3
"""Write kontrip_sensor_wired and kontrip_sensor_linear from the generated sensor and the wiring of its tap network.

kontrip_sensor_wired is the generated cell with the extracted wiring capacitors of WIRING.toml added inside it.
kontrip_sensor_linear is the wired cell with the gates of the M_div and hysteresis chains (XMDIV*, XMH*) on a copy
of gate_div, driven by an ideal voltage-controlled source, and one linear capacitor of F farad from gate_div to VSS
that stands for their gate capacitance. F is the chains' summed cgg, cgso and cgdo at the corner's own operating
point, just above the falling trip with PUMP_EN low. A review deck with ideal elements, never a signed-off block.

usage: doc/runs/linear_gate.py CELL.spice WIRING.toml OUT.spice --gate-farad F
"""
import argparse
import math
import tomllib
from pathlib import Path

CELL = "kontrip_sensor"
PORTS = ("VSTORE", "VREF", "PUMP_EN", "VSS")
GROUPS = {"M_div": "XMDIV", "hysteresis": "XMH"}
GATE_NET = "gate_div"
COPY_NET = "gate_copy"


def read_wiring(path):
    """The [[wiring]] entries of a tap wiring file as (net, other, farad)."""
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"linear_gate: no wiring file {path}")
    try:
        entries = tomllib.loads(path.read_text()).get("wiring")
    except tomllib.TOMLDecodeError as error:
        raise SystemExit(f"linear_gate: {path}: not TOML ({error})") from None
    if not isinstance(entries, list) or not entries:
        raise SystemExit(f"linear_gate: {path}: no [[wiring]] entries")
    wiring = []
    for number, entry in enumerate(entries, start=1):
        entry = entry if isinstance(entry, dict) else {}
        net, other, farad = entry.get("net"), entry.get("other"), entry.get("farad")
        if (not isinstance(net, str) or not isinstance(other, str) or isinstance(farad, bool)
                or not isinstance(farad, (int, float)) or not math.isfinite(farad) or farad <= 0):
            raise SystemExit(f"linear_gate: {path}: wiring entry {number} needs a net, an other and a positive farad")
        wiring.append((net, other, float(farad)))
    return wiring


def cell_body(netlist):
    """The device lines of the kontrip_sensor subcircuit."""
    lines = [line.strip() for line in netlist.splitlines()]
    start = next((index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", CELL]), None)
    if start is None:
        raise SystemExit(f"linear_gate: no .subckt {CELL} in the cell netlist")
    if lines[start].split()[2:] != list(PORTS):
        raise SystemExit(f"linear_gate: {CELL} has ports {' '.join(lines[start].split()[2:])}, not {' '.join(PORTS)}")
    end = next((index for index in range(start, len(lines)) if lines[index].startswith(".ends")), None)
    if end is None:
        raise SystemExit(f"linear_gate: {CELL} has no .ends, so the netlist is cut")
    return [line for line in lines[start + 1:end] if line and not line.startswith("*")]


def nets(body):
    """Every net of the cell, its ports included."""
    found = set(PORTS)
    for line in body:
        words = line.split()
        # subcircuit nodes run up to the model name, the word before the first parameter
        last = next((index for index, word in enumerate(words) if "=" in word), len(words)) - 1
        found.update(words[1:last])
    return found


def wired(body, wiring):
    """The cell's devices with one capacitor for each wiring entry."""
    known = nets(body)
    out = list(body)
    for number, (net, other, farad) in enumerate(wiring, start=1):
        if net not in known:
            raise SystemExit(f"linear_gate: wiring net {net} is not in the cell")
        # an extracted net the schematic lacks is an inner node of an M_div chain, so it goes to VSS
        out.append(f"CW{number} {net} {other if other in known else 'VSS'} {farad!r}")
    return out


def linear(body, gate_farad):
    """BODY with the chains' gates on an ideal copy of gate_div and their gate capacitance as one capacitor."""
    if COPY_NET in nets(body):
        raise SystemExit(f"linear_gate: the cell already has a net {COPY_NET}")
    moved = {group: 0 for group in GROUPS}
    out = []
    for line in body:
        words = line.split()
        group = next((group for group, prefix in GROUPS.items() if words[0].startswith(prefix)), None)
        if group:
            if words[2] != GATE_NET:
                raise SystemExit(f"linear_gate: {words[0]} has its gate on {words[2]}, not {GATE_NET}")
            words[2] = COPY_NET
            moved[group] += 1
        out.append(" ".join(words))
    for group, count in moved.items():
        if not count:
            raise SystemExit(f"linear_gate: no {group} devices ({GROUPS[group]}*) in the cell")
    return out + [f"EGATE {COPY_NET} VSS {GATE_NET} VSS 1", f"CGATE {GATE_NET} VSS {gate_farad!r}"]


def subcircuit(name, lines):
    return [f".subckt {name} {' '.join(PORTS)}", *lines, f".ends {name}"]


def write(netlist, wiring, gate_farad):
    """The text of OUT: both subcircuits."""
    if not math.isfinite(gate_farad) or gate_farad <= 0:
        raise SystemExit(f"linear_gate: the gate capacitance must be positive, not {gate_farad}")
    body = wired(cell_body(netlist), wiring)
    out = [f"* {CELL}_wired and {CELL}_linear, written by doc/runs/linear_gate.py from the generated {CELL}",
           f"* ports in the order {' '.join(PORTS)}"]
    out += subcircuit(f"{CELL}_wired", body)
    out += ["", f"* gates of XMDIV* and XMH* on an ideal copy of {GATE_NET}, their gate capacitance as CGATE"]
    out += subcircuit(f"{CELL}_linear", linear(body, gate_farad))
    return "\n".join(out) + "\n"


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__.strip().splitlines()[0])
    parser.add_argument("cell", type=Path)
    parser.add_argument("wiring", type=Path)
    parser.add_argument("out", type=Path)
    parser.add_argument("--gate-farad", type=float, required=True,
                        help="gate capacitance of the XMDIV* and XMH* devices at the corner's operating point")
    args = parser.parse_args()
    if not args.cell.is_file():
        raise SystemExit(f"linear_gate: no cell netlist {args.cell}")
    text = write(args.cell.read_text(), read_wiring(args.wiring), args.gate_farad)
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
