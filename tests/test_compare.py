import io
import json
from pathlib import Path

import pandas
import pytest

from kontrip import cli, compare
from kontrip.kits import CORNERS

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "compare"
REPORT = CASES / "sky130" / "kontrip_sensor.json"
VALUES = CASES / "values.csv"


def printed(report=REPORT, values=VALUES):
    out = io.StringIO()
    frame = compare.compare(report, values, out)
    return frame, out.getvalue().splitlines()


def corner_lines(lines):
    rows = [line.split() for line in lines]
    return {row[0]: row for row in rows if row and row[0] in CORNERS}


# TABLE

def test_one_line_a_corner_in_order():
    _, lines = printed()
    starts = [line.split()[0] for line in lines if line.strip()]
    assert [word for word in starts if word in CORNERS] == list(CORNERS)
    assert all(starts.count(corner) == 1 for corner in CORNERS)


def test_error_is_predicted_minus_measured():
    frame, lines = printed()
    # tt_27 predicts a rising trip 7 mV above the measured one, ss_m40 8 mV below
    assert frame.loc["tt_27", "trip_rise_err"] == pytest.approx(0.007)
    assert frame.loc["ss_m40", "trip_rise_err"] == pytest.approx(-0.008)
    rows = corner_lines(lines)
    assert rows["tt_27"][1:4] == ["3.0020", "2.9950", "7.00"]
    assert rows["ss_m40"][1:4] == ["3.0000", "3.0080", "-8.00"]


def test_measured_fall_is_rise_less_hysteresis():
    frame, lines = printed()
    assert frame.loc["tt_27", "trip_fall_meas"] == pytest.approx(2.995 - 0.050)
    assert frame.loc["tt_27", "trip_fall_err"] == pytest.approx(2.942 - 2.945)
    assert frame.loc["ss_m40", "trip_fall_meas"] == pytest.approx(3.008 - 0.040)
    assert corner_lines(lines)["tt_27"][4:10] == ["2.9420", "2.9450", "-3.00", "60.0", "50.0", "10.00"]


def test_largest_errors_are_printed():
    _, lines = printed()
    assert "largest trip_rise error: -8.00 mV at ss_m40" in lines
    assert "largest trip_fall error: -13.00 mV at ss_m40" in lines
    assert "largest hysteresis error: +10.00 mV at tt_27" in lines


# LARGEST ERROR

@pytest.mark.parametrize("errors, corner, error", [
    ((0.001, 0.003), "b", 0.003),
    ((0.003, 0.001), "a", 0.003),
    ((0.002, -0.004), "b", -0.004),
    ((-0.004, 0.002), "a", -0.004),
    ((-0.001, -0.003), "b", -0.003),
], ids=["rising", "falling", "negative_after", "negative_before", "both_negative"])
def test_largest_picks_the_greater_magnitude(errors, corner, error):
    frame = pandas.DataFrame({"trip_rise_err": errors}, index=["a", "b"])
    assert compare.largest(frame, "trip_rise") == (corner, pytest.approx(error))


def test_largest_takes_the_first_corner_on_a_tie():
    frame = pandas.DataFrame({"trip_rise_err": (0.002, -0.002)}, index=["a", "b"])
    assert compare.largest(frame, "trip_rise") == ("a", pytest.approx(0.002))


# MISSING OR GARBLED INPUTS

def edited_values(tmp_path, edit):
    path = tmp_path / "values.csv"
    path.write_text(edit(VALUES.read_text()))
    return path


def edited_report(tmp_path, edit):
    path = tmp_path / "kontrip_sensor.json"
    report = json.loads(REPORT.read_text())
    edit(report)
    path.write_text(json.dumps(report))
    return path


def without(text, start):
    return "".join(line for line in text.splitlines(keepends=True) if not line.startswith(start))


@pytest.mark.parametrize("edit, message", [
    (lambda text: without(text, ("trip_rise,fs_85,", "hysteresis,fs_85,")), "no trip_rise or hysteresis at fs_85"),
    (lambda text: without(text, "hysteresis,tt_m40,"), "no hysteresis at tt_m40"),
    (lambda text: text.replace("trip_rise,tt_27,2.9950", "trip_rise,tt_27,2.99S0"), "'2.99S0', not a number"),
    (lambda text: text.replace("hysteresis,ss_m40,0.0400", "hysteresis,ss_m40,"), "hysteresis at ss_m40"),
    (lambda text: text.replace("trip_rise,tt_27,2.9950", "trip_rise,tt_27,inf"), "'inf', not a number"),
    (lambda text: text.replace("row,where,value", "row,corner,value"), "needs the columns"),
    (lambda text: "", "values.csv"),
], ids=["corner_missing", "hysteresis_missing", "not_a_number", "empty_value", "infinite", "column_renamed", "empty"])
def test_damaged_values_are_refused(tmp_path, edit, message):
    with pytest.raises(compare.CompareError, match=message):
        printed(values=edited_values(tmp_path, edit))


def test_missing_values_file_is_refused(tmp_path):
    with pytest.raises(compare.CompareError, match="no sign-off figures"):
        printed(values=tmp_path / "values.csv")


def test_missing_report_is_refused(tmp_path):
    with pytest.raises(compare.CompareError, match="no sizing report"):
        printed(report=tmp_path / "kontrip_sensor.json")


