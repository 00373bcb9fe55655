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


def textbook_third(freq, held, terms):
    """Third harmonic against the fundamental of the core's terms, from the textbook
    coefficients of each term on w = A cos(wt)."""
    p3, q3, r3, m3, q2, r2 = terms
    omega = 2 * np.pi * freq
    cubic = p3 + 1j * omega * q3 - omega ** 2 * r3 + m3 * 1j * omega * (cmath.exp(-1j * omega / FS) - 1)
    magnitude = 4j * omega * q2 / (5 * np.pi) - 8 * omega ** 2 * r2 / (15 * np.pi)
    return held ** 2 / 4 * cubic + held * magnitude


def fit_records(tones, terms, follower, full_held):
    records = {}
    for freq in tones:
        for level in model.HALF_LEVELS_DB:
            pin = model.pin_tone(freq, 0.25 * 10 ** (level / 20))[0]
            held = full_held * 10 ** (level / 20)
            ratio = model.static_third(follower, pin) + textbook_third(freq, held, terms)
            records[freq, level] = ratio, held, pin
    return records


@pytest.mark.parametrize("tones, terms, a3, held", [
    (model.HALF_TONES, (1.5e-3, 3e-11, 4e-19, -3e-11, -7e-12, 2e-19), -0.005, 0.234),
    (model.HF_HALF_TONES, (6.8e-3, 1.3e-10, -2.6e-19, -4e-11, -1.5e-11, 1.9e-19), -0.004, 0.2),
], ids=["base", "high-frequency"])
def test_core_fit_recovers_its_five_terms(tones, terms, a3, held):
    follower = (1.0, 0.95, 0.0, a3)
    records = fit_records(tones, terms, follower, held)
    fitted = model.fit_core(records, follower, terms[0], lambda message: None)
    assert fitted == pytest.approx(terms[1:], rel=1e-6)


def test_core_fit_refuses_too_few_records():
    follower = (1.0, 0.95, 0.0, -0.005)
    records = fit_records(model.HALF_TONES[:1], (1e-3, 3e-11, 4e-19, -3e-11, -7e-12, 2e-19),
                          follower, 0.234)
    with pytest.raises(MeasureError, match="cannot set the core's 5 terms"):
        model.fit_core(records, follower, 1e-3, lambda message: None)


def sampled_core(freq, count, held, terms):
    """Held samples of w + e on a tone, with each core term evaluated as the model does."""
    p3, q3, r3, m3, q2, r2 = terms
    omega = 2 * np.pi * freq
    angle = omega * np.arange(count) / FS + 0.4
    w = held * np.cos(angle)
    slope = -held * omega * np.sin(angle)
    bend = -held * omega ** 2 * np.cos(angle)
    memory = -held * omega * np.sin(angle - omega / FS)
    core = w ** 2 * (p3 * w + q3 * slope + r3 * bend + m3 * (memory - slope)) + np.abs(w) * (q2 * slope + r2 * bend)
    return 2 * (w + core)


@pytest.mark.parametrize("terms", [
    (0, 2e-10, 0, 0, 0, 0), (0, 0, 1e-18, 0, 0, 0), (0, 0, 0, 2e-10, 0, 0),
    (0, 0, 0, 0, 2e-11, 0), (0, 0, 0, 0, 0, 2e-19),
], ids=["Q3", "R3", "M3", "Q2", "R2"])
@pytest.mark.parametrize("carrier", [31, 95, 127])
def test_columns_give_each_term_its_sampled_third_harmonic(terms, carrier):
    freq = carrier * FS / 64
    ratio, held = model.third_phasor(sampled_core(freq, 64, 0.2, terms), freq)
    expected = model.core_columns(freq, 0.2) @ np.array(terms[1:])

    # Each term also moves the fundamental, and the kink of |w| w' folds its 61st and 67th
    # harmonics onto the third, so the columns hold to first order, within 1 %.
    assert abs(ratio - expected) < 1e-2 * abs(expected)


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
        model.run(tmp_path, ROOT, lambda message: None, "base")


def test_bench_refuses_an_unknown_set(tmp_path):
    with pytest.raises(MeasureError, match="no parameter set 'nyquist'"):
        model.run(tmp_path, ROOT, lambda message: None, "nyquist")


def test_each_set_is_judged_over_its_own_band():
    base, high = model.MODES
    assert base.band == (0.0, model.BASE_TOP_HZ) and high.band == model.HF_BAND_HZ
    assert (base.key, base.hf, high.key, high.hf) == ("base", 0, "hf", 1)


@pytest.mark.parametrize("freq", model.HALF_TONES + model.HF_HALF_TONES)
def test_third_phasor_at_the_fit_tones(freq):
    third = 2e-4 * cmath.exp(1j * math.radians(-75))
    tone_bin = round(freq / FS * model.HALF_SAMPLES)
    ratio, _ = model.third_phasor(held_record(tone_bin, model.HALF_SAMPLES, 0.21, third), freq)
    assert abs(ratio - third) < 1e-9


@pytest.mark.parametrize("mode", model.MODES, ids=lambda mode: mode.name)
def test_fit_tones_lie_away_from_the_comparison(mode):
    for freq in mode.half_tones:
        cycles = freq / FS * model.HALF_SAMPLES
        assert cycles == round(cycles) and round(cycles) % 2 == 1
    compared = {mode.record_tone, *mode.check_tones}
    assert not compared & set(mode.half_tones)
    assert min(mode.half_tones) < 15e6 and max(mode.half_tones) > 25e6
    assert model.HALF_LEVELS_DB == (0.0, -6.0)


