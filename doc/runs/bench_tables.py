"""Tables of the design review from signoff run folders.

    python3 doc/runs/bench_tables.py figures BEFORE AFTER   dc and confirm figures of two runs, corner by corner
    python3 doc/runs/bench_tables.py seconds RUN            runs and seconds a run of every bench of one run
    python3 doc/runs/bench_tables.py chatter RUN REPORT     chatter figures of one run beside the sizing report
    python3 doc/runs/bench_tables.py dc BEFORE AFTER        every dc figure of two runs, corner by corner
    python3 doc/runs/bench_tables.py sigma BEFORE AFTER     the rising trip's spread over the samples of two runs
    python3 doc/runs/bench_tables.py quiescent RUN REPORT   both states and the band of one run beside the sizing report
    python3 doc/runs/bench_tables.py delay RUN [DC_RUN]     the delay bench's steps and ramps beside the dc trips

BEFORE and AFTER are folders that hold spec/ as signoff run or signoff sim --out leaves it. The seconds of a run are
the span of its folder's file times, so they are wall seconds of runs that shared the machine.
"""

import json
import re
import statistics
import sys
from pathlib import Path

CORNERS = ("tt_27", "tt_m40", "tt_85", "ss_m40", "ss_27", "ss_85", "ff_m40", "ff_27", "ff_85",
           "sf_m40", "sf_27", "sf_85", "fs_m40", "fs_27", "fs_85")
VALUE = re.compile(r"^(\w+) = (\S+)$")
FIGURES = (("dc", "trip_rise"), ("dc", "trip_fall"), ("confirm", "d_rise"), ("confirm", "d_fall"),
           ("confirm", "trip_fast"))
SHORT = {"trip_rise": "rise", "trip_fall": "fall", "d_rise": "d_rise", "d_fall": "d_fall", "trip_fast": "fast"}
FAILING = {"trip_rise": 3.3, "trip_fall": 2.8}


def values(folder):
    """The figures a run printed, from its post script's or command's log."""
    found = {}
    for name in ("post.log", "command.log"):
        path = folder / name
        if path.is_file():
            for line in path.read_text().splitlines():
                match = VALUE.match(line.strip())
                if match:
                    found[match[1]] = float(match[2])
    if not found:
        raise SystemExit(f"{folder}: no figures")
    return found


def cell(value, name):
    if value is None:
        return ""
    if FAILING.get(name) == value:
        return f"{value:.4f} (failing)"
    if name.startswith("d_"):
        return f"{value * 1e3:.2f} mV"
    return f"{value:.5f}"


def simple_table(head, rows):
    """An RST simple table."""
    widths = [max(len(text) for text in column) for column in zip(head, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(text.ljust(width) for text, width in zip(head, widths)).rstrip(), rule]
    lines += ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows]
    return "\n".join(lines + [rule])


def figures(before, after):
    head = ["corner"] + [f"{SHORT[name]} {side}" for _, name in FIGURES for side in ("before", "after")]
    rows = []
    for corner in CORNERS:
        runs = {side: {bench: values(root / "spec" / bench / corner) for bench in ("dc", "confirm")}
                for side, root in (("before", before), ("after", after))}
        rows.append([corner] + [cell(runs[side][bench].get(name), name)
                                for bench, name in FIGURES for side in ("before", "after")])
    print(simple_table(head, rows))


