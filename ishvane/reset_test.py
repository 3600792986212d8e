import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from ishvane import cpu

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl/ishvane_logic.sv", ROOT / "benches/logic_reset.sv"]
TOP = "logic_reset"

SEED = 1
CLOCKS = 400
TIMEOUT_SECONDS = 300

END_MARKER = "reset test: end"
FIGURE = re.compile(r"^(checks|unknown) = (\d+)$")
NOTE = re.compile(r"^reset test: ")
FINISH = re.compile(r"^\S+:\d+: \$finish called at \d+ \(1ps\)$")


class ResetTestError(Exception):
    pass


def run(command, folder):
    try:
        status = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_SECONDS)
    except FileNotFoundError as error:
        raise ResetTestError(f"{command[0]} is not installed: {error}") from error
    except subprocess.TimeoutExpired as error:
        raise ResetTestError(f"{command[0]} ran longer than {TIMEOUT_SECONDS} s") from error
    if status.returncode != 0:
        raise ResetTestError(f"{command[0]} exited with {status.returncode}: {status.stderr.strip() or status.stdout.strip()}")
    return status.stdout


def parse(text):
    """Checks and unknown outputs from the testbench's log; every line must be known."""
    figures = {}
    ended = False
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        match = FIGURE.match(line)
        if match:
            if ended or match.group(1) in figures:
                raise ResetTestError(f"figure out of place: {line}")
            figures[match.group(1)] = int(match.group(2))
        elif line == END_MARKER:
            ended = True
        elif NOTE.match(line) or (ended and FINISH.match(line)):
            continue
        else:
            raise ResetTestError(f"unexpected line: {line}")
    if not ended:
        raise ResetTestError("the testbench's end marker is missing")
    if set(figures) != {"checks", "unknown"}:
        raise ResetTestError(f"figures missing: {sorted({'checks', 'unknown'} - set(figures))}")
    if figures["checks"] == 0:
        raise ResetTestError("the testbench checked nothing")
    return figures


def main(argv=None):
    # the shell may run this in its own process after the logic bench, whose time it then holds
    start = cpu.used_seconds()
    parser = argparse.ArgumentParser(prog="python3 -m ishvane.reset_test")
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--clocks", type=int, default=CLOCKS)
    arguments = parser.parse_args(argv)

    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build")) / "reset_test"
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / "logic_reset.vvp"
    program.unlink(missing_ok=True)

    try:
        run(["iverilog", "-g2012", "-s", TOP, f"-P{TOP}.SEED={arguments.seed}",
             f"-P{TOP}.CLOCKS={arguments.clocks}", "-o", str(program)] + [str(path) for path in SOURCES], folder)
        output = run(["vvp", "-n", str(program)], folder)
        (folder / "logic_reset.log").write_text(output)
        figures = parse(output)
    except ResetTestError as error:
        print(f"reset test: {error}", file=sys.stderr)
        return 1

    for line in output.splitlines():
        if NOTE.match(line.strip()):
            print(line.strip(), file=sys.stderr)
    print(f"unknown_outputs = {figures['unknown']}")
    print(f"reset_checks = {figures['checks']}")
    print(f"reset_test_cpu_s = {cpu.used_seconds() - start:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
