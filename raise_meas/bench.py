import math
import os
import sys
from pathlib import Path

from . import MeasureError
from .parfile import read_par
from .rawfile import read_raw


class Report:
    def __init__(self):
        self.figures = []
        self.notes = []

    def figure(self, name, value):
        value = float(value)
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not a finite number")
        self.figures.append((name, value))

    def note(self, text):
        self.notes.append(text)

    def values(self):
        return dict(self.figures)


def load(folder, bench):
    folder = Path(folder)
    return read_raw(folder / f"{bench}.raw"), read_par(folder / f"{bench}.par")


def run_folder(arguments):
    if len(arguments) > 1:
        raise MeasureError("usage: python3 -m raise_meas.BENCH [RUN_FOLDER]")
    if arguments:
        folder = arguments[0]
    elif os.environ.get("SIGNOFF_DIR"):
        folder = os.environ["SIGNOFF_DIR"]
    else:
        raise MeasureError("no run folder: give one or set SIGNOFF_DIR")
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasureError(f"run folder {folder} does not exist")
    return folder


def main(bench, measure, arguments=None):
    if arguments is None:
        arguments = sys.argv[1:]
    try:
        report = measure(run_folder(arguments))
    except MeasureError as error:
        print(f"{bench}: error: {error}", file=sys.stderr)
        return 2
    for name, value in report.figures:
        print(f"{name} = {value:.6g}")
    for text in report.notes:
        print(f"{bench}: {text}", file=sys.stderr)
    return 0
