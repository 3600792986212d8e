import importlib.util
import os
from pathlib import Path

import pytest

from ishvane import cpu

ROOT = Path(__file__).resolve().parent.parent


def cpu_table():
    spec = importlib.util.spec_from_file_location("cpu_table", ROOT / "scripts/cpu_table.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_this_process_reads_its_own_name_and_parent():
    name, parent, seconds = cpu.process(os.getpid())
    assert name.startswith("python")
    assert parent == os.getppid()
    assert seconds >= 0


def test_no_simulator_above_a_test_is_an_error():
    with pytest.raises(LookupError):
        cpu.simulator_seconds()


def test_used_seconds_grow():
    before = cpu.used_seconds()
    sum(index * index for index in range(200000))
    assert cpu.used_seconds() >= before


def write(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)


def test_table_sums_samples_and_reads_only_each_runs_own_log(tmp_path):
    root = tmp_path / "ishvane"
    write(root / "spec/sine/tt", "run.log", "noise\ncpu_s = 100.0\n")
    write(root / "spec/sine/ss_hot", "run.log", "cpu_s = 120.5\n")
    write(root / "spec/comparator/tt_sample_1", "run.log", "cpu_s = 3.0\n")
    write(root / "spec/comparator/tt_sample_2", "run.log", "cpu_s = 4.0\n")
    # a block bench inside a command bench is counted by the command, not again
    write(root / "spec/model/tt", "command.log", "cpu_s = 200.0\n")
    write(root / "spec/model/tt", "gain.log", "cpu_s = 50.0\n")
    write(root / "spec/logic/tt", "command.log", "cpu_s = 80.0\nreset_test_cpu_s = 2.0\n")
    write(root / "spec/startup/tt", "run.log", "no figure here\n")
    write(root / "faults/wrong/run/spec/model/tt", "command.log", "cpu_s = 190.0\n")

    table, missing = cpu_table().collect(root)
    assert table[("ishvane sine", "tt")] == [100.0, 1]
    assert table[("ishvane sine", "ss_hot")] == [120.5, 1]
    assert table[("ishvane comparator", "tt")] == [7.0, 2]
    assert table[("ishvane model", "tt")] == [200.0, 1]
    assert table[("ishvane logic", "tt")] == [82.0, 1]
    assert table[("ishvane fault wrong: model", "tt")] == [190.0, 1]
    assert missing == [root / "spec/startup/tt"]


def test_table_without_a_spec_folder_fails(tmp_path, capsys):
    assert cpu_table().main([str(tmp_path / "nothing")]) == 1
