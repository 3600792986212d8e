import pytest

from ishvane import reset_test

GOOD = """reset test: rst_n low from 834908 ps to clock 16
reset test: seed 1, clocks 400
checks = 1584
unknown = 3
reset test: end
benches/logic_reset.sv:160: $finish called at 24999500 (1ps)
"""


def test_figures_are_read():
    assert reset_test.parse(GOOD) == {"checks": 1584, "unknown": 3}


def test_missing_end_marker_fails():
    with pytest.raises(reset_test.ResetTestError, match="end marker"):
        reset_test.parse(GOOD.split("reset test: end")[0])


def test_unknown_line_fails():
    with pytest.raises(reset_test.ResetTestError, match="unexpected"):
        reset_test.parse(GOOD.replace("unknown = 3", "unknown = 3\nVCD warning: something"))


def test_missing_figure_fails():
    with pytest.raises(reset_test.ResetTestError, match="missing"):
        reset_test.parse(GOOD.replace("unknown = 3\n", ""))


def test_no_checks_fails():
    with pytest.raises(reset_test.ResetTestError, match="checked nothing"):
        reset_test.parse(GOOD.replace("checks = 1584", "checks = 0"))


def unknowns_of(tmp_path, old, new):
    source = reset_test.SOURCES[0].read_text()
    faulty = source.replace(old, new)
    assert faulty != source
    (tmp_path / "ishvane_logic.sv").write_text(faulty)
    program = tmp_path / "test.vvp"
    reset_test.run(["iverilog", "-g2012", "-s", reset_test.TOP, "-o", str(program),
                    str(tmp_path / "ishvane_logic.sv"), str(reset_test.SOURCES[1])], tmp_path)
    return reset_test.parse(reset_test.run(["vvp", "-n", str(program)], tmp_path))["unknown"]


def test_unknown_output_is_counted(tmp_path):
    # a logic whose chop is never cleared stays unknown after reset
    assert unknowns_of(tmp_path, "chop          <= chop_next;", "chop          <= ~chop;") > 0


def test_guard_register_that_is_never_loaded_is_counted(tmp_path):
    assert unknowns_of(tmp_path, "guard1_down_held <= guard1_down;", "guard1_down_held <= guard1_down_held;") > 0


def test_clean_logic_reads_no_unknown(tmp_path):
    assert unknowns_of(tmp_path, "// comparator outputs, chop removed", "// comparator outputs") == 0


def test_missing_simulator_fails(tmp_path):
    with pytest.raises(reset_test.ResetTestError, match="not installed"):
        reset_test.run(["iverilog-that-is-not-here", "-V"], tmp_path)
