from pathlib import Path

import pytest

from kontrip import cli

ROOT = Path(__file__).resolve().parent.parent
REQUEST = ROOT / "designs" / "sensor_3v0.toml"


def size(cells, *options, request=REQUEST, kits=ROOT / "kits"):
    return cli.main(["size", str(request), "--kits", str(kits), "--cells", str(cells), *options])


def snapshot(folder):
    return {path.relative_to(folder): path.read_bytes() for path in sorted(folder.rglob("*")) if path.is_file()}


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


@pytest.mark.parametrize("target, said", [
    ("2.5", "a target of 2.5 V with the tap at 4/8: M_div unit: W = 0.37 um"),
    ("3.3", "the first inverter has no threshold inside the tables at VSTORE = 3.3 V"),
])
def test_unsized_target_is_refused_with_its_reason(tmp_path, edited_request, capsys, target, said):
    cells = tmp_path / "cells"
    assert size(cells, "--kit", "sky130", request=edited_request("target_v =", f"target_v = {target}")) == 1
    assert said in capsys.readouterr().err
    assert not cells.exists()