def dc(before, after):
    """Two tables: the trips with the holds' figures, then the other dc figures."""
    runs = {corner: {side: values(root / "spec" / "dc" / corner) for side, root in (("before", before),
                                                                                  ("after", after))}
            for corner in CORNERS}
    head = ["corner", "rise before", "rise after", "ramp", "back", "fall before", "fall after", "ramp", "back",
            "notes"]
    rows = []
    for corner, run in runs.items():
        new = run["after"]
        row = [corner]
        for sense in ("rise", "fall"):
            ramp = new.get(f"{sense}_ramp")
            row += [cell(run["before"][f"trip_{sense}"], f"trip_{sense}"),
                    cell(new[f"trip_{sense}"], f"trip_{sense}"), "" if ramp is None else f"{ramp:.5f}",
                    f"{new.get(f'{sense}_back', 0):.0f}" + (f" ({new[f'{sense}_starts']:.0f})"
                                                            if new.get(f"{sense}_starts") else "")]
        row.append(f"{new['rise_notes']:.0f}, {new['fall_notes']:.0f}")
        rows.append(row)
    print(simple_table(head, rows))
    print()
    head = ["corner"] + [f"{name} {side}" for name in ("en_below", "tap_err", "div_vds_min", "pred_err")
                         for side in ("before", "after")]
    rows = []
    for corner, run in runs.items():
        row = [corner]
        for name in ("en_below", "tap_err", "div_vds_min", "pred_err"):
            for side in ("before", "after"):
                value = run[side][name]
                row.append(f"{value * 1e6:.2f} uV" if name == "tap_err" else
                           f"{value * 1e3:.2f} mV" if name == "pred_err" else f"{value:.4f}")
        rows.append(row)
    print(simple_table(head, rows))


def sigma(before, after):
    """Samples, failing values and the sigma of the rising trip at tt 27 C, with and without the failing values."""
    head = ["run", "samples", "failing", "sigma", "sigma without the failing", "least", "greatest"]
    rows = []
    for side, root in (("before", before), ("after", after)):
        samples = sorted(path for path in (root / "spec" / "dc").iterdir() if "_sample_" in path.name)
        trips = [values(path)["trip_rise"] for path in samples]
        held = [trip for trip in trips if trip != FAILING["trip_rise"]]
        rows.append([side, str(len(trips)), str(len(trips) - len(held)),
                     f"{statistics.stdev(trips) * 1e3:.2f} mV", f"{statistics.stdev(held) * 1e3:.2f} mV",
                     f"{min(held):.4f}", f"{max(held):.4f}"])
    print(simple_table(head, rows))


def seconds(root):
    print("| bench | runs | sum (s) | median (s) | slowest (s) |")
    print("|---|---|---|---|---|")
    for bench in sorted(path for path in (root / "spec").iterdir() if path.is_dir()):
        spans = []
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            times = [path.stat().st_mtime for path in run.rglob("*") if path.is_file()]
            starts = [path.stat().st_mtime for path in run.iterdir() if path.name in ("run.sp", "header.spice")]
            if not starts:
                raise SystemExit(f"{run}: no run.sp or header.spice")
            spans.append((max(times) - min(starts), run.name))
        slowest = max(spans)
        print(f"| {bench.name} | {len(spans)} | {sum(s for s, _ in spans):.0f} | "
              f"{statistics.median(s for s, _ in spans):.1f} | {slowest[0]:.0f} at {slowest[1]} |")


def chatter_runs(root, corner):
    """The chatter bench's figures at CORNER, the run without mismatch first and then the samples."""
    runs = sorted(path for path in (root / "spec" / "chatter").iterdir()
                  if path.is_dir() and path.name.startswith(corner + "_") and "_noise_bw_hz_" in path.name
                  and path.name.split("_noise_bw_hz_")[0] == corner)
    nominal = [run for run in runs if "_sample_" not in run.name]
    samples = [run for run in runs if "_sample_" in run.name]
    if len(nominal) != 1:
        raise SystemExit(f"{root}: {len(nominal)} chatter runs without mismatch at {corner}")
    return values(nominal[0]), [values(run) for run in samples]


