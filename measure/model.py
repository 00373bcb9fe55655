"""Model bench: block simulations, the fit, and the model's records"""

import cmath
import math
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, fields, replace
from pathlib import Path

import numpy as np

from measure import MeasureError
from measure.sampling import Clock, differential, held_at_edges, value_at
from measure.spectrum import Spectrum
from measure.waves import read_table

FS = 20e6
SKIP = 4
BEFORE = 1e-9
THRESHOLD_SHARE = 0.5

# source network in front of each pin, as in benches/frame.spice
SOURCE_OHM = 1e3
PAD_FARAD = 2e-12

RECORD_TONE = 9.6875e6
RECORD_SAMPLES = 64

# tones of make sweep's transistor points and of the datasheet's band, for the log
CHECK_TONES = (2.8125e6, 6.5625e6, 19.6875e6, 29.6875e6, 39.6875e6)

# The core's terms are fitted from both halves at full scale and at -6 dBFS, in records
# of 16 samples after the first four, at tones that no row compares at (7 and 23 cycles
# in 16 samples in base mode, 11, 19 and 31 in high-frequency mode). In high-frequency
# mode the third harmonic is not monotonic in frequency and its fall with amplitude
# changes over the band, so that set takes a tone low, one in the middle and one high.
HALF_SAMPLES = 16
HALF_LEVELS_DB = (0.0, -6.0)
HALF_TONES = (8.75e6, 28.75e6)

HF_RECORD_TONE = 39.6875e6
HF_CHECK_TONES = (9.6875e6, 19.6875e6, 29.6875e6)
HF_HALF_TONES = (13.75e6, 23.75e6, 38.75e6)

# model records against amplitude, for make amplitude
AMPLITUDE_TONES = (9.6875e6, 39.6875e6)
AMPLITUDE_LEVELS_DB = (0.0, -3.0, -6.0, -12.0)

# Coherent bins of the 1024-sample sweep, odd so that no harmonic lands on the carrier
# or on DC. Those up to 10 MHz give the base figure and those from 20 MHz the
# high-frequency one.
SWEEP_SAMPLES = 1024
SWEEP_BINS = (25, 77, 127, 179, 229, 281, 331, 383, 433, 485, 511)
SWEEP_HIGH_BINS = (1025, 1281, 1409, 1537, 1665, 1793, 1921, 2047)
# The high-frequency set is judged from 20 MHz, so it takes fewer tones below 10 MHz.
HF_SWEEP_LOW_BINS = (25, 179, 331, 511)
SWEEP_STEP_PS = 50
BASE_TOP_HZ = 10e6
HF_BAND_HZ = (20e6, 40e6)
RECORD_STEP_PS = 20
# Follow the CPU affinity, so that a run under taskset starts no more decks than it may use.
WORKERS = max(1, min(3, len(os.sched_getaffinity(0))))

ERROR_PATTERN = re.compile(r"^\s*(error|fatal)\b|\baborted\b|timestep too small|"
                           r"could not find|unknown subckt|no such vector|measure .* failed",
                           re.IGNORECASE)
FIGURE_PATTERN = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", re.IGNORECASE)


@dataclass
class Parameters:
    """Module parameters of vanth_th, as the fit sets them."""
    VCM: float = 0.37
    A0: float = 1.0
    A1: float = 1.0
    A2: float = 0.0
    A3: float = 0.0
    TAU: float = 1e-9
    P3: float = 0.0
    Q3: float = 0.0
    R3: float = 0.0
    M3: float = 0.0
    Q2: float = 0.0
    R2: float = 0.0
    PED_OFFSET: float = 0.0
    PED_GAIN: float = 0.0
    NOISE_RMS: float = 0.0

    def lines(self):
        return [f"{field.name} = {getattr(self, field.name):.9e}" for field in fields(self)]


# Decks

def frame_params(root):
    """Common mode and amplitude per pin, read from the bench frame."""
    text = (root / "benches" / "frame.spice").read_text()
    found = {}
    for name in ("vicm", "amp"):
        match = re.search(rf"^\.param\b.*\b{name}\s*=\s*([0-9.eE+-]+)", text, re.MULTILINE)
        if not match:
            raise MeasureError(f"benches/frame.spice has no .param {name}")
        found[name] = float(match.group(1))
    return found["vicm"], found["amp"]


