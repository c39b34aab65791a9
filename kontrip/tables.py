"""Device tables of a kit: ID, gm, gds and gate capacitance of each table device over V_GS, V_DS and V_SB.

The tables come from the tool's own ngspice sweeps at every corner of the specification and are kept under
build/tables/<kit>/, keyed by a hash of the kit file, the sweep deck and the corner header.
"""

import bisect
import hashlib
import io
import math
import os
import tempfile
import time
from pathlib import Path

import jinja2
import numpy
import pandas

from . import render, spice
from .kits import CORNERS, KitError

FOLDER = Path(__file__).resolve().parents[1] / "build" / "tables"
# device quantities the sweep writes after the drain current
QUANTITIES = ("gm", "gds", "gmbs", "cgg")
COLUMNS = ("id", *QUANTITIES)
# bumped when the stored layout of a table changes
FORMAT = "1"


class TableError(KitError):
    pass


# SWEEPS

def deck(kit, corner, names=None):
    """The sweep deck of one corner, for the table devices NAMES or all of them."""
    grid = kit.tables
    environment = jinja2.Environment(undefined=jinja2.StrictUndefined, trim_blocks=True, lstrip_blocks=True,
                                     keep_trailing_newline=True)
    devices = []
    for device in grid["devices"]:
        if names is not None and device["name"] not in names:
            continue
        model = getattr(kit, device["kind"]).model
        junction = render.junctions({"devices": [{"kind": device["kind"], "w": device["w"], "nf": 1}]},
                                    kit.netlist)[0]
        devices.append(dict(device, model=model, ad=junction["ad"], pd=junction["pd"]))
    try:
        return environment.from_string(grid["deck"].read_text()).render(
            corner=corner, header=spice.corner_header(kit, corner), devices=devices, quantities=QUANTITIES,
            vds=[f"{v:g}" for v in grid["vds"]], vgs_max=f"{grid['vgs_max']:g}", vgs_step=f"{grid['vgs_step']:g}")
    except jinja2.TemplateError as error:
        raise TableError(f"{grid['deck']}: {error}") from None


def vgs_points(grid):
    count = round(grid["vgs_max"] / grid["vgs_step"]) + 1
    return numpy.round(numpy.arange(count) * grid["vgs_step"], 9)


def parse(text, device, grid, where):
    """One device's sweep file as table rows: every (V_SB, V_DS) block must be whole."""
    vgs = vgs_points(grid)
    try:
        values = numpy.loadtxt(io.StringIO(text), ndmin=2)
    except ValueError as error:
        raise TableError(f"{where}: {device['name']}: {error}") from None
    blocks = len(device["vsb"]) * len(grid["vds"])
    if values.shape != (blocks * len(vgs), 2 + len(QUANTITIES)) or not numpy.isfinite(values).all():
        raise TableError(f"{where}: {device['name']}: expected {blocks} sweeps of {len(vgs)} points and "
                         f"{2 + len(QUANTITIES)} columns, read {values.shape[0]} rows of {values.shape[1]}")
    if not numpy.allclose(values[:, 0], numpy.tile(vgs, blocks), atol=1e-6):
        raise TableError(f"{where}: {device['name']}: the gate voltages are not the sweep's")
    vsb, vds = numpy.meshgrid(device["vsb"], grid["vds"], indexing="ij")
    # the drain source takes the nmos current out of the drain and the pmos current into it
    sign = -1.0 if device["kind"] == "nmos" else 1.0
    squares = device["w"] / device["l"]
    frame = pandas.DataFrame({
        "device": device["name"],
        "vsb": numpy.repeat(vsb.ravel(), len(vgs)),
        "vds": numpy.repeat(vds.ravel(), len(vgs)),
        "vgs": values[:, 0],
        "id": sign * values[:, 1] / squares,
        "gm": values[:, 2] / squares,
        "gds": values[:, 3] / squares,
        "gmbs": values[:, 4] / squares,
        "cgg": values[:, 5] / (device["w"] * device["l"]),
    })
    return frame


def key(kit):
    """Hash of everything a table depends on."""
    digest = hashlib.sha256(FORMAT.encode())
    for path in (kit.path, kit.tables["deck"], kit.corner_deck):
        digest.update(Path(path).read_bytes())
    digest.update(os.environ.get("PDK_ROOT", "").encode())
    return digest.hexdigest()[:16]


def path_of(kit):
    return FOLDER / kit.name / f"{key(kit)}.pkl"


