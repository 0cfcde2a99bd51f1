"""Reader and writer for ngspice raw files of a real transient analysis."""

from pathlib import Path

import numpy as np


class RawFileError(ValueError):
    pass


_HEADER_KEYS = ("title", "date", "command", "plotname", "flags", "no. variables", "no. points", "option")


def _header_int(fields, key, path):
    if key not in fields:
        raise RawFileError(f"{path}: header has no '{key}' line")
    try:
        value = int(fields[key])
    except ValueError:
        raise RawFileError(f"{path}: header line '{key}: {fields[key]}' is not an integer") from None
    if value < 1:
        raise RawFileError(f"{path}: header gives {key} = {value}")
    return value


def read_raw(path):
    """Return the vectors of one transient plot as {lower-case name: array}."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as exc:
        raise RawFileError(f"{path}: cannot read ({exc.strerror})") from None
    if not data:
        raise RawFileError(f"{path}: file is empty")

    # header lines
    fields = {}
    names = []
    kinds = []
    section = None
    position = 0
    while section is None:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawFileError(f"{path}: header ends before a Binary: or Values: line")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        if line in ("Binary:", "Values:"):
            section = line[:-1].lower()
            break
        if line == "Variables:":
            count = _header_int(fields, "no. variables", path)
            for index in range(count):
                end = data.find(b"\n", position)
                if end < 0:
                    raise RawFileError(f"{path}: variable list is cut short")
                parts = data[position:end].decode("latin-1").split()
                position = end + 1
                if len(parts) < 3 or parts[0] != str(index):
                    raise RawFileError(f"{path}: garbled variable line {index}: {' '.join(parts)!r}")
                names.append(parts[1].lower())
                kinds.append(parts[2].lower())
            continue
        key, colon, value = line.partition(":")
        if not colon or key.strip().lower() not in _HEADER_KEYS:
            raise RawFileError(f"{path}: unexpected header line {line!r}")
        fields[key.strip().lower()] = value.strip()

    # header checks
    count = _header_int(fields, "no. variables", path)
    points = _header_int(fields, "no. points", path)
    flags = fields.get("flags", "").lower().split()
    if "real" not in flags:
        raise RawFileError(f"{path}: flags '{fields.get('flags', '')}' are not a real analysis")
    if len(names) != count:
        raise RawFileError(f"{path}: header lists {len(names)} variables, expected {count}")
    if names[0] != "time" or kinds[0] != "time":
        raise RawFileError(f"{path}: scale vector is '{names[0]}', not time (only transient plots are read)")
    if len(set(names)) != len(names):
        raise RawFileError(f"{path}: vector names repeat")

    # values
    body = data[position:]
    if section == "binary":
        expected = count * points * 8
        if len(body) < expected:
            raise RawFileError(f"{path}: truncated, {len(body)} bytes of values for {expected}")
        if len(body) > expected:
            raise RawFileError(f"{path}: {len(body) - expected} bytes after the last point (more than one plot?)")
        table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    else:
        tokens = body.split()
        expected = points * (count + 1)
        if len(tokens) < expected:
            raise RawFileError(f"{path}: truncated, {len(tokens)} ascii fields of values for {expected}")
        if len(tokens) > expected:
            raise RawFileError(f"{path}: {len(tokens) - expected} fields after the last point (more than one plot?)")
        # A file cut inside its last number still splits into the right count of fields.
        if not body.endswith(b"\n"):
            raise RawFileError(f"{path}: truncated, the last value has no line end")
        rows = np.array(tokens, dtype=bytes).reshape(points, count + 1)
        labels = np.array([str(point).encode() for point in range(points)], dtype=bytes)
        wrong = np.flatnonzero(rows[:, 0] != labels)
        if wrong.size:
            point = wrong[0]
            raise RawFileError(f"{path}: point {point} is labelled {rows[point, 0].decode('latin-1')!r}")
        try:
            table = rows[:, 1:].astype(float)
        except ValueError as exc:
            raise RawFileError(f"{path}: garbled value ({exc})") from None

    # data checks
    vectors = {}
    for index, name in enumerate(names):
        column = np.array(table[:, index], dtype=float)
        if not np.all(np.isfinite(column)):
            raise RawFileError(f"{path}: vector {name} holds a value that is not finite")
        vectors[name] = column
    if np.any(np.diff(vectors["time"]) < 0):
        raise RawFileError(f"{path}: time runs backwards")
    return vectors


def write_raw(path, vectors, binary=True, title="ocarina waveform"):
    """Write {name: array} as an ngspice raw file, the scale vector time first."""
    names = list(vectors)
    if not names or names[0] != "time":
        raise ValueError("the first vector must be time")
    table = np.column_stack([np.asarray(vectors[name], dtype=float) for name in names])
    lines = [
        f"Title: {title}",
        "Date: none",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {table.shape[0]}",
        "Variables:",
    ]
    for index, name in enumerate(names):
        kind = "time" if index == 0 else "voltage"
        lines.append(f"\t{index}\t{name}\t{kind}")
    if binary:
        lines.append("Binary:")
        payload = table.astype("<f8").tobytes()
    else:
        lines.append("Values:")
        rows = []
        for point, row in enumerate(table):
            rows.append(f" {point}\t" + "\n\t".join(f"{value:.15e}" for value in row) + "\n")
        payload = "\n".join(rows).encode()
    Path(path).write_bytes(("\n".join(lines) + "\n").encode() + payload)
