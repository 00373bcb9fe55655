"""Model fit on known answers"""

import cmath
import math
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure import model

ROOT = Path(__file__).resolve().parents[1]
FS = 20e6


def held_record(carrier, count, amplitude, third, phase=0.7):
    """Cosine samples with a third harmonic of the given complex ratio to the fundamental."""
    n = np.arange(count)
    angle = 2 * np.pi * carrier * n / count + phase
    return amplitude * (np.cos(angle) + abs(third) * np.cos(3 * angle + cmath.phase(third)))


@pytest.mark.parametrize("carrier", [31, 25, 15, 63, 95, 127])
def test_third_phasor_keeps_the_phase_through_folding(carrier):
    third = 1e-4 * cmath.exp(1j * math.radians(130))
    samples = held_record(carrier, 64, 0.23, third)
    ratio, per_half = model.third_phasor(samples, carrier * FS / 64)
    assert per_half == pytest.approx(0.23 / 2, rel=1e-9)
    assert abs(ratio - third) < 1e-9


def test_third_phasor_does_not_move_with_the_start_of_the_record():
    third = 3e-4 * cmath.exp(-1j * math.radians(40))
    first = model.third_phasor(held_record(31, 64, 0.2, third, phase=0.0), 9.6875e6)[0]
    later = model.third_phasor(held_record(31, 64, 0.2, third, phase=2.1), 9.6875e6)[0]
    assert abs(first - later) < 1e-9


def write_sweep(folder, curve):
    sweep = np.arange(-0.3, 0.3001, 0.002)
    lines = [" v-sweep v(src)"] + [f" {x:.6e} {curve(x):.12e}" for x in sweep]
    (folder / "follower_dc.txt").write_text("\n".join(lines) + "\n")


def test_follower_fit_returns_a_cubic_exactly(tmp_path):
    write_sweep(tmp_path, lambda x: 1.0 + 0.95 * x + 0.002 * x ** 2 - 0.006 * x ** 3)
    a0, a1, a2, a3, hd3 = model.fit_follower(tmp_path, 0.25, lambda message: None)
    assert (a0, a1, a2, a3) == pytest.approx((1.0, 0.95, 0.002, -0.006), abs=1e-6)
    expected = 20 * math.log10(0.006 * 0.25 ** 2 / 4 / (0.95 - 0.75 * 0.006 * 0.25 ** 2))
    assert hd3 == pytest.approx(expected, abs=0.01)


def test_follower_fit_matches_the_sines_own_third_harmonic(tmp_path):
    # A fifth-order term moves the sine's third harmonic too, and the fit must carry it.
    write_sweep(tmp_path, lambda x: 0.95 * x - 0.006 * x ** 3 + 0.4 * x ** 5)
    _, a1, _, a3, _ = model.fit_follower(tmp_path, 0.25, lambda message: None)
    amplitude = 0.25
    third = -0.006 * amplitude ** 3 / 4 + 0.4 * 5 * amplitude ** 5 / 16
    assert a3 * amplitude ** 3 / 4 == pytest.approx(third, rel=1e-3)


def test_follower_fit_rejects_a_short_file(tmp_path):
    (tmp_path / "follower_dc.txt").write_text(" v-sweep v(src)\n 0 1\n")
    with pytest.raises(MeasureError):
        model.fit_follower(tmp_path, 0.25, lambda message: None)


def test_core_fit_recovers_its_two_terms():
    q3, r3, p3 = 6e-11, 1.2e-18, 1.5e-3
    follower = (1.0, 0.95, 0.0, -0.005)
    records = {}
    for freq in model.HALF_TONES:
        omega = 2 * np.pi * freq
        pin = model.pin_tone(freq, 0.25)[0]
        static = (-0.005 * pin ** 3 / 4) / (0.95 * pin + 0.75 * -0.005 * pin ** 3)
        held = 0.234
        ratio = static + held ** 2 / 4 * complex(p3 - omega ** 2 * r3, omega * q3)
        records[freq] = (ratio, held)
    fitted = model.fit_core(records, follower, p3, 0.25, lambda message: None)
    assert fitted == pytest.approx((q3, r3), rel=1e-9)


def test_frame_gives_the_common_mode_and_swing():
    assert model.frame_params(ROOT) == (0.37, 0.25)


def test_expand_inlines_project_includes(tmp_path):
    (tmp_path / "inner.spice").write_text("r1 a b 1k\n")
    (tmp_path / "deck.sp").write_text("title\n.include inner.spice\n.end\n")
    assert model.expand(tmp_path / "deck.sp", tmp_path) == ["title", "r1 a b 1k", ".end"]


def test_expand_fails_on_a_missing_include(tmp_path):
    (tmp_path / "deck.sp").write_text("title\n.include nowhere.spice\n")
    with pytest.raises(MeasureError):
        model.expand(tmp_path / "deck.sp", tmp_path)


def test_pin_tone_follows_the_source_pole():
    amplitude, phase = model.pin_tone(1 / (2 * np.pi * 2e-9), 0.25)
    assert amplitude == pytest.approx(0.25 / math.sqrt(2))
    assert phase == pytest.approx(-math.pi / 4)


def test_bench_needs_the_corner_files(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(MeasureError):
        model.run(tmp_path, ROOT, lambda message: None)
