import shutil
from pathlib import Path

from . import MeasureError


def tool(name):
    path = shutil.which(name)
    if not path:
        raise MeasureError(f"{name} is not on PATH")
    return path


def existing(path, what):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"missing {what} {path}")
    return path
