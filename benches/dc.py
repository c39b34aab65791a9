import os
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import dc_post  # noqa: E402

FAILURE = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|interrupted due to error|"
                     r"Timestep too small|no such command|Unable to open|could not find")


class BenchError(Exception):
    pass


def deck(bench, header, netlist):
    """BENCH's deck with the run's models, options and cells in place of its own."""
    title, body = bench.read_text().split("\n", 1)
    return "\n".join([title, f".include {header}", f".include {netlist}", body])


def run(folder, text):
    """One ngspice run of TEXT in FOLDER; its log, or BenchError with ngspice's own line."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    with open(folder / "run.log", "w") as log:
        code = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT).returncode
    said = (folder / "run.log").read_text()
    lines = [line.strip() for line in said.splitlines() if line.strip()]
    failed = [index for index, line in enumerate(lines) if FAILURE.search(line)]
    if code != 0 or failed:
        reason = f"exit status {code}"
        if failed:
            # an error that points at a netlist line gives its reason after that line
            first = failed[0]
            later = [lines[index] for index in failed[1:] if index <= first + 3]
            reason = lines[first] + (f" {later[0]}" if lines[first].endswith(":") and later else "")
        raise BenchError(f"{folder / 'run.sp'}: ngspice: {reason}")
    return said


def figures(folder, header, netlist):
    """The passes in FOLDER, the holds that prove each jump they found, and the figures of all."""
    folder = Path(folder)
    run(folder, deck(HERE / "dc.sp", header, netlist))
    for sense in ("fall", "rise"):
        raw = folder / dc_post.PASS.format(sense=sense)
        # the passes run only where the coarse passes found both jumps, which dc_post checks
        if not raw.is_file():
            continue
        names, rows = dc_post.read_raw(raw)
        index = dc_post.jump_index(sense, rows)
        if index is None:
            continue
        jump = rows[index + 1]["v(vstore)"]

        # each rejected point sends the next hold a step back along the pass
        for back in range(min(dc_post.BACK_STEPS, index) + 1):
            point = rows[index - back]
            hold = folder / dc_post.HOLD.format(sense=sense, back=back)
            hold.mkdir(parents=True, exist_ok=True)
            (hold / dc_post.HOLD_SOURCE).write_text(dc_post.hold_source(sense, point, jump, names))
            run(hold, deck(HERE / "dc_hold.sp", header, netlist))
            held = dc_post.read_sweep(hold / dc_post.HOLD_FILE, dc_post.HOLD_COLUMNS, least=1)
            if dc_post.prove(sense, point, held) not in dc_post.REJECTED:
                break
    return dc_post.figures(folder)


def command(name, figures):
    """Exit code of the command bench NAME, which prints the figures that FIGURES(folder, header, netlist) gives."""
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = (Path(os.environ[variable]).resolve() for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    except KeyError as missing:
        print(f"{name}: {missing} is not set; signoff runs this bench", file=sys.stderr)
        return 2
    try:
        result = figures(folder, header, netlist)
    except (BenchError, dc_post.SweepError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for figure, value in result.items():
        print(f"{figure} = {value:.7g}")
    return 0


def main():
    return command("dc", figures)


if __name__ == "__main__":
    sys.exit(main())
