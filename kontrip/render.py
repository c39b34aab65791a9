"""Netlist and bench parameters from the sizing report, through the Jinja2 templates."""

from pathlib import Path

import jinja2

from .kits import KitError

TEMPLATES = Path(__file__).parent / "templates"


def _environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                              trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)


def junctions(report, style):
    """AD, AS, PD and PS of each MOS device, one diffusion strip between fingers and at each end.

    Fingers alternate, so an even count puts one strip more on the source side. STYLE is the kit's netlist style.
    """
    diffusion_um = style["diffusion_um"]
    devices = []
    for device in report["devices"]:
        device = dict(device)
        if device["kind"] != "mim":
            finger_w = device["w"] / device["nf"]
            sources = device["nf"] // 2 + 1
            drains = (device["nf"] + 1) // 2
            for side, strips in (("s", sources), ("d", drains)):
                device[f"a{side}"] = round(strips * finger_w * diffusion_um, 4)
                device[f"p{side}"] = round(strips * 2 * (finger_w + diffusion_um), 4)
        devices.append(device)
    return devices


def sizes(device, style):
    """The size words of one instance line, in the kit's units; a MOS device needs its junctions first."""
    length, area = style["length"], style["area"]
    words = [f"w={device['w']}{length}", f"l={device['l']}{length}"]
    if device["kind"] != "mim":
        if device["nf"] > 1:
            words.append(f"{style['fingers']}={device['nf']}")
        words += [f"ad={device['ad']}{area}", f"as={device['as']}{area}", f"pd={device['pd']}{length}",
                  f"ps={device['ps']}{length}"]
    return " ".join(words)


def netlist(report, style):
    devices = [dict(device, sizes=sizes(device, style)) for device in junctions(report, style)]
    return _environment().get_template("kontrip_sensor.spice.j2").render(
        kit=report["kit"], request=report["request"], devices=devices)


def bench_params(report, style):
    replica = [dict(device, sizes=sizes(device, style)) for device in junctions(report, style)
               if device["role"] == "lpf" and device["kind"] != "mim"]
    if not replica:
        raise KitError("the report has no low-pass devices for the bench's replica")
    return _environment().get_template("bench_params.spice.j2").render(
        kit=report["kit"], request=report["request"], bench=report["bench"], replica=replica)
