import importlib.util
import json
import math
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
REQUEST = ROOT / "designs" / "sensor_3v0.toml"
KIT = ROOT / "kits" / "sky130.toml"

# Import kontrip from this work tree even when pytest starts elsewhere
sys.path.insert(0, str(ROOT))

from kontrip import kits, sizing, tables  # noqa: E402


def bench_module(name):
    """A post script of benches/ loaded as a module."""
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# POST SCRIPTS

def passes(row, value):
    """Whether VALUE meets a specification row's bounds."""
    return row.get("min", -math.inf) <= value <= row.get("max", math.inf)


def run_post(module, folder, capsys):
    """A post script's exit code, its printed figures by name and its error output."""
    code = module.main(["post.py", str(folder)])
    out, err = capsys.readouterr()
    return code, {name: float(value) for name, value in (line.split(" = ") for line in out.splitlines())}, err


# WRDATA EDITS

def with_word(text, line, column, word):
    lines = text.splitlines()
    words = lines[line].split()
    words[column] = word
    lines[line] = " ".join(words)
    return "\n".join(lines) + "\n"


def without_column(text, column):
    rows = [line.split() for line in text.splitlines()]
    return "\n".join(" ".join(words[:column] + words[column + 1:]) for words in rows) + "\n"


def without_last_value(text):
    lines = text.splitlines()
    lines[-1] = " ".join(lines[-1].split()[:-1])
    return "\n".join(lines) + "\n"


def edited_copy(source, target, start, line):
    """Copy SOURCE to TARGET with the first line that begins with START replaced by LINE."""
    lines = source.read_text().splitlines(keepends=True)
    index = next(i for i, text in enumerate(lines) if text.startswith(start))
    lines[index] = line + "\n" if line else ""
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("".join(lines))
    return target


@pytest.fixture
def edited_request(tmp_path):
    """The real request with one line replaced, as a path under tmp_path."""
    return lambda start, line: edited_copy(REQUEST, tmp_path / "requests" / "sensor_3v0.toml", start, line)


@pytest.fixture
def edited_kits(tmp_path):
    """A kit folder under tmp_path holding the real kit with one line replaced, beside the kit's decks."""
    def edit(start, line):
        # the decks come along, since the loader refuses a kit without its sweep deck or corner header
        shutil.copytree(KIT.parent, tmp_path / "kits", dirs_exist_ok=True)
        edited_copy(KIT, tmp_path / "kits" / "sky130.toml", start, line)
        return tmp_path / "kits"
    return edit


@pytest.fixture(scope="session")
def kit():
    return kits.load("sky130", ROOT / "kits")


@pytest.fixture(scope="session")
def design():
    return sizing.load_request(REQUEST)


@pytest.fixture(scope="session")
def device_tables(kit):
    """The kit's device tables, swept on the first use and read from build/tables after that."""
    return tables.load(kit, workers=2)


def committed_report(name):
    """The committed sizing report. make test sizes each kit once and checks that it writes these cells."""
    return json.loads((ROOT / "cells" / name / "kontrip_sensor.json").read_text())


@pytest.fixture(scope="session")
def report():
    return committed_report("sky130")


@pytest.fixture(scope="session")
def sg13g2_kit():
    return kits.load("sg13g2", ROOT / "kits")


@pytest.fixture(scope="session")
def sg13g2_report():
    return committed_report("sg13g2")
