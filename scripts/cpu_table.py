"""Table of the CPU time that each bench printed, by corner, from signoff's run folders.

Usage: python3 scripts/cpu_table.py build/signoff/ishvane [build/signoff/integrator1 ...]

Every bench prints cpu_s (and the reset test reset_test_cpu_s): a deck from
its control section, a command bench for itself and the simulators it waited
for. Only each run's own log is read (run.log of a deck, command.log of a
command), so the block benches inside a command are not counted twice. A run
folder whose log holds no CPU figure is listed as missing. The time of
signoff itself (netlisting, extraction, DRC and LVS), of the build and of
pytest is not in the table.
"""
import re
import sys
from collections import defaultdict
from pathlib import Path

FIGURE = re.compile(r"^(?:reset_test_)?cpu_s = ([0-9.]+)\s*$", re.M)
LOGS = ("run.log", "command.log")
SAMPLE = re.compile(r"_sample_\d+$")


def runs(spec):
    """(bench, corner, folder) of every run folder under a spec folder."""
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for folder in sorted(path for path in bench.iterdir() if path.is_dir()):
            yield bench.name, SAMPLE.sub("", folder.name), folder


def seconds(folder):
    for name in LOGS:
        log = folder / name
        if log.is_file():
            return sum(float(value) for value in FIGURE.findall(log.read_text(errors="replace"))) or None
    return None


def collect(root):
    """{(row label, corner): [seconds, runs]} and the folders that printed no CPU figure."""
    table = defaultdict(lambda: [0.0, 0])
    missing = []
    places = [(f"{root.name} {'{}'}", root / "spec")]
    faults = root / "faults"
    if faults.is_dir():
        places += [(f"{root.name} fault {fault.name}: {'{}'}", fault / "run" / "spec")
                   for fault in sorted(faults.iterdir()) if (fault / "run" / "spec").is_dir()]
    for label, spec in places:
        if not spec.is_dir():
            continue
        for bench, corner, folder in runs(spec):
            if not any((folder / name).is_file() for name in LOGS):
                continue
            value = seconds(folder)
            if value is None:
                missing.append(folder)
                continue
            cell = table[(label.format(bench), corner)]
            cell[0] += value
            cell[1] += 1
    return table, missing


def main(arguments):
    if not arguments:
        print(__doc__, file=sys.stderr)
        return 2
    table, missing = {}, []
    for argument in arguments:
        root = Path(argument)
        if not (root / "spec").is_dir():
            print(f"cpu table: {root / 'spec'} does not exist", file=sys.stderr)
            return 1
        found, lost = collect(root)
        table.update(found)
        missing += lost

    corners = sorted({corner for _, corner in table}, key=lambda name: (name != "tt", name))
    labels = sorted({label for label, _ in table})
    print("| Bench | " + " | ".join(corners) + " | Sum |")
    print("|---|" + "---:|" * (len(corners) + 1))
    total = 0.0
    for label in labels:
        cells, row = [], 0.0
        for corner in corners:
            if (label, corner) in table:
                value, count = table[(label, corner)]
                row += value
                cells.append(f"{value:.0f}" + (f" ({count} runs)" if count > 1 else ""))
            else:
                cells.append("")
        total += row
        print(f"| {label} | " + " | ".join(cells) + f" | {row:.0f} |")
    print(f"\nCPU time printed by the benches: {total:.0f} s ({total / 60:.1f} CPU-minutes)")
    for folder in missing:
        print(f"cpu table: no CPU figure in {folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
