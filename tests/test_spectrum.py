"""Tone measurements on known answers"""

import numpy as np
import pytest

from measure import MeasureError
from measure.cli import main
from measure.spectrum import Spectrum, folded_bin
from synthetic import VDD, sampler, tone, write_sampler, write_wave

SKIP = 4
COUNT = 64
NYQUIST_FREQ = 9.6875e6


def figures(capsys, argv):
    capsys.readouterr()
    code = main(argv)
    captured = capsys.readouterr()
    assert code == 0, captured.err
    values = {}
    for line in captured.out.splitlines():
        name, equals, number = line.partition(" = ")
        assert equals, line
        values[name] = float(number)
    return values, captured.err


def phase_of(stderr):
    line = next(line for line in stderr.splitlines() if " phase " in line)
    return float(line.split(" phase ")[1].split()[0])


def record(path, amplitude=0.45, levels=None, carrier=31, count=COUNT, phase=0.3, track=None):
    held = np.concatenate([np.zeros(SKIP), tone(count, carrier, amplitude, levels, phase), [0.0]])
    if track is None:
        track = 0.5 * held + 0.05 * np.cos(np.arange(len(held)))
    return write_sampler(path / "wave.txt", held, track=track)


def sfdr_args(path, freq=NYQUIST_FREQ, count=COUNT, *extra):
    return ["sfdr", "--dir", str(path), "--freq", repr(freq), "--samples", str(count),
            "--skip", str(SKIP), *extra]


def test_sfdr_known_harmonics(tmp_path, capsys):
    record(tmp_path, levels={2: 70, 3: 66})
    values, _ = figures(capsys, sfdr_args(tmp_path))
    print(values)
    assert values["sfdr_dbc"] == pytest.approx(66, abs=0.1)
    assert values["hd2_dbc"] == pytest.approx(70, abs=0.1)
    assert values["hd3_dbc"] == pytest.approx(66, abs=0.1)
    expected_sndr = -10 * np.log10(10 ** -7 + 10 ** -6.6)
    assert values["sndr_db"] == pytest.approx(expected_sndr, abs=0.1)
    assert values["gain"] == pytest.approx(0.9, rel=1e-6)


def test_largest_spur_is_not_always_a_harmonic(tmp_path, capsys):
    record(tmp_path, levels={2: 75, 3: 72, 11: 61})
    values, _ = figures(capsys, sfdr_args(tmp_path))
    assert values["sfdr_dbc"] == pytest.approx(61, abs=0.1)
    assert values["hd3_dbc"] == pytest.approx(72, abs=0.1)


def test_gain_follows_amplitude(tmp_path, capsys):
    small, large = tmp_path / "small", tmp_path / "large"
    small.mkdir()
    large.mkdir()
    record(small, amplitude=0.2)
    record(large, amplitude=0.4)
    small_values, _ = figures(capsys, sfdr_args(small))
    large_values, _ = figures(capsys, sfdr_args(large))
    assert large_values["gain"] / small_values["gain"] == pytest.approx(2, rel=1e-6)
    assert small_values["gain"] == pytest.approx(0.4, rel=1e-6)


def test_swapped_outputs_keep_sfdr_and_flip_phase(tmp_path, capsys):
    record(tmp_path, levels={2: 70, 3: 66})
    normal, normal_log = figures(capsys, sfdr_args(tmp_path))
    swapped, swapped_log = figures(capsys, sfdr_args(tmp_path, NYQUIST_FREQ, COUNT,
                                                     "--outp", "v(outn)", "--outn", "v(outp)"))
    assert swapped["sfdr_dbc"] == pytest.approx(normal["sfdr_dbc"], abs=1e-6)
    assert swapped["gain"] == pytest.approx(normal["gain"], rel=1e-9)
    assert phase_of(normal_log) == pytest.approx(np.degrees(0.3), abs=0.01)
    turned = (phase_of(swapped_log) - phase_of(normal_log)) % 360
    assert turned == pytest.approx(180, abs=0.01)


