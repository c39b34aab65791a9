import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import dc  # noqa: E402
import iq_post  # noqa: E402
from dc_post import high, read_raw  # noqa: E402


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
        index = iq_post.level_index(rows)
        if index is not None and high(rows[index]) == (name == "high"):
            hold(folder / iq_post.HOLDS[name], rows[index], pass_names, f"the {name} state", header, netlist)

    # The fine pass through the rising trip, a 1 mV point further back wherever it does not start on its DC point
    for back in range(iq_post.BACK_STEPS + 1):
        start = iq_post.fine_start(rise, back)
        if start is None:
            return iq_post.figures(folder)
        fine_folder = folder / iq_post.FINE.format(back=back)
        run(fine_folder, "iq_fine.sp", iq_post.FINE_SOURCE, iq_post.fine_source(rise, start, names), header,
            netlist)
        fine_names, fine = iq_post.read_fine(fine_folder, rise[start])
        if iq_post.starts_on(rise[start], fine[0]) and len(fine) > 1:
            break
    else:
        return iq_post.figures(folder)

    # the band's points held from the last high point back until one holds
    found = iq_post.band_points(fine)
    if found is not None:
        def hold_of(offset, point):
            return hold(folder / iq_post.HOLDS["band"].format(offset=offset), point, fine_names, "a point of the band",
                        header, netlist)

        iq_post.band_search(found[1], hold_of)
    return iq_post.figures(folder)


def main():
    return dc.command("iq", figures)


if __name__ == "__main__":
    sys.exit(main())