def expand(path, root, seen=()):
    """Inline every .include of a project file, as signoff does for a deck."""
    path = Path(path)
    if path in seen:
        raise MeasureError(f"{path} includes itself")
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"^\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if not match:
            lines.append(line)
            continue
        target = Path(match.group(1).strip("'\""))
        candidates = [target] if target.is_absolute() else [path.parent / target, root / target]
        found = next((candidate for candidate in candidates if candidate.is_file()), None)
        if found is None:
            raise MeasureError(f"{path}: included file {target} not found")
        lines.extend(expand(found, root, seen + (path,)))
    return lines


def subckt_ports(path):
    """Port names of every subcircuit in a netlist, by subcircuit name."""
    ports = {}
    lines = Path(path).read_text(errors="replace").splitlines()
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) < 2 or fields[0].lower() != ".subckt":
            continue
        names = fields[2:]
        for following in lines[index + 1:]:
            if not following.startswith("+"):
                break
            names += following[1:].split()
        ports[fields[1].lower()] = [name.lower() for name in names if "=" not in name]
    return ports


def connect_by_name(lines, cells, deck):
    """Give each instance of the named cells its ports' own names as nodes.

    A block whose ports change (the follower gains its mode lines) then needs no edit of
    the deck, as long as the deck names a net after every port."""
    if not cells:
        return lines
    nets = set()
    control = False
    for line in lines[1:]:
        fields = line.split()
        if fields and fields[0].lower() in (".control", ".endc"):
            control = fields[0].lower() == ".control"
        elif fields and not control and not fields[0].startswith(("*", ".", "+")):
            nets.update(field.lower() for field in fields[1:] if "=" not in field)
    result = []
    for line in lines:
        fields = line.split()
        cell = fields[-1].lower() if len(fields) > 2 and fields[0].lower().startswith("x") else None
        if cell in cells:
            ports = cells[cell]
            if ports is None:
                raise MeasureError(f"{deck}: the corner's cells define no subcircuit {cell}")
            missing = [port for port in ports if port not in nets]
            if missing:
                raise MeasureError(f"{deck}: {cell} has ports {', '.join(missing)} that no net "
                                   "of the deck is named after")
            line = " ".join([fields[0], *ports, fields[-1]])
        result.append(line)
    return result


class Runner:
    """Runs decks in folders of the bench's run folder, with the corner's header and cells."""

    def __init__(self, folder, root, header, netlist, log):
        self.folder = folder
        self.root = root
        self.header = header
        self.netlist = netlist
        self.log = log
        self.cells = subckt_ports(netlist)

    def write(self, name, deck, params=None, by_name=()):
        """Write the run's deck into its own folder and return the folder."""
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        lines = expand(self.root / deck, self.root)
        lines = connect_by_name(lines, {cell: self.cells.get(cell) for cell in by_name}, deck)

        # Set the parameters after the deck's own, because the last .param of a name wins.
        at = next((index for index, line in enumerate(lines)
                   if re.match(r"^\s*\.(control|end)\b", line, re.IGNORECASE)), len(lines))
        settings = [f".param {key}={value:.9g}" for key, value in (params or {}).items()]
        body = [lines[0], f".include {self.header}", f".include {self.netlist}"]
        body += lines[1:at] + settings + lines[at:]
        (folder / "run.sp").write_text("\n".join(body) + "\n")
        return folder

    def deck(self, name, deck, params=None, by_name=()):
        folder = self.write(name, deck, params, by_name)

        self.log(f"{name}: ngspice on {deck}")
        with open(folder / "run.log", "w") as output:
            result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=output,
                                    stderr=subprocess.STDOUT)
        text = (folder / "run.log").read_text(errors="replace")
        bad = [line for line in text.splitlines() if ERROR_PATTERN.search(line)]
        if result.returncode != 0 or bad:
            reason = bad[0].strip() if bad else f"exit status {result.returncode}"
            raise MeasureError(f"{name}: ngspice failed ({reason}), see {folder / 'run.log'}")

        figures = {}
        for line in text.splitlines():
            match = FIGURE_PATTERN.match(line)
            if match:
                figures[match.group(1).lower()] = float(match.group(2))
        self.log(f"{name}: done")
        return folder, figures


