"""Netlist and bench parameters from the sizing report, through the Jinja2 templates."""

from pathlib import Path

import jinja2

TEMPLATES = Path(__file__).parent / "templates"


def _environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                              trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)


def junctions(report, diffusion_um):
    """AD, AS, PD and PS of each MOS device, one diffusion strip between fingers and at each end.

    Fingers alternate, so an even count puts one strip more on the source side.
    """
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


def netlist(report, diffusion_um):
    return _environment().get_template("kontrip_sensor.spice.j2").render(
        kit=report["kit"], request=report["request"], devices=junctions(report, diffusion_um))


def bench_params(report):
    return _environment().get_template("bench_params.spice.j2").render(
        kit=report["kit"], request=report["request"], bench=report["bench"])
