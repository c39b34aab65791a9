import io
import json
import subprocess

import pytest

from conftest import ROOT
from kontrip import cli, unchanged
from kontrip.unchanged import FLOOR, RELATIVE, ChangedError, file_differences, report_differences


def scaled(value, factor):
    """Every float in VALUE multiplied by FACTOR; counts, flags and strings kept."""
    if isinstance(value, dict):
        return {key: scaled(item, factor) for key, item in value.items()}
    if isinstance(value, list):
        return [scaled(item, factor) for item in value]
    if isinstance(value, float):
        return value * factor
    return value


def floats(value):
    if isinstance(value, dict):
        return sum(floats(item) for item in value.values())
    if isinstance(value, list):
        return sum(floats(item) for item in value)
    return int(isinstance(value, float) and value != 0.0)


def encoded(report):
    return (json.dumps(report, indent=1) + "\n").encode()


# SIZING REPORT

@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_every_number_moved_by_1e9_passes(kit):
    committed = json.loads((ROOT / "cells" / kit / "kontrip_sensor.json").read_text())
    failures, moves = report_differences(committed, scaled(committed, 1 + 1e-9))
    assert failures == []
    assert len(moves) == floats(committed) > 900


@pytest.mark.parametrize("factor, fails", [(1 + 0.99 * RELATIVE, False), (1 + 1.01 * RELATIVE, True),
                                           (1 - 0.99 * RELATIVE, False), (1 - 1.01 * RELATIVE, True)])
def test_relative_limit_in_both_orders(factor, fails):
    for old, new in ((3.0, 3.0 * factor), (3.0 * factor, 3.0)):
        failures, moves = report_differences({"trip_v": old}, {"trip_v": new})
        assert bool(failures) == fails and bool(moves) != fails
        assert (failures or moves)[0].startswith("/trip_v: ")


@pytest.mark.parametrize("distance, fails", [(0.9 * FLOOR, False), (1.1 * FLOOR, True)])
def test_absolute_floor_near_zero(distance, fails):
    for old, new in ((0.0, distance), (distance, 0.0), (-distance / 2, distance / 2)):
        failures, _ = report_differences({"leak_a": old}, {"leak_a": new})
        assert bool(failures) == fails


def test_large_move_names_its_key_and_size():
    committed = {"taps": [{"n": 5, "eq4_ratio": 1.0}, {"n": 6, "eq4_ratio": 3.389}]}
    written = {"taps": [{"n": 5, "eq4_ratio": 1.0}, {"n": 6, "eq4_ratio": 3.389 * (1 + 1e-4)}]}
    failures, moves = report_differences(committed, written)
    assert moves == []
    assert len(failures) == 1
    assert failures[0].startswith("/taps[1]/eq4_ratio: 3.389 committed, 3.389")
    assert "0.0001 relative, over 1e-06" in failures[0]


@pytest.mark.parametrize("committed, written, said", [
    ({"a": 1.0, "b": 2.0}, {"a": 1.0}, "/b: missing from the written report"),
    ({"a": 1.0}, {"a": 1.0, "b": 2.0}, "/b: added in the written report"),
    ({"reason": "stack bounds cross"}, {"reason": "stack bounds meet"}, "/reason: 'stack bounds cross' committed"),
    ({"feasible": True}, {"feasible": False}, "/feasible: True committed, False written"),
    ({"fingers": 2}, {"fingers": "2"}, "/fingers: 2 committed, '2' written"),
    ({"fingers": 2}, {"fingers": 3}, "/fingers: 2 committed, 3 written"),
    ({"fit": None}, {"fit": 0.0}, "/fit: None committed, 0.0 written"),
    ({"taps": [1.0, 2.0]}, {"taps": [1.0]}, "/taps: 2 items committed, 1 written"),
    ({"tap": {"n": 5}}, {"tap": [5]}, "/tap: {'n': 5} committed, [5] written"),
])
def test_structure_and_strings_must_match(committed, written, said):
    failures, _ = report_differences(committed, written)
    assert any(line.startswith(said) for line in failures), failures