def need(figures, name, source):
    if name not in figures or not math.isfinite(figures[name]):
        raise MeasureError(f"{source} printed no finite {name}")
    return figures[name]


# Fits

def fit_follower(folder, amplitude, log):
    """Cubic of src against the pin excursion, taken over one cycle of a full-scale sine."""
    path = folder / "follower_dc.txt"
    lines = path.read_text().splitlines()
    if len(lines) < 10:
        raise MeasureError(f"{path}: too few lines")
    table = np.loadtxt(lines[1:], ndmin=2)
    sweep, src = table[:, 0], table[:, 1]
    if not np.all(np.isfinite(src)) or np.any(np.diff(sweep) <= 0):
        raise MeasureError(f"{path}: sweep is not finite and increasing")

    # Least squares at equally spaced phases of the sine is its Chebyshev projection, so the
    # cubic gives the sine's own third harmonic rather than the sweep's average curvature.
    phases = 2 * np.pi * (np.arange(256) + 0.5) / 256
    excursion = amplitude * np.sin(phases)
    level = np.interp(excursion, sweep, src)
    a3, a2, a1, a0 = np.polyfit(excursion, level, 3)
    hd3 = 20 * np.log10(abs(a3) * amplitude ** 2 / 4 / abs(a1 + 0.75 * a3 * amplitude ** 2))
    log(f"follower: a0 {a0:.6f} V, a1 {a1:.6f}, a2 {a2:.5f} /V, a3 {a3:.5f} /V^2, "
        f"third harmonic {hd3:.2f} dBc at {amplitude} V per pin")
    return a0, a1, a2, a3, hd3


def clocked_waves(folder):
    """A deck's wave.txt, its clock and its differential output."""
    waves = read_table(folder / "wave.txt")
    clock = Clock(waves, "v(clk_src)", THRESHOLD_SHARE * float(np.max(waves.vector("v(clk_src)"))))
    return waves, clock, differential(waves, "v(outp)", "v(outn)")


def fit_half(folder, log):
    """Time constant from the small step, pedestal and static P3 from the five DC levels."""
    waves, clock, held = clocked_waves(folder)
    clock.require(15, waves.source)
    common = (waves.vector("v(outp)") + waves.vector("v(outn)")) / 2

    # Take the Elmore delay of the step, which is exact for one pole.
    start, end = 215.05e-9, clock.falls[4] - 0.2e-9
    if not clock.rises[4] < 212e-9 < start < end:
        raise MeasureError(f"{waves.source}: the step does not land inside track window 5")
    before = float(value_at(waves, held, [212e-9])[0])
    window = (waves.time >= start) & (waves.time <= end)
    time = np.concatenate(([start], waves.time[window], [end]))
    values = np.concatenate((value_at(waves, held, [start]), held[window], value_at(waves, held, [end])))
    final = values[-1]
    if abs(final - before) < 1e-3:
        raise MeasureError(f"{waves.source}: the step moved the output by {abs(final - before) * 1e3:.3f} mV")
    remaining = 1 - (values - before) / (final - before)
    tau = float(np.trapezoid(remaining, time))
    if not 0 < tau < (end - start) / 5:
        raise MeasureError(f"{waves.source}: time constant {tau * 1e9:.3f} ns does not settle in the window")

    # Compare each level's held value with its tracked value at the falling edge.
    tracked, pedestal, pedestal_common = [], [], []
    for level in range(5):
        fall = clock.falls[6 + 2 * level]
        rise = clock.rises[7 + 2 * level]
        track_value, hold_value = value_at(waves, held, [fall, rise - BEFORE])
        track_common, hold_common = value_at(waves, common, [fall, rise - BEFORE])
        tracked.append(track_value)
        pedestal.append(hold_value - track_value)
        pedestal_common.append(hold_common - track_common)
    # Fit held - tracked = c0 + c1 T + c3 T^3 in the differential T = 2 w, so that each half
    # holds c3 (2 w)^3 / 2 = 4 c3 w^3.
    tracked = np.array(tracked)
    basis = np.column_stack([np.ones(5), tracked, tracked ** 3])
    (offset, gain, cubic), *_ = np.linalg.lstsq(basis, np.array(pedestal), rcond=None)
    p3 = 4 * cubic
    log(f"half: tau {tau * 1e9:.4f} ns, pedestal {offset * 1e3:.4f} mV differential "
        f"{np.mean(pedestal_common) * 1e3:.4f} mV common, gain error {gain * 1e6:.1f} ppm, "
        f"static P3 {p3:.5f} /V^2")
    return tau, float(np.mean(pedestal_common)), float(gain), float(p3)


