"""Unreadable inputs must fail"""

import numpy as np
import pytest

from measure import MeasureError
from measure.cli import main
from measure.waves import read_raw, read_table
from synthetic import write_raw, write_sampler

TONE_ARGS = ["--freq", "9.6875e6", "--samples", "64", "--skip", "4"]


def good_record(path):
    held = np.concatenate([np.zeros(4), 0.45 * np.cos(np.pi * 31 / 32 * np.arange(64)), [0.0]])
    return write_sampler(path / "wave.txt", held)


def fails(capsys, argv, message):
    code = main(argv)
    captured = capsys.readouterr()
    print(captured.err)
    assert code != 0
    assert captured.out == ""
    lines = captured.err.strip().splitlines()
    assert "error" in lines[-1] and message in lines[-1]


def test_missing_file(tmp_path, capsys):
    fails(capsys, ["sfdr", "--dir", str(tmp_path), *TONE_ARGS], "no such file")


def test_missing_run_folder(tmp_path, capsys):
    fails(capsys, ["sfdr", "--dir", str(tmp_path / "absent"), *TONE_ARGS], "no such run folder")


def test_empty_file(tmp_path, capsys):
    (tmp_path / "wave.txt").write_text("\n")
    fails(capsys, ["sfdr", "--dir", str(tmp_path), *TONE_ARGS], "empty")


def test_header_only(tmp_path, capsys):
    (tmp_path / "wave.txt").write_text(" time v(clk_src) v(outp) v(outn)\n")
    fails(capsys, ["sfdr", "--dir", str(tmp_path), *TONE_ARGS], "no data rows")


def test_garbled_line(tmp_path, capsys):
    lines = good_record(tmp_path).read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    (tmp_path / "wave.txt").write_text("\n".join(lines) + "\n")
    fails(capsys, ["sfdr", "--dir", str(tmp_path), *TONE_ARGS], "line 501 is not numeric")


def test_short_line(tmp_path, capsys):
    lines = good_record(tmp_path).read_text().splitlines()
    lines[300] = " ".join(lines[300].split()[:3])
    (tmp_path / "wave.txt").write_text("\n".join(lines) + "\n")
    fails(capsys, ["sfdr", "--dir", str(tmp_path), *TONE_ARGS], "line 301 has 3 fields")


def test_nan_value(tmp_path, capsys):
    lines = good_record(tmp_path).read_text().splitlines()
    fields = lines[200].split()
    fields[2] = "nan"
    lines[200] = " ".join(fields)
    (tmp_path / "wave.txt").write_text("\n".join(lines) + "\n")
    fails(capsys, ["sfdr", "--dir", str(tmp_path), *TONE_ARGS], "not finite")


def test_header_without_names(tmp_path, capsys):
    lines = good_record(tmp_path).read_text().splitlines()
    (tmp_path / "wave.txt").write_text("\n".join(lines[1:]) + "\n")
    fails(capsys, ["sfdr", "--dir", str(tmp_path), *TONE_ARGS], "wr_vecnames")


def test_two_time_columns(tmp_path):
    (tmp_path / "wave.txt").write_text(" time v(a) time v(b)\n 0 1 0 2\n 1 1 1 2\n")
    with pytest.raises(MeasureError, match="wr_singlescale"):
        read_table(tmp_path / "wave.txt")


def test_time_running_backwards(tmp_path):
    (tmp_path / "wave.txt").write_text(" time v(a)\n 0 1\n 2e-9 1\n 1e-9 1\n")
    with pytest.raises(MeasureError, match="backwards"):
        read_table(tmp_path / "wave.txt")


def test_missing_vector(tmp_path, capsys):
    good_record(tmp_path)
    fails(capsys, ["sfdr", "--dir", str(tmp_path), *TONE_ARGS, "--outn", "v(outm)"],
          "no vector v(outm)")


def test_missing_clock(tmp_path, capsys):
    good_record(tmp_path)
    fails(capsys, ["sfdr", "--dir", str(tmp_path), *TONE_ARGS, "--clock", "v(clk)"],
          "no vector v(clk)")


def test_too_few_edges(tmp_path, capsys):
    good_record(tmp_path)
    fails(capsys, ["sfdr", "--dir", str(tmp_path), "--freq", "9.6875e6", "--samples", "64",
                   "--skip", "10"], "74 are needed")


def test_clock_that_never_rises(tmp_path, capsys):
    good_record(tmp_path)
    fails(capsys, ["sfdr", "--dir", str(tmp_path), *TONE_ARGS, "--clock-threshold", "2.5"],
          "0 rising edges")


def test_no_run_folder_given(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    fails(capsys, ["sfdr", *TONE_ARGS], "no run folder")


def test_missing_option_exits():
    with pytest.raises(SystemExit) as stop:
        main(["sfdr", "--freq", "9.6875e6"])
    assert stop.value.code != 0


def small_raw(path, binary=False):
    time = np.linspace(0, 1e-9, 11)
    return write_raw(path, time, {"v(a)": np.sin(time * 1e9), "i(vdd)": time}, binary=binary)


@pytest.mark.parametrize("binary", [False, True])
def test_raw_reads_both_formats(tmp_path, binary):
    waves = read_raw(small_raw(tmp_path / "run.raw", binary))
    assert np.allclose(waves.vector("v(a)"), np.sin(np.linspace(0, 1, 11)))
    assert np.allclose(waves.vector("a"), waves.vector("v(a)"))
    assert not waves.has("i(vdd)")


def test_raw_missing(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_raw(tmp_path / "run.raw")


def test_raw_empty(tmp_path):
    (tmp_path / "run.raw").write_text("")
    with pytest.raises(MeasureError, match="empty"):
        read_raw(tmp_path / "run.raw")


def test_raw_truncated(tmp_path):
    path = small_raw(tmp_path / "run.raw")
    path.write_text(path.read_text()[:-60])
    with pytest.raises(MeasureError, match="truncated"):
        read_raw(path)


def test_raw_binary_truncated(tmp_path):
    path = small_raw(tmp_path / "run.raw", binary=True)
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(MeasureError, match="truncated"):
        read_raw(path)


def test_raw_garbled(tmp_path):
    path = small_raw(tmp_path / "run.raw")
    path.write_text(path.read_text().replace("e-01", "e-0x", 1))
    with pytest.raises(MeasureError, match="garbled"):
        read_raw(path)


def test_raw_without_values(tmp_path):
    path = small_raw(tmp_path / "run.raw")
    path.write_text(path.read_text().split("Values:")[0])
    with pytest.raises(MeasureError, match="not an ngspice raw file"):
        read_raw(path)
