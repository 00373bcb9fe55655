"""Solver and step study of the benches that CI runs"""

import argparse
import csv
import re
import subprocess
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build/tolerance/runs"
TABLE = ROOT / "build/tolerance/table.csv"
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")
PRINT_LOCK = threading.Lock()
SOLVER = {"klu": "Using KLU as Direct Linear Solver", "sparse": "Using SPARSE 1.3 as Direct Linear Solver"}


@dataclass
class Point:
    """One bench at one corner, judged on the rows that are tightest there."""
    name: str
    bench: str
    deck: str
    corner: str
    rows: tuple
    at: tuple = ()
    config: str = "signoff/vanth.toml"
    study: str = "benches/tolerance.toml"
    variants: tuple = ("klu", "step")
    margins: dict = field(default_factory=dict)


# Longest runs first, so that the two workers finish together
POINTS = (
    Point("sfdr_hf_ss_hot", "sfdr_hf", "sfdr", "ss_hot", ("sfdr_hf",), ("hf=1", "tone=39.6875e6")),
    Point("sfdr_hf_ss_cold", "sfdr_hf", "sfdr", "ss_cold", ("sfdr_hf_nyquist",), ("hf=1", "tone=9.6875e6")),
    Point("sfdr_ff_hot", "sfdr", "sfdr", "ff_hot", ("sfdr",)),
    Point("thd_tt", "thd", "thd", "tt", ("thd",)),
    Point("mode_change_ss_cold", "mode_change", "mode_change", "ss_cold", ("mode_change",)),
    Point("stress_ff_cold", "stress", "stress", "ff_cold",
          ("device_voltage", "gate_floor", "gate_floor_running", "junction_forward", "bootstrap_startup")),
    Point("stress_hf_ff_cold", "stress", "stress", "ff_cold",
          ("device_voltage_hf", "gate_floor_hf", "junction_forward_hf", "bootstrap_startup_hf",
           "hf_before_steps"), ("hf=1",)),
    Point("stress_hf_ss_cold", "stress", "stress", "ss_cold",
          ("junction_forward_hf", "device_voltage_hf", "gate_floor_hf", "hf_before_steps"), ("hf=1",)),
    Point("function_ff_hot", "function", "function", "ff_hot", ("output_valid", "function", "phase_chain")),
    Point("function_ss_cold", "function", "function", "ss_cold", ("function", "output_valid", "phase_chain")),
    Point("settle_hf_ff_hot", "settle", "settle", "ff_hot", ("settle_hf",), ("hf=1",)),
    Point("settle_ff_hot", "settle", "settle", "ff_hot", ("settling",)),
    Point("core_ss_cold", "core", "core", "ss_cold", ("core_sfdr",),
          config="signoff/vanth_core.toml", study="benches/tolerance_core.toml"),
    Point("mode_stress_ff_cold", "mode_stress", "mode_stress", "ff_cold",
          ("mode_change_voltage", "mode_change_gate_floor", "mode_change_forward")),
    # The trip row judges mismatch samples, which these runs leave out. The nominal trip
    # is bounded by the margin of the row's worst sample (7, 1.639765 V in CI) instead.
    Point("por_ss_cold", "por", "por", "ss_cold", ("por_trip_mismatch", "por_toggles"),
          margins={"por_trip_mismatch": 1.67 - 1.639765}),
    Point("por_ff_hot", "por", "por", "ff_hot", ("por_bias_share", "por_toggles")),
    Point("stability_ff_hot", "stability", "stability", "ff_hot", ("well_buffer_stability",)),
    Point("followers_ss_cold", "followers", "followers", "ss_cold",
          ("src_top_hf", "source_margin_hf", "drain_startup", "drain_loop_stability", "mode_switch_drop")),
    Point("followers_ss_hot", "followers", "followers", "ss_hot", ("drain_loop_stability",)),
    # KLU breaks .noise, so the noise deck is studied for its step alone.
    Point("noise_ss_hot", "noise", "noise", "ss_hot", ("noise",), variants=("step",)),
)


def load_rows(config):
    """Every [[spec]] row of a configuration and the files it includes, by name."""
    path = ROOT / config
    data = tomllib.loads(path.read_text())
    rows = {}
    includes = data.get("include", [])
    for included in [includes] if isinstance(includes, str) else includes:
        rows.update(load_rows(included))
    for row in data.get("spec", []):
        rows[row["name"]] = row
    return rows


def report(message):
    with PRINT_LOCK:
        print(message, flush=True)


@dataclass
class Run:
    figures: dict
    solvers: set
    wall: float
    failure: str = ""