def third_phasor(samples, freq):
    """Third harmonic against the fundamental as a complex ratio of cosines, and the
    amplitude per half of the differential record."""
    spectrum = Spectrum(samples, freq, FS)
    fundamental, third = spectrum.phasor(1), spectrum.phasor(3)
    ratio = abs(third) / abs(fundamental) * cmath.exp(1j * (cmath.phase(third) - 3 * cmath.phase(fundamental)))
    return ratio, abs(fundamental)


def held_samples(folder, count):
    waves, clock, held = clocked_waves(folder)
    clock.check_period(SKIP, count, FS, waves.source)
    return held_at_edges(waves, clock, held, np.arange(SKIP, SKIP + count), BEFORE)


def static_third(follower, pin):
    """The follower's own third harmonic against its fundamental at a pin amplitude."""
    _, a1, _, a3 = follower
    return (a3 * pin ** 3 / 4) / (a1 * pin + 0.75 * a3 * pin ** 3)


def core_columns(freq, held):
    """Third harmonic of each fitted core term against the fundamental, per unit of the
    term, for a tracked excursion of amplitude held: Q3, R3, M3, Q2 and R2 in that order."""
    omega = 2 * np.pi * freq
    cubic = held ** 2 / 4
    memory = 1j * omega * (cmath.exp(-1j * omega / FS) - 1)
    return np.array([cubic * 1j * omega, -cubic * omega ** 2, cubic * memory,
                     held * 12j * omega / (15 * np.pi), -held * 8 * omega ** 2 / (15 * np.pi)])


def fit_core(records, follower, p3, log):
    """Q3, R3, M3, Q2 and R2 from the halves' third harmonic at several tones and two
    amplitudes, less the follower's static term and the static P3.

    For a tracked excursion w = A cos(wt), with T the clock period, the core's terms give
    a third harmonic against the fundamental of
        (A^2 / 4) (P3 + j w Q3 - w^2 R3 + j w (exp(-j w T) - 1) M3)
        + (A / (15 pi)) (12 j w Q2 - 8 w^2 R2).
    Each record is weighed by its own third harmonic, so that the fit minimizes the error
    in decibels.
    """
    rows, targets, weights = [], [], []
    for (freq, level), (ratio, held, pin) in sorted(records.items()):
        static = static_third(follower, pin)
        rows.append(core_columns(freq, held))
        targets.append(ratio - static - p3 * held ** 2 / 4)
        weights.append(1 / abs(ratio))
        log(f"half at {freq / 1e6:.4f} MHz, {level:g} dBFS: third harmonic "
            f"{20 * np.log10(abs(ratio)):.2f} dBc at {np.degrees(cmath.phase(ratio)):.1f} deg, "
            f"follower's static term {20 * np.log10(abs(static)):.2f} dBc, {held * 1e3:.2f} mV per half")
    rows, targets, weights = np.array(rows), np.array(targets), np.array(weights)

    # Scale the columns to one, because their units span twenty decades.
    scale = np.max(np.abs(rows), axis=0)
    weighted = rows / scale * weights[:, None]
    system = np.vstack([weighted.real, weighted.imag])
    if np.linalg.matrix_rank(system) < system.shape[1]:
        raise MeasureError(f"{len(records)} records cannot set the core's {system.shape[1]} terms")
    solution, *_ = np.linalg.lstsq(system, np.concatenate([(targets * weights).real,
                                                           (targets * weights).imag]), rcond=None)
    q3, r3, m3, q2, r2 = solution / scale

    for ((freq, level), (ratio, held, pin)), row in zip(sorted(records.items()), rows):
        fitted = static_third(follower, pin) + p3 * held ** 2 / 4 + row @ (solution / scale)
        log(f"fit at {freq / 1e6:.4f} MHz, {level:g} dBFS: third harmonic "
            f"{20 * np.log10(abs(ratio)):.2f} dBc, fitted {20 * np.log10(abs(fitted)):.2f} dBc")
    log(f"core: Q3 {q3:.4e} s/V^2, R3 {r3:.4e} s^2/V^2, M3 {m3:.4e} s/V^2, "
        f"Q2 {q2:.4e} s/V, R2 {r2:.4e} s^2/V")
    return float(q3), float(r3), float(m3), float(q2), float(r2)


