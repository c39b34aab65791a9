import argparse
import hashlib
import json
import os
import sys
import tempfile
from pathlib import Path

from . import compare, kits, render, sizing, tables, tapnet, trim, unchanged


WIRING = "cells/{kit}/tap_wiring.toml"
VALUES = "build/signoff/kontrip_{kit}/spec/values.csv"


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
        wiring_path = Path(args.wiring.format(kit=kits_name))
        wiring = tapnet.read_feedback(wiring_path)
        # sweep the tables here where they are missing, so that their time and size are printed
        tables.load(kit, args.workers, out)
        report = sizing.size(request, kit, wiring, args.workers)
        report["generator"] = "kontrip size"
        report["inputs"] = {str(args.request): digest(args.request), str(kit.path): digest(kit.path)}
        if wiring is not None:
            report["inputs"][str(wiring_path)] = digest(wiring_path)
        chosen = next(row for row in report["taps"] if row["n"] == report["tap"]["n"] and row["k"] == report["tap"]["k"])
        out.write(f"{kits_name}: ")
        sizing.print_taps(report["taps"], chosen, out)
        sizing.print_correction(report, out)
        sizing.print_clamp(report, out)
        sizing.print_network(report, out)
        sizing.print_prediction(report, out)
        sizing.print_noise(report, out)
        folder = Path(args.cells) / kits_name
        files[folder / "kontrip_sensor.json"] = json.dumps(report, indent=1, allow_nan=False) + "\n"
        files[folder / "kontrip_sensor.spice"] = render.netlist(report, kit.netlist)
        files[folder / "bench_params.spice"] = render.bench_params(report, kit.netlist)
    write_all(files)
    for path in files:
        out.write(f"wrote {path}\n")


def tables_command(args, out):
    kit = kits.load(sizing.check_kit_name(args.kit), args.kits)
    tables.build(kit, args.workers, out)


def compare_command(args, out):
    name = sizing.check_kit_name(args.kit)
    compare.compare(Path(args.cells) / name / "kontrip_sensor.json",
                    Path(args.values.format(kit=name)), out)


def trim_command(args, out):
    trim.trim(args.request, args.kit, out, args.kits, args.workers)


def ratio_command(args, out):
    trim.ratio_command(args.kit, args.netlist, out, args.kits, args.request, args.workers, args.passive)


def unchanged_command(args, out):
    unchanged.check(args.folder, out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kontrip")
    commands = parser.add_subparsers(dest="command", required=True)
    size = commands.add_parser("size", help="size the sensor and write its netlists")
    size.add_argument("request")
    size.add_argument("--kit", help="size this kit only")
    size.add_argument("--kits", default="kits", help="folder of kit files")
    size.add_argument("--cells", default="cells", help="folder to write into")
    size.add_argument("--wiring", default=WIRING, help="extracted wiring of the tap network, written by kontrip trim")
    size.add_argument("--workers", type=int, default=2, help="ngspice runs at once, one thread each")
    sweep = commands.add_parser("tables", help="sweep the kit's devices at every corner into the device tables")
    sweep.add_argument("kit")
    sweep.add_argument("--kits", default="kits", help="folder of kit files and sweep decks")
    sweep.add_argument("--workers", type=int, default=2, help="ngspice runs at once, one thread each")
    comparing = commands.add_parser("compare", help="print the prediction beside the last sign-off's figures")
    comparing.add_argument("kit")
    comparing.add_argument("--cells", default="cells", help="folder of the sized cells")
    comparing.add_argument("--values", default=VALUES, help="figures of the last sign-off run")
    trimming = commands.add_parser("trim", help="size, draw, extract and measure the tap ratio, at most three passes")
    trimming.add_argument("kit")
    trimming.add_argument("--request", default="designs/sensor_3v0.toml")
    trimming.add_argument("--kits", default="kits", help="folder of kit files")
    trimming.add_argument("--workers", type=int, default=2, help="ngspice runs at once, one thread each")
    ratio = commands.add_parser("ratio", help="print the fast tap ratio of a netlist of the cell at every corner")
    ratio.add_argument("kit")
    ratio.add_argument("netlist")
    ratio.add_argument("--request", default="designs/sensor_3v0.toml")
    ratio.add_argument("--kits", default="kits", help="folder of kit files")
    ratio.add_argument("--workers", type=int, default=2, help="ngspice runs at once, one thread each")
    ratio.add_argument("--passive", help="passives at every corner, one of the kit's pairing (sky130: nom, low or high)")
    checking = commands.add_parser("unchanged", help="compare the cells with their committed copies")
    checking.add_argument("folder", nargs="?", default="cells")
    args = parser.parse_args(argv)
    try:
        {"size": size_command, "tables": tables_command, "compare": compare_command, "trim": trim_command,
         "ratio": ratio_command, "unchanged": unchanged_command}[args.command](args, sys.stdout)
    except (sizing.SizingError, kits.KitError, OSError) as error:
        print(f"kontrip: {error}", file=sys.stderr)
        return 1
    return 0
