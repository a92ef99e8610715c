import numpy as np


class RawError(ValueError):
    pass


def read_raw(path):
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
            if len(parts) < 3 or not parts[0].isdigit():
                raise RawError(f"{path}: bad variable line {line!r}")
            names.append(parts[1].lower())
            continue
        key, _, value = line.partition(":")
        if key == "Variables":
            in_variables = True
        else:
            fields[key.strip()] = value.strip()

    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError) as error:
        raise RawError(f"{path}: header lacks sizes") from error
    if "complex" in fields.get("Flags", ""):
        raise RawError(f"{path}: complex data is not read here")
    if len(names) != count:
        raise RawError(f"{path}: {len(names)} names for {count} variables")

    body = data[marker + len(b"Binary:\n"):]
    expected = count * points * 8
    if len(body) < expected:
        raise RawError(f"{path}: {len(body)} bytes of data, {expected} expected")
    values = np.frombuffer(body[:expected], dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise RawError(f"{path}: data holds NaN or infinity")
    return {name: values[:, index].copy() for index, name in enumerate(names)}