# Model records

class Model:
    """vanth_th compiled with one parameter set, run by Icarus."""

    def __init__(self, folder, root, params):
        self.folder = folder
        folder.mkdir(parents=True, exist_ok=True)
        overrides = [f"-Pvanth_th_record.{field.name}={getattr(params, field.name):.12e}"
                     for field in fields(params)]
        command = ["iverilog", "-g2012", "-o", str(folder / "record.vvp"), *overrides,
                   str(root / "model" / "vanth_th.sv"), str(root / "model" / "vanth_th_record.sv")]
        result = subprocess.run(command, capture_output=True, text=True)
        if result.returncode != 0 or result.stderr.strip():
            raise MeasureError(f"iverilog failed: {(result.stderr or result.stdout).strip()[:300]}")

    def record(self, freq, amplitude, phase, count, step_ps):
        result = subprocess.run(["vvp", "-n", str(self.folder / "record.vvp"), f"+freq={freq:.12e}",
                                 f"+amp={amplitude:.12e}", f"+phase={phase:.12e}", f"+count={count}",
                                 f"+skip={SKIP}", f"+step_ps={step_ps}"],
                                capture_output=True, text=True)
        samples = {}
        for line in result.stdout.splitlines():
            if line.startswith("held "):
                _, index, value = line.split()
                samples[int(index)] = float(value)
        if result.returncode != 0 or sorted(samples) != list(range(count)):
            raise MeasureError(f"model record at {freq:g} Hz failed: "
                               f"{(result.stderr or result.stdout).strip()[-300:]}")
        return np.array([samples[index] for index in range(count)])


def pin_tone(freq, amplitude):
    """Amplitude and phase at the pin of a source tone behind 1 kOhm and the pad."""
    response = 1 / complex(1, 2 * np.pi * freq * SOURCE_OHM * PAD_FARAD)
    return amplitude * abs(response), cmath.phase(response)


def model_sfdr(model, freq, amplitude, count, step_ps):
    pin_amplitude, phase = pin_tone(freq, amplitude)
    samples = model.record(freq, pin_amplitude, phase, count, step_ps)
    spectrum = Spectrum(samples, freq, FS)
    sfdr, spur = spectrum.spur()
    return sfdr, spectrum.harmonic_dbc(3), spur


# Bench

@dataclass
class Mode:
    """One parameter set: the level of hf, the tones it is fitted from and compared at."""
    name: str
    hf: int
    half_tones: tuple
    record_tone: float
    check_tones: tuple
    sweep_bins: tuple
    band: tuple
    key: str
    suffix: str


MODES = (Mode("base", 0, HALF_TONES, RECORD_TONE, CHECK_TONES, SWEEP_BINS + SWEEP_HIGH_BINS,
              (0.0, BASE_TOP_HZ), "base", ""),
         Mode("high-frequency", 1, HF_HALF_TONES, HF_RECORD_TONE, HF_CHECK_TONES,
              HF_SWEEP_LOW_BINS + SWEEP_HIGH_BINS, HF_BAND_HZ, "hf", "_hf"))


