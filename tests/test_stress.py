"""Device stress on a small two-half netlist"""

import shutil
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure.cli import main
from measure.netlist import flatten, parse
from synthetic import FIRST_RISE, PERIOD, grid, write_raw
from test_spectrum import figures

CASE = Path(__file__).parent / "cases" / "stress"
END = FIRST_RISE + 45 * PERIOD
HALVES = ("xdut", "xdun")

# Quiet levels that stress no terminal pair beyond 1.5 V
LEVELS = {"vdd": 1.8, "vss": 0.0, "inp": 0.5, "inn": 0.5, "src_p": 0.5, "src_n": 0.5, "x": 0.5}
for half in HALVES:
    LEVELS.update({f"{half}.out": 0.45, f"{half}.gate": 0.3, f"{half}.well": 1.8,
                   f"{half}.well_b": 1.8, f"{half}.boot_hi": 1.2, f"{half}.boot_lo": 0.4,
                   f"{half}.xboot.clk_b": 1.0, f"{half}.xboot.mid": 1.0,
                   f"{half}.xboot.xr1.x0.rb": 1.0})


def clock_knots():
    knots = [(0.0, 0.0)]
    for edge in range(46):
        rise = FIRST_RISE + edge * PERIOD
        knots += [(rise, 0.0), (rise + 0.1e-9, 1.8), (rise + 22e-9, 1.8), (rise + 22.1e-9, 0.0)]
    return knots


def run_folder(tmp_path, events=(), drop=(), binary=False, lines=None):
    """Copy the case netlist and write a raw file with the given excursions.

    Each event is (node, time, value): the node moves there and back within 1 ns.
    lines adds nodes of no device, each given by its (time, value) knots.
    """
    shutil.copytree(CASE, tmp_path, dirs_exist_ok=True)
    knots = {node: [(0.0, level), (END, level)] for node, level in LEVELS.items()}
    knots.update({node: list(entries) for node, entries in (lines or {}).items()})
    knots["clk_src"] = clock_knots() + [(END, 0.0)]
    for node, at, value in events:
        level = LEVELS[node]
        knots[node] += [(at - 1e-9, level), (at, value), (at + 1e-9, level)]
    knot_times = np.concatenate([[time for time, _ in entries] for entries in knots.values()])
    time = grid(knot_times, END)
    vectors = {"i(vdd)": np.full(len(time), -1e-3),
               "v(m.xdut.xsw.xm1.msky130_fd_pr__pfet_01v8_lvt#body)": np.full(len(time), 1.8)}
    for node, entries in knots.items():
        if node in drop:
            continue
        entries = sorted(entries)
        vectors[f"v({node})"] = np.interp(time, *np.array(entries).T)
    write_raw(tmp_path / "run" / "stress.raw", time, vectors, binary=binary)
    return tmp_path


def stress_args(root, *extra):
    return ["stress", "--dir", str(root / "run"), "--root", str(root),
            "--gate-nodes", "xdut.gate,xdun.gate",
            "--boot", "xdut.boot_hi:xdut.boot_lo,xdun.boot_hi:xdun.boot_lo", *extra]


def test_flat_names_match_ngspice():
    netlist = parse(CASE / "run" / "run.sp", root=CASE)
    devices = {device.name: device for device in flatten(netlist)}
    assert sorted(devices) == sorted(f"{half}.{name}" for half in HALVES for name in
                                     ("xsw.xm1", "xm3", "xboot.xc1", "xboot.xm2", "xboot.xr1"))
    assert devices["xdun.xsw.xm1"].terminals == {"d": "xdun.out", "g": "xdun.gate",
                                                 "s": "inn", "b": "xdun.well"}
    assert devices["xdut.xm3"].terminals == {"d": "xdut.well", "g": "xdut.well_b",
                                             "s": "vdd", "b": "vdd"}
    assert devices["xdut.xboot.xm2"].terminals["s"] == "vss"
    assert devices["xdut.xboot.xr1"].terminals == {"p": "xdut.boot_hi", "m": "xdut.xboot.mid",
                                                   "b": "vss"}
    assert devices["xdut.xboot.xm2"].kind == "nfet"
    assert netlist.skipped and netlist.ignored == 9


