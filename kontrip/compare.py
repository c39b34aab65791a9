"""The sizing's prediction beside the figures of the last sign-off run, corner by corner."""

import json
import math
from pathlib import Path

import pandas

from .kits import CORNERS, KitError

# sign-off rows read, by the prediction they meet
ROWS = {"trip_rise": "trip_rise_v", "hysteresis": "hysteresis_v", "noise": "vn_v", "quiescent": "iq_a"}
FIGURES = ("trip_rise_v", "trip_fall_v", "hysteresis_v", "iq_a", "stack_a")


class CompareError(KitError):
    pass


def prediction(path):
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"no sizing report {path}; run kontrip size first")
    try:
        corners = json.loads(path.read_text())["prediction"]["corners"]
    except (ValueError, KeyError, TypeError):
        raise CompareError(f"{path}: no prediction in the sizing report") from None
    missing = [corner for corner in CORNERS if corner not in corners]
    if missing:
        raise CompareError(f"{path}: no prediction at {', '.join(missing)}")
    for corner in CORNERS:
        row = corners[corner]
        for key in FIGURES:
            value = row.get(key) if isinstance(row, dict) else None
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise CompareError(f"{path}: the prediction at {corner} has no number {key}")
    return corners


def hand_noise(path):
    """The hand budget's vn_in at each corner, from the sizing report."""
    try:
        corners = json.loads(Path(path).read_text())["noise"]["corners"]
        values = {corner: corners[corner]["vn_v"] for corner in CORNERS}
    except (ValueError, KeyError, TypeError, OSError):
        raise CompareError(f"{path}: no noise budget at every corner in the sizing report") from None
    for corner, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise CompareError(f"{path}: the noise budget at {corner} is no positive number")
    return values


def measured(path):
    """Rising trip, falling trip, hysteresis, noise and quiescent current of each corner from signoff's values.csv.

    The noise bench prints vn_in at both balances, so a corner's noise is the larger.
    """
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"no sign-off figures {path}; run the sign-off first")
    try:
        frame = pandas.read_csv(path, dtype=str, keep_default_na=False)
    except (pandas.errors.ParserError, pandas.errors.EmptyDataError, UnicodeDecodeError) as error:
        raise CompareError(f"{path}: {error}") from None
    if not {"row", "where", "value"} <= set(frame.columns):
        raise CompareError(f"{path}: needs the columns row, where and value")
    found = {corner: {} for corner in CORNERS}
    netlists = set()
    for _, line in frame[frame["row"].isin(list(ROWS))].iterrows():
        if line["where"] not in found:
            continue
        try:
            value = float(line["value"])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise CompareError(f"{path}: {line['row']} at {line['where']} is '{line['value']}', not a number")
        if line["row"] in ("noise", "quiescent") and value <= 0:
            raise CompareError(f"{path}: {line['row']} at {line['where']} is {line['value']}, not a positive number")
        values = found[line["where"]]
        if line["row"] == "noise" and "noise" in values:
            value = max(value, values["noise"])
        values[line["row"]] = value
        netlists.add(line.get("netlist", ""))
    for corner, values in found.items():
        missing = [row for row in ROWS if row not in values]
        if missing:
            raise CompareError(f"{path}: no {' or '.join(missing)} at {corner}")
        values["trip_fall"] = values["trip_rise"] - values["hysteresis"]
    return found, ", ".join(sorted(n for n in netlists if n)) or "unnamed"


def table(predicted, signed, noise):
    """One row a corner: each figure predicted, measured and the error (predicted minus measured)."""
    rows = []
    for corner in CORNERS:
        p, m = dict(predicted[corner], vn_v=noise[corner]), signed[corner]
        row = {"corner": corner}
        for name, key in (("trip_rise", "trip_rise_v"), ("trip_fall", "trip_fall_v"), ("hysteresis", "hysteresis_v")):
            row[f"{name}_pred"], row[f"{name}_meas"] = p[key], m[name]
            row[f"{name}_err"] = p[key] - m[name]
        row["noise_pred"], row["noise_meas"] = p["vn_v"], m["noise"]
        row["noise_ratio"] = p["vn_v"] / m["noise"]
        row["iq_pred"], row["iq_meas"] = p["iq_a"], m["quiescent"]
        row["iq_ratio"] = p["iq_a"] / m["quiescent"]
        row["stack_pred"] = p["stack_a"]
        rows.append(row)
    return pandas.DataFrame(rows).set_index("corner")


def largest(frame, name):
    """Corner and error of the largest error in magnitude; the first such corner on a tie."""
    errors = frame[f"{name}_err"]
    corner = errors.abs().idxmax()
    return corner, errors[corner]


def compare(report_path, values_path, out):
    predicted = prediction(report_path)
    noise = hand_noise(report_path)
    signed, netlist = measured(values_path)
    frame = table(predicted, signed, noise)
    out.write(f"prediction of {report_path} against the sign-off figures of {values_path} ({netlist} netlist); "
              f"error is predicted minus measured\n")
    out.write(f"{'corner':<8} {'rise V':>8} {'meas':>8} {'err mV':>7} {'fall V':>8} {'meas':>8} {'err mV':>7} "
              f"{'hyst mV':>8} {'meas':>6} {'err mV':>7} {'vn uV':>6} {'meas':>6} {'ratio':>6} {'iq uA':>7} "
              f"{'meas':>6} {'ratio':>6} {'stack nA':>9}\n")
    for corner, row in frame.iterrows():
        out.write(f"{corner:<8} {row.trip_rise_pred:8.4f} {row.trip_rise_meas:8.4f} {row.trip_rise_err * 1e3:7.2f} "
                  f"{row.trip_fall_pred:8.4f} {row.trip_fall_meas:8.4f} {row.trip_fall_err * 1e3:7.2f} "
                  f"{row.hysteresis_pred * 1e3:8.1f} {row.hysteresis_meas * 1e3:6.1f} "
                  f"{row.hysteresis_err * 1e3:7.2f} {row.noise_pred * 1e6:6.1f} {row.noise_meas * 1e6:6.1f} "
                  f"{row.noise_ratio:6.3f} {row.iq_pred * 1e6:7.3f} {row.iq_meas * 1e6:6.3f} {row.iq_ratio:6.3f} "
                  f"{row.stack_pred * 1e9:9.4g}\n")
    for name in ("trip_rise", "trip_fall", "hysteresis"):
        corner, error = largest(frame, name)
        out.write(f"largest {name} error: {error * 1e3:+.2f} mV at {corner}\n")
    far = (frame["noise_ratio"].apply(math.log)).abs().idxmax()
    out.write(f"noise: hand budget over the larger vn_in of the two balances, furthest from 1: "
              f"{frame['noise_ratio'][far]:.3f} at {far}\n")
    far = (frame["iq_ratio"].apply(math.log)).abs().idxmax()
    out.write(f"iq: predicted over measured, furthest from 1: {frame['iq_ratio'][far]:.3f} at {far}\n")
    out.write("the stack current has no sign-off figure\n")
    return frame
