import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from ishvane import blocks, cpu, measure, model, rawfile
from ishvane.timing import CODE_READ_INSTANT, SAMPLE_INSTANT, VR

ROOT = Path(__file__).resolve().parent.parent

# DC inputs, as shares of full scale
INPUTS = (-0.8, -0.4, 0.01, 0.4, 0.8)

# clocks of one transistor run: reset, the sinc3 span, then the averaging window
RESET_CLOCKS = 8
WINDOW = 16
CODES = measure.SINC3_SETTLE + WINDOW
CLOCKS = RESET_CLOCKS + CODES

LOG_FAILURES = ("error", "cannot open", "failed", "timestep too small")


class BenchError(Exception):
    pass


def name(value):
    sign = "minus" if value < 0 else "plus"
    return f"{sign}{abs(value) * 100:g}".replace(".", "p")


def modulator_text():
    """integrator.spice and modulator.spice with the logic inlined, as signoff does for its decks."""
    logic = (ROOT / "spice/logic.spice").read_text().replace("$ROOT", str(ROOT))
    modulator = (ROOT / "spice/modulator.spice").read_text().replace(".include logic.spice", logic)
    return (ROOT / "spice/integrator.spice").read_text() + "\n" + modulator


def deck(dc, header, netlist, vdd):
    """The sine bench at one DC input, on this corner's models and cells."""
    text = (ROOT / "benches/sine.sp").read_text()
    text = re.sub(r"^\.lib .*$", f".include {header}\n.include {netlist}", text, count=1, flags=re.M)
    text = re.sub(r"^\.include spice/integrator\.spice\n\.include spice/modulator\.spice$",
                  lambda _: modulator_text(), text, count=1, flags=re.M)
    values = {"vdd": vdd, "amplitude": 0, "dc": dc * VR, "reset_clocks": RESET_CLOCKS, "clocks": CLOCKS}
    for key, value in values.items():
        text, count = re.subn(rf"^\.param {key}=.*$", f".param {key}={value:g}", text, count=1, flags=re.M)
        if count != 1:
            raise BenchError(f"benches/sine.sp has no .param {key}")
    if ".include spice/" in text:
        raise BenchError("benches/sine.sp includes a file that this bench does not inline")
    return text.replace("$ROOT", str(ROOT)).replace("Ishvane sine bench", f"Ishvane agreement run at {dc:+g} FS", 1)


def start(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(blocks.SPICEINIT)
    (folder / "run.sp").write_text(text)
    log = open(folder / "run.log", "w")
    return subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)


def check(folder, status):
    if status != 0:
        raise BenchError(f"ngspice exited with {status}; see {folder / 'run.log'}")
    lines = (folder / "run.log").read_text(errors="replace").lower().splitlines()

    # a stepping that fails may be followed by one that converges; only the
    # transient fallback after the last one voids the run
    for line in lines:
        if "transient op" in line:
            raise BenchError(f"{folder / 'run.log'}: no operating point ({line.strip()})")
        if "stepping failed" not in line and any(word in line for word in LOG_FAILURES):
            raise BenchError(f"{folder / 'run.log'}: {line.strip()}")


def transistor_record(path, vdd):
    waves = rawfile.read(path)
    time = rawfile.signal(waves, "time")
    node = lambda net: rawfile.signal(waves, f"v({net})")
    bits = [node(f"y{index}") for index in (3, 2, 1, 0)]
    y = measure.codes(time, bits, measure.clock_instants(RESET_CLOCKS, CODES, CODE_READ_INSTANT), vdd) / 2
    x = measure.at(time, node("inp") - node("inn"), measure.clock_instants(RESET_CLOCKS, CODES, SAMPLE_INSTANT)) / VR
    wrong, _ = measure.wrong_decisions(*measure.decision_record(time, node, 1, CLOCKS - 1, vdd))
    return x, y, wrong


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    vdd = float(os.environ.get("SIGNOFF_VDD") or 1.8)
    if not header or not netlist:
        print("agreement: SIGNOFF_HEADER and SIGNOFF_NETLIST must name this corner's models and cells", file=sys.stderr)
        return 1

    return judge(folder, header, netlist, vdd)


def judge(folder, header, netlist, vdd):
    runs = {}
    try:
        # one simulator at a time, as signoff counts a bench as one process: with the five
        # runs in parallel beside the sine runs, each run took 65% more CPU time
        block_folder = folder / "blocks"
        block_folder.mkdir(exist_ok=True)
        measured = blocks.measure(block_folder, header, netlist, blocks.Corner.from_environment())
        for dc in INPUTS:
            run_folder = folder / f"dc_{name(dc)}"
            runs[dc] = (run_folder, start(run_folder, deck(dc, header, netlist, vdd)))
            check(run_folder, runs[dc][1].wait())

        errors = {}
        wrong = 0
        for dc, (run_folder, _) in runs.items():
            x, y, wrong_here = transistor_record(run_folder / "sine.raw", vdd)
            wrong += wrong_here
            predicted = model.simulate(x, measured).y
            errors[dc] = 100 * (measure.mean_decimated(y) - measure.mean_decimated(predicted))
            print(f"agreement: {dc:+g} FS transistors {measure.mean_decimated(y):+.5f}, "
                  f"model {measure.mean_decimated(predicted):+.5f} FS", file=sys.stderr)
    except (BenchError, blocks.BlockError, rawfile.RawFileError, measure.MeasureError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 1
    finally:
        # an error must not leave a transistor run behind
        for _, process in runs.values():
            if process.poll() is None:
                process.kill()
                process.wait()

    print(f"dc_error_pct = {max(abs(value) for value in errors.values()):.6g}")
    for dc, value in errors.items():
        print(f"error_{name(dc)}_pct = {value:.6g}")
    print(f"wrong_decisions = {wrong}")
    print(f"cpu_s = {cpu.used_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
