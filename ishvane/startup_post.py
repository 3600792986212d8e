import os
import sys

import numpy as np

from ishvane import measure, rawfile
from ishvane.timing import PERIOD, PHASE_END, VR

CM_WINDOW = 0.05
RESIDUE_LIMIT = 1.10


def settle_clocks(time, supply, vcm, outputs, vdd):
    """Clocks from 90% supply until every held state stays in bounds to the end.

    outputs holds (plus, minus) pairs; at every phase end both output common
    modes must lie within 50 mV of VCM and both residues within 1.1 VR.
    """
    above = np.flatnonzero(supply >= 0.9 * vdd)
    if len(above) == 0:
        raise measure.MeasureError("the supply never reached 90%")
    ready = time[above[0]]
    clocks = int(time[-1] // PERIOD)
    held = np.sort(np.concatenate([np.arange(clocks) * PERIOD + end for end in PHASE_END.values()]))
    held = held[(held > ready) & (held <= time[-1])]
    if len(held) < 8:
        raise measure.MeasureError("the run ends too soon after the supply ramp")

    reference = measure.at(time, vcm, held)
    good = np.ones(len(held), dtype=bool)
    for plus, minus in outputs:
        high = measure.at(time, plus, held)
        low = measure.at(time, minus, held)
        good &= np.abs((high + low) / 2 - reference) <= CM_WINDOW
        good &= np.abs(high - low) <= RESIDUE_LIMIT * VR
    if not good[-1]:
        raise measure.MeasureError("the modulator has not settled when the run ends")
    failing = np.flatnonzero(~good)
    settled = held[0] if len(failing) == 0 else held[failing[-1] + 1]
    return int(np.ceil((settled - ready) / PERIOD))


def decisions(time, supply, node):
    """Wrong decisions from the first whole clock after the supply reaches 90%."""
    above = np.flatnonzero(supply >= 0.9 * supply[-1])
    if len(above) == 0:
        raise measure.MeasureError("the supply never reached 90%")
    first = int(np.ceil(time[above[0]] / PERIOD)) + 1
    last = int(time[-1] // PERIOD) - 1
    if last < first:
        raise measure.MeasureError("the run ends too soon after the supply ramp")
    return measure.wrong_decisions(
        *measure.decision_record(time, node, first, last - first + 1, float(supply[-1])))


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "startup.raw")
    try:
        waves = rawfile.read(path)
        node = lambda name: rawfile.signal(waves, f"v({name})")
        supply = node("vdd")
        clocks = settle_clocks(
            rawfile.signal(waves, "time"), supply, node("vcm"),
            [(node("xmod.a1p"), node("xmod.a1n")), (node("xmod.a2p"), node("xmod.a2n"))],
            float(supply[-1]))
        wrong, judged = decisions(rawfile.signal(waves, "time"), supply, node)
    except (rawfile.RawFileError, measure.MeasureError) as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    print(f"settle_clocks = {clocks}")
    print(f"wrong_decisions = {wrong}")
    print(f"decisions_judged = {judged}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