def test_high_frequency_set_is_fitted_across_its_band():
    assert len(model.HF_HALF_TONES) == 3
    assert min(model.HF_HALF_TONES) < 20e6 < sorted(model.HF_HALF_TONES)[1] < 30e6 < max(model.HF_HALF_TONES)


@pytest.mark.parametrize("mode", model.MODES, ids=lambda mode: mode.name)
def test_amplitude_records_hold_the_compared_tone(mode):
    assert mode.record_tone in model.AMPLITUDE_TONES and -6.0 in model.AMPLITUDE_LEVELS_DB
    for freq in model.AMPLITUDE_TONES:
        assert freq / FS * model.RECORD_SAMPLES == round(freq / FS * model.RECORD_SAMPLES)


@pytest.mark.parametrize("mode", model.MODES, ids=lambda mode: mode.name)
def test_sweep_bins_cover_both_bands(mode):
    freqs = [index * FS / model.SWEEP_SAMPLES for index in mode.sweep_bins]
    assert all(index % 2 for index in mode.sweep_bins)
    assert max(freqs) < 40e6 and sum(20e6 <= freq for freq in freqs) >= 8
    assert len(set(freqs)) == len(freqs) and min(freqs) < 1e6


def test_base_sweep_keeps_its_tones_up_to_10_mhz():
    base = model.MODES[0]
    freqs = [index * FS / model.SWEEP_SAMPLES for index in base.sweep_bins]
    assert [freq for freq in freqs if freq <= 10e6] == [index * FS / 1024 for index in model.SWEEP_BINS]


@pytest.mark.parametrize("values, base, high", [
    ((70.0, 66.0, 63.0, 61.0, 65.0), 66.0, 61.0),
    ((66.0, 70.0, 61.0, 63.0, 60.0), 66.0, 61.0),
])
def test_worst_of_each_band(values, base, high):
    sweep = dict(zip((2e6, 9.9e6, 24e6, 36e6, 15e6), values))
    assert model.worst(sweep, 0.0, model.BASE_TOP_HZ) == base
    assert model.worst(sweep, *model.HF_BAND_HZ) == high


def test_worst_of_an_empty_band_fails():
    with pytest.raises(MeasureError, match="no tone from 20 to 40 MHz"):
        model.worst({5e6: 70.0}, 20e6, 40e6)


CELLS = """* cells
.subckt vanth_bias vbp vbn refa refb vdd vss
.ends
.subckt vanth_follower vin src vbp vbn
+ hf_on hf_off vdd vss
.ends
.subckt vanth_old vin src vbp vdd vss w=1
.ends
"""


def test_subcircuit_ports_follow_continuation_lines(tmp_path):
    (tmp_path / "cells.spice").write_text(CELLS)
    ports = model.subckt_ports(tmp_path / "cells.spice")
    assert ports["vanth_follower"] == ["vin", "src", "vbp", "vbn", "hf_on", "hf_off", "vdd", "vss"]
    assert ports["vanth_old"] == ["vin", "src", "vbp", "vdd", "vss"]


@pytest.mark.parametrize("ports", [
    ["vin", "src", "vbp", "vdd", "vss"],
    ["vin", "src", "vbp", "vbn", "hf_on", "hf_off", "vdd", "vss"],
])
def test_follower_deck_connects_either_follower(ports):
    lines = model.expand(ROOT / "benches" / "model" / "follower_dc.sp", ROOT)
    cells = {"vanth_follower": ports, "vanth_bias": ["vbp", "vbn", "refa", "refb", "hf_en", "vdd", "vss"]}
    connected = model.connect_by_name(lines, cells, "follower_dc.sp")
    instance = next(line for line in connected if line.startswith("xfollow "))
    assert instance.split() == ["xfollow", *ports, "vanth_follower"]
    assert "xbias vbp vbn refa refb hf_en vdd vss vanth_bias" in connected


def test_port_without_a_net_is_refused():
    lines = model.expand(ROOT / "benches" / "model" / "follower_dc.sp", ROOT)
    cells = {"vanth_follower": ["vin", "src", "vbp", "cascode", "vdd", "vss"]}
    with pytest.raises(MeasureError, match="ports cascode that no net"):
        model.connect_by_name(lines, cells, "follower_dc.sp")


def test_control_lines_name_no_net():
    lines = ["title", "x1 a b cell", ".control", "let dangling = 1", "print v(dangling)", ".endc"]
    with pytest.raises(MeasureError, match="ports dangling"):
        model.connect_by_name(lines, {"cell": ["a", "dangling"]}, "deck.sp")


def test_cell_missing_from_the_corner_is_refused():
    with pytest.raises(MeasureError, match="no subcircuit vanth_follower"):
        model.connect_by_name(["title", "x1 a vanth_follower"], {"vanth_follower": None}, "deck.sp")


def test_run_parameters_follow_the_deck_own(tmp_path):
    (tmp_path / "cells.spice").write_text(CELLS)
    (tmp_path / "header.spice").write_text("* header\n")
    runner = model.Runner(tmp_path / "run", ROOT, tmp_path / "header.spice", tmp_path / "cells.spice",
                          lambda message: None)
    folder = runner.write("sfdr_hf", "benches/sfdr.sp", {"hf": 1, "tone": 39.6875e6})
    lines = (folder / "run.sp").read_text().splitlines()
    hf = [index for index, line in enumerate(lines) if line.startswith(".param hf")]
    tone = [index for index, line in enumerate(lines) if line.startswith(".param tone")]
    control = lines.index(".control")
    assert lines[hf[-1]] == ".param hf=1" and lines[tone[-1]] == ".param tone=39687500"
    assert hf[0] < hf[-1] < control and tone[0] < tone[-1] < control
    assert lines[1:3] == [f".include {tmp_path / 'header.spice'}", f".include {tmp_path / 'cells.spice'}"]
