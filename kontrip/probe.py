"""Probe currents of a kit at every corner, printed as the [corners] table of kits/<kit>.toml."""

import os
import re
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pandas
from spicelib.simulators.ngspice_simulator import NGspiceSimulator

from .kits import CORNERS, KitError

NAMES = ("nmos_id_1v18", "nmos_id_1v20", "nmos_id_1v22", "pmos_id_0v55", "pmos_id_0v60", "pmos_id_0v65")
VALUE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")
SPICE_INIT = "set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck\n"


def deck_for(text, corner):
    process, temperature = corner.split("_")
    if "PDK_ROOT" not in os.environ:
        raise KitError("PDK_ROOT is not set")
    return (text.replace("$PDK_ROOT", os.environ["PDK_ROOT"]).replace("CORNER", process)
            .replace("TEMP", "-40" if temperature == "m40" else temperature))


def parse(log, corner):
    """The six probe currents of one run's output; every one must be there and positive."""
    found = {}
    for line in log.splitlines():
        match = VALUE.match(line.strip())
        if match and match[1] in NAMES:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise KitError(f"{corner}: {line.strip()} is not a number") from None
    missing = [name for name in NAMES if name not in found]
    if missing:
        raise KitError(f"{corner}: the probe printed no {', '.join(missing)}")
    if not all(value > 0 for value in found.values()):
        raise KitError(f"{corner}: a probe current is not positive")
    return found


def run_corner(deck, corner, folder):
    """One ngspice run in its own folder, with one thread."""
    run_folder = Path(folder) / corner
    run_folder.mkdir()
    (run_folder / ".spiceinit").write_text(SPICE_INIT)
    netlist = run_folder / "probe.sp"
    netlist.write_text(deck_for(deck, corner))
    log = run_folder / "probe.stdout"
    with open(log, "w") as stream:
        code = NGspiceSimulator.run(netlist, ["-b"], timeout=600, stdout=stream, stderr=stream, cwd=run_folder)
    # spicelib sends ngspice's own output to a .log beside the netlist
    text = log.read_text() + "".join(path.read_text() for path in run_folder.glob("probe*.log"))
    if code != 0:
        raise KitError(f"{corner}: ngspice exited with {code}")
    return parse(text, corner)


def probe(kit_name, folder="kits", workers=2):
    """A table of the probe currents, one row a corner."""
    deck_path = Path(folder) / f"{kit_name}_probe.sp"
    if not deck_path.is_file():
        raise KitError(f"unknown kit '{kit_name}': no {deck_path}")
    deck = deck_path.read_text()
    with tempfile.TemporaryDirectory(prefix="kontrip-probe-") as scratch:
        with ThreadPoolExecutor(max_workers=workers) as pool:
            rows = list(pool.map(lambda corner: run_corner(deck, corner, scratch), CORNERS))
    return pandas.DataFrame(rows, index=list(CORNERS), columns=list(NAMES))


def corners_table(frame):
    """The [corners] lines of the kit file."""
    lines = ["[corners]"]
    for corner, row in frame.iterrows():
        nmos = ", ".join(f"{row[name]:.6e}" for name in NAMES[:3])
        pmos = ", ".join(f"{row[name]:.6e}" for name in NAMES[3:])
        lines.append(f"{corner} = {{ nmos_id = [{nmos}], pmos_id = [{pmos}] }}")
    return "\n".join(lines) + "\n"
