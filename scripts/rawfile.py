"""Read an ngspice binary rawfile (real transient data, or one operating point)."""

import numpy as np


class RawError(Exception):
    pass


def read(path, operating_point=False):
    """A transient of at least two time points, or with operating_point a single point with no time."""
    with open(path, "rb") as handle:
        data = handle.read()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise RawError(f"{path}: no binary section")
    header = data[:marker].decode("ascii", errors="replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) < 3:
                raise RawError(f"{path}: bad variable line {line!r}")
            names.append(parts[1].lower())
            continue
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
        if key.strip() == "Variables":
            in_variables = True
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError) as error:
        raise RawError(f"{path}: header lacks counts") from error
    if "complex" in fields.get("Flags", ""):
        raise RawError(f"{path}: complex data is not a transient")
    if len(names) != count:
        raise RawError(f"{path}: {len(names)} names for {count} variables")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points or points < (1 if operating_point else 2):
        raise RawError(f"{path}: {len(body)} bytes of data for {points} points of {count} variables")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    vectors = {}
    for index, name in enumerate(names):
        key = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        vectors[key] = values[:, index].copy()
    if operating_point:
        if points != 1 or "time" in vectors:
            raise RawError(f"{path}: not a single operating point")
        return vectors
    if "time" not in vectors:
        raise RawError(f"{path}: no time vector (not a transient)")
    if np.any(np.diff(vectors["time"]) < 0):
        raise RawError(f"{path}: time runs backwards")
    return vectors
