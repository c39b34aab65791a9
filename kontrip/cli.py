"""kontrip size REQUEST [--kit KIT] [--cells FOLDER] and kontrip probe KIT"""

import argparse
import hashlib
import json
import os
import sys
import tempfile
from pathlib import Path

from . import kits, render, sizing


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def write_all(files):
    """Write every file or none: each goes to a temporary file first, then all are renamed."""
    staged = []
    try:
        for path, text in files.items():
            path.parent.mkdir(parents=True, exist_ok=True)
            handle, name = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
            with os.fdopen(handle, "w") as stream:
                stream.write(text)
            staged.append((name, path))
        for name, path in staged:
            os.replace(name, path)
    finally:
        for name, _ in staged:
            if os.path.exists(name):
                os.unlink(name)


def size_command(args, out):
    request = sizing.load_request(args.request)
    names = [args.kit] if args.kit else request["kits"]
    files = {}
    for name in names:
        kit = kits.load(kits_name := sizing.check_kit_name(name), args.kits)
        report = sizing.size(request, kit)
        report["generator"] = "kontrip size"
        report["inputs"] = {str(args.request): digest(args.request), str(kit.path): digest(kit.path)}
        chosen = next(row for row in report["taps"] if row["n"] == report["tap"]["n"] and row["k"] == report["tap"]["k"])
        out.write(f"{kits_name}: ")
        sizing.print_taps(report["taps"], chosen, out)
        folder = Path(args.cells) / kits_name
        files[folder / "kontrip_sensor.json"] = json.dumps(report, indent=1) + "\n"
        files[folder / "kontrip_sensor.spice"] = render.netlist(report, kit.rules["diffusion_um"])
        files[folder / "bench_params.spice"] = render.bench_params(report)
    write_all(files)
    for path in files:
        out.write(f"wrote {path}\n")


def probe_command(args, out):
    from . import probe
    out.write(probe.corners_table(probe.probe(sizing.check_kit_name(args.kit), args.kits, args.workers)))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kontrip")
    commands = parser.add_subparsers(dest="command", required=True)
    size = commands.add_parser("size", help="size the sensor and write its netlists")
    size.add_argument("request")
    size.add_argument("--kit", help="size this kit only")
    size.add_argument("--kits", default="kits", help="folder of kit files")
    size.add_argument("--cells", default="cells", help="folder to write into")
    probe = commands.add_parser("probe", help="print the probe currents of a kit at every corner")
    probe.add_argument("kit")
    probe.add_argument("--kits", default="kits", help="folder of kit files and probe decks")
    probe.add_argument("--workers", type=int, default=2, help="ngspice runs at once, one thread each")
    args = parser.parse_args(argv)
    try:
        {"size": size_command, "probe": probe_command}[args.command](args, sys.stdout)
    except (sizing.SizingError, kits.KitError, OSError) as error:
        print(f"kontrip: {error}", file=sys.stderr)
        return 1
    return 0