def chatter(root, report):
    corners = json.loads(report.read_text())["noise"]["corners"]
    head = ["corner", "edges", "v_trip", "dc trip_rise", "lag", "v_trip_fall", "ripple", "by hand",
            "chatter margin"]
    rows, spreads = [], []
    for corner in CORNERS:
        found, samples = chatter_runs(root, corner)
        trip = values(root / "spec" / "dc" / corner)["trip_rise"]
        edges = f"{found['edges_rise']:.0f}, {found['edges_fall']:.0f}"
        lag = "" if trip == FAILING["trip_rise"] else f"{(found['v_trip'] - trip) * 1e3:.1f} mV"
        hand = corners[corner]["ripple_gate_vpp"]
        rows.append([corner, edges, f"{found['v_trip']:.4f}", cell(trip, "trip_rise"), lag,
                     f"{found['v_trip_fall']:.4f}", f"{found['ripple_gate'] * 1e3:.2f} mV", f"{hand * 1e3:.2f} mV",
                     f"{corners[corner]['chatter_margin_v'] * 1e3:.2f} mV"])
        if samples:
            counts = sorted({(run["edges_rise"], run["edges_fall"]) for run in samples})
            trips = [run["v_trip"] for run in samples]
            spreads.append([corner, str(len(samples)), "; ".join(f"{a:.0f}, {b:.0f}" for a, b in counts),
                            f"{min(trips):.4f}", f"{max(trips):.4f}", f"{statistics.stdev(trips) * 1e3:.1f} mV"])
    print(simple_table(head, rows))
    print()
    print(simple_table(["corner", "samples", "edges", "least v_trip", "greatest v_trip", "sigma"], spreads))


def quiescent(root, report):
    corners = json.loads(report.read_text())["prediction"]["corners"]
    rows = []
    for corner in CORNERS:
        found = values(root / "spec" / "iq" / corner)
        predicted = corners[corner]["iq_a"]
        states = [f"{found[f'i_{name}'] * 1e9:.1f}" if found[f"{name}_state"] else "absent" for name in ("high", "low")]
        rows.append([corner, *states, f"{found['i_band'] * 1e9:.1f}", f"{found['trip_rise']:.5f}",
                     f"{predicted * 1e9:.1f}", f"{predicted / found['iq']:.3f}"])
    print(simple_table(["corner", "high nA", "low nA", "band nA", "trip V", "predicted nA", "predicted/iq"], rows))


def delay(root, dc_root=None):
    rows = []
    for corner in CORNERS:
        found = values(root / "spec" / "delay" / corner)
        dc_run = values((dc_root or root) / "spec" / "dc" / corner)
        hysteresis = "" if FAILING["trip_rise"] == dc_run["trip_rise"] or FAILING["trip_fall"] == dc_run["trip_fall"] \
            else f"{(dc_run['trip_rise'] - dc_run['trip_fall']) * 1e3:.1f}"
        rows.append([corner, f"{found['t_rise'] * 1e6:.2f}", f"{found['t_fall'] * 1e6:.2f}",
                     f"{found['ramp_rise']:.4f}", f"{found['ramp_fall']:.4f}", f"{found['window'] * 1e3:.1f}",
                     hysteresis])
    print(simple_table(["corner", "t_rise us", "t_fall us", "ramp_rise", "ramp_fall", "window mV", "dc hyst mV"], rows))


def main(argv):
    if len(argv) == 4 and argv[1] == "figures":
        figures(Path(argv[2]), Path(argv[3]))
    elif len(argv) == 3 and argv[1] == "seconds":
        seconds(Path(argv[2]))
    elif len(argv) == 4 and argv[1] == "dc":
        dc(Path(argv[2]), Path(argv[3]))
    elif len(argv) == 4 and argv[1] == "sigma":
        sigma(Path(argv[2]), Path(argv[3]))
    elif len(argv) == 4 and argv[1] == "chatter":
        chatter(Path(argv[2]), Path(argv[3]))
    elif len(argv) == 4 and argv[1] == "quiescent":
        quiescent(Path(argv[2]), Path(argv[3]))
    elif len(argv) in (3, 4) and argv[1] == "delay":
        delay(Path(argv[2]), Path(argv[3]) if len(argv) == 4 else None)
    else:
        raise SystemExit(__doc__)


if __name__ == "__main__":
    main(sys.argv)
