"""Tones above Nyquist, folded into the first zone"""

import cmath
import math

import numpy as np
import pytest

from measure import MeasureError
from measure.cli import main
from measure.spectrum import Spectrum, folded_bin, is_mirrored
from synthetic import tone
from test_spectrum import COUNT, SKIP, figures, phase_of, record, sfdr_args

FS = 20e6


def freq_of(tone_bin, count=COUNT):
    return tone_bin * FS / count


@pytest.mark.parametrize("tone_bin, carrier, second, third", [
    (31, 31, 2, 29),
    (63, 1, 2, 3),
    (95, 31, 2, 29),
    (127, 1, 2, 3),
])
def test_harmonics_fold_like_the_carrier(tone_bin, carrier, second, third):
    assert folded_bin(1, tone_bin, COUNT) == carrier
    assert folded_bin(2, tone_bin, COUNT) == second
    assert folded_bin(3, tone_bin, COUNT) == third


def test_third_harmonic_at_its_folded_bin(tmp_path, capsys):
    # 127/64 x 20 MHz folds to bin 1, its third harmonic (bin 381) to bin 3.
    record(tmp_path, carrier=127, levels={3: 70})
    values, log = figures(capsys, sfdr_args(tmp_path, freq_of(127)))
    print(values)
    assert values["sfdr_dbc"] == pytest.approx(70.0, abs=0.05)
    assert values["hd3_dbc"] == pytest.approx(70.0, abs=0.05)
    assert values["gain"] == pytest.approx(0.9, rel=1e-6)
    assert "tone bin 127 lies in Nyquist zone 4 and folds to bin 1" in log
    assert "largest spur in bin 3" in log


def test_record_placed_at_the_folded_bins(tmp_path, capsys):
    # Write the tone in bin 1 and its third harmonic in bin 3 directly. Bin 127 reaches
    # bin 1 from an even zone, so the phase written as -0.3 rad reads as +0.3 rad.
    record(tmp_path, carrier=1, phase=-0.3, levels={3: 70})
    values, log = figures(capsys, sfdr_args(tmp_path, freq_of(127)))
    assert values["sfdr_dbc"] == pytest.approx(70.0, abs=0.05)
    assert values["hd3_dbc"] == pytest.approx(70.0, abs=0.05)
    assert phase_of(log) == pytest.approx(math.degrees(0.3), abs=0.01)


@pytest.mark.parametrize("second, third", [(70, 66), (66, 70)])
def test_larger_harmonic_sets_sfdr_above_nyquist(tmp_path, capsys, second, third):
    record(tmp_path, carrier=127, levels={2: second, 3: third})
    values, _ = figures(capsys, sfdr_args(tmp_path, freq_of(127)))
    print(values)
    assert values["hd2_dbc"] == pytest.approx(second, abs=0.05)
    assert values["hd3_dbc"] == pytest.approx(third, abs=0.05)
    assert values["sfdr_dbc"] == pytest.approx(min(second, third), abs=0.05)


@pytest.mark.parametrize("tone_bin", [31, 63, 95, 127])
def test_phase_survives_folding(tmp_path, capsys, tone_bin):
    record(tmp_path, carrier=tone_bin, phase=0.3, levels={3: 70})
    _, log = figures(capsys, sfdr_args(tmp_path, freq_of(tone_bin)))
    assert phase_of(log) == pytest.approx(math.degrees(0.3), abs=0.01)


@pytest.mark.parametrize("tone_bin", [63, 95, 127])
def test_harmonic_phasor_survives_folding(tone_bin):
    n = np.arange(COUNT)
    angle = 2 * np.pi * tone_bin * n / COUNT + 0.4
    samples = 0.3 * np.cos(angle) + 3e-4 * np.cos(3 * angle + 1.1)
    spectrum = Spectrum(samples, freq_of(tone_bin), FS)
    assert is_mirrored(1, tone_bin, COUNT) == (tone_bin % COUNT > COUNT // 2)
    assert spectrum.phasor(1) == pytest.approx(0.15 * cmath.exp(0.4j), abs=1e-12)
    assert spectrum.phasor(3) == pytest.approx(1.5e-4 * cmath.exp(2.3j), abs=1e-12)


@pytest.mark.parametrize("tone_bin, where", [
    (64, "folds onto DC"),
    (128, "folds onto DC"),
    (32, "folds onto the Nyquist bin"),
    (96, "folds onto the Nyquist bin"),
])
def test_tone_on_dc_or_nyquist_is_refused(tmp_path, capsys, tone_bin, where):
    record(tmp_path, carrier=31)
    code = main(sfdr_args(tmp_path, freq_of(tone_bin)))
    captured = capsys.readouterr()
    print(captured.err)
    assert code == 1
    assert captured.out == ""
    assert f"carrier bin {tone_bin} {where}" in captured.err


def test_garbled_record_above_nyquist_fails(tmp_path, capsys):
    path = record(tmp_path, carrier=127, levels={3: 70})
    lines = path.read_text().splitlines()
    lines[900] = lines[900].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    code = main(sfdr_args(tmp_path, freq_of(127)))
    captured = capsys.readouterr()
    assert code == 1
    assert captured.out == ""
    assert "not numeric" in captured.err


def test_incoherent_tone_above_nyquist_is_refused():
    with pytest.raises(MeasureError, match="not coherent"):
        Spectrum(tone(COUNT, 1, 0.4), 39.7e6, FS)
