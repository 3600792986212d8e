import os
import re
import sys
from pathlib import Path

from ishvane import cpu
from ishvane.blocks import ROOT, BlockError, bench_body, figures, includes, run_deck

CORE = "integrator1_core"
OPEN = "integrator1_open"
GATES = {"sump": "sump_gate", "sumn": "sumn_gate"}
# the OTA's labelled nets as they come out of the flat extraction, in the order of the open
# view's last ports; each summing node's input device has its drain on the fold node beside it
FOLDS = {"sump": "n_xota_foldp", "sumn": "n_xota_foldn"}
CONTROL = "n_xota_vctrl"
MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
FIGURES = ("pm_deg", "cm_pm_deg", "tau_integrate_ota1_ns", "tau_integrate_ota2_ns")


def open_loop(text):
    """The netlist with integrator1_core replaced by integrator1_open, whose input pair has its
    gates on sump_gate and sumn_gate, with both summing nodes, both gates, the fold nodes and
    vctrl as ports after integrator1_core's own."""
    lines = text.splitlines()
    start = next((index for index, line in enumerate(lines)
                  if line.split()[:2] == [".subckt", CORE]), None)
    if start is None:
        raise BlockError(f"the netlist has no .subckt {CORE}")
    if start + 1 < len(lines) and lines[start + 1].startswith("+"):
        raise BlockError(f"the .subckt line of {CORE} continues on the next line")
    end = next((index for index in range(start, len(lines)) if lines[index].split()[:1] == [".ends"]), None)
    if end is None:
        raise BlockError(f".subckt {CORE} has no .ends")

    body = lines[start + 1:end]
    nets = {word for line in body for word in line.split()[1:]}
    missing = [net for net in (*GATES, *FOLDS.values(), CONTROL) if net not in nets]
    if missing:
        raise BlockError(f"{CORE} has no net {', '.join(missing)}")

    moved = {net: 0 for net in GATES}
    for index, line in enumerate(body):
        words = line.split()
        if len(words) < 6 or not words[0].lower().startswith("x") or not MOS.match(words[5]):
            continue
        drain, gate, source = words[1:4]
        if gate not in GATES:
            continue
        if FOLDS[gate] not in (drain, source):
            raise BlockError(f"a gate on {gate} whose device does not reach {FOLDS[gate]}: {line}")
        words[2] = GATES[gate]
        body[index] = " ".join(words)
        moved[gate] += 1
    if not all(moved.values()) or len(set(moved.values())) != 1:
        raise BlockError(f"the input pair of {CORE} was not found: gates moved {moved}")

    ports = lines[start].split()[2:] + [*GATES, *GATES.values(), *FOLDS.values(), CONTROL]
    opened = [f".subckt {OPEN} {' '.join(ports)}", *body]
    return "\n".join(lines[:start] + opened + lines[end:]) + "\n"


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as error:
        print(f"ota_loop: {error.args[0]} is not set; run this through signoff", file=sys.stderr)
        return 1

    try:
        opened = folder / "cells_open.spice"
        opened.write_text(open_loop(netlist.read_text()))
        text = (f"Ishvane OTA loop gain in the integrate and hold configurations\n"
                f"{includes(header, opened)}\n{bench_body(ROOT / 'benches/ota_loop.sp')}")
        log = run_deck(folder, "ota_loop", text)
        found = figures(log, FIGURES)
    except (OSError, BlockError) as error:
        print(f"ota_loop: {error}", file=sys.stderr)
        return 1

    for line in log.splitlines():
        if line.startswith(("stage ", "op error", "settling")):
            print(line, file=sys.stderr)
    for name in FIGURES:
        print(f"{name} = {found[name]:.6g}")
    print(f"cpu_s = {cpu.used_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
