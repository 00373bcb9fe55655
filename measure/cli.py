"""Bench measurement commands"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from measure import MeasureError
from measure.netlist import flatten, parse
from measure.sampling import Clock, differential, held_at_edges, value_at
from measure.spectrum import Spectrum
from measure.stress import (bootstrap_error, forward_bias, from_instant, lead_before,
                            lowest_node, terminal_voltage)
from measure.waves import read_raw, read_table


class Parser(argparse.ArgumentParser):
    def error(self, message):
        sys.stderr.write(f"{self.prog}: error: {message}\n")
        raise SystemExit(2)


def _log(kind):
    def log(message):
        print(f"measure {kind}: {message}", file=sys.stderr, flush=True)
    return log


def _run_dir(args):
    if not args.dir:
        raise MeasureError("no run folder: pass --dir or set SIGNOFF_DIR")
    folder = Path(args.dir)
    if not folder.is_dir():
        raise MeasureError(f"{folder}: no such run folder")
    return folder


def _integers(text):
    try:
        return [int(part) for part in text.split(",") if part.strip()]
    except ValueError:
        raise argparse.ArgumentTypeError(f"expected comma-separated integers, got {text}") from None


def _floats(text):
    try:
        return [float(part) for part in text.split(",") if part.strip()]
    except ValueError:
        raise argparse.ArgumentTypeError(f"expected comma-separated numbers, got {text}") from None


def _names(text):
    names = [part.strip().lower() for part in text.split(",") if part.strip()]
    if not names:
        raise argparse.ArgumentTypeError("expected at least one node name")
    return names


def _pairs(text):
    pairs = []
    for part in _names(text):
        high, colon, low = part.partition(":")
        if not colon or not high or not low:
            raise argparse.ArgumentTypeError(f"expected HIGH:LOW node pairs, got {part}")
        pairs.append((high, low))
    return pairs


# Waveform kinds

def _load_waves(args, log):
    path = _run_dir(args) / args.wave
    waves = read_table(path)
    log(f"read {path} ({len(waves)} points, {len(waves.vectors)} vectors)")
    clock = Clock(waves, args.clock, args.clock_threshold)
    log(f"clock {args.clock}: {len(clock.rises)} rising and {len(clock.falls)} falling edges")
    held = differential(waves, args.outp, args.outn)
    return waves, clock, held


def _tone(args, log):
    if args.samples < 4:
        raise MeasureError("--samples must be at least 4")
    if args.skip < 0:
        raise MeasureError("--skip must not be negative")
    if args.amplitude <= 0:
        raise MeasureError("--amplitude must be positive")
    waves, clock, held = _load_waves(args, log)
    clock.require(args.skip + args.samples, waves.source)
    period = clock.check_period(args.skip, args.samples, args.fs, waves.source)
    indices = np.arange(args.skip, args.skip + args.samples)
    samples = held_at_edges(waves, clock, held, indices, args.before_ns * 1e-9)
    log(f"held samples at rising edges {args.skip + 1} to {args.skip + args.samples}, "
        f"period {period * 1e9:.3f} ns")
    spectrum = Spectrum(samples, args.freq, args.fs)
    gain = spectrum.amplitude / args.amplitude
    if spectrum.zone > 1:
        log(f"tone bin {spectrum.tone_bin} lies in Nyquist zone {spectrum.zone} "
            f"and folds to bin {spectrum.carrier}")
    log(f"carrier bin {spectrum.carrier}, amplitude {spectrum.amplitude:.6f} V, "
        f"phase {spectrum.phase_deg:.3f} deg")
    return waves, clock, held, spectrum, gain


def run_sfdr(args, log):
    _, _, _, spectrum, gain = _tone(args, log)
    sfdr, spur_bin = spectrum.spur()
    log(f"largest spur in bin {spur_bin}")
    return {
        "sfdr_dbc": sfdr,
        "hd2_dbc": spectrum.harmonic_dbc(2),
        "hd3_dbc": spectrum.harmonic_dbc(3),
        "sndr_db": spectrum.sndr_db(),
        "gain": gain,
    }


def run_thd(args, log):
    _, _, _, spectrum, gain = _tone(args, log)
    thd, skipped = spectrum.thd(10)
    if skipped:
        log(f"harmonics {', '.join(map(str, skipped))} fold onto DC or the carrier "
            "and are left out of THD")
    sfdr, spur_bin = spectrum.spur()
    log(f"largest spur in bin {spur_bin}")
    return {"thd_db": thd, "sfdr_dbc": sfdr, "gain": gain}


def run_function(args, log):
    waves, clock, held, _, gain = _tone(args, log)
    t_valid = args.t_valid_ns * 1e-9
    before = args.before_ns * 1e-9

    # Compare each hold at t_valid with its end
    worst, worst_edge = -1.0, 0
    for index in range(args.skip, args.skip + args.samples):
        fall = clock.fall_before(index)
        end = clock.rises[index] - before
        if fall + t_valid >= end:
            raise MeasureError(f"t_valid of {args.t_valid_ns} ns reaches past the sample "
                               f"of rising edge {index + 1}")
        early, late = value_at(waves, held, [fall + t_valid, end])
        if abs(early - late) > worst:
            worst, worst_edge = abs(early - late), index + 1
    log(f"largest valid-time error before rising edge {worst_edge}")
    return {"gain": gain, "valid_error_mv": worst * 1e3}


def run_settle(args, log):
    if len(args.steps) != 2:
        raise MeasureError("--steps must name exactly two rising edges, the up step then the down step")
    if min(args.steps) < 1 or args.settled_after < 1:
        raise MeasureError("--steps and --settled-after count from 1")
    waves, clock, held = _load_waves(args, log)
    before = args.before_ns * 1e-9

    # Compare each step's first hold with the settled hold
    errors = []
    for step, direction in zip(args.steps, ("up", "down")):
        start, first, settled = held_at_edges(
            waves, clock, held, [step - 1, step, step + args.settled_after], before)
        moved = first - start
        if (moved > 0) != (direction == "up") or moved == 0:
            raise MeasureError(f"step at rising edge {step} moves the held value by "
                               f"{moved * 1e3:.3f} mV, but it should go {direction}")
        error = abs(first - settled) * 1e3
        log(f"{direction} step at rising edge {step}: {moved * 1e3:.3f} mV, "
            f"error {error:.4f} mV against edge {step + 1 + args.settled_after}")
        errors.append(error)
    return {"error_mv": max(errors), "error_up_mv": errors[0], "error_down_mv": errors[1]}


def run_mode_change(args, log):
    from measure.mode import Record, mode_change
    if len(args.toggles_ns) != 2:
        raise MeasureError("--toggles-ns must give exactly two times, hf rising then falling")
    folder = _run_dir(args)

    # Read the toggled run and the two runs that stay in one mode
    records = []
    for name in (args.wave, args.hf_wave, args.base_wave):
        record = Record(folder / name, args.clock, args.clock_threshold, args.outp, args.outn)
        log(f"read {record.waves.source} ({len(record.waves)} points, "
            f"{len(record.clock.rises)} rising clock edges)")
        records.append(record)
    record, high, base = records
    record.clock.check_period(0, len(record.clock.rises), args.fs, record.waves.source)

    # Compare held samples from the chosen edge after each toggle
    toggles = [value * 1e-9 for value in args.toggles_ns]
    windows = mode_change(record, high, base, toggles, args.after, args.before_ns * 1e-9,
                          args.min_samples)
    figures = {}
    for direction, reference, found in zip(("up", "down"), (high, base), windows):
        error, edge = found.worst
        log(f"{direction} at {found.toggle * 1e9:g} ns: rising edges {found.edges[0] + 1} to "
            f"{found.edges[-1] + 1} against {reference.waves.source}, largest error "
            f"{error * 1e3:.4f} mV at edge {edge + 1}")
        figures[f"mode_error_{direction}_mv"] = error * 1e3
    return {"mode_error_mv": max(figures.values()), **figures}


def run_model(args, log):
    from measure import model
    return model.run(_run_dir(args), Path.cwd(), log, args.mode)


def run_stress(args, log):
    folder = _run_dir(args)
    if len(args.boot_cycles) != 2 or min(args.boot_cycles) < 1:
        raise MeasureError("--boot-cycles must name two clock cycles counted from 1")

    # Flatten the run's netlist
    netlist = parse(folder / args.netlist, root=args.root)
    log(f"skipped {len(netlist.skipped)} includes outside the project (models)")
    devices = flatten(netlist)
    counts = {kind: sum(device.kind == kind for device in devices)
              for kind in ("pfet", "nfet", "cap", "res")}
    log(f"read {len(netlist.files)} netlist files: "
        + ", ".join(f"{count} {kind}" for kind, count in counts.items())
        + f", {netlist.ignored} other elements ignored")

    # Read the waveforms
    path = folder / args.raw
    waves = read_raw(path)
    log(f"read {path} ({len(waves)} points, {len(waves.vectors)} voltages)")

    # Leave out the start of a run that begins from an operating point, where a
    # floating hold capacitor sits at a level that no sample gives.
    judged = waves
    if args.from_ns is not None:
        judged = from_instant(waves, args.from_ns * 1e-9)
        log(f"devices and gates judged from {args.from_ns:g} ns on")

    # Judge devices and nodes
    substrate = args.substrate.lower()
    if substrate in ("gnd", "0"):
        substrate = "0"
    across = terminal_voltage(judged, devices)
    log(f"largest terminal voltage {across.value:.4f} V on {across.where}")
    forward = forward_bias(judged, devices, substrate)
    log(f"largest forward bias {forward.value:.4f} V on {forward.where}")
    gate = lowest_node(judged, args.gate_nodes)
    log(f"lowest gate node {gate.value:.4f} V on {gate.where}")

    # Take the gate floor again from the end of the supply ramp, because the gate
    # sits at 0 V before the supply rises.
    running = None
    if args.ramp_end_ns is not None:
        running = lowest_node(waves, args.gate_nodes, args.ramp_end_ns * 1e-9)
        log(f"lowest gate node from the ramp's end at {args.ramp_end_ns:g} ns "
            f"{running.value:.4f} V on {running.where}")

    boot = bootstrap_error(waves, args.boot, args.boot_cycles, args.clock,
                           args.clock_threshold, args.before_ns * 1e-9, log)
    log(f"worst bootstrap pair {boot.where}")
    figures = {"vmax_v": across.value, "vfwd_v": forward.value,
               "vgate_min_v": _to_resolution(gate.value), "boot_error_pct": boot.value}
    if running is not None:
        figures["vgate_run_min_v"] = _to_resolution(running.value)

    # Time for which high-frequency mode has been in effect when the steps begin
    if args.hf_on:
        if args.steps_ns is None:
            raise MeasureError("--hf-on needs --steps-ns, the instant of the first step")
        lead = lead_before(waves, args.hf_on, args.supply, args.steps_ns * 1e-9)
        log(f"hf_on leads the steps at {args.steps_ns:g} ns by {lead.value * 1e9:.1f} ns "
            f"({lead.where})")
        figures["hf_lead_ns"] = lead.value * 1e9
    return figures


def _to_resolution(voltage):
    """Round to the transient's vntol of 1 uV, because the all-zero start before the
    supply ramp otherwise reads as a solver residue near -1e-18 V."""
    return round(voltage / VOLTAGE_RESOLUTION) * VOLTAGE_RESOLUTION + 0.0


# Command line

def build_parser():
    parser = Parser(prog="python3 -m measure", description="VANTH bench measurements")
    kinds = parser.add_subparsers(dest="kind", required=True, parser_class=Parser)
    common = Parser(add_help=False)
    common.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default: $SIGNOFF_DIR)")
    common.add_argument("--clock", default="v(clk_src)", help="clock vector")
    common.add_argument("--clock-threshold", type=float, default=0.9, help="volts")
    common.add_argument("--before-ns", type=float, default=1.0,
                        help="read the held value this long before a rising edge")

    wave = Parser(add_help=False, parents=[common])
    wave.add_argument("--wave", default="wave.txt", help="wrdata file in the run folder")
    wave.add_argument("--outp", default="v(outp)")
    wave.add_argument("--outn", default="v(outn)")

    tone = Parser(add_help=False, parents=[wave])
    tone.add_argument("--freq", type=float, required=True, help="input frequency in Hz")
    tone.add_argument("--samples", type=int, required=True)
    tone.add_argument("--skip", type=int, default=0, help="rising edges dropped at the start")
    tone.add_argument("--fs", type=float, default=20e6)
    tone.add_argument("--amplitude", type=float, default=0.5,
                      help="differential peak amplitude of the source in volts")

    kinds.add_parser("sfdr", parents=[tone], help="sfdr_dbc hd2_dbc hd3_dbc sndr_db gain")
    kinds.add_parser("thd", parents=[tone], help="thd_db sfdr_dbc gain")
    function = kinds.add_parser("function", parents=[tone], help="gain valid_error_mv")
    function.add_argument("--t-valid-ns", type=float, required=True,
                          help="output valid time after the falling clock edge")

    settle = kinds.add_parser("settle", parents=[wave], help="error_mv error_up_mv error_down_mv")
    settle.add_argument("--steps", type=_integers, required=True,
                        help="rising edges of the up and the down step, counted from 1")
    settle.add_argument("--settled-after", type=int, default=3)

    stress = kinds.add_parser("stress", parents=[common],
                              help="vmax_v vfwd_v vgate_min_v boot_error_pct vgate_run_min_v "
                                   "hf_lead_ns")
    stress.add_argument("--raw", default="stress.raw", help="raw file in the run folder")
    stress.add_argument("--netlist", default="run.sp", help="deck in the run folder")
    stress.add_argument("--root", default=".", help="project root for relative includes")
    stress.add_argument("--substrate", default="vss")
    stress.add_argument("--gate-nodes", type=_names, required=True, help="flat names, a,b")
    stress.add_argument("--boot", type=_pairs, required=True, help="flat pairs, hi1:lo1,hi2:lo2")
    stress.add_argument("--boot-cycles", type=_integers, default=[10, 40])
    stress.add_argument("--ramp-end-ns", type=float,
                        help="end of the supply ramp, from which vgate_run_min_v is taken")
    stress.add_argument("--from-ns", type=float,
                        help="judge vmax_v, vfwd_v and vgate_min_v from this instant on")
    stress.add_argument("--hf-on", help="mode line whose lead on the steps is hf_lead_ns")
    stress.add_argument("--supply", default="vdd", help="supply node, half of which is the "
                        "mode line's threshold")
    stress.add_argument("--steps-ns", type=float, help="instant of the first step")

    mode = kinds.add_parser("mode_change", parents=[wave],
                            help="mode_error_mv mode_error_up_mv mode_error_down_mv")
    mode.add_argument("--hf-wave", default="wave_hf.txt",
                      help="wrdata file of the run that stays in high-frequency mode")
    mode.add_argument("--base-wave", default="wave_base.txt",
                      help="wrdata file of the run that stays in base mode")
    mode.add_argument("--toggles-ns", type=_floats, required=True,
                      help="hf rises at the first time and falls at the second")
    mode.add_argument("--after", type=int, default=4,
                      help="first rising edge after each toggle that is compared")
    mode.add_argument("--min-samples", type=int, default=4,
                      help="fewest compared samples after each toggle")
    mode.add_argument("--fs", type=float, default=20e6)

    fit = kinds.add_parser("model", parents=[common],
                           help="sfdr_dbc transistor_sfdr_dbc sfdr_error_db sweep_sfdr_dbc sfdr_minus6_dbc")
    fit.add_argument("--mode", choices=("base", "hf"), required=True,
                     help="parameter set: base mode, or high-frequency mode")
    return parser


RUNNERS = {"sfdr": run_sfdr, "thd": run_thd, "function": run_function,
           "settle": run_settle, "stress": run_stress, "mode_change": run_mode_change,
           "model": run_model}


VOLTAGE_RESOLUTION = 1e-6


def format_figure(value):
    return np.format_float_positional(value, precision=6, unique=False, fractional=False, trim="-")


def main(argv=None):
    args = build_parser().parse_args(argv)
    log = _log(args.kind)
    try:
        figures = RUNNERS[args.kind](args, log)
        for name, value in figures.items():
            if not math.isfinite(value):
                raise MeasureError(f"figure {name} is not finite")
    except MeasureError as error:
        print(f"measure {args.kind}: error: {error}", file=sys.stderr)
        return 1
    except Exception as error:
        print(f"measure {args.kind}: error: {type(error).__name__}: {error}", file=sys.stderr)
        return 3

    # Print figures only once every one is known
    for name, value in figures.items():
        print(f"{name} = {format_figure(float(value))}")
    return 0
