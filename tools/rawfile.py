"""Reader of ngspice raw files (first plot, real, binary or ASCII)."""

import re
from pathlib import Path

import numpy as np


class RawError(Exception):
    pass


def read_raw(path):
    """(time, {node: values}) from the first transient plot of an ngspice raw file, binary or ASCII."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"raw file {path} not found")
    data = path.read_bytes()
    header, names, count, points = {}, [], None, None
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: header ends before the data")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        if line in ("Binary:", "Values:"):
            break
        if count is not None and len(names) < count and line.startswith(("\t", " ")) and line.strip():
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit() or int(parts[0]) != len(names):
                raise RawError(f"{path}: variable line not understood: {line!r}")
            names.append(parts[1].lower())
            continue
        key, colon, value = line.partition(":")
        if not colon:
            raise RawError(f"{path}: header line not understood: {line!r}")
        header[key.strip()] = value.strip()
        if key.strip() == "No. Variables":
            count = int(value)
        elif key.strip() == "No. Points":
            points = int(value)
    if count is None or points is None or len(names) != count:
        raise RawError(f"{path}: header lacks its variables or points")
    if "complex" in header.get("Flags", ""):
        raise RawError(f"{path}: a complex plot is not a transient")
    if line == "Binary:":
        need = count * points * 8
        if len(data) - position < need:
            raise RawError(f"{path}: data holds {len(data) - position} bytes, {need} expected")
        table = np.frombuffer(data, dtype="<f8", count=count * points, offset=position).reshape(points, count)
    else:
        words = data[position:].decode("latin-1").split()
        table = np.empty((points, count))
        try:
            for point in range(points):
                row = words[point * (count + 1):(point + 1) * (count + 1)]
                if len(row) != count + 1 or int(row[0]) != point:
                    raise ValueError
                table[point] = [float(word) for word in row[1:]]
        except ValueError:
            raise RawError(f"{path}: value block of point {point} not understood") from None
    if names[0] != "time":
        raise RawError(f"{path}: first variable is {names[0]}, not time")
    time = table[:, 0]
    if np.any(np.diff(time) < 0) or not np.all(np.isfinite(table)):
        raise RawError(f"{path}: time runs backwards or a value is not finite")
    nodes = {}
    for index, name in enumerate(names[1:], 1):
        match = re.fullmatch(r"v\((.*)\)", name)
        nodes[match[1] if match else name] = table[:, index]
    return time, nodes
