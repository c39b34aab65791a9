import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import dc  # noqa: E402
import iq_post  # noqa: E402
from dc_post import read_raw  # noqa: E402


def run(folder, deck, source_name, text, header, netlist):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / source_name).write_text(text)
    dc.run(folder, dc.deck(HERE / deck, header, netlist))


def hold(folder, point, names, what, header, netlist):
    """The hold from the DC point POINT in FOLDER and what it shows."""
    run(folder, "iq_hold.sp", iq_post.HOLD_SOURCE, iq_post.hold_source(point, names, what), header, netlist)
    return iq_post.judge(point, iq_post.read_hold(folder))


def figures(folder, header, netlist):
    """The passes in FOLDER, the holds of both states at the level and of the band, and the figures of all."""
    folder = Path(folder)
    dc.run(folder, dc.deck(HERE / "iq.sp", header, netlist))
    names, rise = read_raw(folder / iq_post.RISE, iq_post.PASS_COLUMNS)
    fall_names, fall = read_raw(folder / iq_post.FALL, iq_post.PASS_COLUMNS)
    iq_post.check_passes(rise, fall)

    # each state held at the level from its pass's DC point, where the pass ends there on that state's side
    for name, rows, pass_names in (("high", rise, names), ("low", fall, fall_names)):
        point = iq_post.level_point(rows, name)
        if point is not None:
            hold(folder / iq_post.HOLDS[name], point, pass_names, f"the {name} state", header, netlist)

    # the fine pass through the rising trip, a 1 mV point further back wherever it does not start on its DC point
    def fine_of(back, start):
        fine_folder = folder / iq_post.FINE.format(back=back)
        run(fine_folder, "iq_fine.sp", iq_post.FINE_SOURCE, iq_post.fine_source(rise, start, names), header,
            netlist)
        return iq_post.read_fine(fine_folder, rise[start])

    accepted = iq_post.accepted_fine(rise, fine_of)

    # the band's points held from the last high point back until one holds
    found = iq_post.band_points(accepted[0]) if accepted is not None else None
    if found is not None:
        def hold_of(offset, point):
            return hold(folder / iq_post.HOLDS["band"].format(offset=offset), point, accepted[1],
                        "a point of the band", header, netlist)

        iq_post.band_search(found[1], hold_of)
    return iq_post.figures(folder)


def main():
    return dc.command("iq", figures)


if __name__ == "__main__":
    sys.exit(main())
