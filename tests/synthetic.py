"""Synthetic bench outputs"""

import numpy as np

PERIOD = 50e-9
TRACK = 22e-9
EDGE = 0.1e-9
FIRST_RISE = 20e-9
VDD = 1.8
COMMON = 0.9


def tone(count, carrier, amplitude, levels=None, phase=0.3, noise=1e-7, seed=2):
    """Held values of a coherent tone with harmonics at given dBc levels.

    Harmonic h has phase 0.7 h. A seeded noise floor keeps every bin above
    zero, because a bin with no power has no level in dBc.
    """
    index = np.arange(count)
    angle = 2 * np.pi * carrier * index / count
    values = amplitude * np.cos(angle + phase)
    values += noise * np.random.default_rng(seed).standard_normal(count)
    for order, dbc in (levels or {}).items():
        values += amplitude * 10 ** (-dbc / 20) * np.cos(order * angle + 0.7 * order)
    return values


def grid(knot_times, end, seed=1):
    """Non-uniform time points that contain every knot."""
    generator = np.random.default_rng(seed)
    extra = np.cumsum(generator.uniform(0.2e-9, 3e-9, int(end / 1e-9)))
    points = np.concatenate([knot_times, extra[extra < end], [0.0, end]])
    return np.unique(np.round(points, 15))


def sampler(held, track=None, droop=None, t_valid=3e-9, seed=1):
    """Clock and differential output of a track-and-hold.

    held[j] is the value read before rising edge j+1, track[j] the value in the
    track window that rising edge j+1 opens, and droop[j] an offset that the
    hold ahead of rising edge j+1 shows at t_valid and that has gone 2 ns later.
    """
    count = len(held)
    track = np.zeros(count) if track is None else track
    droop = np.zeros(count) if droop is None else droop
    clock_knots = [(0.0, 0.0)]
    out_knots = [(0.0, held[0])]
    for j in range(count):
        rise = FIRST_RISE + j * PERIOD
        fall = rise + TRACK
        clock_knots += [(rise, 0.0), (rise + EDGE, VDD), (fall, VDD), (fall + EDGE, 0.0)]
        following = held[j + 1] if j + 1 < count else track[j]
        offset = droop[j + 1] if j + 1 < count else 0.0
        valid = fall + EDGE / 2 + t_valid
        out_knots += [(rise + EDGE, held[j]), (rise + 0.6e-9, track[j]), (fall, track[j]),
                      (fall + 1e-9, following + offset), (valid, following + offset),
                      (valid + 2e-9, following)]
    end = FIRST_RISE + count * PERIOD + 5e-9
    clock_knots.append((end, clock_knots[-1][1]))
    out_knots.append((end, out_knots[-1][1]))
    clock_t, clock_v = np.array(clock_knots).T
    out_t, out_v = np.array(out_knots).T
    time = grid(np.concatenate([clock_t, out_t]), end, seed)
    return time, np.interp(time, clock_t, clock_v), np.interp(time, out_t, out_v)


def write_wave(path, time, columns):
    """Write a table as ngspice wrdata does with wr_singlescale, wr_vecnames and numdgt=10."""
    names = ["time"] + list(columns)
    lines = [" " + "".join(f"{name:<18}" for name in names)]
    table = np.column_stack([time] + [columns[name] for name in columns])
    for row in table:
        lines.append(" " + " ".join(f"{value: .10e}" for value in row) + " ")
    path.write_text("\n".join(lines) + "\n")
    return path


def write_sampler(path, held, **options):
    time, clock, diff = sampler(held, **options)
    return write_wave(path, time, {"v(clk_src)": clock,
                                   "v(outp)": COMMON + diff / 2,
                                   "v(outn)": COMMON - diff / 2})


def write_raw(path, time, vectors, binary=False):
    """Write a transient plot in the layout of ngspice 45, ascii or binary."""
    names = ["time"] + list(vectors)
    kinds = ["time"] + ["current" if name.startswith("i(") else "voltage" for name in vectors]
    header = ["Title: * run at tt, 1.8 v, 27 c",
              "Date: Thu Jan  1 00:00:00  1970",
              "Command: ngspice-45",
              "Plotname: Transient Analysis",
              "Flags: real",
              f"No. Variables: {len(names)}",
              f"No. Points: {len(time)}",
              "Variables:"]
    header += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(zip(names, kinds))]
    table = np.column_stack([time] + [vectors[name] for name in vectors])
    if binary:
        path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + table.astype("<f8").tobytes())
        return path
    body = []
    for index, row in enumerate(table):
        body.append(f" {index}\t{row[0]:.15e}")
        body += [f"\t{value:.15e}" for value in row[1:]]
        body.append("")
    path.write_text("\n".join(header) + "\nValues:\n" + "\n".join(body) + "\n")
    return path
