import numpy as np


class RawError(ValueError):
    pass


def read(path):
    """Return {name: array} of a real transient plot written with filetype=binary."""
    with open(path, "rb") as handle:
        data = handle.read()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise RawError(f"{path}: no binary section")
    header = data[:marker].decode("ascii", "replace").splitlines()
    fields = {}
    names = []
    inside = False
    for line in header:
        if inside:
            words = line.split()
            if len(words) >= 3 and words[0].isdigit():
                names.append(words[1].lower())
                continue
            inside = False
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()
        if key.strip().lower() == "variables":
            inside = True
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError) as error:
        raise RawError(f"{path}: header lacks the variable or point count") from error
    if "complex" in fields.get("flags", ""):
        raise RawError(f"{path}: complex plots are not read")
    if len(names) != count:
        raise RawError(f"{path}: {len(names)} variables listed, {count} declared")
    body = np.frombuffer(data, dtype="<f8", offset=marker + len(b"Binary:\n"))
    if body.size < count * points:
        raise RawError(f"{path}: {body.size // count} of {points} points present")
    table = body[: count * points].reshape(points, count)
    return {name: table[:, index].copy() for index, name in enumerate(names)}
