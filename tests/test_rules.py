import importlib.util
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "rules.py"
spec = importlib.util.spec_from_file_location("rules", SCRIPT)
rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rules)

KIT_DECKS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks"

KIT_LAYER_NAMES = {
    "Activ": "activ_drw",
    "nSD.block": "nsd_block",
    "pSD": "psd_drw",
    "IND": "ind_drw",
    "NWell": "nwell_drw",
    "PWell.block": "pwell_block",
    "Digisub": "digisub_drw",
    "Metal1": "metal1_drw",
    "Metal2": "metal2_drw",
    "Metal3": "metal3_drw",
    "Metal4": "metal4_drw",
    "Metal5": "metal5_drw",
    "TopMetal2": "topmetal2_drw",
}


def box(layout, cell, layer, left, bottom, right, top):
    index = layout.layer(*rules.LAYERS[layer])
    cell.shapes(index).insert(db.DBox(left, bottom, right, top))


def nmos(layout, cell, x, y):
    box(layout, cell, "Activ", x, y, x + 2.0, y + 1.0)


def tie(layout, cell, x, y):
    box(layout, cell, "Activ", x, y, x + 1.0, y + 1.0)
    box(layout, cell, "pSD", x - 0.1, y - 0.1, x + 1.1, y + 1.1)


def line_pair(layout, cell, layer, y, width, run, space, other_width):
    box(layout, cell, layer, 0.0, y, run, y + width)
    box(layout, cell, layer, 0.0, y + width + space, run, y + width + space + other_width)


def clean_cell(layout):
    cell = layout.create_cell("logstage")

    # n+ area 5 um from its tie, and an n-well tap far away
    nmos(layout, cell, 0.0, 0.0)
    tie(layout, cell, 7.0, 0.0)
    box(layout, cell, "NWell", 99.0, -1.0, 103.0, 2.0)
    nmos(layout, cell, 100.0, 0.0)

    # spaces that just pass, and pairs that the rules do not cover
    line_pair(layout, cell, "Metal1", 10.0, 0.5, 20.0, 0.22, 0.16)
    line_pair(layout, cell, "Metal1", 12.0, 0.3, 20.0, 0.18, 0.3)
    line_pair(layout, cell, "Metal1", 14.0, 0.5, 1.0, 0.18, 0.16)
    line_pair(layout, cell, "Metal2", 10.0, 0.4, 20.0, 0.24, 0.2)
    line_pair(layout, cell, "Metal2", 12.0, 0.39, 20.0, 0.21, 0.39)
    line_pair(layout, cell, "Metal3", 20.0, 12.0, 15.0, 0.6, 12.0)
    line_pair(layout, cell, "Metal4", 20.0, 12.0, 10.0, 0.3, 12.0)
    line_pair(layout, cell, "TopMetal2", 60.0, 6.0, 60.0, 5.0, 6.0)
    line_pair(layout, cell, "TopMetal2", 80.0, 6.0, 50.0, 2.0, 6.0)
    return cell


def write(layout, path):
    layout.write(str(path))
    return path


def gds_with(tmp_path, draw=None):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = clean_cell(layout)
    if draw is not None:
        draw(layout, cell)
    return write(layout, tmp_path / "logstage.gds")


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, timeout=120)


def counts(output):
    found = dict(re.findall(r"^  (\S+)\s+(\d+)$", output, re.MULTILINE))
    assert set(found) == set(rules.RULES)
    return {rule: int(count) for rule, count in found.items()}


def test_clean_layout_passes(tmp_path):
    result = run(gds_with(tmp_path), "logstage")
    assert result.returncode == 0, result.stdout + result.stderr
    assert set(counts(result.stdout).values()) == {0}
    assert "0 violations" in result.stdout


def test_single_top_cell_is_found(tmp_path):
    result = run(gds_with(tmp_path))
    assert result.returncode == 0, result.stdout + result.stderr
    assert "of logstage" in result.stdout


def n_plus_25um_from_tie(layout, cell):
    tie(layout, cell, 0.0, 40.0)
    nmos(layout, cell, 26.0, 40.0)


def n_plus_reaching_past_20um(layout, cell):
    tie(layout, cell, 0.0, 50.0)
    box(layout, cell, "Activ", 6.0, 50.0, 30.0, 51.0)


