"""ngspice raw file reader"""

import numpy as np


class RawError(ValueError):
    pass


def read_raw(path):
    """Return a dict of name -> numpy array from an ngspice raw file (binary or ascii, real data)."""
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise RawError(f"cannot read {path}: {error}") from error

    header = {}
    names = []
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: header ends before the data")
        line = data[position:end].decode("latin-1")
        position = end + 1
        if line.startswith("Variables:"):
            count = int(header.get("no. variables", "-1"))
            if count <= 0:
                raise RawError(f"{path}: no variable count before the variable list")
            for _ in range(count):
                end = data.find(b"\n", position)
                fields = data[position:end].decode("latin-1").split()
                position = end + 1
                if len(fields) < 3:
                    raise RawError(f"{path}: garbled variable line {fields}")
                names.append(fields[1].lower())
            continue
        if line.startswith("Binary:") or line.startswith("Values:"):
            kind = line[:-1].lower()
            break
        if ":" in line:
            key, value = line.split(":", 1)
            header[key.strip().lower()] = value.strip()

    if "complex" in header.get("flags", "").lower():
        raise RawError(f"{path}: complex data is not handled")
    points = int(header.get("no. points", "-1"))
    if points <= 0 or not names:
        raise RawError(f"{path}: empty or garbled header")

    if kind == "binary":
        expected = points * len(names) * 8
        body = data[position:position + expected]
        if len(body) != expected:
            raise RawError(f"{path}: {len(body)} data bytes, {expected} expected")
        table = np.frombuffer(body, dtype="<f8").reshape(points, len(names))
    else:
        tokens = data[position:].decode("latin-1").split()
        values = []
        try:
            for token in tokens:
                if token.isdigit() and len(values) % len(names) == 0:
                    continue
                values.append(float(token))
        except ValueError as error:
            raise RawError(f"{path}: garbled value {error}") from error
        if len(values) != points * len(names):
            raise RawError(f"{path}: {len(values)} values, {points * len(names)} expected")
        table = np.array(values).reshape(points, len(names))

    if not np.all(np.isfinite(table)):
        raise RawError(f"{path}: data holds non-finite values")
    return {name: table[:, index].copy() for index, name in enumerate(names)}
