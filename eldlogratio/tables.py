import math
from pathlib import Path

import numpy as np


def read_table(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    A complex vector appears as two columns under one name (real, then
    imaginary) and is returned as one complex array.
    """
    lines = Path(path).read_text().splitlines()
    lines = [line for line in lines if line.strip()]
    if len(lines) < 2:
        raise ValueError(f"{path}: no data rows")

    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in {line!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path}:{number}: value not finite")
        rows.append(values)
    data = np.array(rows)

    table = {}
    column = 0
    while column < len(names):
        name = names[column]
        if name in table:
            raise ValueError(f"{path}: vector {name} written twice")
        if column + 1 < len(names) and names[column + 1] == name:
            table[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            table[name] = data[:, column]
            column += 1
    return table


def column(table, name, path="table"):
    if name not in table:
        raise KeyError(f"{path}: vector {name} missing, found {sorted(table)}")
    return table[name]
