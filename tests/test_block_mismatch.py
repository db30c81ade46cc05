import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "doc" / "block_mismatch.py"
spec = importlib.util.spec_from_file_location("block_mismatch", SCRIPT)
block_mismatch = importlib.util.module_from_spec(spec)
spec.loader.exec_module(block_mismatch)

CELLS = """.subckt first a b vss
XM1 a b vss vss sg13_lv_nmos w=1u l=1u
XR1 a b vss rhigh w=0.5e-6 l=10e-6
.ends first
.subckt second a b vss
XM1 a b vss vss sg13_lv_nmos w=1u l=1u
XC1 a b cap_cmim w=10e-6 l=10e-6
.ends second
"""


def kit(tmp_path):
    (tmp_path / "sg13g2_moslv_mod_mismatch.lib").write_text(
        ".subckt sg13_lv_nmos d g s b\n.include sg13g2_moslv_parm.lib\n"
        "N1 d g s b psp delvto='agauss(0, dvt/sqrt(w*l), (mm_ok != 1 ? 0 : 1))'\n.ends\n"
        ".subckt sg13_lv_pmos d g s b\n.ends\n")
    (tmp_path / "resistors_mod_mismatch.lib").write_text(
        ".subckt rhigh 1 2 bn\nNR1 1 bn 2 r nsmm_rsh='gauss(1, 1, (mm_ok != 1 ? 0 : 1))'\n.ends rhigh\n")
    (tmp_path / "capacitors_mod_mismatch.lib").write_text(".subckt cap_cmim PLUS MINUS\nC1 PLUS MINUS 1p\n.ends cap_cmim\n")
    return tmp_path


def test_draws_are_kept_and_zeroed():
    text = "w='agauss(w, dw, (mm_ok != 1 ? 0 : 1))' x='gauss(1, 1, s)'"
    assert block_mismatch.zero_draws(text) == (
        "w='((w)+0*agauss(w, dw, (mm_ok != 1 ? 0 : 1)))' x='((1)+0*gauss(1, 1, s))'")


def test_unbalanced_draw_fails():
    with pytest.raises(ValueError):
        block_mismatch.zero_draws("w='agauss(w, dw, (1)'")


def test_only_the_named_block_changes(tmp_path):
    text, used = block_mismatch.rewrite(CELLS, "first", None, kit(tmp_path))
    lines = text.splitlines()
    assert lines[1] == "XM1 a b vss vss sg13_lv_nmos_nominal w=1u l=1u"
    assert lines[2] == "XR1 a b vss rhigh_nominal w=0.5e-6 l=10e-6"
    assert lines[5] == "XM1 a b vss vss sg13_lv_nmos w=1u l=1u"
    assert used == {"sg13_lv_nmos", "rhigh"}
    assert f".include {tmp_path / 'sg13g2_moslv_parm.lib'}" in text
    assert "delvto='((0)+0*agauss(0, dvt/sqrt(w*l), (mm_ok != 1 ? 0 : 1)))'" in text
    assert ".subckt rhigh_nominal 1 2 bn" in text


def test_pattern_narrows_the_devices(tmp_path):
    text, used = block_mismatch.rewrite(CELLS, "second", "cap_cmim", kit(tmp_path))
    lines = text.splitlines()
    assert lines[5] == "XM1 a b vss vss sg13_lv_nmos w=1u l=1u"
    assert lines[6] == "XC1 a b cap_cmim_nominal w=10e-6 l=10e-6"
    assert used == {"cap_cmim"}


def test_missing_block_or_device_fails(tmp_path):
    with pytest.raises(ValueError):
        block_mismatch.rewrite(CELLS, "third", None, kit(tmp_path))
    with pytest.raises(ValueError):
        block_mismatch.rewrite(CELLS, "first", "nothing_matches", kit(tmp_path))