def test_swapped_clock_edge_gives_wrong_answer(tmp_path, capsys):
    time, clock, diff = sampler(
        np.concatenate([np.zeros(SKIP), tone(COUNT, 31, 0.45, {2: 70, 3: 66}), [0.0]]),
        track=0.5 * np.concatenate([np.zeros(SKIP), tone(COUNT, 31, 0.45, {3: 40}), [0.0]]))
    write_wave(tmp_path / "wave.txt", time, {"v(clk_src)": VDD - clock,
                                             "v(outp)": 0.9 + diff / 2, "v(outn)": 0.9 - diff / 2})
    values, _ = figures(capsys, sfdr_args(tmp_path))
    print(values)
    assert abs(values["gain"] - 0.9) > 0.2
    assert abs(values["sfdr_dbc"] - 66) > 10


def test_thd_sums_folded_harmonics(tmp_path, capsys):
    levels = {2: 80, 3: 72, 5: 85, 7: 90}
    record(tmp_path, levels=levels, carrier=5)
    values, _ = figures(capsys, ["thd", "--dir", str(tmp_path), "--freq", "1.5625e6",
                                 "--samples", "64", "--skip", str(SKIP)])
    expected = 10 * np.log10(sum(10 ** (-dbc / 10) for dbc in levels.values()))
    assert values["thd_db"] == pytest.approx(expected, abs=0.01)
    assert values["thd_db"] < 0
    assert values["sfdr_dbc"] == pytest.approx(72, abs=0.1)
    assert values["gain"] == pytest.approx(0.9, rel=1e-6)


def test_harmonic_on_carrier_or_dc_fails_for_sfdr(tmp_path, capsys):
    # 48 samples with the carrier in bin 16: the 2nd folds onto the carrier, the 3rd onto DC
    assert folded_bin(2, 16, 48) == 16
    assert folded_bin(3, 16, 48) == 0
    record(tmp_path, carrier=16, count=48)
    code = main(sfdr_args(tmp_path, 20e6 * 16 / 48, 48))
    captured = capsys.readouterr()
    assert code != 0
    assert captured.out == ""
    assert "folds onto the carrier" in captured.err


def test_harmonic_on_carrier_or_dc_is_skipped_for_thd(tmp_path, capsys):
    # Bin 16 of 64: harmonics 3, 5, 7, 9 fold onto the carrier, 4 and 8 onto DC,
    # and 2, 6, 10 onto the Nyquist bin, where a tone keeps only its cosine part.
    record(tmp_path, carrier=16, levels={2: 70})
    values, log = figures(capsys, ["thd", "--dir", str(tmp_path), "--freq", "5e6",
                                   "--samples", "64", "--skip", str(SKIP)])
    assert "harmonics 3, 4, 5, 7, 8, 9 fold onto DC or the carrier" in log
    expected = 20 * np.log10(abs(np.cos(1.4)) * 10 ** (-70 / 20) * np.sqrt(2))
    assert values["thd_db"] == pytest.approx(expected, abs=0.1)


def test_every_harmonic_on_carrier_or_dc_fails_for_thd(tmp_path, capsys):
    record(tmp_path, carrier=16, count=48)
    code = main(["thd", "--dir", str(tmp_path), "--freq", repr(20e6 * 16 / 48),
                 "--samples", "48", "--skip", str(SKIP)])
    captured = capsys.readouterr()
    assert code != 0
    assert captured.out == ""
    assert "every harmonic folds onto DC or the carrier" in captured.err


def test_incoherent_record_fails():
    with pytest.raises(MeasureError, match="not coherent"):
        Spectrum(np.ones(64), 9.7e6, 20e6)


def test_carrier_at_nyquist_fails():
    with pytest.raises(MeasureError, match="folds onto the Nyquist bin"):
        Spectrum(np.ones(64), 10e6, 20e6)


def test_clock_rate_must_match_fs(tmp_path, capsys):
    record(tmp_path)
    code = main(sfdr_args(tmp_path, NYQUIST_FREQ / 2, COUNT, "--fs", "10e6"))
    assert code != 0
    assert "does not match --fs" in capsys.readouterr().err
