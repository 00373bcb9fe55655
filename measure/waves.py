"""Waveform file readers"""

import warnings
from pathlib import Path

import numpy as np

from measure import MeasureError


class Waves:
    """Time and named vectors of one transient run."""

    def __init__(self, source, time, vectors):
        self.source = str(source)
        self.time = time
        self.vectors = vectors

    def __len__(self):
        return len(self.time)

    def has(self, name):
        return self._key(name) is not None

    def vector(self, name):
        key = self._key(name)
        if key is None:
            known = ", ".join(sorted(self.vectors)[:12])
            more = "" if len(self.vectors) <= 12 else f" and {len(self.vectors) - 12} more"
            raise MeasureError(f"{self.source}: no vector {name} (it holds {known}{more})")
        return self.vectors[key]

    def _key(self, name):
        name = name.strip().lower()
        inner = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        for key in (name, inner, f"v({inner})"):
            if key in self.vectors:
                return key
        return None


def _read_bytes(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    data = path.read_bytes()
    if not data.strip():
        raise MeasureError(f"{path}: file is empty")
    return data


def _check_time(path, time):
    if len(time) < 2:
        raise MeasureError(f"{path}: fewer than two time points")
    if np.any(np.diff(time) < 0):
        row = int(np.argmax(np.diff(time) < 0)) + 1
        raise MeasureError(f"{path}: time runs backwards after point {row}")


def read_table(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    lines = _read_bytes(path).decode("utf-8", "replace").splitlines()

    # Check the header
    header = lines[0].lower().split()
    if not header or header[0] != "time":
        raise MeasureError(f"{path}: first line must name the vectors, starting with time "
                           "(set wr_vecnames before wrdata)")
    if header.count("time") > 1:
        raise MeasureError(f"{path}: more than one time column (set wr_singlescale before wrdata)")
    if len(set(header)) != len(header):
        raise MeasureError(f"{path}: a vector is named twice in the header")

    # Parse the rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(header):
            raise MeasureError(f"{path}: line {number} has {len(fields)} fields, "
                               f"the header names {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}: line {number} is not numeric: {line.strip()[:60]}") from None
    if not rows:
        raise MeasureError(f"{path}: no data rows after the header")
    table = np.array(rows)

    # Reject NaN and infinity
    finite = np.isfinite(table)
    if not finite.all():
        row = int(np.argmin(finite.all(axis=1)))
        raise MeasureError(f"{path}: data row {row + 1} holds a value that is not finite")

    _check_time(path, table[:, 0])
    vectors = {name: table[:, column] for column, name in enumerate(header) if column}
    return Waves(path, table[:, 0], vectors)


def _parse_raw_header(path, text):
    fields = {}
    names = []
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if line.strip().lower() == "variables:":
            for entry in lines[index + 1:]:
                parts = entry.split()
                if len(parts) < 3 or not parts[0].isdigit():
                    raise MeasureError(f"{path}: unreadable variable line: {entry.strip()[:60]}")
                names.append((parts[1].lower(), parts[2].lower()))
            break
        key, colon, value = line.partition(":")
        if colon:
            fields[key.strip().lower()] = value.strip()
    return fields, names


def read_raw(path):
    """Read the first plot of an ngspice raw file, ascii or binary."""
    path = Path(path)
    data = _read_bytes(path)

    # Split header and values
    ascii_at = data.find(b"\nValues:")
    binary_at = data.find(b"\nBinary:")
    starts = [at for at in (ascii_at, binary_at) if at >= 0]
    if not starts:
        raise MeasureError(f"{path}: no Values: or Binary: section, not an ngspice raw file")
    start = min(starts)
    is_binary = start == binary_at
    header = data[:start].decode("utf-8", "replace")
    body_at = data.index(b"\n", start + 1) + 1

    # Read the header
    fields, names = _parse_raw_header(path, header)
    try:
        variable_count = int(fields["no. variables"])
        point_count = int(fields["no. points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: header lacks a readable No. Variables or No. Points") from None
    if "complex" in fields.get("flags", "").lower():
        raise MeasureError(f"{path}: complex data, a transient run is expected")
    if len(names) != variable_count:
        raise MeasureError(f"{path}: header lists {len(names)} variables, "
                           f"No. Variables says {variable_count}")
    if not names or names[0][0] != "time":
        raise MeasureError(f"{path}: first variable is not time, a transient run is expected")
    if point_count < 2:
        raise MeasureError(f"{path}: fewer than two time points")

    # Read the values
    if is_binary:
        expected = point_count * variable_count
        if len(data) - body_at < expected * 8:
            raise MeasureError(f"{path}: binary values are truncated")
        table = np.frombuffer(data, dtype="<f8", count=expected, offset=body_at)
        table = table.reshape(point_count, variable_count)
    else:
        body = data[body_at:]
        next_plot = body.find(b"\nTitle:")
        if next_plot >= 0:
            body = body[:next_plot]
        expected = point_count * (variable_count + 1)
        with warnings.catch_warnings():
            warnings.simplefilter("error")
            try:
                numbers = np.fromstring(body.decode("ascii", "replace"), sep=" ")
                complete = numbers.size == expected
            except (ValueError, DeprecationWarning):
                complete = False
        if not complete:
            raise MeasureError(f"{path}: values are garbled or truncated "
                               f"(expected {point_count} points of {variable_count} variables)")
        numbers = numbers.reshape(point_count, variable_count + 1)
        if not np.array_equal(numbers[:, 0], np.arange(point_count)):
            raise MeasureError(f"{path}: point indices are out of sequence")
        table = numbers[:, 1:]

    # Reject NaN and infinity
    finite = np.isfinite(table)
    if not finite.all():
        column = int(np.argmin(finite.all(axis=0)))
        raise MeasureError(f"{path}: vector {names[column][0]} holds a value that is not finite")

    _check_time(path, table[:, 0])
    vectors = {}
    for column, (name, kind) in enumerate(names[1:], start=1):
        if kind == "voltage" or name.startswith("v("):
            vectors[name] = table[:, column]
    return Waves(path, table[:, 0], vectors)