def metal1_beside_wide(layout, cell):
    line_pair(layout, cell, "Metal1", 30.0, 0.5, 5.0, 0.2, 0.16)


def metal2_pair(layout, cell):
    line_pair(layout, cell, "Metal2", 30.0, 0.4, 5.0, 0.22, 0.4)


def metal3_ten_micron_tier(layout, cell):
    line_pair(layout, cell, "Metal3", 50.0, 12.0, 15.0, 0.5, 12.0)


def topmetal2_pair(layout, cell):
    line_pair(layout, cell, "TopMetal2", 100.0, 6.0, 60.0, 4.0, 6.0)


@pytest.mark.parametrize("draw, rule, layer", [
    (n_plus_25um_from_tie, "LU.b", "Activ 1/0"),
    (n_plus_reaching_past_20um, "LU.b", "Activ 1/0"),
    (metal1_beside_wide, "M1.e", "Metal1 8/0"),
    (metal2_pair, "M2.e", "Metal2 10/0"),
    (metal3_ten_micron_tier, "M3.f", "Metal3 30/0"),
    (topmetal2_pair, "TM2.bR", "TopMetal2 134/0"),
])
def test_violation_fails(tmp_path, draw, rule, layer):
    result = run(gds_with(tmp_path, draw), "logstage")
    assert result.returncode == 1, result.stdout + result.stderr
    found = counts(result.stdout)
    assert found[rule] == 1
    assert sum(found.values()) == 1
    assert re.search(rf"^{re.escape(rule)}: {layer} at \(", result.stdout, re.MULTILINE)


def test_place_of_far_n_plus(tmp_path):
    _, found = rules.check(gds_with(tmp_path, n_plus_reaching_past_20um))
    assert len(found) == 1
    place = found[0].box
    assert place.left == pytest.approx(21.0, abs=0.01)
    assert place.right == pytest.approx(30.0, abs=1e-6)
    assert (place.bottom, place.top) == pytest.approx((50.0, 51.0))


def test_measured_space(tmp_path):
    _, found = rules.check(gds_with(tmp_path, metal1_beside_wide))
    assert "space 0.200 um" in found[0].detail
    assert (found[0].box.bottom, found[0].box.top) == pytest.approx((30.5, 30.7))


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "logstage.gds", "logstage")
    assert result.returncode == 2
    assert "no layout file" in result.stderr


def test_unreadable_file_fails(tmp_path):
    path = tmp_path / "logstage.gds"
    path.write_bytes(b"not a layout\n" * 20)
    result = run(path, "logstage")
    assert result.returncode == 2
    assert "cannot read" in result.stderr


def test_missing_top_cell_fails(tmp_path):
    result = run(gds_with(tmp_path), "gainstage")
    assert result.returncode == 2
    assert "no cell gainstage" in result.stderr


def test_empty_top_cell_fails(tmp_path):
    layout = db.Layout()
    layout.create_cell("logstage")
    result = run(write(layout, tmp_path / "logstage.gds"), "logstage")
    assert result.returncode == 2
    assert "holds no shapes" in result.stderr


def test_layers_follow_the_kit():
    text = (KIT_DECKS / "layers_def.drc").read_text()
    kit = {name: (int(layer), int(datatype))
           for name, layer, datatype in re.findall(r"^(\w+) = get_polygons\((\d+), (\d+)\)", text, re.MULTILINE)}
    for name, kit_name in KIT_LAYER_NAMES.items():
        assert rules.LAYERS[name] == kit[kit_name], name


def test_values_follow_the_kit():
    values = json.loads((KIT_DECKS / "sg13g2_tech_default.json").read_text())["drc_rules"]
    assert rules.TIE_REACH_UM == values["LU_b"]
    for spacing in rules.WIDE_SPACING:
        key = {"M1.e": "M1_e", "M1.f": "M1_f", "TM2.bR": "TM2_bR"}.get(spacing.rule)
        if key is None:
            key = "Mn_" + spacing.rule[-1]
        assert (spacing.width_um, spacing.run_um, spacing.space_um) == (
            values[key + "_w"], values[key + "_cr"], values[key]), spacing.rule