def test_flag_is_no_number():
    # True == 1 in Python, so a flag that became a count is caught by its type
    failures, _ = report_differences({"feasible": True}, {"feasible": 1})
    assert failures == ["/feasible: True committed, 1 written"]


# FILES

NETLIST = b"* kontrip_sensor\nXMS1 VSS VSS n1 n1 pfet w=20.0 l=0.5\nXMR1 tap VSTORE gate_div VSS nfet w=0.42 l=20.0\n"


def test_equal_files_pass():
    assert file_differences("cells/nokit/kontrip_sensor.spice", NETLIST, NETLIST) == ([], [])


def test_changed_netlist_line_fails_with_its_number():
    written = NETLIST.replace(b"w=0.42", b"w=0.4200001")
    failures, moves = file_differences("cells/nokit/kontrip_sensor.spice", NETLIST, written)
    assert moves == []
    assert failures == ["cells/nokit/kontrip_sensor.spice: line 3 committed: 'XMR1 tap VSTORE gate_div VSS nfet "
                        "w=0.42 l=20.0'",
                        "cells/nokit/kontrip_sensor.spice: line 3 written: 'XMR1 tap VSTORE gate_div VSS nfet "
                        "w=0.4200001 l=20.0'"]


def test_added_and_removed_netlist_lines_fail():
    longer = NETLIST + b"XMR2 gate_div VSTORE lpf VSS nfet w=0.42 l=20.0\n"
    assert file_differences("n.spice", NETLIST, longer)[0] == [
        "n.spice: line 4 written: 'XMR2 gate_div VSTORE lpf VSS nfet w=0.42 l=20.0'"]
    shorter = b"".join(NETLIST.splitlines(keepends=True)[:2])
    assert file_differences("n.spice", NETLIST, shorter)[0][0].startswith("n.spice: line 3 committed: 'XMR1")


def test_line_end_only_fails():
    failures, _ = file_differences("n.spice", NETLIST, NETLIST.replace(b"\n", b"\r\n"))
    assert failures == ["n.spice: line ends differ"]


def test_report_within_tolerance_passes_as_a_file():
    committed = {"tap": {"ratio": 0.4}, "taps": [{"eq4_ratio": 3.3890542998614337}]}
    written = {"tap": {"ratio": 0.4}, "taps": [{"eq4_ratio": 3.3890542977970184}]}
    failures, moves = file_differences("r.json", encoded(committed), encoded(written))
    assert failures == []
    assert moves == ["r.json: taps[0]/eq4_ratio: 3.3890542998614337 committed, 3.3890542977970184 written, "
                     "6.1e-10 relative"]


@pytest.mark.parametrize("committed, written, said", [
    (b'{"a": 1.0}\n', b'{"a": 1.0\n', "r.json: the written report is garbled: "),
    (b'{"a": 1.0,}\n', b'{"a": 1.0}\n', "r.json: the committed report is garbled: "),
    (b'{"a": 1.0}\n', b'{"a": NaN}\n', "r.json: the written report is garbled: NaN is no JSON number"),
    (b'{"a": 1.0}\n', b"", "r.json: the written report is garbled: "),
    (b'{"a": 1.0}\n', b'{"a": "\xff"}\n', "r.json: the written report is garbled: "),
])
def test_garbled_report_fails(committed, written, said):
    failures, _ = file_differences("r.json", committed, written)
    assert len(failures) == 1 and failures[0].startswith(said), failures


def test_binary_netlist_fails():
    failures, _ = file_differences("n.spice", NETLIST, b"\xff\xfe" + NETLIST)
    assert failures[0].startswith("n.spice: not text: ")


@pytest.mark.parametrize("committed, written, said", [
    (NETLIST, None, "n.spice: committed, but not written"),
    (None, NETLIST, "n.spice: written, but not committed"),
])
def test_missing_file_fails(committed, written, said):
    assert file_differences("n.spice", committed, written) == ([said], [])


