from pathlib import Path

import numpy as np

from . import MeasureError


def bare_name(name):
    name = name.strip().lower()
    if name[:2] in ("v(", "i(") and name.endswith(")"):
        return name[2:-1]
    return name


class Waves:
    def __init__(self, source, names, kinds, columns):
        self.source = source
        if not names or names[0].lower() != "time":
            raise MeasureError(f"{source}: the first vector is not time")
        time = np.asarray(columns[0], dtype=float)
        if time.size < 2:
            raise MeasureError(f"{source}: fewer than two time points")
        if not np.all(np.isfinite(time)):
            raise MeasureError(f"{source}: time holds a non-finite value")
        steps = np.diff(time)
        if np.any(steps <= 0):
            where = int(np.argmax(steps <= 0))
            raise MeasureError(f"{source}: time does not increase after point {where} (t = {time[where]:g} s)")
        self.time = time

        # bare names map to every vector that strips to them
        self._full = {}
        candidates = {}
        for name, kind, column in zip(names[1:], kinds[1:], columns[1:]):
            column = np.asarray(column, dtype=float)
            self._full[name.lower()] = column
            candidates.setdefault(bare_name(name), []).append((kind.lower(), column))
        self._vectors = {}
        self._ambiguous = set()
        for name, found in candidates.items():
            column = self._resolve(found)
            if column is None:
                self._ambiguous.add(name)
            else:
                self._vectors[name] = column

    @staticmethod
    def _resolve(found):
        if len(found) == 1:
            return found[0][1]

        # a saved node and a source branch of the same name: the node voltage wins
        voltages = [column for kind, column in found if kind == "voltage"]
        if len(voltages) == 1:
            return voltages[0]
        if all(np.array_equal(found[0][1], column) for _, column in found[1:]):
            return found[0][1]
        return None

    def names(self):
        return sorted(self._vectors)

    def __contains__(self, name):
        name = name.lower()
        return name in self._vectors or name in self._full

    def __getitem__(self, name):
        name = name.lower()
        if name in self._ambiguous:
            raise MeasureError(f"{self.source}: vector {name} is written more than once with different values")
        column = self._vectors.get(name)
        if column is None:
            column = self._full.get(name)
        if column is None:
            raise MeasureError(f"{self.source}: no vector {name}")
        if not np.all(np.isfinite(column)):
            raise MeasureError(f"{self.source}: vector {name} holds a non-finite value")
        return column


def _header_line(data, position, path):
    end = data.find(b"\n", position)
    if end < 0:
        raise MeasureError(f"{path}: the header ends before the data")
    return data[position:end].decode("latin-1").rstrip("\r"), end + 1


def read_raw(path):
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise MeasureError(f"cannot read raw file {path}: {error.strerror}") from None

    fields = {}
    names = []
    kinds = []
    position = 0
    while True:
        line, position = _header_line(data, position, path)
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key in ("binary", "values"):
            break
        if key != "variables":
            fields[key] = value.strip()
            continue
        try:
            count = int(fields["no. variables"])
        except (KeyError, ValueError):
            raise MeasureError(f"{path}: no valid 'No. Variables' line before 'Variables:'") from None
        pending = value.strip()
        for _ in range(count):
            if not pending:
                pending, position = _header_line(data, position, path)
            parts = pending.split()
            pending = ""
            if len(parts) < 3:
                raise MeasureError(f"{path}: garbled variable line '{line}'")
            names.append(parts[1])
            kinds.append(parts[2])

    if "complex" in fields.get("flags", "").lower():
        raise MeasureError(f"{path}: complex data; a transient run is expected")
    try:
        variables = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: no valid 'No. Variables' or 'No. Points' line") from None
    if len(names) != variables or variables < 1:
        raise MeasureError(f"{path}: {len(names)} variables listed, {variables} announced")

    if key == "binary":
        needed = points * variables * 8
        available = len(data) - position
        if available < needed:
            raise MeasureError(f"{path}: truncated, {available} of {needed} data bytes")
        if data[position + needed:].strip():
            raise MeasureError(f"{path}: data beyond the announced {points} points; write one plot per file")
        table = np.frombuffer(data, dtype="<f8", count=points * variables, offset=position)
        table = table.reshape(points, variables)
    else:
        tokens = data[position:].split()
        stride = variables + 1
        if len(tokens) < points * stride:
            raise MeasureError(f"{path}: truncated, {len(tokens) // stride} of {points} points")
        if len(tokens) > points * stride:
            raise MeasureError(f"{path}: data beyond the announced {points} points; write one plot per file")
        try:
            rows = np.array(tokens, dtype=object).reshape(points, stride)
            if any(int(index) != number for number, index in enumerate(rows[:, 0])):
                raise ValueError
            table = rows[:, 1:].astype(float)
        except ValueError:
            raise MeasureError(f"{path}: garbled ASCII values") from None

    return Waves(str(path), names, kinds, [table[:, column] for column in range(variables)])


def write_raw(path, vectors, binary=True, title="raise_meas"):
    names = list(vectors)
    columns = np.column_stack([np.asarray(vectors[name], dtype=float) for name in names])
    points, variables = columns.shape
    lines = [
        f"Title: {title}",
        "Date: none",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {variables}",
        f"No. Points: {points}",
        "Variables:",
    ]
    for index, name in enumerate(names):
        lower = name.lower()
        kind = "time" if index == 0 else "current" if lower.startswith("i(") else "voltage"
        lines.append(f"\t{index}\t{name}\t{kind}")
    if binary:
        lines.append("Binary:")
        body = columns.astype("<f8").tobytes()
    else:
        lines.append("Values:")
        rows = []
        for index, row in enumerate(columns):
            rows.append(f" {index}\t" + "\n\t".join(f"{value:.15e}" for value in row))
        body = ("\n".join(rows) + "\n").encode()
    Path(path).write_bytes(("\n".join(lines) + "\n").encode() + body)
