"""ngspice runs of the tool: corner headers, one run folder and one thread a run, results cached by deck."""

import hashlib
import json
import math
import os
import re
import shutil
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import jinja2
from spicelib.simulators.ngspice_simulator import NGspiceSimulator

from .kits import KitError

VALUE = re.compile(r"^(\w+)\s*=\s*(\S+)")
SPICE_INIT = "set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck\n"
CACHE = Path(__file__).resolve().parents[1] / "build" / "cache" / "spice"
# the folder of a failed run is moved here, so that its deck and log can be read and run again
FAILED = Path(__file__).resolve().parents[1] / "build" / "failed"
# what ngspice prints when it gives up; warnings and notes are left out
FAILURE = re.compile(r"\b(error|fatal|could not|aborted|too small|singular|no convergence|unknown)\b", re.IGNORECASE)
# a tool run is short; this bounds a hung ngspice, it is never a figure
TIMEOUT_S = 900


class SpiceError(KitError):
    pass


def corner_header(kit, corner, passive=None):
    """Model and option lines of one corner, with the kit's passive pairing unless PASSIVE is given."""
    if "PDK_ROOT" not in os.environ:
        raise SpiceError("PDK_ROOT is not set")
    process = kit.process(corner)
    environment = jinja2.Environment(undefined=jinja2.StrictUndefined, trim_blocks=True, lstrip_blocks=True,
                                     keep_trailing_newline=True)
    try:
        return environment.from_string(kit.corner_deck.read_text()).render(
            pdk_root=os.environ["PDK_ROOT"], process=process, passive=passive or kit.passive[process],
            temperature=f"{kit.temperature(corner):g}")
    except (jinja2.TemplateError, KeyError) as error:
        raise SpiceError(f"{kit.corner_deck}: {error}") from None


def parse(log, names, where, finite=True):
    """The named values a run printed as 'name = value'; each must be there, and finite unless FINITE is false."""
    found = {}
    for line in log.splitlines():
        match = VALUE.match(line.strip())
        if match and match[1] in names:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise SpiceError(f"{where}: '{line.strip()}' is not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise SpiceError(f"{where}: ngspice printed no {', '.join(missing)}")
    if finite and not all(math.isfinite(value) for value in found.values()):
        raise SpiceError(f"{where}: a value is not finite")
    return found


def failure_line(text):
    """ngspice's own words on why it stopped: the first error line, with the reason where that line only points at
    the netlist line below it, else the last line it printed."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    for index, line in enumerate(lines):
        if FAILURE.search(line) and not re.match(r"(Warning|Note)\b", line, re.IGNORECASE):
            if line.endswith(":"):
                reason = next((later for later in lines[index + 1:index + 4]
                               if FAILURE.search(later) and not later.endswith(":")), None)
                if reason:
                    return f"{line} {reason}"
            return line
    return lines[-1] if lines else "no output"


def keep(folder, where, failed):
    """Move a failed run's folder under FAILED, named after WHERE; the new path."""
    slug = re.sub(r"[^\w.-]+", "_", where).strip("_") or "run"
    failed = Path(failed)
    failed.mkdir(parents=True, exist_ok=True)
    target = Path(tempfile.mkdtemp(dir=failed, prefix=f"{slug}-"))
    shutil.rmtree(target)
    shutil.move(str(folder), target)
    return target


def execute(deck, where, scratch, failed=None):
    """One ngspice run in a folder of its own: the folder and everything ngspice printed.

    A failed run names its deck by the title line, quotes ngspice's own error and keeps its folder under FAILED.
    """
    folder = Path(tempfile.mkdtemp(dir=scratch, prefix="run-"))
    (folder / ".spiceinit").write_text(SPICE_INIT)
    netlist = folder / "deck.sp"
    netlist.write_text(deck)
    stdout = folder / "deck.stdout"
    with open(stdout, "w") as stream:
        code = NGspiceSimulator.run(netlist, ["-b"], timeout=TIMEOUT_S, stdout=stream, stderr=stream, cwd=folder)
    # spicelib sends ngspice's own output to a .log beside the netlist
    text = stdout.read_text() + "".join(path.read_text() for path in folder.glob("deck*.log"))
    errors = [line for line in text.splitlines() if re.match(r"\s*(Error|ERROR)\b", line)]
    if code != 0 or errors:
        title = deck.split("\n", 1)[0].lstrip("* ").strip() or "untitled deck"
        said = failure_line(text[text.index(errors[0]):] if errors else text)
        status = f"ngspice exited with {code}" if code != 0 else "ngspice reported an error"
        kept = keep(folder, where, failed or FAILED)
        raise SpiceError(f"{where}: {status} on the deck '{title}': {said} (deck and log kept in {kept})")
    return folder, text


def run_one(deck, names, where, scratch):
    return parse(execute(deck, where, scratch)[1], names, where)


def run_files(jobs, workers=2):
    """Texts of the files each job's run writes: JOBS maps a key to (deck, file names); never cached."""
    def one(key, deck, files, scratch):
        folder, _ = execute(deck, key, scratch)
        missing = [name for name in files if not (folder / name).is_file()]
        if missing:
            raise SpiceError(f"{key}: ngspice wrote no {', '.join(missing)}")
        return {name: (folder / name).read_text() for name in files}

    with tempfile.TemporaryDirectory(prefix="kontrip-spice-") as scratch:
        with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
            futures = {key: pool.submit(one, key, deck, files, scratch) for key, (deck, files) in jobs.items()}
            return {key: future.result() for key, future in futures.items()}


def run_texts(jobs, workers=2):
    """All that each deck of JOBS (a dict of key to deck) printed; never cached."""
    with tempfile.TemporaryDirectory(prefix="kontrip-spice-") as scratch:
        with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
            futures = {key: pool.submit(execute, deck, key, scratch) for key, deck in jobs.items()}
            return {key: future.result()[1] for key, future in futures.items()}


def cache_path(deck, cache=CACHE):
    return Path(cache) / f"{hashlib.sha256(deck.encode()).hexdigest()}.json"


def store(path, result):
    """Write RESULT as JSON to PATH atomically, so a killed run leaves no half file."""
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, name = tempfile.mkstemp(dir=path.parent, prefix=".run-")
    with os.fdopen(handle, "w") as stream:
        json.dump(result, stream)
    os.replace(name, path)


def cached(deck, compute, cache=CACHE):
    """COMPUTE() for DECK, or what it gave the last time this deck ran; a JSON-able result."""
    path = cache_path(deck, cache)
    if path.is_file():
        try:
            return json.loads(path.read_text())
        except ValueError:
            pass
    result = compute()
    store(path, result)
    return result


def run_all(jobs, workers=2, cache=CACHE):
    """Results of JOBS, a dict of key to (deck, names); decks already run are read from the cache."""
    results, pending = {}, {}
    for key, (deck, names) in jobs.items():
        path = cache_path(deck, cache) if cache else None
        if path and path.is_file():
            try:
                value = json.loads(path.read_text())
                if set(value) == set(names):
                    results[key] = value
                    continue
            except ValueError:
                pass
        pending[key] = (deck, names, path)
    if pending:
        with tempfile.TemporaryDirectory(prefix="kontrip-spice-") as scratch:
            with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
                futures = {key: pool.submit(run_one, deck, names, key, scratch)
                           for key, (deck, names, _) in pending.items()}
                for key, future in futures.items():
                    results[key] = future.result()
        for key, (_, _, path) in pending.items():
            if path:
                store(path, results[key])
    return results
