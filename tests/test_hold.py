"""Valid time and settling on known answers"""

import numpy as np
import pytest

from measure.cli import main
from synthetic import write_sampler
from test_spectrum import figures


def test_function_gain_and_valid_error(tmp_path, capsys):
    held = np.concatenate([np.zeros(4), 0.45 * np.cos(2 * np.pi * np.arange(16) / 16), [0.0]])
    for first, second in ((0.3e-3, -0.4e-3), (-0.4e-3, 0.3e-3)):
        droop = np.zeros(len(held))
        droop[6], droop[12] = first, second
        write_sampler(tmp_path / "wave.txt", held, droop=droop, t_valid=3e-9)
        values, _ = figures(capsys, ["function", "--dir", str(tmp_path), "--freq", "1.25e6",
                                     "--samples", "16", "--skip", "4", "--t-valid-ns", "3"])
        print(first, second, values)
        assert values["gain"] == pytest.approx(0.9, rel=1e-6)
        assert values["valid_error_mv"] == pytest.approx(0.4, abs=1e-5)


def test_valid_time_past_the_sample_fails(tmp_path, capsys):
    held = np.concatenate([np.zeros(4), np.cos(2 * np.pi * np.arange(16) / 16), [0.0]])
    write_sampler(tmp_path / "wave.txt", held)
    code = main(["function", "--dir", str(tmp_path), "--freq", "1.25e6", "--samples", "16",
                 "--skip", "4", "--t-valid-ns", "30"])
    assert code != 0
    assert "reaches past" in capsys.readouterr().err


def step_record(path, error_up, error_down, up_at=3, down_at=8, count=13):
    held = np.full(count, -0.5)
    held[up_at:down_at] = 0.5
    held[up_at] -= error_up
    held[down_at] += error_down
    return write_sampler(path / "wave.txt", held)


@pytest.mark.parametrize("error_up, error_down", [(0.1e-3, 0.2e-3), (0.2e-3, 0.1e-3)])
def test_settle_reports_worse_step(tmp_path, capsys, error_up, error_down):
    step_record(tmp_path, error_up, error_down)
    values, _ = figures(capsys, ["settle", "--dir", str(tmp_path), "--steps", "3,8"])
    print(values)
    assert values["error_up_mv"] == pytest.approx(error_up * 1e3, abs=1e-5)
    assert values["error_down_mv"] == pytest.approx(error_down * 1e3, abs=1e-5)
    assert values["error_mv"] == pytest.approx(0.2, abs=1e-5)


def test_settle_counts_settled_after(tmp_path, capsys):
    held = np.full(13, -0.5)
    held[3:8] = 0.5
    held[4] += 0.3e-3
    write_sampler(tmp_path / "wave.txt", held)
    short, _ = figures(capsys, ["settle", "--dir", str(tmp_path), "--steps", "3,8",
                                "--settled-after", "1"])
    default, _ = figures(capsys, ["settle", "--dir", str(tmp_path), "--steps", "3,8"])
    assert short["error_up_mv"] == pytest.approx(0.3, abs=1e-5)
    assert default["error_up_mv"] == pytest.approx(0.0, abs=1e-5)


def test_settle_steps_in_wrong_order_fail(tmp_path, capsys):
    step_record(tmp_path, 0.1e-3, 0.2e-3)
    code = main(["settle", "--dir", str(tmp_path), "--steps", "8,3"])
    captured = capsys.readouterr()
    assert code != 0
    assert captured.out == ""
    assert "should go up" in captured.err


def test_settle_needs_enough_edges(tmp_path, capsys):
    step_record(tmp_path, 0.1e-3, 0.2e-3, count=10)
    code = main(["settle", "--dir", str(tmp_path), "--steps", "3,8"])
    assert code != 0
    assert "rising edges" in capsys.readouterr().err