def run_folder(out):
    folders = [path.parent for path in out.glob("spec/*/*/run.sp")]
    if len(folders) != 1:
        raise RuntimeError(f"{out}: expected one run folder, found {len(folders)}")
    return folders[0]


def read_run(out):
    """Figures printed by ngspice and the post, the solver, and ngspice's wall time."""
    folder = run_folder(out)
    figures = {}
    for log in ("run.log", "post.log"):
        path = folder / log
        if path.is_file():
            for line in path.read_text(errors="replace").splitlines():
                match = FIGURE.match(line.strip())
                if match:
                    figures[match.group(1).lower()] = float(match.group(2))
    text = (folder / "run.log").read_text(errors="replace")
    solvers = {name for name, line in SOLVER.items() if line in text}
    wall = (folder / "run.log").stat().st_mtime - (folder / "run.sp").stat().st_mtime
    return Run(figures, solvers, wall)


def command(point, variant, out):
    args = ["signoff", "sim", point.study, f"{point.bench}_study", "-D", f"variant={variant}",
            "-j", "1", "--corner", point.corner, "--samples", "0"]
    for setting in point.at:
        args += ["--at", setting]
    return args + ["--out", str(out)]


def collect(out, log):
    """The run's figures, or the first ngspice error when it printed none."""
    try:
        run = read_run(out)
    except (RuntimeError, OSError) as error:
        run = Run({}, set(), float("nan"), str(error))
    if not run.figures and not run.failure:
        lines = log.read_text(errors="replace").splitlines() if log.is_file() else []
        errors = [line for line in lines if "ngspice:" in line or "error" in line.lower()]
        run.failure = errors[0].strip() if errors else "no figures"
    return run


def simulate(point, variant, reuse):
    out = RUNS / f"{point.name}_{variant}"
    log = RUNS / f"{point.name}_{variant}.log"
    label = f"{point.name} {variant}"

    # Reuse only a run that signoff sim finished, so that a killed run is made again.
    if reuse and out.is_dir() and log.is_file() and "Not a sign-off" in log.read_text(errors="replace"):
        report(f"reuse {label}: {out.relative_to(ROOT)}")
        return collect(out, log)

    report(f"start {label}")
    start = time.monotonic()
    out.parent.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as stream:
        result = subprocess.run(command(point, variant, out), cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT)

    run = collect(out, log)
    if run.failure:
        report(f"failed {label} in {time.monotonic() - start:.0f} s: {run.failure}")
    else:
        note = f", signoff sim exit {result.returncode}" if result.returncode else ""
        report(f"done {label} in {time.monotonic() - start:.0f} s (ngspice {run.wall:.1f} s{note})")
    return run


def check_solver(point, variant, solvers):
    wanted = "klu" if variant in ("klu", "both") else "sparse"
    if solvers != {wanted}:
        raise RuntimeError(f"{point.name} {variant}: ran with {sorted(solvers) or 'no named solver'}, "
                           f"expected {wanted}")


def judge(row, base, value, margin):
    """Change of one row's figure and whether the setting may keep it."""
    change = value - base
    if margin > 0:
        return change, abs(change) < margin / 10
    # An unmet row, or one exactly at its limit, must not move towards failing.
    if "min" in row and base - row["min"] <= 0:
        return change, change >= 0
    return change, change <= 0


def margin_of(row, figure):
    margins = []
    if "min" in row:
        margins.append(figure - row["min"])
    if "max" in row:
        margins.append(row["max"] - figure)
    return min(margins)


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return " and ".join(parts)


def evaluate(point, results, rows):
    """Table lines of one point and the verdict of each variant run there."""
    reference = results[(point.name, "reference")]
    if reference.failure:
        raise RuntimeError(f"{point.name}: the reference deck failed ({reference.failure})")
    base = reference.figures
    lines, verdicts = [], {}
    for name in point.rows:
        row = rows[point.config][name]
        key = row["figure"].split(".", 1)[1]
        if key not in base:
            raise RuntimeError(f"{point.name}: the reference deck printed no {key}")
        margin = point.margins.get(name, margin_of(row, base[key]))
        line = {"point": point.name, "row": name, "corner": " ".join((point.corner,) + point.at),
                "limit": limit_text(row), "unit": row.get("unit", ""), "reference": base[key],
                "margin": margin, "bound": margin / 10 if margin > 0 else 0.0}
        for variant in ("klu", "step", "both"):
            if (point.name, variant) not in results:
                continue
            run = results[(point.name, variant)]
            if run.failure:
                line[f"{variant}_pass"] = kept = False
                line["failure"] = f"{variant}: {run.failure}"
            elif key not in run.figures:
                raise RuntimeError(f"{point.name} {variant}: printed no {key}")
            else:
                change, kept = judge(row, base[key], run.figures[key], margin)
                line[variant] = run.figures[key]
                line[f"{variant}_change"] = change
                line[f"{variant}_pass"] = kept
            verdicts[variant] = verdicts.get(variant, True) and kept
        lines.append(line)
    for variant in ("reference", "klu", "step", "both"):
        if (point.name, variant) in results:
            lines[0][f"{variant}_wall_s"] = results[(point.name, variant)].wall
    return lines, verdicts


