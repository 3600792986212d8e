import numpy as np


class RawFileError(Exception):
    pass


def read(path):
    """First plot of an ngspice binary raw file, as a dict of real arrays."""
    try:
        with open(path, "rb") as handle:
            content = handle.read()
    except OSError as error:
        raise RawFileError(f"{path}: cannot read ({error.strerror})") from None

    marker = content.find(b"Binary:\n")
    if marker < 0:
        raise RawFileError(f"{path}: no 'Binary:' section; write it with filetype=binary")

    header = {}
    names = []
    lines = content[:marker].decode("ascii", errors="replace").splitlines()
    in_variables = False
    for line in lines:
        if in_variables:
            fields = line.split()
            if len(fields) < 3 or not fields[0].isdigit():
                raise RawFileError(f"{path}: bad variable line {line!r}")
            names.append(fields[1].lower())
            continue
        key, _, value = line.partition(":")
        if key == "Variables":
            in_variables = True
        else:
            header[key.strip()] = value.strip()

    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise RawFileError(f"{path}: header has no variable or point count") from None
    if "complex" in header.get("Flags", ""):
        raise RawFileError(f"{path}: complex data, a transient was expected")
    if len(names) != count:
        raise RawFileError(f"{path}: {len(names)} variables listed, {count} declared")

    data = content[marker + len(b"Binary:\n"):]
    needed = 8 * count * points
    if points == 0 or len(data) < needed:
        raise RawFileError(f"{path}: data cut short ({len(data)} of {needed} bytes)")
    table = np.frombuffer(data[:needed], dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise RawFileError(f"{path}: data holds NaN or infinity")

    return {name: table[:, index].copy() for index, name in enumerate(names)}


def signal(waves, name):
    try:
        return waves[name.lower()]
    except KeyError:
        raise RawFileError(f"no vector {name!r} in the raw file") from None