@pytest.mark.parametrize("edit, message", [
    (lambda report: report.pop("prediction"), "no prediction in the sizing report"),
    (lambda report: report["prediction"].pop("corners"), "no prediction in the sizing report"),
    (lambda report: report["prediction"]["corners"].pop("sf_85"), "no prediction at sf_85"),
], ids=["no_prediction", "no_corners", "corner_missing"])
def test_report_without_a_prediction_is_refused(tmp_path, edit, message):
    with pytest.raises(compare.CompareError, match=message):
        printed(report=edited_report(tmp_path, edit))


def test_report_that_is_not_json_is_refused(tmp_path):
    path = tmp_path / "kontrip_sensor.json"
    path.write_text(REPORT.read_text()[:200])
    with pytest.raises(compare.CompareError, match="no prediction"):
        printed(report=path)


def drop(corner, key):
    def edit(report):
        del report["prediction"]["corners"][corner][key]
    return edit


def set_to(corner, value, key=None):
    def edit(report):
        if key is None:
            report["prediction"]["corners"][corner] = value
        else:
            report["prediction"]["corners"][corner][key] = value
    return edit


@pytest.mark.parametrize("edit", [
    drop("ss_m40", "hysteresis_v"),
    set_to("tt_27", "3.0020", "trip_rise_v"),
    set_to("fs_85", None),
])
def test_garbled_corner_prediction_is_refused(tmp_path, edit):
    with pytest.raises(compare.CompareError, match="prediction"):
        printed(report=edited_report(tmp_path, edit))


# NOISE

def test_larger_noise_line_is_taken_in_either_order():
    # tt_27 lists its larger vn_in first, ss_m40 second
    frame, _ = printed()
    assert frame.loc["tt_27", "noise_meas"] == pytest.approx(250e-6)
    assert frame.loc["ss_m40", "noise_meas"] == pytest.approx(260e-6)


def test_noise_ratio_is_hand_over_measured():
    frame, lines = printed()
    assert frame.loc["tt_27", "noise_ratio"] == pytest.approx(270 / 250)
    assert corner_lines(lines)["tt_27"][10:13] == ["270.0", "250.0", "1.080"]


def test_values_without_noise_are_refused(tmp_path):
    with pytest.raises(compare.CompareError, match="no noise at tt_m40"):
        printed(values=edited_values(tmp_path, lambda text: without(text, "noise,")))


@pytest.mark.parametrize("value", ["0", "-0.0001"], ids=["zero", "negative"])
def test_noise_line_not_positive_is_refused(tmp_path, value):
    def edit(text):
        return text.replace("noise,tt_85,0.000250", f"noise,tt_85,{value}").replace(
            "noise,tt_85,0.000240", f"noise,tt_85,{value}")

    with pytest.raises(compare.CompareError, match="noise at tt_85"):
        printed(values=edited_values(tmp_path, edit))


@pytest.mark.parametrize("edit, message", [
    (lambda report: report.pop("noise"), "no noise budget"),
    (lambda report: report["noise"]["corners"].pop("ff_85"), "no noise budget"),
    (lambda report: report["noise"]["corners"]["tt_27"].update(vn_v=-1e-4), "at tt_27 is no positive number"),
], ids=["no_section", "corner_missing", "negative"])
def test_report_without_a_noise_budget_is_refused(tmp_path, edit, message):
    with pytest.raises(compare.CompareError, match=message):
        printed(report=edited_report(tmp_path, edit))


# QUIESCENT CURRENT

def test_iq_is_printed_beside_its_prediction():
    frame, lines = printed()
    assert frame.loc["tt_27", "iq_meas"] == pytest.approx(750e-9)
    assert frame.loc["tt_27", "iq_ratio"] == pytest.approx(600 / 750)
    assert corner_lines(lines)["tt_27"][13:16] == ["0.600", "0.750", "0.800"]
    assert corner_lines(lines)["fs_85"][13:16] == ["0.600", "0.500", "1.200"]


def test_iq_ratio_furthest_from_one_in_either_order(tmp_path):
    # ss_m40 predicts 1.5 times its measured iq and tt_27 0.8 times, then tt_27 0.5 times
    _, lines = printed()
    assert "iq: predicted over measured, furthest from 1: 1.500 at ss_m40" in lines
    values = edited_values(tmp_path, lambda text: text.replace("quiescent,tt_27,0.000000750",
                                                               "quiescent,tt_27,0.000001200"))
    _, lines = printed(values=values)
    assert "iq: predicted over measured, furthest from 1: 0.500 at tt_27" in lines


def test_values_without_iq_are_refused(tmp_path):
    with pytest.raises(compare.CompareError, match="no quiescent at tt_m40"):
        printed(values=edited_values(tmp_path, lambda text: without(text, "quiescent,")))


@pytest.mark.parametrize("value", ["0", "-1e-7"], ids=["zero", "negative"])
def test_iq_not_positive_is_refused(tmp_path, value):
    values = edited_values(tmp_path, lambda text: text.replace("quiescent,ff_27,0.000000500",
                                                               f"quiescent,ff_27,{value}"))
    with pytest.raises(compare.CompareError, match="quiescent at ff_27"):
        printed(values=values)


# COMMAND

def test_command_prints_the_table(capsys):
    assert cli.main(["compare", "sky130", "--cells", str(CASES), "--values", str(VALUES)]) == 0
    assert len(corner_lines(capsys.readouterr().out.splitlines())) == len(CORNERS)


def test_command_for_an_unknown_kit_fails(capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    assert cli.main(["compare", "nokit"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("kontrip: no sizing report cells/nokit/kontrip_sensor.json")
