import difflib
import json
import subprocess
from pathlib import Path

from .kits import KitError

# The tables' fits follow the host's CPU and maths libraries in their last bits, so the sizing report's numbers are
# held to a relative tolerance. Netlists and bench parameters are rounded by the templates and compared exactly.
RELATIVE = 1e-6
# One attofarad, attoampere or square nanovolt, under every figure of the report that carries meaning
FLOOR = 1e-18


class ChangedError(KitError):
    pass


def number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def report_differences(committed, written, where=""):
    """Keys of the written report that differ from the committed one, as (failures, moves within the tolerance)."""
    failures, moves = [], []
    if isinstance(committed, dict) and isinstance(written, dict):
        for key in committed:
            if key not in written:
                failures.append(f"{where}/{key}: missing from the written report")
                continue
            more_failures, more_moves = report_differences(committed[key], written[key], f"{where}/{key}")
            failures += more_failures
            moves += more_moves
        failures += [f"{where}/{key}: added in the written report" for key in written if key not in committed]
    elif isinstance(committed, list) and isinstance(written, list):
        if len(committed) != len(written):
            failures.append(f"{where}: {len(committed)} items committed, {len(written)} written")
        for index, (old, new) in enumerate(zip(committed, written)):
            more_failures, more_moves = report_differences(old, new, f"{where}[{index}]")
            failures += more_failures
            moves += more_moves
    elif number(committed) and number(written):
        distance = abs(committed - written)
        if distance:
            scale = max(abs(committed), abs(written))
            line = f"{where}: {committed!r} committed, {written!r} written, {distance / scale:.2g} relative"
            if distance <= max(RELATIVE * scale, FLOOR):
                moves.append(line)
            else:
                failures.append(f"{line}, over {RELATIVE:g} and {FLOOR:g} absolute")
    elif type(committed) is not type(written) or committed != written:
        failures.append(f"{where}: {committed!r} committed, {written!r} written")
    return failures, moves


def text_differences(committed, written):
    """Lines of the written file that differ from the committed one, by line number in each."""
    old, new = committed.splitlines(), written.splitlines()
    failures = []
    for tag, old_start, old_end, new_start, new_end in difflib.SequenceMatcher(None, old, new,
                                                                              autojunk=False).get_opcodes():
        if tag == "equal":
            continue
        for index in range(old_start, old_end):
            failures.append(f"line {index + 1} committed: {old[index]!r}")
        for index in range(new_start, new_end):
            failures.append(f"line {index + 1} written: {new[index]!r}")
    if not failures and committed != written:
        failures.append("line ends differ")
    return failures


def reject_constant(name):
    raise ValueError(f"{name} is no JSON number")


def read_report(data, side):
    try:
        return json.loads(data.decode(), parse_constant=reject_constant)
    except (UnicodeDecodeError, ValueError) as error:
        raise ChangedError(f"the {side} report is garbled: {error}") from None


def file_differences(name, committed, written):
    """(failures, moves) of one file from its committed and written bytes, None where the file is missing."""
    if committed is None:
        return [f"{name}: written, but not committed"], []
    if written is None:
        return [f"{name}: committed, but not written"], []
    if committed == written:
        return [], []
    try:
        if Path(name).suffix == ".json":
            failures, moves = report_differences(read_report(committed, "committed"), read_report(written, "written"))
        else:
            failures, moves = text_differences(committed.decode(), written.decode()), []
    except UnicodeDecodeError as error:
        return [f"{name}: not text: {error}"], []
    except ChangedError as error:
        return [f"{name}: {error}"], []
    return [f"{name}: {line.lstrip('/')}" for line in failures], [f"{name}: {line.lstrip('/')}" for line in moves]


def git(*words, cwd):
    try:
        result = subprocess.run(["git", *words], cwd=cwd, capture_output=True, check=True)
    except FileNotFoundError:
        raise ChangedError("git is not installed, so the committed cells cannot be read") from None
    except subprocess.CalledProcessError as error:
        said = error.stderr.decode(errors="replace").strip()
        raise ChangedError(f"git {' '.join(words)}: {said}") from None
    return result.stdout


def check(folder, out):
    """Compare every file under FOLDER with its copy in git's index, and raise ChangedError on a difference."""
    folder = Path(folder)
    if not folder.is_dir():
        raise ChangedError(f"no folder {folder}")
    top = Path(git("rev-parse", "--show-toplevel", cwd=folder).decode().strip())
    tracked = [name for name in git("ls-files", "-z", "--", ".", cwd=folder).decode().split("\0") if name]
    if not tracked:
        raise ChangedError(f"git holds no committed file under {folder}")
    added = [name for name in git("ls-files", "-z", "--others", "--exclude-standard", "--", ".",
                                  cwd=folder).decode().split("\0") if name]
    failures, moves = [], []
    prefix = folder.resolve().relative_to(top.resolve())
    for name in sorted(tracked + added):
        path = folder / name
        written = path.read_bytes() if path.is_file() else None
        committed = None if name in added else git("show", f":{(prefix / name).as_posix()}", cwd=top)
        more_failures, more_moves = file_differences(str(path), committed, written)
        failures += more_failures
        moves += more_moves
    for line in moves:
        out.write(f"moved within the tolerance: {line}\n")
    for line in failures:
        out.write(f"changed: {line}\n")
    files = len(tracked) + len(added)
    if failures:
        count = f"{len(failures)} difference" + ("s" if len(failures) > 1 else "")
        raise ChangedError(f"{folder} is not as committed: {count} in its {files} files")
    out.write(f"{folder}: the {files} files are as committed, {len(moves)} numbers moved within {RELATIVE:g} "
              f"relative or {FLOOR:g} absolute\n")
