import numpy as np
import pytest

from ishvane import flow_bench
from ishvane.flow_bench import FlowError

POWER = """Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           1.214362e-05 2.513751e-06 2.517526e-07 1.490912e-05  20.0%
Combinational        2.608999e-05 2.217853e-05 5.543864e-07 4.882290e-05  65.6%
Clock                7.350166e-06 3.315269e-06 7.824492e-08 1.074368e-05  14.4%
Macro                0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
Pad                  0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
------------------------------------------------------------------------
Total                4.558377e-05 2.800755e-05 8.843838e-07 {total}e-05 100.0%
                            61.2%        37.6%         1.2%
"""


def report(setup=(-0.2841, 0.2790), hold=(0.8259, 0.2762), power=(7.447571, 10.75329)):
    lines = []
    for corner, worst_setup, worst_hold in zip(("slow", "fast"), setup, hold):
        lines.append(f"slack {corner} max {worst_setup:.4f} t2p")
        lines.append(f"slack {corner} min {worst_hold:.4f} code1[0]$_DFF_NN0_/D")
    lines += ["max slew violation count 0", "max fanout violation count 2", "max cap violation count 1"]
    for corner, total in zip(("slow", "fast"), power):
        lines.append(f"power {corner}")
        lines.append(POWER.format(total=total))
    lines.append("end of report")
    return "\n".join(lines)


def test_final_report_is_read():
    slack, counts, power = flow_bench.final_report(report())
    assert slack[("slow", "max")] == -0.2841
    assert slack[("fast", "min")] == 0.2762
    assert counts == {"max slew": 0, "max fanout": 2, "max cap": 1}
    assert power["fast"] == pytest.approx(10.75329e-5)


@pytest.mark.parametrize("setup, hold, power", [
    ((-0.3, 0.2), (0.8, 0.1), (3.0, 5.0)),
    ((0.2, -0.3), (0.1, 0.8), (5.0, 3.0)),
])
def test_worst_is_taken_in_either_order(setup, hold, power):
    slack, _, totals = flow_bench.final_report(report(setup, hold, power))
    worst_setup, worst_hold, highest = flow_bench.worst(slack, totals)
    assert (worst_setup, worst_hold) == (-0.3, 0.1)
    assert highest == pytest.approx(5.0e-5)


def test_garbled_final_report_fails():
    with pytest.raises(FlowError, match="unexpected line"):
        flow_bench.final_report(report().replace("slack slow max -0.2841 t2p", "slack slow max nan t2p"))


def test_missing_corner_fails():
    text = "\n".join(line for line in report().splitlines() if not line.startswith("slack fast min"))
    with pytest.raises(FlowError, match="slack fast min"):
        flow_bench.final_report(text)


def test_truncated_final_report_fails():
    with pytest.raises(FlowError, match="no end"):
        flow_bench.final_report(report().replace("end of report", ""))


ROUTE_LOG = "[INFO DRT-0199]   Number of violations = 1.\n[INFO DRT-0199]   Number of violations = {count}.\n"
ROUTE_REPORT = "violation type: Metal Spacing\n\tsrcs: net:y[2] net:VDD\n\tbbox = (56.43, 21.92) - (56.45, 21.95) on Layer met3\n"


def test_route_violations_agree_with_the_log():
    assert flow_bench.route_violations("", ROUTE_LOG.format(count=0)) == 0
    assert flow_bench.route_violations(ROUTE_REPORT * 2, ROUTE_LOG.format(count=2)) == 2


def test_route_report_that_disagrees_fails():
    with pytest.raises(FlowError, match="lists 0"):
        flow_bench.route_violations("", ROUTE_LOG.format(count=3))
    with pytest.raises(FlowError, match="no final"):
        flow_bench.route_violations("", "")
    with pytest.raises(FlowError, match="unexpected"):
        flow_bench.route_violations("garbage\n", ROUTE_LOG.format(count=0))


def test_antenna_count_comes_from_the_last_check():
    log = "[INFO ANT-0002] Found 4 net violations.\n[INFO ANT-0002] Found 1 net violations.\n"
    assert flow_bench.antenna_violations("net _12_ ...", log) == 1
    with pytest.raises(FlowError, match="no antenna"):
        flow_bench.antenna_violations("", "")
    with pytest.raises(FlowError, match="not empty"):
        flow_bench.antenna_violations("net _12_", "[INFO ANT-0002] Found 0 net violations.\n")


def test_klayout_items_are_counted():
    database = "<report-database><categories/><cells/><items>{}</items></report-database>"
    assert flow_bench.klayout_violations(database.format("")) == 0
    assert flow_bench.klayout_violations(database.format("<item/><item/><item/>")) == 3
    with pytest.raises(FlowError):
        flow_bench.klayout_violations("<report-database><categories/></report-database>")
    with pytest.raises(FlowError):
        flow_bench.klayout_violations("<report-database><items>")


def test_comparator_activity():
    clocks = 9
    x = np.full(clocks, 0.3)
    a1 = np.array([0.2, -0.2] * 4 + [0.2])
    a2 = np.full(clocks, -0.4)
    activity = flow_bench.comparator_activity(x, a1, a2)
    # a steady sign under chop toggles every clock, a sign that follows chop never
    assert activity["cx"] == 1.0
    assert activity["ca1"] == 0.0
    assert activity["ca2"] == pytest.approx(7 / 8)
    with pytest.raises(FlowError):
        flow_bench.comparator_activity(x, a1[:-1], a2)


def test_guard_activity():
    x = np.full(5, 0.3)
    a1 = np.array([0.95, 0.95, 0.5, -0.95, 0.5])
    a2 = np.array([0.0, 0.95, 0.0, 0.0, -0.95])
    activity = flow_bench.comparator_activity(x, a1, a2)
    assert (activity["g1p"], activity["g1n"]) == (0.25, 0.5)
    # the a2 guards read the residue of the clock before, so the last one is never read
    assert (activity["g2p"], activity["g2n"]) == (0.5, 0.0)
