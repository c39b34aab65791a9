import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("bench_tables", ROOT / "doc/runs/bench_tables.py")
bench_tables = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench_tables)


def write_run(root, bench, figures):
    for corner in bench_tables.CORNERS:
        folder = root / "spec" / bench / corner
        folder.mkdir(parents=True)
        (folder / "post.log").write_text("".join(f"{name} = {value}\n" for name, value in figures(corner).items()))


def table_rows(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.split()[:1]
            and line.split()[0] in bench_tables.CORNERS}


def test_quiescent_table_beside_the_prediction(tmp_path, capsys):
    def figures(corner):
        found = {"high_state": 1, "i_high": 8e-7, "low_state": 1, "i_low": 9e-7 if corner == "ff_85" else 7e-7,
                 "iq": 9e-7 if corner == "ff_85" else 8e-7, "i_band": 1.1e-6, "trip_rise": 3.00123}
        if corner == "fs_m40":
            found.update(high_state=0, iq=7e-7)
            del found["i_high"]
        return found

    write_run(tmp_path, "iq", figures)
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"prediction": {"corners": {c: {"iq_a": 7.2e-7} for c in bench_tables.CORNERS}}}))
    bench_tables.quiescent(tmp_path, report)
    rows = table_rows(capsys.readouterr().out)
    assert rows["tt_27"][1:] == ["800.0", "700.0", "1100.0", "3.00123", "720.0", "0.900"]
    assert rows["ff_85"][1:] == ["800.0", "900.0", "1100.0", "3.00123", "720.0", "0.800"]
    # a state that does not exist at the level
    assert rows["fs_m40"][1:] == ["absent", "700.0", "1100.0", "3.00123", "720.0", "1.029"]


def test_delay_table_beside_the_dc_hysteresis(tmp_path, capsys):
    write_run(tmp_path, "delay", lambda corner: {"t_rise": 6e-6, "t_fall": 9.5e-6, "ramp_rise": 3.02,
                                                 "ramp_fall": 2.925, "window": 0.095})
    write_run(tmp_path, "dc", lambda corner: {"trip_rise": 3.3 if corner == "sf_m40" else 3.0, "trip_fall": 2.95})
    bench_tables.delay(tmp_path)
    rows = table_rows(capsys.readouterr().out)
    assert rows["tt_27"][1:] == ["6.00", "9.50", "3.0200", "2.9250", "95.0", "50.0"]
    # a failing dc trip leaves the hysteresis out
    assert rows["sf_m40"][1:] == ["6.00", "9.50", "3.0200", "2.9250", "95.0"]


def test_run_without_figures_fails(tmp_path):
    (tmp_path / "spec" / "delay" / "tt_27").mkdir(parents=True)
    with pytest.raises(SystemExit, match="no figures"):
        bench_tables.delay(tmp_path)
