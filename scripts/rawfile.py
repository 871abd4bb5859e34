
import numpy as np


class RawError(ValueError):
    pass


def read_raw(path):
    """Return a dict from lower-case vector name to a numpy array."""
    with open(path, "rb") as handle:
        data = handle.read()

    header = {}
    names = []
    position = 0
    body = None
    while position < len(data):
        end = data.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: header ends without data")
        line = data[position:end].decode("ascii", errors="replace").strip()
        position = end + 1
        if line.lower().startswith("binary:"):
            body = "binary"
            break
        if line.lower().startswith("values:"):
            body = "ascii"
            break
        if line.lower().startswith("variables:"):
            count = int(header.get("no. variables", "0"))
            for _ in range(count):
                end = data.find(b"\n", position)
                fields = data[position:end].decode("ascii").split()
                position = end + 1
                if len(fields) < 3:
                    raise RawError(f"{path}: garbled variable line")
                names.append(fields[1].lower())
            continue
        if ":" in line:
            key, value = line.split(":", 1)
            header[key.strip().lower()] = value.strip()

    if body is None or not names:
        raise RawError(f"{path}: no variables or no data section")
    if "complex" in header.get("flags", "").lower():
        raise RawError(f"{path}: complex data is not a transient")
    points = int(header.get("no. points", "-1"))
    if points <= 0:
        raise RawError(f"{path}: no points")

    if body == "binary":
        expected = points * len(names) * 8
        chunk = data[position:position + expected]
        if len(chunk) != expected:
            raise RawError(f"{path}: binary data is short")
        table = np.frombuffer(chunk, dtype="<f8").reshape(points, len(names))
    else:
        numbers = data[position:].decode("ascii").split()
        table = np.empty((points, len(names)))
        index = 0
        try:
            for point in range(points):
                index += 1  # point number
                for column in range(len(names)):
                    table[point, column] = float(numbers[index])
                    index += 1
        except (IndexError, ValueError) as error:
            raise RawError(f"{path}: ascii data is short or garbled") from error

    return {name: table[:, column].copy() for column, name in enumerate(names)}