def submit_decks(pool, runner, mode, vicm, amplitude):
    """Start the block simulations of one mode, the longest first."""
    hf = {"hf": mode.hf}
    jobs = {"transistor": pool.submit(runner.deck, f"sfdr{mode.suffix}", "benches/sfdr.sp",
                                      {**hf, "tone": mode.record_tone} if mode.hf else None)}

    # The core's term is taken with its own follower driving it, because a linear
    # resistor in place of the follower leaves the two terms about 3 dB off at 9.6875 MHz.
    jobs["tones"] = {}
    for freq in mode.half_tones:
        for level in HALF_LEVELS_DB:
            swing, phase = pin_tone(freq, amplitude * 10 ** (level / 20))
            jobs["tones"][freq, level] = pool.submit(
                runner.deck, f"tone{mode.suffix}_{freq / 1e6:g}MHz_{abs(level):g}dB",
                "benches/model/half_tone.sp",
                {"vicm": vicm, "tone": freq, "pin_swing": swing, "pin_phase": np.degrees(phase),
                 "samples": HALF_SAMPLES, **hf})
    jobs["half"] = pool.submit(runner.deck, f"half{mode.suffix}", "benches/model/half_step.sp",
                               {"vicm": vicm, **hf})
    jobs["follower"] = pool.submit(runner.deck, f"follower{mode.suffix}", "benches/model/follower_dc.sp",
                                   {"vicm": vicm, **hf}, by_name=("vanth_follower", "vanth_bias"))
    return jobs


def fit(jobs, mode, vicm, amplitude, log):
    """Parameters of one mode from its block simulations, noise left at zero."""
    def tagged(message):
        log(f"{mode.name} set, {message}")

    log(f"fit of the {mode.name} set (hf {mode.hf})")
    params = Parameters(VCM=vicm)
    follower = fit_follower(jobs["follower"].result()[0], amplitude, tagged)[:4]
    params.A0, params.A1, params.A2, params.A3 = follower
    params.TAU, params.PED_OFFSET, params.PED_GAIN, params.P3 = fit_half(jobs["half"].result()[0], tagged)
    records = {}
    for (freq, level), job in jobs["tones"].items():
        ratio, held = third_phasor(held_samples(job.result()[0], HALF_SAMPLES), freq)
        records[freq, level] = ratio, held, pin_tone(freq, amplitude * 10 ** (level / 20))[0]
    params.Q3, params.R3, params.M3, params.Q2, params.R2 = fit_core(records, follower, params.P3,
                                                                     tagged)
    return params


def transistor_sfdr(jobs, mode, log):
    """The transistors' record, measured as the sfdr bench does."""
    folder, _ = jobs["transistor"].result()
    spectrum = Spectrum(held_samples(folder, RECORD_SAMPLES), mode.record_tone, FS)
    sfdr, spur = spectrum.spur()
    log(f"transistors, {mode.name} mode at {mode.record_tone / 1e6:.4f} MHz: sfdr {sfdr:.2f} dBc, "
        f"largest spur in bin {spur}")
    return sfdr


def sweep(model, mode, amplitude, folder, log):
    """The 1024-sample sweep of one parameter set, written as CSV."""
    freqs = [index * FS / SWEEP_SAMPLES for index in mode.sweep_bins]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(lambda freq: model_sfdr(model, freq, amplitude, SWEEP_SAMPLES,
                                                        SWEEP_STEP_PS), freqs))
    rows = ["freq_hz,sfdr_dbc,hd3_dbc"]
    for freq, (tone_sfdr, tone_hd3, _) in zip(freqs, results):
        log(f"sweep, {mode.name} set: {freq / 1e6:.4f} MHz, sfdr {tone_sfdr:.2f} dBc, "
            f"third harmonic {tone_hd3:.2f} dBc")
        rows.append(f"{freq:.6f},{tone_sfdr:.4f},{tone_hd3:.4f}")
    (folder / f"sweep{mode.suffix}.csv").write_text("\n".join(rows) + "\n")
    return {freq: result[0] for freq, result in zip(freqs, results)}


