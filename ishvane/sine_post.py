import os
import sys

import numpy as np

from ishvane import measure, rawfile
from ishvane.timing import (CODE_READ_INSTANT, PERIOD, PHASE_END, PHASE_START,
                            RESET_CLOCKS, SAMPLE_INSTANT, SINE_CLOCKS, VR)

SOURCES = ["vdd", "refp_source", "refn_source", "vcm_source", "vcmi_source"]
CURRENTS = ["i(vsupply)", "i(vrefp)", "i(vrefn)", "i(vcm)", "i(vcmi)"]


def figures(waves):
    time = rawfile.signal(waves, "time")
    vdd = float(np.median(rawfile.signal(waves, "v(vdd)")))
    node = lambda name: rawfile.signal(waves, f"v({name})")

    # residues at the end of every phase of the sine run
    held = np.sort(np.concatenate([
        measure.clock_instants(RESET_CLOCKS, SINE_CLOCKS, end) for end in PHASE_END.values()]))
    residue1 = measure.residue_pct(time, node("xmod.a1p"), node("xmod.a1n"), held)
    residue2 = measure.residue_pct(time, node("xmod.a2p"), node("xmod.a2n"), held)

    # output code against the sampled input
    bits = [node(f"y{index}") for index in (3, 2, 1, 0)]
    y = measure.codes(time, bits, measure.clock_instants(RESET_CLOCKS, SINE_CLOCKS, CODE_READ_INSTANT), vdd) / 2
    sampled = measure.clock_instants(RESET_CLOCKS, SINE_CLOCKS, SAMPLE_INSTANT)
    x = measure.at(time, node("inp") - node("inn"), sampled) / VR
    match = measure.match_error_pct(y, x)
    mean_error = measure.mean_error_pct(y, x)

    # power over the sine run
    window = (RESET_CLOCKS * PERIOD, (RESET_CLOCKS + SINE_CLOCKS) * PERIOD)
    supplies = [(node(source), rawfile.signal(waves, current)) for source, current in zip(SOURCES, CURRENTS)]
    power = measure.mean_power(time, window, supplies)

    # decision ahead of each integrate phase
    lead1 = measure.select_lead(
        time, [node("xmod.t1p"), node("xmod.t1n")], vdd / 2,
        measure.clock_instants(RESET_CLOCKS, SINE_CLOCKS, PHASE_START["p2"]),
        PHASE_END["p2"] - PHASE_START["p2"])
    lead2 = measure.select_lead(
        time, [node("xmod.t2p"), node("xmod.t2n")], vdd / 2,
        measure.clock_instants(RESET_CLOCKS, SINE_CLOCKS, PHASE_START["p4"]),
        PHASE_END["p4"] - PHASE_START["p4"])

    # every decision of the run against the comparators' inputs
    wrong, judged = measure.wrong_decisions(
        *measure.decision_record(time, node, 1, RESET_CLOCKS + SINE_CLOCKS - 1, vdd))

    return {
        "residue_pct": max(residue1, residue2),
        "residue1_pct": residue1,
        "residue2_pct": residue2,
        "match_error_pct": match,
        "mean_error_pct": mean_error,
        "power_mw": 1e3 * power,
        "dac_select_lead_ns": 1e9 * min(lead1, lead2),
        "code_peak": float(np.max(np.abs(2 * y))),
        "wrong_decisions": wrong,
        "decisions_judged": judged,
    }


def converged(log_path):
    """False where ngspice fell back to a transient operating point."""
    with open(log_path, errors="replace") as log:
        return not any("transient op" in line.lower() for line in log)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        if not converged(os.path.join(folder, "run.log")):
            print("sine: the operating point did not converge; the transient fallback is not accepted", file=sys.stderr)
            return 1
        values = figures(rawfile.read(os.path.join(folder, "sine.raw")))
    except (OSError, rawfile.RawFileError, measure.MeasureError) as error:
        print(f"sine: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
