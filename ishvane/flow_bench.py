import argparse
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import numpy as np

from ishvane import cpu, difference
from ishvane.timing import PERIOD, RESET_CLOCKS, SAMPLE_INSTANT, SINE_CLOCKS

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow/config.mk"
LINT_WAIVERS = ROOT / "flow/lint.vlt"
RTL = ROOT / "rtl/ishvane_logic.sv"
DESIGN = "ishvane_logic"
PLATFORM = "sky130hd"
CORNERS = ("slow", "fast")
TIMEOUT_SECONDS = 900

# the sine bench's input, in units of VR
SINE_PEAK = 10 ** (-1 / 20)
SINE_HZ = 250e3
GUARD_THRESHOLD = 0.9

VIOLATION_COUNTS = ("max slew", "max fanout", "max cap")


class FlowError(Exception):
    pass


def sine_activity():
    """Transitions per period of each comparator output over the sine run, from the difference equations."""
    clocks = RESET_CLOCKS + SINE_CLOCKS
    instants = np.arange(clocks) * PERIOD + SAMPLE_INSTANT
    x = SINE_PEAK * np.sin(2 * np.pi * SINE_HZ * instants)
    _, a1, a2 = difference.run(x)
    return comparator_activity(x, a1, a2)


def comparator_activity(x, a1, a2):
    """The chopped comparators' and the guards' output bits from the held values, and their toggle rates.

    Chop is -1 in the first clock and alternates; the a2 comparator and the a2
    guards read the residue held from the clock before. The guards are not chopped.
    """
    clocks = len(x)
    if clocks < 2 or not len(a1) == len(a2) == clocks:
        raise FlowError("the sine run needs equal traces of at least two clocks")
    chop = np.where(np.arange(clocks) % 2 == 0, -1, 1)
    a2_read = np.concatenate(([0.0], a2[:-1]))
    bits = {"cx": chop * x > 0, "ca1": chop * a1 > 0, "ca2": chop * a2_read > 0,
            "g1p": a1 > GUARD_THRESHOLD, "g1n": a1 < -GUARD_THRESHOLD,
            "g2p": a2_read > GUARD_THRESHOLD, "g2n": a2_read < -GUARD_THRESHOLD}
    return {name: float(np.count_nonzero(np.diff(value.astype(int)))) / (clocks - 1) for name, value in bits.items()}


def run(command, log, cwd=None, environment=None):
    try:
        with open(log, "w") as stream:
            status = subprocess.run(command, cwd=cwd, env=environment, stdout=stream,
                                    stderr=subprocess.STDOUT, timeout=TIMEOUT_SECONDS)
    except FileNotFoundError as error:
        raise FlowError(f"{command[0]} is not installed: {error}") from error
    except subprocess.TimeoutExpired as error:
        raise FlowError(f"{' '.join(command[:3])} ran longer than {TIMEOUT_SECONDS} s; see {log}") from error
    if status.returncode != 0:
        raise FlowError(f"{' '.join(command[:3])} exited with {status.returncode}; see {log}")


def lint(folder):
    run(["verilator", "--lint-only", "-Wall", str(LINT_WAIVERS), str(RTL), "--top-module", DESIGN],
        folder / "lint.log")


