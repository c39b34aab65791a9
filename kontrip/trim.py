"""Trim of the tap network after extraction: size, draw, extract and measure, at most three passes."""

import json
import subprocess
from pathlib import Path

from . import kits, sizing, tapnet

PASSES = 3
EXTRACTED = Path("build/extracted/kontrip_sensor.spice")


class TrimError(kits.KitError):
    pass


def written_report(kit_name):
    """The sizing report that kontrip size last wrote for the kit."""
    path = Path(f"cells/{kit_name}/kontrip_sensor.json")
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise TrimError(f"cannot read the sizing report {path}: {error}") from None


def errors(ratios, ratio):
    """Relative error of the fast ratio at each corner."""
    return {corner: value / ratio - 1 for corner, value in ratios.items()}


def worst(found, corners=None):
    """The corner of largest error magnitude among CORNERS, or None where there is none."""
    names = [corner for corner in found if corners is None or corner in corners]
    return max(names, key=lambda corner: abs(found[corner]), default=None)


def verdict(ratios, ratio, opened, tolerance, cold_tolerance):
    """Whether the extracted ratio holds at every corner and, closer, at the open ones; and the two worst."""
    if not ratios:
        raise TrimError("no corner was measured")
    found = errors(ratios, ratio)
    every, cold = worst(found), worst(found, opened)
    held = abs(found[every]) <= tolerance and (cold is None or abs(found[cold]) <= cold_tolerance)
    return held, every, cold, found


def shell(command, log):
    """Run a flow step, its output appended to LOG; a failure stops the trim."""
    with open(log, "a") as stream:
        stream.write(f"$ {' '.join(command)}\n")
        stream.flush()
        code = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT).returncode
    if code != 0:
        raise TrimError(f"'{' '.join(command)}' exited with {code}, see {log}")


def measure(kit, request, netlist_path, workers):
    """Fast ratio of an extracted netlist at every corner."""
    netlist_path = Path(netlist_path)
    wiring = tapnet.read_extracted(netlist_path)
    ratios = tapnet.cell_ratios(kit, netlist_path.read_text(), request["target_v"], request["vref_v"],
                                request["load_f"], list(kit.corners), workers)
    return wiring, ratios


def trim(request_path, kit_name, out, kits_folder="kits", workers=2, flow=shell, passes=PASSES):
    """Passes of size, draw, extract and measure until the extracted ratio holds; the number of passes."""
    request = sizing.load_request(request_path)
    kit = kits.load(sizing.check_kit_name(kit_name), kits_folder)
    feedback = Path(f"cells/{kit.name}/tap_wiring.toml")
    log = Path(f"build/{kit.name}/trim.log")
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text("")
    for number in range(1, passes + 1):
        # the layout target sizes the block first, reading the feedback file
        flow(["make", f"layout-{kit.name}"], log)
        flow(["signoff", "extract", f"signoff/kontrip_{kit.name}.toml"], log)
        report = written_report(kit.name)
        wiring, ratios = measure(kit, request, EXTRACTED, workers)
        ratio = report["tap"]["ratio"]
        held, every, cold, found = verdict(ratios, ratio, report["tap_network"]["open_corners"],
                                           request["tap_ratio_tolerance"], request["tap_ratio_cold_tolerance"])
        out.write(f"pass {number}: extracted fast ratio against k/N = {ratio:.4f}\n")
        for corner in kit.corners:
            out.write(f"  {corner:<8} {ratios[corner]:.5f} {found[corner] * 100:+7.3f} %\n")
        out.write(f"  worst {every} {found[every] * 100:+.3f} %"
                  + (f", worst open corner {cold} {found[cold] * 100:+.3f} %" if cold else "") + "\n")
        if held:
            out.write(f"held after {number} pass{'es' if number > 1 else ''}; {feedback} sized these cells\n")
            return number
        if number < passes:
            feedback.write_text(tapnet.write_feedback(wiring, str(EXTRACTED)))
            out.write(f"wrote {feedback}\n")
    raise TrimError(f"the extracted ratio misses its tolerance after {passes} passes")


def ratio_command(kit_name, netlist, out, kits_folder="kits", request_path="designs/sensor_3v0.toml", workers=2,
                  passive=None):
    """The fast ratio of any netlist of the cell at every corner, optionally at other passives."""
    request = sizing.load_request(request_path)
    kit = kits.load(sizing.check_kit_name(kit_name), kits_folder)
    choices = sorted(set(kit.passive.values()))
    if passive is not None and passive not in choices:
        raise TrimError(f"passive must be one of {', '.join(choices)}")
    netlist = Path(netlist)
    if not netlist.is_file():
        raise TrimError(f"no netlist {netlist}")
    ratios = tapnet.cell_ratios(kit, netlist.read_text(), request["target_v"], request["vref_v"], request["load_f"],
                                list(kit.corners), workers, passive)
    ratio = written_report(kit.name)["tap"]["ratio"]
    for corner, value in ratios.items():
        out.write(f"{corner:<8} {value:.5f} {(value / ratio - 1) * 100:+7.3f} %\n")
    return ratios