def deck_decision(verdicts):
    """The setting a deck takes from the verdicts of every point that uses it."""
    passed = {variant for variant in ("klu", "step", "both")
              if verdicts and all(variant in point and point[variant] for point in verdicts)}
    if "both" in passed:
        return "klu and twice the step"
    if {"klu", "step"} <= passed:
        return "klu or twice the step, not both"
    if "klu" in passed:
        return "klu"
    if "step" in passed:
        return "twice the step"
    return "keeps its step and the default solver"


def write_table(lines):
    columns = ["point", "row", "corner", "limit", "unit", "reference", "margin", "bound",
               "klu", "klu_change", "klu_pass", "step", "step_change", "step_pass",
               "both", "both_change", "both_pass",
               "reference_wall_s", "klu_wall_s", "step_wall_s", "both_wall_s", "failure"]
    TABLE.parent.mkdir(parents=True, exist_ok=True)
    with open(TABLE, "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=columns, restval="")
        writer.writeheader()
        for line in lines:
            writer.writerow({key: (f"{value:.6g}" if isinstance(value, float) else value)
                             for key, value in line.items()})


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--only", help="points to run, with commas between them")
    parser.add_argument("--reuse", action="store_true", help="keep the runs that signoff sim finished")
    parser.add_argument("--workers", type=int, default=2, help="signoff sim runs at once")
    args = parser.parse_args()

    points = POINTS
    if args.only:
        wanted = set(args.only.split(","))
        unknown = wanted - {point.name for point in POINTS}
        if unknown:
            parser.error(f"no such point: {', '.join(sorted(unknown))}")
        points = tuple(point for point in POINTS if point.name in wanted)
    rows = {config: load_rows(config) for config in {point.config for point in points}}

    # Run the reference decks and each change on its own
    results = {}
    with ThreadPoolExecutor(max_workers=args.workers) as pool:
        jobs = {(point.name, variant): pool.submit(simulate, point, variant, args.reuse)
                for point in points for variant in ("reference",) + point.variants}
        for key, job in jobs.items():
            results[key] = job.result()

    # Run both changes together on every deck where each passed on its own
    verdicts = {}
    for point in points:
        verdicts[point.name] = evaluate(point, results, rows)[1]
    decks = {}
    for point in points:
        decks.setdefault(point.deck, []).append(point)
    both = [point for deck, members in decks.items()
            if all({"klu", "step"} <= set(point.variants) and verdicts[point.name].get("klu")
                   and verdicts[point.name].get("step") for point in members)
            for point in members]
    with ThreadPoolExecutor(max_workers=args.workers) as pool:
        jobs = {(point.name, "both"): pool.submit(simulate, point, "both", args.reuse) for point in both}
        for key, job in jobs.items():
            results[key] = job.result()

    # Check that each run used the solver it was meant to
    for (name, variant), run in results.items():
        if not run.failure:
            check_solver(next(point for point in points if point.name == name), variant, run.solvers)

    # Tabulate every row and decide each deck
    lines = []
    for point in points:
        point_lines, verdicts[point.name] = evaluate(point, results, rows)
        lines += point_lines
    write_table(lines)
    print(f"wrote {TABLE.relative_to(ROOT)}")
    for line in lines:
        changes = "  ".join(
            f"{variant} {line[variant + '_change']:+.4g} ({'pass' if line[variant + '_pass'] else 'FAIL'})"
            if variant in line else f"{variant} run failed"
            for variant in ("klu", "step", "both") if f"{variant}_pass" in line)
        print(f"{line['point']:<22} {line['row']:<24} {line['reference']:.6g} {line['unit']}, "
              f"bound {line['bound']:.3g}: {changes}")
    for deck, members in decks.items():
        print(f"benches/{deck}.sp: {deck_decision([verdicts[point.name] for point in members])}")


if __name__ == "__main__":
    try:
        main()
    except RuntimeError as error:
        print(f"tolerance: {error}", file=sys.stderr)
        sys.exit(1)