def flow(folder, activity):
    home = os.environ.get("FLOW_HOME")
    if not home or not Path(home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at OpenROAD-flow-scripts")
    environment = dict(os.environ)
    environment["ISHVANE_ROOT"] = str(ROOT)
    # rst_n stays high through a sine run
    rates = dict(activity, rst_n=0.0)
    environment["ISHVANE_ACTIVITY"] = " ".join(f"{name} {value:.4f}" for name, value in rates.items())
    make = ["make", "-C", home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={folder}"]
    run(make, folder / "flow.log", environment=environment)
    run(make + ["drc"], folder / "drc.log", environment=environment)


def read(path):
    if not path.is_file():
        raise FlowError(f"report missing: {path}")
    return path.read_text(errors="replace")


def route_violations(report, log):
    """Violations left by the detailed router: its report's entries, checked against its log's last count."""
    count = 0
    for line in report.splitlines():
        if line.startswith("violation type:"):
            count += 1
        elif not (line.startswith("\tsrcs:") or line.startswith("\tbbox = ") or not line.strip()):
            raise FlowError(f"routing DRC report: unexpected line: {line}")
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not counts:
        raise FlowError("routing log: no final violation count")
    if int(counts[-1]) != count:
        raise FlowError(f"routing DRC report lists {count} violations, the log {counts[-1]}")
    return count


def antenna_violations(report, log):
    """Nets that break the antenna rule after routing, from the last check in the routing log."""
    nets = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", log)
    if not nets:
        raise FlowError("routing log: no antenna check")
    count = int(nets[-1])
    if count == 0 and report.strip():
        raise FlowError("antenna report is not empty, but the log counts no violation")
    return count


def klayout_violations(text):
    """Items in KLayout's DRC database of the final GDS."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FlowError(f"KLayout DRC database: {error}") from error
    items = root.find("items")
    if root.tag != "report-database" or items is None or root.find("categories") is None:
        raise FlowError("KLayout DRC database: no items section")
    return sum(1 for item in items if item.tag == "item")


POWER_ROW = re.compile(r"^(Sequential|Combinational|Clock|Macro|Pad|Total)(\s+[-+0-9.eE]+){4}\s+[-0-9.]+%$")
POWER_SHARE = re.compile(r"^(\s*[-0-9.]+%){3}$")
POWER_HEADER = ("Group Internal Switching Leakage Total", "Power Power Power Power (Watts)")


def final_report(text):
    """Worst slack of each corner and delay, electrical violations and total power of each corner."""
    slack = {}
    counts = {}
    power = {}
    section = None
    ended = False
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or set(stripped) == {"-"}:
            continue
        if ended:
            raise FlowError(f"final report: line after its end: {stripped}")
        match = re.match(r"^slack (\w+) (max|min) (-?\d+\.\d+) \S+$", stripped)
        if match:
            slack[(match.group(1), match.group(2))] = float(match.group(3))
            continue
        match = re.match(r"^(max slew|max fanout|max cap) violation count (\d+)$", stripped)
        if match:
            counts[match.group(1)] = int(match.group(2))
            continue
        match = re.match(r"^power (\w+)$", stripped)
        if match:
            section = match.group(1)
            continue
        if stripped == "end of report":
            ended = True
            continue
        if section and " ".join(stripped.split()) in POWER_HEADER:
            continue
        match = POWER_ROW.match(stripped)
        if section and match:
            if match.group(1) == "Total":
                if section in power:
                    raise FlowError(f"final report: two power totals at corner {section}")
                power[section] = float(stripped.split()[4])
            continue
        if section and POWER_SHARE.match(stripped):
            continue
        raise FlowError(f"final report: unexpected line: {stripped}")
    if not ended:
        raise FlowError("final report: no end line")
    missing = [f"slack {corner} {delay}" for corner in CORNERS for delay in ("max", "min") if (corner, delay) not in slack]
    missing += [f"{name} violation count" for name in VIOLATION_COUNTS if name not in counts]
    missing += [f"power {corner}" for corner in CORNERS if corner not in power]
    if missing:
        raise FlowError(f"final report: missing {', '.join(missing)}")
    return slack, counts, power


def worst(slack, power):
    """Least setup and hold slack over the corners, and the highest power."""
    setup = min(slack[(corner, "max")] for corner in CORNERS)
    hold = min(slack[(corner, "min")] for corner in CORNERS)
    return setup, hold, max(power[corner] for corner in CORNERS)


def figures(folder):
    reports = folder / "reports" / PLATFORM / DESIGN / "base"
    logs = folder / "logs" / PLATFORM / DESIGN / "base"
    route_log = read(logs / "5_2_route.log")
    route = route_violations(read(reports / "5_route_drc.rpt"), route_log)
    antenna = antenna_violations(read(reports / "drt_antennas.log"), route_log)
    klayout = klayout_violations(read(reports / "6_drc.lyrdb"))
    slack, counts, power = final_report(read(reports / "ishvane_final.rpt"))
    setup, hold, highest = worst(slack, power)
    return {
        "route_drc": route,
        "antenna": antenna,
        "klayout_drc": klayout,
        "electrical": sum(counts.values()),
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "power_uw": highest * 1e6,
        "slack": slack,
        "power": power,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ishvane.flow_bench")
    parser.parse_args(argv)

    folder = (Path(os.environ.get("SIGNOFF_DIR", ROOT / "build")) / "flow").resolve()
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    try:
        activity = sine_activity()
        lint(folder)
        flow(folder, activity)
        found = figures(folder)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    rates = ", ".join(f"{name} {value:.3f}" for name, value in activity.items())
    print(f"flow: sine-run activity in transitions per period: {rates}", file=sys.stderr)
    for (corner, delay), value in sorted(found["slack"].items()):
        print(f"flow: {corner} {'setup' if delay == 'max' else 'hold'} slack {value:.4f} ns", file=sys.stderr)
    for corner, value in found["power"].items():
        print(f"flow: {corner} power {value * 1e6:.2f} uW", file=sys.stderr)
    violations = found["route_drc"] + found["antenna"] + found["klayout_drc"] + found["electrical"]
    print(f"violations = {violations}")
    print(f"route_drc = {found['route_drc']}")
    print(f"antenna_nets = {found['antenna']}")
    print(f"klayout_drc = {found['klayout_drc']}")
    print(f"electrical = {found['electrical']}")
    print(f"setup_slack_ns = {found['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {found['hold_slack_ns']:.4f}")
    print(f"power_uw = {found['power_uw']:.2f}")
    print(f"cpu_s = {cpu.used_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
