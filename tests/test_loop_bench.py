import pytest

from ishvane import loop_bench
from ishvane.blocks import BlockError

PAIR = """xm0 n_xota_foldn sumn tail tail sky130_fd_pr__pfet_01v8_lvt ad=1 pd=2 as=3 ps=4 w=168 l=0.7 nf=6
xm1 n_xota_foldp sump tail tail sky130_fd_pr__pfet_01v8_lvt ad=1 pd=2 as=3 ps=4 w=168 l=0.7 nf=6
"""

NETLIST = """* cells
.subckt ota inp inn outp outn vdd vss
xm0 foldn inp tail tail sky130_fd_pr__pfet_01v8_lvt w=168 l=0.7 nf=6
.ends
.subckt integrator1_core sigp sign outp outn vdd vss
{pair}xm6 outp vbnc n_xota_foldp vss sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=3 ps=4 w=150 l=1 nf=5
xm7 outn vbnc n_xota_foldn vss sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=3 ps=4 w=150 l=1 nf=5
xm2 sump ph topsp vss sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=3 ps=4 w=3 l=0.15 nf=1
xm3 n_xota_vctrl n_xota_vctrl vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=3 ps=4 w=1 l=1 nf=1
x4 sump outp sky130_fd_pr__cap_mim_m3_1 l=15.5 w=15.5
c5 sump sumn 97f
.ends
"""


def opened(pair=PAIR):
    return loop_bench.open_loop(NETLIST.format(pair=pair))


def subcircuit(text, name):
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(f".subckt {name} "))
    end = next(index for index in range(start, len(lines)) if lines[index] == ".ends")
    return lines[start], lines[start + 1:end]


def test_input_pair_gates_leave_the_summing_nodes():
    header, body = subcircuit(opened(), "integrator1_open")
    assert header.split()[2:] == ["sigp", "sign", "outp", "outn", "vdd", "vss", "sump", "sumn",
                                  "sump_gate", "sumn_gate", "n_xota_foldp", "n_xota_foldn", "n_xota_vctrl"]
    assert body[0].split()[:5] == ["xm0", "n_xota_foldn", "sumn_gate", "tail", "tail"]
    assert body[1].split()[:5] == ["xm1", "n_xota_foldp", "sump_gate", "tail", "tail"]


def test_diffusions_wires_and_other_cells_stay():
    text = opened()
    _, body = subcircuit(text, "integrator1_open")
    assert body[4].split()[1:4] == ["sump", "ph", "topsp"]
    assert "x4 sump outp sky130_fd_pr__cap_mim_m3_1 l=15.5 w=15.5" in body
    assert "c5 sump sumn 97f" in body
    assert ".subckt integrator1_core" not in text
    assert "xm0 foldn inp tail tail sky130_fd_pr__pfet_01v8_lvt w=168 l=0.7 nf=6" in text


def test_missing_core_fails():
    with pytest.raises(BlockError, match="no .subckt integrator1_core"):
        loop_bench.open_loop(NETLIST.replace("integrator1_core", "integrator2"))


def test_one_sided_pair_fails():
    with pytest.raises(BlockError, match="input pair"):
        opened(PAIR.splitlines()[0] + "\n")


def test_gate_away_from_its_fold_node_fails():
    with pytest.raises(BlockError, match="does not reach n_xota_foldp"):
        opened(PAIR.replace("xm1 n_xota_foldp", "xm1 n_xota_foldn"))


def test_missing_control_net_fails():
    with pytest.raises(BlockError, match="no net n_xota_vctrl"):
        loop_bench.open_loop(NETLIST.format(pair=PAIR).replace("n_xota_vctrl", "vctrl"))


def test_unterminated_core_fails():
    text = NETLIST.format(pair=PAIR)
    with pytest.raises(BlockError, match="no .ends"):
        loop_bench.open_loop(text[:text.rindex(".ends")])
