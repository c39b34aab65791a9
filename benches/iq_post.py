import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from dc_post import SweepError, print_figures, read_sweep  # noqa: E402

COLUMNS = ("v(vstore)", "v(pump_en)", "i(vs)", "i(vr)", "v(vref)", "v(level)")
# each output state, by the file of its pass and the side it comes from
STATES = {"high": ("iq_high.txt", -1), "low": ("iq_low.txt", 1)}
LEVEL_TOLERANCE_V = 1e-6
# a current far over any quiescent row, printed when a state was not seen
FAILING_A = 1e-3


def read_pass(path, side):
    """The pass's last point, checked to lie on the level after coming from SIDE (-1 below, 1 above)."""
    rows = read_sweep(path, COLUMNS)
    level = rows[0]["v(level)"]
    last = rows[-1]
    if abs(last["v(vstore)"] - level) > LEVEL_TOLERANCE_V:
        raise SweepError(f"{path}: the pass ends at {last['v(vstore)']:.6f} V, not on the level {level:.6f} V "
                         f"(a cut run?)")
    if side * (rows[0]["v(vstore)"] - level) <= 0:
        raise SweepError(f"{path}: the pass starts at {rows[0]['v(vstore)']:.6f} V, on the wrong side of the level")
    steps = [later["v(vstore)"] - earlier["v(vstore)"] for earlier, later in zip(rows, rows[1:])]
    if any(side * step >= 0 for step in steps):
        raise SweepError(f"{path}: VSTORE does not move monotonically towards the level")
    return last


def state(point):
    """Supply current drawn from VSTORE and VREF, and whether PUMP_EN is high there."""
    store, ref = -point["i(vs)"], -point["i(vr)"]
    if store <= 0:
        raise SweepError(f"VSTORE delivers {store:.4g} A at the level; the block cannot feed its supply")
    return {"current": store + abs(ref), "pump_en": point["v(pump_en)"],
            "high": point["v(pump_en)"] > point["v(vstore)"] / 2}


def figures(folder):
    folder = Path(folder)
    points = {name: read_pass(folder / file, side) for name, (file, side) in STATES.items()}
    if points["high"]["v(vref)"] <= points["low"]["v(vref)"]:
        raise SweepError(f"{folder}: VREF is not raised for the high state")
    found = {name: state(point) for name, point in points.items()}
    result = {}
    for name in STATES:
        result[f"i_{name}"] = found[name]["current"]
        result[f"pump_en_{name}"] = found[name]["pump_en"]
    result["states"] = sum(found[name]["high"] == (name == "high") for name in STATES)
    result["iq"] = max(found[name]["current"] for name in STATES) if result["states"] == len(STATES) else FAILING_A
    return result


def main(argv):
    return print_figures("iq_post", figures, argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
