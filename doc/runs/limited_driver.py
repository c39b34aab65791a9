#!/usr/bin/env python3
"""Write kontrip_sensor_limited, the generated sensor with its PUMP_EN inverter fed from the I_ref mirror.

usage: doc/runs/limited_driver.py CELL.spice OUT.spice
"""
import sys
from pathlib import Path


def limited(netlist: str) -> str:
    lines = netlist.splitlines()
    by_name = {line.split()[0]: line for line in lines if line[:1] == "X"}
    for name in ("XMPL", "XMNL", "XMP2", "XMN2"):
        if name not in by_name:
            raise SystemExit(f"limited_driver: {name} not found in the sensor netlist")

    # LIMIT DEVICES COPIED FROM THE FIRST INVERTER
    mpl = by_name["XMPL"].split()
    mnl = by_name["XMNL"].split()
    mpl[0], mpl[1] = "XMPL2", "a2"
    mnl[0], mnl[1] = "XMNL2", "b2"

    # DRIVER SOURCES MOVED ONTO THE LIMITS
    mp2 = by_name["XMP2"].split()
    mn2 = by_name["XMN2"].split()
    mp2[3] = "a2"
    mn2[3] = "b2"

    out = ["* kontrip_sensor_limited, written by doc/runs/limited_driver.py from the generated kontrip_sensor"]
    for line in lines:
        if line.startswith("*"):
            continue
        if line.startswith(".subckt kontrip_sensor "):
            line = line.replace("kontrip_sensor", "kontrip_sensor_limited", 1)
        elif line.startswith(".ends"):
            line = ".ends kontrip_sensor_limited"
        name = line.split()[0] if line.strip() else ""
        if name == "XMP2":
            out += [" ".join(mpl), " ".join(mp2)]
        elif name == "XMN2":
            out += [" ".join(mn2), " ".join(mnl)]
        else:
            out.append(line)
    return "\n".join(out) + "\n"


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__.strip().splitlines()[-1])
    Path(sys.argv[2]).parent.mkdir(parents=True, exist_ok=True)
    Path(sys.argv[2]).write_text(limited(Path(sys.argv[1]).read_text()))
