from pathlib import Path

import pytest

from kontrip import cli

ROOT = Path(__file__).resolve().parent.parent
REQUEST = ROOT / "designs" / "sensor_3v0.toml"
OUTPUTS = {"kontrip_sensor.json", "kontrip_sensor.spice", "bench_params.spice"}


def size(cells, *options, request=REQUEST, kits=ROOT / "kits"):
    return cli.main(["size", str(request), "--kits", str(kits), "--cells", str(cells), *options])


def snapshot(folder):
    return {path.relative_to(folder): path.read_bytes() for path in sorted(folder.rglob("*")) if path.is_file()}


def test_size_writes_three_files_twice_alike(tmp_path):
    assert size(tmp_path / "one") == 0
    assert size(tmp_path / "two") == 0
    first, second = snapshot(tmp_path / "one"), snapshot(tmp_path / "two")
    assert {path.name for path in first} == OUTPUTS
    assert {path.parent for path in first} == {Path("sky130"), Path("sg13g2")}
    assert first == second


def test_committed_cells_match_a_fresh_run(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    assert cli.main(["size", "designs/sensor_3v0.toml", "--cells", str(tmp_path)]) == 0
    for kit in ("sky130", "sg13g2"):
        assert snapshot(tmp_path / kit) == {Path(name): (ROOT / "cells" / kit / name).read_bytes()
                                           for name in sorted(OUTPUTS)}


def test_unknown_kit_writes_nothing(tmp_path):
    assert size(tmp_path / "cells", "--kit", "nokit") == 1
    assert not (tmp_path / "cells").exists()


@pytest.mark.parametrize("start, line, options", [
    ("kits =", 'kits = ["sky130"]', ("--kit", "nokit")),
    ("kits =", 'kits = ["sky130", "nokit"]', ()),
    ("target_v =", "target_v = = 3.0", ()),
    ("hysteresis_min_v =", "hysteresis_min_v = 0.090", ()),
])
def test_error_leaves_outputs_untouched(tmp_path, edited_request, start, line, options):
    cells = tmp_path / "cells"
    (cells / "sky130").mkdir(parents=True)
    (cells / "sky130" / "kontrip_sensor.spice").write_text("* sentinel\n")
    before = snapshot(cells)
    assert size(cells, *options, request=edited_request(start, line)) == 1
    assert snapshot(cells) == before


def test_kit_without_a_rule_exits_1(tmp_path, edited_kits):
    kits = edited_kits("diffusion_um =", "")
    assert size(tmp_path / "cells", kits=kits) == 1
    assert not (tmp_path / "cells").exists()