def against_amplitude(model, mode, amplitude, folder, log):
    """The model's 64-sample records at each amplitude and tone of make amplitude, as CSV."""
    cases = [(level, freq) for freq in AMPLITUDE_TONES for level in AMPLITUDE_LEVELS_DB]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(lambda case: model_sfdr(model, case[1], amplitude * 10 ** (case[0] / 20),
                                                        RECORD_SAMPLES, RECORD_STEP_PS), cases))
    rows = ["level_dbfs,freq_hz,sfdr_dbc,hd3_dbc"]
    for (level, freq), (tone_sfdr, tone_hd3, _) in zip(cases, results):
        log(f"amplitude, {mode.name} set: {freq / 1e6:.4f} MHz at {level:g} dBFS, sfdr "
            f"{tone_sfdr:.2f} dBc, third harmonic {tone_hd3:.2f} dBc")
        rows.append(f"{level:g},{freq:.6f},{tone_sfdr:.4f},{tone_hd3:.4f}")
    (folder / f"amplitude{mode.suffix}.csv").write_text("\n".join(rows) + "\n")
    return {case: result[0] for case, result in zip(cases, results)}


def worst(sweep, low, top):
    """Lowest SFDR of a sweep between two frequencies, both included."""
    inside = [value for freq, value in sweep.items() if low <= freq <= top]
    if not inside:
        raise MeasureError(f"the sweep has no tone from {low / 1e6:g} to {top / 1e6:g} MHz")
    return min(inside)


def run(folder, root, log, mode_name):
    mode = next((mode for mode in MODES if mode.key == mode_name), None)
    if mode is None:
        raise MeasureError(f"no parameter set {mode_name!r}, only "
                           f"{', '.join(known.key for known in MODES)}")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and cells")
    for path in (header, netlist):
        if not Path(path).is_file():
            raise MeasureError(f"{path}: no such file")
    vicm, amplitude = frame_params(root)
    runner = Runner(folder, root, header, netlist, log)

    # Run the set's block simulations, at most three at once. Drop the queued decks when
    # a fit fails, so that a broken corner costs no more simulation.
    pool = ThreadPoolExecutor(max_workers=WORKERS)
    try:
        jobs = submit_decks(pool, runner, mode, vicm, amplitude)
        noise = pool.submit(runner.deck, "noise", "benches/noise.sp")
        params = fit(jobs, mode, vicm, amplitude, log)
        transistors = transistor_sfdr(jobs, mode, log)
        noise_rms = need(noise.result()[1], "vn_uv", "the noise bench") * 1e-6
    finally:
        pool.shutdown(wait=True, cancel_futures=True)

    # The noise bench runs in base mode only, and both sets carry its figure, because no
    # record of this bench uses the model's noise.
    fitted = replace(params, NOISE_RMS=noise_rms)
    (folder / f"fit{mode.suffix}.txt").write_text("\n".join(fitted.lines()) + "\n")
    for line in fitted.lines():
        log(f"fit, {mode.name} set: {line}")

    # Run the model noiseless on the same record, because transistors are silent in transient.
    model = Model(folder / f"model{mode.suffix}", root, params)
    sfdr, hd3, spur = model_sfdr(model, mode.record_tone, amplitude, RECORD_SAMPLES, RECORD_STEP_PS)
    log(f"model, {mode.name} set at {mode.record_tone / 1e6:.4f} MHz: sfdr {sfdr:.2f} dBc, "
        f"third harmonic {hd3:.2f} dBc, largest spur in bin {spur}")
    for freq in mode.check_tones:
        log(f"model, {mode.name} set at {freq / 1e6:.4f} MHz, {RECORD_SAMPLES} samples: sfdr "
            f"{model_sfdr(model, freq, amplitude, RECORD_SAMPLES, RECORD_STEP_PS)[0]:.2f} dBc")
    swept = sweep(model, mode, amplitude, folder, log)
    levels = against_amplitude(model, mode, amplitude, folder, log)

    # Take the worst of the set's own band.
    return {"sfdr_dbc": sfdr, "transistor_sfdr_dbc": transistors,
            "sfdr_error_db": abs(sfdr - transistors), "sweep_sfdr_dbc": worst(swept, *mode.band),
            "sfdr_minus6_dbc": levels[-6.0, mode.record_tone]}
