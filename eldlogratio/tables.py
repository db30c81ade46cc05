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


def read_raw(path):
    """Read a real ASCII raw file that ngspice's write gives with filetype=ascii.

    Vector names may hold spaces, so each is taken between the tabs of its
    line. Returns a dict of arrays in the file's order of vectors. ngspice
    writes some noise vectors of a PSP device twice under one name, and the
    first of the two is kept.
    """
    lines = Path(path).read_text().splitlines()
    counts = {}
    for line in lines:
        for key in ("No. Variables", "No. Points"):
            if line.startswith(key + ":"):
                counts[key] = int(line.split(":", 1)[1])
    if len(counts) != 2 or "Variables:" not in lines or "Values:" not in lines:
        raise ValueError(f"{path}: not an ascii raw file")
    if any(line.startswith("Flags:") and "complex" in line for line in lines):
        raise ValueError(f"{path}: complex data")
    variables, points = counts["No. Variables"], counts["No. Points"]

    start = lines.index("Variables:") + 1
    names = []
    for number, line in enumerate(lines[start:start + variables], start=start + 1):
        fields = line.split("\t")
        if len(fields) < 4 or fields[1] != str(len(names)):
            raise ValueError(f"{path}:{number}: cannot read {line!r}")
        names.append(fields[2])

    values = [line.split() for line in lines[lines.index("Values:") + 1:] if line.strip()]
    if len(values) != variables * points:
        raise ValueError(f"{path}: {len(values)} values, expected {variables * points}")
    try:
        data = np.array([float(fields[-1]) for fields in values]).reshape(points, variables)
    except ValueError:
        raise ValueError(f"{path}: a value is not a number") from None
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: value not finite")
    table = {}
    for index, name in enumerate(names):
        if name in table:
            continue
        table[name] = data[:, index]
    return table
