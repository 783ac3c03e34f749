import math
from pathlib import Path

from . import MeasureError


class Params:
    def __init__(self, source, values):
        self.source = source
        self._values = values

    def __contains__(self, key):
        return key in self._values

    def __getitem__(self, key):
        try:
            return self._values[key]
        except KeyError:
            raise MeasureError(f"{self.source}: no key {key}") from None

    def positive(self, key):
        value = self[key]
        if value <= 0:
            raise MeasureError(f"{self.source}: {key} = {value:g} is not positive")
        return value


def read_par(path):
    path = Path(path)
    try:
        text = path.read_text(encoding="latin-1")
    except OSError as error:
        raise MeasureError(f"cannot read parameter file {path}: {error.strerror}") from None

    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        parts = line.split()
        if not parts:
            continue
        if len(parts) != 2:
            raise MeasureError(f"{path}:{number}: expected 'name value', got '{line.strip()}'")
        key, word = parts[0].lower(), parts[1]
        try:
            value = float(word)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise MeasureError(f"{path}:{number}: value of {key} is not a number: '{word}'")
        if key in values and values[key] != value:
            raise MeasureError(f"{path}:{number}: {key} is given twice with different values")
        values[key] = value
    return Params(str(path), values)
