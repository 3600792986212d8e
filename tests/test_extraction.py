import pytest

from ishvane import extraction

SCHEMATIC = """** sch_path: pair.sch
**.subckt pair inp inn tail
*+ foldp foldn
*.ipin inp
"""

MAGIC = """* NGSPICE file created from pair.ext - technology: sky130A

.subckt pair
X0 foldp inn tail tail sky130_fd_pr__pfet_01v8_lvt ad=6.96 pd=48.58 as=3.48 ps=24.29 w=24 l=0.6
X1 tail inn foldp tail sky130_fd_pr__pfet_01v8_lvt ad=2.0 pd=10.0 as=1.0 ps=5.0 w=24 l=0.6
X2 foldn inp tail tail sky130_fd_pr__pfet_01v8_lvt ad=1 pd=2 as=3 ps=4 w=24 l=0.6
X3 foldn inp tail tail sky130_fd_pr__pfet_01v8_lvt ad=1 pd=2 as=3 ps=4 w=12 l=0.6
X4 foldp m1_10_n20# sky130_fd_pr__cap_mim_m3_1 l=7 w=7
C0 foldp foldn 13.7f
C1 m1_10_n20# VSUBS 2.4f $ **FLOATING
.ends
"""


def merged(magic=MAGIC):
    fingers, others = extraction.read(magic)
    return extraction.merge(fingers), others


def test_fingers_in_parallel_merge_with_their_areas_per_net():
    devices, _ = merged()
    pair = [device for device in devices if device[1] == "inn"]
    assert len(pair) == 1
    drain, gate, source, bulk, model, values = pair[0]
    assert (drain, source) == ("foldp", "tail")
    assert values["w"] == 48 and values["nf"] == 2 and values["l"] == 0.6
    # X1 has its drain on tail, so its areas count on the other side
    assert values["ad"] == pytest.approx(6.96 + 1.0)
    assert values["as"] == pytest.approx(3.48 + 2.0)
    assert values["pd"] == pytest.approx(48.58 + 5.0)
    assert values["ps"] == pytest.approx(24.29 + 10.0)


def test_fingers_of_other_widths_stay_apart():
    devices, _ = merged()
    widths = sorted(values["w"] for _, gate, _, _, _, values in devices if gate == "inp")
    assert widths == [12, 24]


def test_written_netlist_takes_the_schematic_port_order():
    devices, others = merged()
    ports = extraction.schematic_ports(SCHEMATIC, "pair")
    assert ports == ["inp", "inn", "tail", "foldp", "foldn"]
    text = extraction.write("pair", ports, devices, others)
    assert ".subckt pair inp inn tail foldp foldn" in text
    assert "n_m1_10_n20_" in text and "#" not in text.split("\n", 1)[1]
    # labelled inner nets keep their names, because benches probe them
    assert " foldp foldn 13.7f\n" in text
    assert " n_m1_10_n20_ VSUBS 2.4f\n" in text
    assert text.count("sky130_fd_pr__pfet_01v8_lvt") == 3


def test_a_missing_port_fails():
    devices, others = merged()
    with pytest.raises(extraction.ExtractionError, match="vdd"):
        extraction.write("pair", ["inp", "vdd"], devices, others)


def test_scaled_values_read_as_numbers():
    fingers, _ = extraction.read(MAGIC.replace("ps=24.29", "ps=1.06992k").replace("ad=6.96", "ad=6960m"))
    assert fingers[0].values["ps"] == pytest.approx(1069.92)
    assert fingers[0].values["ad"] == pytest.approx(6.96)


def test_a_garbled_or_multiplied_device_fails():
    with pytest.raises(extraction.ExtractionError):
        extraction.read(MAGIC.replace("w=24 l=0.6\nX1", "w=24\nX1"))
    with pytest.raises(extraction.ExtractionError):
        extraction.read(MAGIC.replace("ps=24.29", "ps=24.29x"))
    with pytest.raises(extraction.ExtractionError):
        extraction.read(MAGIC.replace("w=12 l=0.6", "w=12 l=0.6 M=2"))
    with pytest.raises(extraction.ExtractionError):
        extraction.read(MAGIC.replace("C0 foldp", "L0 foldp"))
    with pytest.raises(extraction.ExtractionError):
        extraction.read("* nothing here\n")
    with pytest.raises(extraction.ExtractionError):
        extraction.schematic_ports(SCHEMATIC, "other")


def test_nets_that_would_share_a_name_fail():
    devices, others = merged(MAGIC.replace("C0 foldp foldn", "C0 n_m1_10_n20_ foldn"))
    with pytest.raises(extraction.ExtractionError, match="share a name"):
        extraction.write("pair", ["inp"], devices, others)
