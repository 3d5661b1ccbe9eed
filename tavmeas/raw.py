"""Reader for ngspice raw files (binary or ascii, real or complex)."""

import numpy as np


class RawError(ValueError):
    pass


def _clean(name):
    name = name.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def read_raw(path):
    with open(path, "rb") as handle:
        data = handle.read()
    if not data:
        raise RawError(f"{path}: empty file")

    header = {}
    names = []
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: no data section")
        line = data[position:end].decode("latin-1")
        position = end + 1
        if line.startswith("Variables:"):
            count = int(header.get("no. variables", -1))
            if count <= 0:
                raise RawError(f"{path}: variable count missing")
            for _ in range(count):
                end = data.find(b"\n", position)
                if end < 0:
                    raise RawError(f"{path}: the variable list is cut short")
                fields = data[position:end].decode("latin-1").split()
                position = end + 1
                if len(fields) < 2:
                    raise RawError(f"{path}: garbled variable line")
                names.append(_clean(fields[1]))
            continue
        if line.startswith("Binary:") or line.startswith("Values:"):
            mode = line.split(":")[0]
            break
        if ":" in line:
            key, value = line.split(":", 1)
            header[key.strip().lower()] = value.strip()

    points = int(header.get("no. points", -1))
    if points <= 0 or not names:
        raise RawError(f"{path}: no points")
    complex_data = "complex" in header.get("flags", "").lower()
    width = len(names) * (2 if complex_data else 1)

    if mode == "Binary":
        values = np.frombuffer(data, dtype="<f8", count=points * width, offset=position) \
            if len(data) - position >= 8 * points * width else None
        if values is None:
            raise RawError(f"{path}: data section is short")
        values = values.reshape(points, width)
    else:
        tokens = data[position:].decode("latin-1").replace(",", " ").split()
        numbers = []
        index = 0
        try:
            for _ in range(points):
                index += 1
                row = []
                for _ in range(len(names)):
                    if complex_data:
                        row.extend([float(tokens[index]), float(tokens[index + 1])])
                        index += 2
                    else:
                        row.append(float(tokens[index]))
                        index += 1
                numbers.append(row)
        except (IndexError, ValueError) as error:
            raise RawError(f"{path}: garbled values") from error
        values = np.array(numbers)

    if not np.all(np.isfinite(values)):
        raise RawError(f"{path}: values that are not finite")
    if complex_data:
        values = values[:, 0::2] + 1j * values[:, 1::2]
    return {name: values[:, column] for column, name in enumerate(names)}


def signal(waves, name):
    key = _clean(name)
    if key in ("0", "gnd"):
        return np.zeros_like(np.real(waves["time"]))
    if key not in waves:
        raise RawError(f"signal {name} is not in the raw file")
    return waves[key]