def build(kit, workers=2, out=None):
    """Sweep every table device at every corner and store the tables; returns the file."""
    start = time.monotonic()
    grid = kit.tables
    # a sweep evaluates every device in its deck, so each device runs on its own
    jobs = {f"{corner} {device['name']}": (deck(kit, corner, [device["name"]]), [f"{device['name']}.txt"])
            for corner in CORNERS for device in grid["devices"]}
    results = spice.run_files(jobs, workers)
    frames = []
    for corner in CORNERS:
        for device in grid["devices"]:
            name = device["name"]
            frame = parse(results[f"{corner} {name}"][f"{name}.txt"], device, grid, corner)
            frame.insert(0, "corner", corner)
            frames.append(frame)
    table = pandas.concat(frames, ignore_index=True)
    for column in COLUMNS:
        table[column] = table[column].astype("float32")
    for column in ("corner", "device"):
        table[column] = table[column].astype("category")
    table.attrs["devices"] = [dict(d) for d in grid["devices"]]
    table.attrs["kit"] = kit.name
    target = path_of(kit)
    target.parent.mkdir(parents=True, exist_ok=True)
    handle, name = tempfile.mkstemp(dir=target.parent, prefix=".table-")
    os.close(handle)
    try:
        table.to_pickle(name)
        os.replace(name, target)
    finally:
        if os.path.exists(name):
            os.unlink(name)
    if out:
        out.write(f"{kit.name}: {len(grid['devices'])} devices at {len(CORNERS)} corners, {len(table)} points, "
                  f"{target.stat().st_size / 1e6:.1f} MB in {time.monotonic() - start:.1f} s, {target}\n")
    return target


def load(kit, workers=2, out=None):
    """The kit's tables, swept first where the stored ones are missing or stale."""
    target = path_of(kit)
    if not target.is_file():
        build(kit, workers, out)
    return read(target, kit)


def read(path, kit):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"no device tables {path}")
    try:
        table = pandas.read_pickle(path)
    except Exception as error:
        raise TableError(f"{path}: not a device table ({error})") from None
    if not isinstance(table, pandas.DataFrame) or not {"corner", "device", "vsb", "vds", "vgs", *COLUMNS} <= set(
            table.columns):
        raise TableError(f"{path}: not a device table")
    return Tables(table, kit, path)


# LOOKUPS

def _bracket(axis, value, name, where):
    """Index and weight of VALUE on AXIS, a rising list; a value outside the axis is refused."""
    if not (axis[0] - 1e-9 <= value <= axis[-1] + 1e-9):
        raise TableError(f"{where}: {name} = {value:.4g} V lies outside the table ({axis[0]:g} to {axis[-1]:g} V)")
    if len(axis) == 1:
        return 0, 0.0
    index = min(max(bisect.bisect_right(axis, value) - 1, 0), len(axis) - 2)
    return index, (value - axis[index]) / (axis[index + 1] - axis[index])


def _gate_mix(low, high, t):
    """Geometric between two gate points where both carry current, so weak inversion interpolates too."""
    positive = (low > 0) & (high > 0)
    if positive.all():
        return low ** (1 - t) * high ** t
    geometric = numpy.abs(low) ** (1 - t) * numpy.abs(high) ** t
    return numpy.where(positive, geometric, low + t * (high - low))