# COMMITTED CELLS

def git(folder, *words):
    subprocess.run(["git", "-c", "user.name=kontrip", "-c", "user.email=kontrip@localhost", *words], cwd=folder,
                   check=True, capture_output=True)


@pytest.fixture
def repository(tmp_path):
    """A repository whose cells/nokit holds a netlist and a report, committed."""
    cells = tmp_path / "cells" / "nokit"
    cells.mkdir(parents=True)
    (cells / "kontrip_sensor.spice").write_bytes(NETLIST)
    (cells / "kontrip_sensor.json").write_bytes(encoded({"tap": {"ratio": 0.4, "eq4_ratio": 3.389}}))
    git(tmp_path, "init", "-q")
    git(tmp_path, "add", ".")
    git(tmp_path, "commit", "-q", "-m", "cells")
    return tmp_path


def run(folder):
    out = io.StringIO()
    try:
        unchanged.check(folder, out)
    except ChangedError as error:
        return str(error), out.getvalue()
    return None, out.getvalue()


def test_committed_cells_pass(repository):
    error, said = run(repository / "cells")
    assert error is None
    assert said == f"{repository / 'cells'}: the 2 files are as committed, 0 numbers moved within 1e-06 relative or " \
                   "1e-18 absolute\n"


def test_moved_number_passes_and_is_named(repository):
    report = repository / "cells" / "nokit" / "kontrip_sensor.json"
    report.write_bytes(encoded({"tap": {"ratio": 0.4, "eq4_ratio": 3.389 * (1 + 1e-9)}}))
    error, said = run(repository / "cells")
    assert error is None
    assert f"moved within the tolerance: {report}: tap/eq4_ratio: 3.389 committed" in said
    assert "1 numbers moved" in said


@pytest.mark.parametrize("change, files, said", [
    (lambda cells: (cells / "kontrip_sensor.spice").unlink(), 2, "kontrip_sensor.spice: committed, but not written"),
    (lambda cells: (cells / "bench_params.spice").write_text("* new\n"), 3,
     "bench_params.spice: written, but not committed"),
    (lambda cells: (cells / "kontrip_sensor.json").write_text("{\n"), 2,
     "kontrip_sensor.json: the written report is garbled"),
    (lambda cells: (cells / "kontrip_sensor.json").write_bytes(encoded({"tap": {"ratio": 0.4}})), 2,
     "kontrip_sensor.json: tap/eq4_ratio: missing from the written report"),
])
def test_changed_cells_fail(repository, change, files, said):
    change(repository / "cells" / "nokit")
    error, printed = run(repository / "cells")
    assert error == f"{repository / 'cells'} is not as committed: 1 difference in its {files} files"
    assert f"changed: {repository / 'cells' / 'nokit'}/{said}" in printed


def test_command_exits_1_on_a_change(repository, capsys):
    (repository / "cells" / "nokit" / "kontrip_sensor.spice").write_bytes(NETLIST + b"* edited\n")
    assert cli.main(["unchanged", str(repository / "cells")]) == 1
    captured = capsys.readouterr()
    assert "changed: " in captured.out and "line 4 written: '* edited'" in captured.out
    assert captured.err.endswith("cells is not as committed: 1 difference in its 2 files\n")


def test_folder_outside_git_fails(tmp_path):
    (tmp_path / "cells").mkdir()
    error, _ = run(tmp_path / "cells")
    assert error.startswith("git rev-parse --show-toplevel: ")


def test_missing_folder_fails(tmp_path):
    assert run(tmp_path / "cells")[0] == f"no folder {tmp_path / 'cells'}"


def test_folder_without_committed_files_fails(repository):
    (repository / "views").mkdir()
    error, _ = run(repository / "views")
    assert error == f"git holds no committed file under {repository / 'views'}"
