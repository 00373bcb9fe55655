"""Command line as a bench post script calls it"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure.cli import format_figure
from synthetic import tone, write_sampler

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^[a-z0-9_]+ = -?\d+(\.\d+)?$")


def run(tmp_path, *argv):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    return subprocess.run([sys.executable, "-m", "measure", *argv], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def test_post_line_prints_figures(tmp_path):
    held = np.concatenate([np.zeros(4), tone(64, 31, 0.45, {2: 70, 3: 66}), [0.0]])
    write_sampler(tmp_path / "wave.txt", held)
    result = run(tmp_path, "sfdr", "--dir", str(tmp_path), "--freq", "9.6875e6",
                 "--samples", "64", "--skip", "4")
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == [
        "sfdr_dbc", "hd2_dbc", "hd3_dbc", "sndr_db", "gain"]
    assert all(FIGURE.match(line) for line in lines)
    assert "measure sfdr: carrier bin 31" in result.stderr


def test_run_folder_from_environment(tmp_path):
    held = np.concatenate([np.zeros(4), tone(64, 5, 0.45, {3: 70}), [0.0]])
    write_sampler(tmp_path / "wave.txt", held)
    result = run(tmp_path, "thd", "--freq", "1.5625e6", "--samples", "64", "--skip", "4")
    assert result.returncode == 0, result.stderr
    assert result.stdout.startswith("thd_db = -")


def test_failure_prints_one_line_and_no_figure(tmp_path):
    result = run(tmp_path, "sfdr", "--freq", "9.6875e6", "--samples", "64")
    print(result.stderr)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.strip().splitlines() == [
        f"measure sfdr: error: {tmp_path / 'wave.txt'}: no such file"]


def test_usage_error_is_one_line(tmp_path):
    result = run(tmp_path, "settle")
    assert result.returncode == 2
    assert len(result.stderr.strip().splitlines()) == 1
    assert "--steps" in result.stderr


def test_figure_format():
    assert format_figure(66.1234567) == "66.1235"
    assert format_figure(-68.25) == "-68.25"
    assert format_figure(1.5e-5) == "0.000015"
    assert format_figure(0.9) == "0.9"
