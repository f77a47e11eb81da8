"""Rows of a signoff values.csv, with each row's typical and worst figure."""
import csv
import math
from dataclasses import dataclass

from meas.corners import worst

COLUMNS = ["row", "where", "value", "unit", "netlist"]


class ValuesError(ValueError):
    pass


@dataclass
class Figure:
    row: str
    where: str
    value: float
    unit: str
    netlist: str

    @property
    def corner(self):
        return self.where.split()[0]

    @property
    def sample(self):
        words = self.where.split()
        return int(words[words.index("sample") + 1]) if "sample" in words else None


def load(path):
    try:
        with open(path, newline="") as handle:
            reader = csv.reader(handle)
            header = next(reader, None)
            if header != COLUMNS:
                raise ValuesError(f"{path}: header {header}, expected {COLUMNS}")
            figures = []
            for number, line in enumerate(reader, start=2):
                if len(line) != len(COLUMNS):
                    raise ValuesError(f"{path}:{number}: {len(line)} fields, expected {len(COLUMNS)}")
                row, where, value, unit, netlist = line
                try:
                    number_value = float(value)
                except ValueError:
                    raise ValuesError(f"{path}:{number}: {row} has no number ({value!r})") from None
                if not math.isfinite(number_value):
                    raise ValuesError(f"{path}:{number}: {row} is not finite ({value!r})")
                figures.append(Figure(row, where, number_value, unit, netlist))
    except OSError as error:
        raise ValuesError(f"{path}: {error.strerror}") from None
    if not figures:
        raise ValuesError(f"{path}: no figures")
    return figures


def of_row(figures, row):
    found = [figure for figure in figures if figure.row == row]
    if not found:
        raise ValuesError(f"no figures for row {row}")
    return found


def typical_and_worst(figures, row, bound):
    """(typical figure or None, worst figure) of one row over its corners and samples."""
    found = of_row(figures, row)
    typical = [figure for figure in found if figure.corner == "tt" and figure.sample is None]
    index, _ = worst({position: figure.value for position, figure in enumerate(found)}, bound)
    return (typical[0] if typical else None), found[index]
