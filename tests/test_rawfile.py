import numpy as np
import pytest

from ishvane import rawfile, sine_post
from rawwriter import write_raw


def test_reads_back_what_was_written(tmp_path):
    path = tmp_path / "run.raw"
    time = np.linspace(0, 1e-6, 7)
    write_raw(path, {"time": time, "v(out)": 2 * time, "i(vsupply)": -time})
    waves = rawfile.read(path)
    assert np.allclose(waves["v(out)"], 2 * time)
    assert np.allclose(rawfile.signal(waves, "I(VSUPPLY)"), -time)


def test_missing_file(tmp_path):
    with pytest.raises(rawfile.RawFileError, match="cannot read"):
        rawfile.read(tmp_path / "absent.raw")


def test_truncated_file(tmp_path):
    path = tmp_path / "cut.raw"
    write_raw(path, {"time": np.arange(5.0), "v(a)": np.arange(5.0)}, truncate=8)
    with pytest.raises(rawfile.RawFileError, match="cut short"):
        rawfile.read(path)


def test_text_instead_of_binary(tmp_path):
    path = tmp_path / "text.raw"
    path.write_text("Title: x\nNo. Variables: 1\nNo. Points: 1\nVariables:\n\t0\ttime\ttime\nValues:\n0\t0.0\n")
    with pytest.raises(rawfile.RawFileError, match="Binary"):
        rawfile.read(path)


def test_missing_vector(tmp_path):
    path = tmp_path / "run.raw"
    write_raw(path, {"time": np.arange(3.0)})
    with pytest.raises(rawfile.RawFileError, match="no vector"):
        rawfile.signal(rawfile.read(path), "v(absent)")


def test_sine_post_fails_without_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "run.log").write_text("Warning: Dynamic gmin stepping failed\nNote: True gmin stepping completed\n")
    assert sine_post.main() == 1
    output = capsys.readouterr()
    assert "=" not in output.out
    assert "sine.raw" in output.err


def test_sine_post_refuses_transient_operating_point(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "run.log").write_text("Warning: source stepping failed\nNote: Transient op started\n")
    write_raw(tmp_path / "sine.raw", {"time": np.arange(3.0)})
    assert sine_post.main() == 1
    assert "operating point" in capsys.readouterr().err


def test_sine_post_needs_the_run_log(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert sine_post.main() == 1
    assert "run.log" in capsys.readouterr().err
