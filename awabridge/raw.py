"""Reader for ngspice raw files, binary or ASCII, real transient data."""

import numpy as np


class RawError(ValueError):
    pass


def read(path):
    """Return {vector name in lower case: numpy array} of one real plot."""
    with open(path, "rb") as stream:
        data = stream.read()
    names, count, flags, body, binary = _header(data, path)
    if "complex" in flags:
        raise RawError(f"{path}: complex data is not handled")
    width = len(names)
    if binary:
        need = count * width * 8
        if len(body) < need:
            raise RawError(f"{path}: {len(body)} bytes of data, {need} expected")
        values = np.frombuffer(body[:need], dtype="<f8").reshape(count, width)
    else:
        values = _ascii(body, count, width, path)
    if not np.all(np.isfinite(values)):
        raise RawError(f"{path}: data holds values that are not finite")
    return {name: values[:, index] for index, name in enumerate(names)}


def _header(data, path):
    marks = [(data.find(word), word) for word in (b"Binary:\n", b"Values:\n")]
    marks = [(place, word) for place, word in marks if place >= 0]
    if not marks:
        raise RawError(f"{path}: no Binary: or Values: section")
    place, word = min(marks)
    lines = data[:place].decode("ascii", "replace").split("\n")
    fields = {}
    for line in lines:
        key, _, value = line.partition(":")
        fields.setdefault(key.strip().lower(), value.strip())
    try:
        width, count = int(fields["no. variables"]), int(fields["no. points"])
    except (KeyError, ValueError):
        raise RawError(f"{path}: the header lacks the variable or point count") from None
    start = next((index for index, line in enumerate(lines) if line.strip().lower() == "variables:"), None)
    if start is None or len(lines) < start + 1 + width:
        raise RawError(f"{path}: the variable list is missing or short")
    names = []
    for line in lines[start + 1:start + 1 + width]:
        words = line.split()
        if len(words) < 3 or not words[0].isdigit():
            raise RawError(f"{path}: cannot read the variable line {line!r}")
        names.append(words[1].lower())
    if count < 1:
        raise RawError(f"{path}: no points")
    return names, count, fields.get("flags", "").lower(), data[place + len(word):], word == b"Binary:\n"


def _ascii(body, count, width, path):
    numbers = []
    for line in body.decode("ascii", "replace").split("\n"):
        words = line.split()
        if not words:
            continue
        try:
            numbers.append(float(words[-1]))
        except ValueError:
            raise RawError(f"{path}: cannot read the value line {line!r}") from None
    if len(numbers) < count * width:
        raise RawError(f"{path}: {len(numbers)} values, {count * width} expected")
    return np.array(numbers[:count * width]).reshape(count, width)