class Curve:
    """One device at one corner, per square (W/L = 1), its gate capacitance per um2.

    Linear in V_SB and V_DS, geometric in V_GS for the current.
    """

    def __init__(self, frame, kind, w, l, where):
        self.kind, self.w, self.l, self.where = kind, w, l, where
        axes = [numpy.unique(frame[name].to_numpy(dtype=float)) for name in ("vsb", "vds", "vgs")]
        self.vsb, self.vds, self.vgs = (list(axis) for axis in axes)
        self.vds_array = axes[1]
        shape = tuple(len(axis) for axis in axes)
        if len(frame) != shape[0] * shape[1] * shape[2]:
            raise TableError(f"{where}: the table is not a full grid")
        ordered = frame.sort_values(["vsb", "vds", "vgs"])
        # gate axis first, so one gate point gives a plane over V_SB and V_DS
        self.data = {name: numpy.ascontiguousarray(
            ordered[name].to_numpy(dtype=float).reshape(shape).transpose(2, 0, 1)) for name in COLUMNS}

    def _column(self, name, vgs, vsb):
        """The quantity over V_DS at one V_GS and V_SB."""
        g, tg = _bracket(self.vgs, vgs, "V_GS", self.where)
        b, tb = _bracket(self.vsb, vsb, "V_SB", self.where)
        data = self.data[name]

        def row(i):
            low = data[g, i]
            if tg == 0.0:
                return low
            if name == "id":
                return _gate_mix(low, data[g + 1, i], tg)
            return low + tg * (data[g + 1, i] - low)

        column = row(b)
        if tb == 0.0:
            return column
        return column + tb * (row(b + 1) - column)

    def value(self, name, vgs, vds, vsb=0.0):
        """A quantity per square (cgg per um2) at one bias point."""
        index, t = _bracket(self.vds, vds, "V_DS", self.where)
        column = self._column(name, vgs, vsb)
        if t == 0.0:
            return float(column[index])
        return float(column[index] + t * (column[index + 1] - column[index]))

    def current(self, vgs, vds, vsb=0.0):
        """Drain current per square; the same interpolation as value(), on the eight points around the bias."""
        g, tg = _bracket(self.vgs, vgs, "V_GS", self.where)
        b, tb = _bracket(self.vsb, vsb, "V_SB", self.where)
        d, td = _bracket(self.vds, vds, "V_DS", self.where)
        data = self.data["id"]
        total = 0.0
        for i, wb in ((b, 1 - tb), (b + 1, tb)):
            if wb == 0.0:
                continue
            for j, wd in ((d, 1 - td), (d + 1, td)):
                if wd == 0.0:
                    continue
                low = data[g, i, j]
                if tg == 0.0:
                    point = low
                else:
                    high = data[g + 1, i, j]
                    point = (low ** (1 - tg) * high ** tg if low > 0 and high > 0 else low + tg * (high - low))
                total += wb * wd * point
        return float(total)

    def drain_for(self, current, vgs, vsb=0.0):
        """V_DS at which the device carries CURRENT per square, or None above its largest current."""
        column = numpy.maximum.accumulate(self._column("id", vgs, vsb))
        if current > column[-1]:
            return None
        return float(numpy.interp(current, column, self.vds_array))

    def gate_for(self, current, vds, vsb=0.0):
        """V_GS at which the device carries CURRENT per square, or None above the table's currents.

        A current below the table's least gives the first gate point, where the device is off.
        """
        drain, share = _bracket(self.vds, vds, "V_DS", self.where)
        index, t = _bracket(self.vsb, vsb, "V_SB", self.where)
        data = self.data["id"]

        def at(i):
            low = data[:, i, drain]
            return low if share == 0.0 else low + share * (data[:, i, drain + 1] - low)

        column = at(index) if t == 0.0 else at(index) + t * (at(index + 1) - at(index))
        column = numpy.maximum.accumulate(column)
        if current > column[-1]:
            return None
        if current <= column[0]:
            return float(self.vgs[0])
        upper = max(int(numpy.searchsorted(column, current)), 1)
        low, high = column[upper - 1], column[upper]
        if low > 0 and high > low:
            step = math.log(current / low) / math.log(high / low)
        else:
            step = (current - low) / (high - low) if high > low else 0.0
        return float(self.vgs[upper - 1] + step * (self.vgs[upper] - self.vgs[upper - 1]))


class Tables:
    """Every table device of a kit at every corner."""

    def __init__(self, frame, kit, path):
        self.frame, self.kit, self.path = frame, kit, path
        self.devices = frame.attrs.get("devices") or kit.tables["devices"]
        corners = set(frame["corner"].unique())
        missing = [corner for corner in CORNERS if corner not in corners]
        if missing:
            raise TableError(f"{path}: no table at {', '.join(missing)}")
        self._curves = {}

    def curve(self, corner, kind, l, w):
        """The table device of KIND at length L whose width lies nearest W, at CORNER."""
        choices = [d for d in self.devices if d["kind"] == kind and math.isclose(d["l"], l)]
        if not choices:
            raise TableError(f"{self.path}: no {kind} table at L = {l:g} um")
        device = min(choices, key=lambda d: abs(math.log(d["w"] / w)))
        name = (corner, device["name"])
        if name not in self._curves:
            frame = self.frame[(self.frame["corner"] == corner) & (self.frame["device"] == device["name"])]
            if frame.empty:
                raise TableError(f"{self.path}: no {device['name']} table at {corner}")
            self._curves[name] = Curve(frame, kind, device["w"], device["l"], f"{device['name']} at {corner}")
        return self._curves[name]
