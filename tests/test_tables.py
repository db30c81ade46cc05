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


def test_raw_file_keeps_names_with_spaces():
    table = tables.read_raw(CASES / "noise_devices.raw")
    assert table["frequency"] == pytest.approx([10.0, 100.0, 1000.0])
    assert table["onoise_n.xcmfb.xrs.nr1_body resistance thermal noise 1"] == pytest.approx([1e-7] * 3)
    assert table["onoise_n.xota.xm1.nsg13_lv_nmos_flicker"][0] == pytest.approx(2.7e-6)


def test_raw_file_cut_short_fails(tmp_path):
    text = (CASES / "noise_devices.raw").read_text()
    (tmp_path / "short.raw").write_text(text[:text.rindex("\t")])
    with pytest.raises(ValueError, match="values"):
        tables.read_raw(tmp_path / "short.raw")


def test_raw_file_with_a_garbled_value_fails(tmp_path):
    text = (CASES / "noise_devices.raw").read_text().replace("\t1.000000000000000e-07", "\t1.0e-07x", 1)
    (tmp_path / "garbled.raw").write_text(text)
    with pytest.raises(ValueError, match="not a number"):
        tables.read_raw(tmp_path / "garbled.raw")


def test_table_that_is_no_raw_file_fails():
    with pytest.raises(ValueError, match="raw"):
        tables.read_raw(CASES / "ac_complex.txt")
