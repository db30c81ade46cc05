from pathlib import Path

import numpy as np
import pytest

from eldlogratio import tables

CASES = Path(__file__).parent / "cases"


def test_complex_vectors_are_joined():
    table = tables.read_table(CASES / "ac_complex.txt")
    assert set(table) == {"frequency", "v(b)", "i(v1)"}
    assert table["v(b)"][0] == pytest.approx(0.999960523 - 0.00628293727j)
    assert np.isrealobj(table["frequency"])


def test_ragged_row_fails():
    with pytest.raises(ValueError, match="fields"):
        tables.read_table(CASES / "ragged.txt")


def test_garbled_value_fails():
    with pytest.raises(ValueError, match="not a number"):
        tables.read_table(CASES / "garbled.txt")


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        tables.read_table(tmp_path / "absent.txt")


def test_missing_vector_fails():
    table = tables.read_table(CASES / "ac_complex.txt")
    with pytest.raises(KeyError):
        tables.column(table, "v(c)")
