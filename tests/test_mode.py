"""Mode change against runs that stay in one mode"""

import numpy as np
import pytest

from measure.cli import main
from synthetic import COMMON, sampler, write_sampler, write_wave
from test_spectrum import figures

COUNT = 30
# Rising edges lie at 20 + 50 j ns. hf rises at 300 ns, so edges 7 to 9 (0-based 6 to 8)
# settle and edge 10 (0-based 9) is the first compared; the last before 800 ns is 0-based 15.
# hf falls at 800 ns, and 0-based 19 to 29 are compared.
TOGGLES = "300,800"
UP = range(9, 16)
DOWN = range(19, COUNT)


def runs(tmp_path, up_error=0.0, down_error=0.0, up_at=9, down_at=19):
    base = 0.4 * np.sin(2 * np.pi * 0.37 * np.arange(COUNT))
    high = base + 0.4e-3
    toggled = base + 3e-3
    toggled[6:9] = high[6:9] + 5e-3
    toggled[9:16] = high[9:16]
    toggled[16:19] = base[16:19] - 7e-3
    toggled[19:] = base[19:]
    toggled[up_at] += up_error
    toggled[down_at] -= down_error
    write_sampler(tmp_path / "wave_base.txt", base)
    write_sampler(tmp_path / "wave_hf.txt", high)
    write_sampler(tmp_path / "wave.txt", toggled)
    return tmp_path


def mode_args(folder, toggles=TOGGLES, *extra):
    return ["mode_change", "--dir", str(folder), f"--toggles-ns={toggles}", "--after", "4", *extra]


def refused(capsys, argv, message):
    capsys.readouterr()
    code = main(argv)
    captured = capsys.readouterr()
    print(captured.err)
    assert code == 1
    assert captured.out == ""
    assert message in captured.err


def test_settled_run_shows_no_error(tmp_path, capsys):
    values, log = figures(capsys, mode_args(runs(tmp_path)))
    print(log)
    assert values == pytest.approx({"mode_error_mv": 0.0, "mode_error_up_mv": 0.0,
                                    "mode_error_down_mv": 0.0}, abs=1e-9)
    assert "up at 300 ns: rising edges 10 to 16 against" in log
    assert "down at 800 ns: rising edges 20 to 30 against" in log


@pytest.mark.parametrize("up_error, down_error", [(0.2e-3, 0.15e-3), (0.15e-3, 0.2e-3)])
def test_known_errors_pick_the_worst(tmp_path, capsys, up_error, down_error):
    values, _ = figures(capsys, mode_args(runs(tmp_path, up_error, down_error)))
    print(values)
    assert values["mode_error_up_mv"] == pytest.approx(up_error * 1e3, abs=1e-6)
    assert values["mode_error_down_mv"] == pytest.approx(down_error * 1e3, abs=1e-6)
    assert values["mode_error_mv"] == pytest.approx(max(up_error, down_error) * 1e3, abs=1e-6)


@pytest.mark.parametrize("up_at, down_at", [(15, 29), (12, 24)])
def test_every_sample_of_a_window_counts(tmp_path, capsys, up_at, down_at):
    values, _ = figures(capsys, mode_args(runs(tmp_path, 0.25e-3, 0.1e-3, up_at, down_at)))
    assert values["mode_error_up_mv"] == pytest.approx(0.25, abs=1e-6)
    assert values["mode_error_down_mv"] == pytest.approx(0.1, abs=1e-6)


def test_an_earlier_edge_sees_the_transient(tmp_path, capsys):
    values, _ = figures(capsys, mode_args(runs(tmp_path), TOGGLES, "--after", "3"))
    assert values["mode_error_up_mv"] == pytest.approx(5.0, abs=1e-6)
    assert values["mode_error_down_mv"] == pytest.approx(7.0, abs=1e-6)


def test_late_toggle_leaves_too_few_samples(tmp_path, capsys):
    # hf falls at 1400 ns, and only edges at 1420, 1470 and 1520 ns follow.
    refused(capsys, mode_args(runs(tmp_path), "300,1400"), "0 samples from rising edge 4")


def test_close_toggles_leave_too_few_samples(tmp_path, capsys):
    refused(capsys, mode_args(runs(tmp_path), "300,520"), "until the next toggle, 4 are needed")


@pytest.mark.parametrize("toggles, message", [
    ("300,2000", "the toggle at 2000 ns lies outside the record"),
    ("-10,800", "the toggle at -10 ns lies outside the record"),
    ("800,300", "must rise then fall"),
])
def test_bad_toggles_are_refused(tmp_path, capsys, toggles, message):
    refused(capsys, mode_args(runs(tmp_path), toggles), message)


@pytest.mark.parametrize("toggles", ["300", "300,800,1000"])
def test_two_toggles_are_needed(tmp_path, capsys, toggles):
    refused(capsys, mode_args(runs(tmp_path), toggles), "exactly two times")


def test_toggle_times_must_be_numbers(tmp_path, capsys):
    with pytest.raises(SystemExit) as stop:
        main(mode_args(runs(tmp_path), "300ns,800ns"))
    assert stop.value.code == 2


def test_shifted_clock_is_refused(tmp_path, capsys):
    folder = runs(tmp_path)
    time, clock, diff = sampler(np.zeros(COUNT))
    write_wave(folder / "wave_hf.txt", time, {"v(clk_src)": np.interp(time - 0.2e-9, time, clock),
                                               "v(outp)": COMMON + diff / 2,
                                               "v(outn)": COMMON - diff / 2})
    refused(capsys, mode_args(folder), "ps from that of")


def test_shorter_reference_is_refused(tmp_path, capsys):
    folder = runs(tmp_path)
    write_sampler(folder / "wave_base.txt", np.zeros(COUNT - 2))
    refused(capsys, mode_args(folder), "has 28 rising clock edges")


def test_garbled_reference_fails(tmp_path, capsys):
    folder = runs(tmp_path)
    path = folder / "wave_hf.txt"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e-", "e*", 1)
    path.write_text("\n".join(lines) + "\n")
    refused(capsys, mode_args(folder), "not numeric")


def test_missing_run_fails(tmp_path, capsys):
    folder = runs(tmp_path)
    (folder / "wave_base.txt").unlink()
    refused(capsys, mode_args(folder), "wave_base.txt: no such file")


def test_missing_output_vector_fails(tmp_path, capsys):
    folder = runs(tmp_path)
    refused(capsys, mode_args(folder, TOGGLES, "--outn", "v(out_n)"), "no vector v(out_n)")
