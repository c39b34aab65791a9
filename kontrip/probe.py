"""Probe currents of a kit at every corner, printed as the [corners] table of kits/<kit>.toml."""

import os
from pathlib import Path

import jinja2
import pandas

from . import kits, render, spice
from .kits import CORNERS, KitError


def labels(points):
    """Names the deck prints, three nmos then three pmos, e.g. nmos_id_1v20."""
    return tuple(f"{kind}_id_{volts:.2f}".replace(".", "v")
                 for kind, key in (("nmos", "nmos_vgs"), ("pmos", "pmos_vsg")) for volts in points[key])


def kit_facts(kit_name, folder="kits"):
    """What the probe deck takes from the kit file: models, device names, [probe] section and junctions."""
    path, data = kits.read(kit_name, folder)
    points = kits.probe_section(data, path)
    if not isinstance(data.get("models"), str) or not data["models"]:
        raise KitError(f"{path}: needs the models file")
    diffusion_um = kits.number(data.get("rules", {}), "diffusion_um", f"{path} [rules]")
    nmos, pmos = render.junctions({"devices": [{"kind": "nmos", "w": points["nmos_w"], "nf": 1},
                                               {"kind": "pmos", "w": points["pmos_w"], "nf": 1}]}, diffusion_um)
    names = labels(points)
    return dict(points, models=data["models"], nmos=nmos, pmos=pmos,
                nmos_model=kits.device(data.get("nmos"), f"{path} [nmos]").model,
                pmos_model=kits.device(data.get("pmos"), f"{path} [pmos]").model,
                nmos_points=list(zip(points["nmos_vgs"], names[:3])),
                pmos_points=list(zip(points["pmos_vsg"], names[3:])))


def deck_for(template, facts, corner):
    """The probe deck of one corner."""
    process, temperature = corner.split("_")
    if "PDK_ROOT" not in os.environ:
        raise KitError("PDK_ROOT is not set")
    environment = jinja2.Environment(undefined=jinja2.StrictUndefined, trim_blocks=True, lstrip_blocks=True,
                                     keep_trailing_newline=True)
    try:
        return environment.from_string(template).render(
            facts, models=facts["models"].replace("$PDK_ROOT", os.environ["PDK_ROOT"]), process=process,
            temperature="-40" if temperature == "m40" else temperature)
    except jinja2.TemplateError as error:
        raise KitError(f"probe deck: {error}") from None


def positive(found, corner):
    if not all(value > 0 for value in found.values()):
        raise KitError(f"{corner}: a probe current is not positive")
    return found


def parse(log, corner, names):
    """The six probe currents of one run's output; every one must be there and positive."""
    return positive(spice.parse(log, names, corner), corner)


def probe(kit_name, folder="kits", workers=2):
    """A table of the probe currents, one row a corner."""
    facts = kit_facts(kit_name, folder)
    deck_path = Path(folder) / f"{kit_name}_probe.sp"
    if not deck_path.is_file():
        raise KitError(f"kit '{kit_name}' has no probe deck {deck_path}")
    template = deck_path.read_text()
    decks = {corner: deck_for(template, facts, corner) for corner in CORNERS}
    names = labels(facts)
    # the probe reads the kit afresh each time, so its runs skip the cache
    results = spice.run_all({corner: (decks[corner], names) for corner in CORNERS}, workers, cache=None)
    rows = [[positive(results[corner], corner)[name] for name in names] for corner in CORNERS]
    return pandas.DataFrame(rows, index=list(CORNERS), columns=list(names))


def corners_table(frame):
    """The [corners] lines of the kit file."""
    lines = ["[corners]"]
    for corner, row in frame.iterrows():
        nmos = ", ".join(f"{value:.6e}" for value in row.iloc[:3])
        pmos = ", ".join(f"{value:.6e}" for value in row.iloc[3:])
        lines.append(f"{corner} = {{ nmos_id = [{nmos}], pmos_id = [{pmos}] }}")
    return "\n".join(lines) + "\n"