@pytest.mark.parametrize("binary", [False, True])
def test_quiet_run(tmp_path, capsys, binary):
    root = run_folder(tmp_path, binary=binary)
    values, log = figures(capsys, stress_args(root))
    print(values)
    assert values["vmax_v"] == pytest.approx(1.5, abs=1e-9)
    assert "xdut.xsw.xm1 g-b" in log
    assert values["vfwd_v"] == pytest.approx(0.0, abs=1e-9)
    assert values["vgate_min_v"] == pytest.approx(0.3, abs=1e-9)
    assert values["boot_error_pct"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("gate, mid, value, where", [
    (-0.15, 1.0, 1.95, "xdut.xsw.xm1 g-b"),
    (-0.05, -0.72, 1.92, "xdun.xboot.xr1 p-m"),
])
def test_vmax_picks_worst_pair(tmp_path, capsys, gate, mid, value, where):
    root = run_folder(tmp_path, [("xdut.gate", 300e-9, gate), ("xdun.xboot.mid", 700e-9, mid)])
    values, log = figures(capsys, stress_args(root))
    assert values["vmax_v"] == pytest.approx(value, abs=1e-9)
    assert where in log


@pytest.mark.parametrize("well, lo, value, where", [
    (0.3, -0.25, 0.25, "xdun.xboot.xm2 b-d"),
    (0.2, -0.1, 0.3, "xdut.xsw.xm1 s-b"),
])
def test_vfwd_picks_worst_junction(tmp_path, capsys, well, lo, value, where):
    root = run_folder(tmp_path, [("xdut.well", 400e-9, well), ("xdun.boot_lo", 900e-9, lo)])
    values, log = figures(capsys, stress_args(root))
    assert values["vfwd_v"] == pytest.approx(value, abs=1e-9)
    assert where in log


def test_vfwd_sees_the_substrate_under_a_well(tmp_path, capsys):
    root = run_folder(tmp_path, [("vss", 500e-9, 0.6), ("xdun.well", 500e-9, 0.1)])
    values, log = figures(capsys, stress_args(root))
    assert values["vfwd_v"] == pytest.approx(0.5, abs=1e-9)
    assert "xdun.xsw.xm1 sub-nwell" in log
    values, log = figures(capsys, stress_args(root, "--substrate", "0"))
    assert values["vfwd_v"] == pytest.approx(0.4, abs=1e-9)
    assert "xdun.xsw.xm1 s-b" in log


@pytest.mark.parametrize("first, second, value", [(-0.02, 0.1, -0.02), (0.1, -0.03, -0.03)])
def test_gate_floor_picks_lowest(tmp_path, capsys, first, second, value):
    root = run_folder(tmp_path, [("xdut.gate", 600e-9, first), ("xdun.gate", 800e-9, second)])
    values, _ = figures(capsys, stress_args(root))
    assert values["vgate_min_v"] == pytest.approx(value, abs=1e-9)


def boot_events(early_p, early_n):
    """Offsets of boot_lo at 1 ns before the 10th rising clock crossing."""
    at = FIRST_RISE + 9 * PERIOD + 0.05e-9 - 1e-9
    return [("xdut.boot_lo", at, 0.4 + early_p), ("xdun.boot_lo", at, 0.4 + early_n)]


@pytest.mark.parametrize("early_p, early_n, value", [(0.012, 0.004, 1.5), (0.004, 0.012, 1.5)])
def test_boot_error_picks_worst_pair(tmp_path, capsys, early_p, early_n, value):
    root = run_folder(tmp_path, boot_events(early_p, early_n))
    values, log = figures(capsys, stress_args(root))
    print(log)
    assert values["boot_error_pct"] == pytest.approx(value, rel=1e-6)


def test_boot_cycles_are_counted(tmp_path, capsys):
    root = run_folder(tmp_path, boot_events(0.012, 0.0))
    values, _ = figures(capsys, stress_args(root, "--boot-cycles", "11,40"))
    assert values["boot_error_pct"] == pytest.approx(0.0, abs=1e-9)


def fails(capsys, argv, message):
    capsys.readouterr()
    code = main(argv)
    captured = capsys.readouterr()
    print(captured.err)
    assert code != 0
    assert captured.out == ""
    assert message in captured.err.strip().splitlines()[-1]


def test_missing_node_vector(tmp_path, capsys):
    root = run_folder(tmp_path, drop=("xdun.well_b",))
    fails(capsys, stress_args(root), "no vector for node xdun.well_b (needed by xdun.xm3)")


def test_missing_gate_node(tmp_path, capsys):
    root = run_folder(tmp_path)
    fails(capsys, ["stress", "--dir", str(root / "run"), "--root", str(root), "--gate-nodes",
                   "xdut.gat", "--boot", "xdut.boot_hi:xdut.boot_lo"], "xdut.gat")


def test_missing_substrate(tmp_path, capsys):
    root = run_folder(tmp_path)
    fails(capsys, stress_args(root, "--substrate", "sub"), "no vector for node sub")


def test_too_few_clock_edges_for_boot(tmp_path, capsys):
    root = run_folder(tmp_path)
    fails(capsys, stress_args(root, "--boot-cycles", "10,50"), "50 are needed")


def test_missing_raw(tmp_path, capsys):
    root = run_folder(tmp_path)
    (root / "run" / "stress.raw").unlink()
    fails(capsys, stress_args(root), "no such file")


def test_truncated_raw(tmp_path, capsys):
    root = run_folder(tmp_path)
    path = root / "run" / "stress.raw"
    path.write_text(path.read_text()[:-2000])
    fails(capsys, stress_args(root), "truncated")


def edit_case(root, path, old, new):
    target = root / path
    text = target.read_text()
    assert old in text
    target.write_text(text.replace(old, new))


@pytest.mark.parametrize("path, old, new, message", [
    ("run/cells.spice", "sky130_fd_pr__nfet_01v8 ", "sky130_fd_pr__diode_pw2nd_05v5 ",
     "not covered"),
    ("run/cells.spice", "XM2 lo clk_b vss vss sky130_fd_pr__nfet_01v8",
     "M2 lo clk_b vss vss nfet_model", "is not a kit subcircuit"),
    ("netlist/case_half.spice", "case_boot", "case_bootstrap", "case_bootstrap is not defined"),
    ("netlist/case_half.spice", "xsw in out gate well", "xsw in out gate", "gives 3 nodes"),
    ("run/run.sp", ".include netlist/case_half.spice", ".include netlist/absent.spice",
     "netlist/absent.spice not found"),
    ("run/cells.spice", ".ends case_boot", "", "has no .ends"),
])
def test_unjudged_netlist_fails(tmp_path, capsys, path, old, new, message):
    root = run_folder(tmp_path)
    edit_case(root, path, old, new)
    fails(capsys, stress_args(root), message)


def test_empty_netlist(tmp_path, capsys):
    root = run_folder(tmp_path)
    (root / "run" / "run.sp").write_text("")
    fails(capsys, stress_args(root), "empty")


def test_missing_netlist(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        parse(tmp_path / "run.sp")


@pytest.mark.parametrize("low, value", [(-4e-19, 0.0), (-3e-6, -3e-6), (2e-19, 0.0)])
def test_gate_floor_resolution(tmp_path, capsys, low, value):
    root = run_folder(tmp_path, [("xdut.gate", 600e-9, low)])
    values, _ = figures(capsys, stress_args(root))
    assert values["vgate_min_v"] == pytest.approx(value, abs=1e-12)


def test_gate_floor_after_the_ramp(tmp_path, capsys):
    root = run_folder(tmp_path, [("xdut.gate", 600e-9, 0.12)])
    values, log = figures(capsys, stress_args(root, "--ramp-end-ns", "100"))
    print(values)
    assert values["vgate_min_v"] == pytest.approx(0.12, abs=1e-9)
    assert values["vgate_run_min_v"] == pytest.approx(0.12, abs=1e-9)
    assert "from the ramp's end at 100 ns 0.1200 V on xdut.gate at 600.000 ns" in log


def test_gate_floor_after_the_ramp_is_left_out_without_the_option(tmp_path, capsys):
    root = run_folder(tmp_path)
    values, _ = figures(capsys, stress_args(root))
    assert "vgate_run_min_v" not in values


@pytest.mark.parametrize("dip_at, run_floor", [
    (50e-9, 0.3),
    # the dip's tail still reaches 100 ns, where it is back at 0.125 V
    (99.5e-9, 0.125),
    (100.5e-9, -0.05),
])
def test_dip_before_the_ramp_end_does_not_count(tmp_path, capsys, dip_at, run_floor):
    root = run_folder(tmp_path, [("xdut.gate", dip_at, -0.05)])
    values, _ = figures(capsys, stress_args(root, "--ramp-end-ns", "100"))
    print(values)
    assert values["vgate_min_v"] == pytest.approx(-0.05, abs=1e-9)
    assert values["vgate_run_min_v"] == pytest.approx(run_floor, abs=1e-9)


@pytest.mark.parametrize("first, second, value, where", [
    (0.05, 0.1, 0.05, "xdut.gate"),
    (0.1, 0.05, 0.05, "xdun.gate"),
])
def test_gate_floor_after_the_ramp_picks_lowest(tmp_path, capsys, first, second, value, where):
    root = run_folder(tmp_path, [("xdut.gate", 60e-9, -0.2), ("xdun.gate", 70e-9, -0.1),
                                 ("xdut.gate", 600e-9, first), ("xdun.gate", 800e-9, second)])
    values, log = figures(capsys, stress_args(root, "--ramp-end-ns", "100"))
    assert values["vgate_min_v"] == pytest.approx(-0.2, abs=1e-9)
    assert values["vgate_run_min_v"] == pytest.approx(value, abs=1e-9)
    assert f"from the ramp's end at 100 ns {value:.4f} V on {where}" in log


@pytest.mark.parametrize("option", ["--ramp-end-ns", "--from-ns"])
@pytest.mark.parametrize("instant", ["5000", "-1", "nan"])
def test_an_instant_outside_the_record_fails(tmp_path, capsys, option, instant):
    root = run_folder(tmp_path)
    fails(capsys, stress_args(root, f"{option}={instant}"), "lies outside the record")


def test_ramp_end_must_be_a_number(tmp_path, capsys):
    root = run_folder(tmp_path)
    with pytest.raises(SystemExit) as stop:
        main(stress_args(root, "--ramp-end-ns", "100ns"))
    assert stop.value.code == 2
    assert capsys.readouterr().out == ""


def test_gate_floor_after_the_ramp_on_a_garbled_raw(tmp_path, capsys):
    root = run_folder(tmp_path)
    path = root / "run" / "stress.raw"
    path.write_text(path.read_text().replace("e-01", "e-0x", 1))
    fails(capsys, stress_args(root, "--ramp-end-ns", "100"), "garbled")


def test_gate_floor_after_the_ramp_needs_each_gate(tmp_path, capsys):
    root = run_folder(tmp_path, drop=("xdun.gate",))
    fails(capsys, stress_args(root, "--ramp-end-ns", "100"), "xdun.gate")


# Judging from an instant, for runs that start from an operating point

@pytest.mark.parametrize("early, late, value, where", [
    (1.95, 1.9, 1.9, "at 600.000 ns"),
    (1.9, 1.95, 1.95, "at 600.000 ns"),
])
def test_vmax_from_an_instant(tmp_path, capsys, early, late, value, where):
    root = run_folder(tmp_path, [("xdut.gate", 50e-9, 1.8 - early), ("xdut.gate", 600e-9, 1.8 - late)])
    values, log = figures(capsys, stress_args(root, "--from-ns", "100"))
    assert values["vmax_v"] == pytest.approx(value, abs=1e-9)
    assert f"xdut.xsw.xm1 g-b {where}" in log
    assert "judged from 100 ns on" in log


def test_vmax_counts_the_start_without_the_option(tmp_path, capsys):
    root = run_folder(tmp_path, [("xdut.gate", 50e-9, -0.15), ("xdut.gate", 600e-9, -0.1)])
    values, _ = figures(capsys, stress_args(root))
    assert values["vmax_v"] == pytest.approx(1.95, abs=1e-9)


@pytest.mark.parametrize("early, late, value", [
    (0.4, 0.25, 0.25),
    (0.25, 0.28, 0.28),
])
def test_vfwd_from_an_instant(tmp_path, capsys, early, late, value):
    root = run_folder(tmp_path, [("xdun.well", 40e-9, 0.5 - early), ("xdut.well", 700e-9, 0.5 - late)])
    values, log = figures(capsys, stress_args(root, "--from-ns", "100"))
    assert values["vfwd_v"] == pytest.approx(value, abs=1e-9)
    assert "xdut.xsw.xm1 s-b at 700.000 ns" in log


def test_gate_floor_from_an_instant(tmp_path, capsys):
    root = run_folder(tmp_path, [("xdut.gate", 30e-9, -0.2), ("xdun.gate", 500e-9, 0.1)])
    values, log = figures(capsys, stress_args(root, "--from-ns", "100"))
    assert values["vgate_min_v"] == pytest.approx(0.1, abs=1e-9)
    assert "lowest gate node 0.1000 V on xdun.gate" in log


def test_from_an_instant_on_a_garbled_raw(tmp_path, capsys):
    root = run_folder(tmp_path)
    path = root / "run" / "stress.raw"
    path.write_text(path.read_text().replace("e-01", "e-0x", 1))
    fails(capsys, stress_args(root, "--from-ns", "100"), "garbled")


def mode_line(*edges):
    """hf_on knots, rising or falling within 1 ns at each (time, high) edge."""
    knots, level = [(0.0, 0.0)], 0.0
    for at, high in edges:
        knots += [(at, level), (at + 1e-9, 1.8 if high else 0.0)]
        level = 1.8 if high else 0.0
    return knots + [(END, level)]


@pytest.mark.parametrize("edges, lead, where", [
    ([(800e-9, True)], 704.5, "rose at 800.500 ns"),
    ([(300e-9, True), (900e-9, False), (1000e-9, True)], 504.5, "rose at 1000.500 ns"),
    ([(1600e-9, True)], 0.0, "low at 1505.000 ns"),
    ([(300e-9, True), (1400e-9, False)], 0.0, "low at 1505.000 ns"),
])
def test_hf_lead_on_the_steps(tmp_path, capsys, edges, lead, where):
    root = run_folder(tmp_path, lines={"xdut.hf_on": mode_line(*edges)})
    values, log = figures(capsys, stress_args(root, "--hf-on", "xdut.hf_on", "--steps-ns", "1505"))
    assert values["hf_lead_ns"] == pytest.approx(lead, abs=1e-6)
    assert where in log


def test_hf_lead_high_from_the_start(tmp_path, capsys):
    root = run_folder(tmp_path, lines={"xdut.hf_on": [(0.0, 1.8), (END, 1.8)]})
    values, log = figures(capsys, stress_args(root, "--hf-on", "xdut.hf_on", "--steps-ns", "1505"))
    assert values["hf_lead_ns"] == pytest.approx(1505, abs=1e-6)
    assert "high from the start" in log


def test_hf_lead_is_left_out_without_the_option(tmp_path, capsys):
    root = run_folder(tmp_path, lines={"xdut.hf_on": mode_line((800e-9, True))})
    values, _ = figures(capsys, stress_args(root))
    assert "hf_lead_ns" not in values


def test_hf_lead_needs_the_steps(tmp_path, capsys):
    root = run_folder(tmp_path, lines={"xdut.hf_on": mode_line((800e-9, True))})
    fails(capsys, stress_args(root, "--hf-on", "xdut.hf_on"), "needs --steps-ns")


@pytest.mark.parametrize("steps", ["5000", "0"])
def test_hf_lead_steps_outside_the_record_fail(tmp_path, capsys, steps):
    root = run_folder(tmp_path, lines={"xdut.hf_on": mode_line((800e-9, True))})
    fails(capsys, stress_args(root, "--hf-on", "xdut.hf_on", "--steps-ns", steps),
          "lies outside the record")


def test_hf_lead_needs_the_mode_line(tmp_path, capsys):
    root = run_folder(tmp_path)
    fails(capsys, stress_args(root, "--hf-on", "xdut.hf_on", "--steps-ns", "1505"),
          "no vector for node xdut.hf_on")
