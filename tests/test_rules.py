# ----------------------------------------------------------------------------
# test_rules.py  layout rule measures against drawn cases
# ----------------------------------------------------------------------------
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from benchfiles import ROOT
from cases import rule_cases
from layout import rules
from layout.rules import MeasurementError

KIT_TECH = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/klayout/tech"


def spacing(path, layer, rule):
    """Places missed under one of the spacing rules."""
    name, layer, space, width, run = next(entry for entry in rules.SPACING_RULES
                                          if entry[0] == rule and entry[1] == layer)
    return rules.wide_spacing(*rules.load(path), layer, space, width, run)


def run_script(*args):
    return subprocess.run([sys.executable, str(ROOT / "layout" / "rules.py"), *map(str, args)],
                          capture_output=True, text=True, timeout=60)


# kit layer table and rule deck
def test_layers_match_the_kit():
    text = (KIT_TECH / "sg13g2.lyp").read_text()
    kit = {name: tuple(int(field) for field in source.split("/"))
           for name, source in re.findall(r"<name>([^<]+)</name>\s*<source>(\d+/\d+)", text)}
    for name, number in rules.LAYERS.items():
        assert kit[name if "." in name else f"{name}.drawing"] == number, name
    assert rule_cases.LAYERS == rules.LAYERS


def test_values_match_the_kit():
    kit = json.loads((KIT_TECH / "drc/rule_decks/sg13g2_tech_default.json").read_text())["drc_rules"]
    assert rules.TIE_REACH_UM == float(kit["LU_b"])
    for name, layer, space, width, run in rules.SPACING_RULES:
        key = {"M1.e": "M1_e", "M1.f": "M1_f", "TM2.bR": "TM2_bR"}.get(name, "Mn_" + name[-1])
        assert (space, width, run) == (kit[key], kit[key + "_w"], kit[key + "_cr"]), name
    assert len(rules.SPACING_RULES) == 11


# LU.b
def test_device_tied_at_one_end_fails(tmp_path):
    misses = rules.latchup(*rules.load(rule_cases.lu_device(tmp_path, False)))
    assert len(misses) == 1
    assert misses[0].area() == pytest.approx(34.0, abs=1e-6)
    assert str(misses[0].bbox()) == "(19,0;36,2)"


def test_device_tied_at_both_ends_passes(tmp_path):
    assert rules.latchup(*rules.load(rule_cases.lu_device(tmp_path, True))) == []


@pytest.mark.parametrize("long_first, bottom", [(True, 0), (False, 50)])
def test_largest_miss_first_in_either_order(tmp_path, long_first, bottom):
    misses = rules.latchup(*rules.load(rule_cases.lu_two_devices(tmp_path, long_first)))
    assert [round(miss.area(), 6) for miss in misses] == [34.0, 6.0]
    assert misses[0].bbox().bottom == pytest.approx(bottom)


def test_ring_tie_leaves_its_centre_untied(tmp_path):
    misses = rules.latchup(*rules.load(rule_cases.lu_ring(tmp_path)))
    assert len(misses) == 1
    assert misses[0].area() == pytest.approx(400.0, abs=1e-6)


@pytest.mark.parametrize("offset, count", [(14.13, 0), (14.15, 1)])
def test_reach_is_round(tmp_path, offset, count):
    # 14.14 * sqrt(2) = 19.997 um, 14.15 * sqrt(2) = 20.011 um
    assert len(rules.latchup(*rules.load(rule_cases.lu_diagonal(tmp_path, offset)))) == count


def test_p_active_in_nwell_is_no_tie(tmp_path):
    misses = rules.latchup(*rules.load(rule_cases.lu_well_tie(tmp_path)))
    assert [round(miss.area(), 6) for miss in misses] == [20.0]


def test_nwell_and_nsd_block_are_not_n_active(tmp_path):
    assert rules.latchup(*rules.load(rule_cases.lu_not_n_active(tmp_path))) == []


def test_no_n_active_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no N\\+ active"):
        rules.latchup(*rules.load(rule_cases.lu_well_only(tmp_path)))


def test_no_activ_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no Activ"):
        rules.latchup(*rules.load(rule_cases.plates(tmp_path, "Metal5", 0.7)))


# wide-metal spacing
@pytest.mark.parametrize("child", [False, True])
def test_wide_plates_close_together_fail(tmp_path, child):
    path = rule_cases.plates(tmp_path, "Metal5", 0.4, child=child)
    misses = spacing(path, "Metal5", "M5.f")
    assert len(misses) == 1
    assert misses[0].distance() == pytest.approx(0.4)
    assert (misses[0].bbox().center().x, misses[0].bbox().center().y) == pytest.approx((20.2, 10.0))
    assert spacing(path, "Metal5", "M5.e") == []


def test_wide_plates_apart_pass(tmp_path):
    assert spacing(rule_cases.plates(tmp_path, "Metal5", 0.7), "Metal5", "M5.f") == []


def test_metal1_plates_use_the_metal1_rule(tmp_path):
    path = rule_cases.plates(tmp_path, "Metal1", 0.5)
    assert len(spacing(path, "Metal1", "M1.f")) == 1
    assert spacing(path, "Metal1", "M1.e") == []


@pytest.mark.parametrize("gap, count", [(0.15, 1), (0.219, 1), (0.22, 0), (0.25, 0)])
def test_metal1_wide_beside_narrow(tmp_path, gap, count):
    misses = spacing(rule_cases.beside(tmp_path, "Metal1", gap), "Metal1", "M1.e")
    assert [round(miss.distance(), 6) for miss in misses] == [gap] * count


@pytest.mark.parametrize("run, count", [(1.0, 0), (1.001, 1)])
def test_run_must_exceed_one_micron(tmp_path, run, count):
    assert len(spacing(rule_cases.beside(tmp_path, "Metal1", 0.15, run=run), "Metal1", "M1.e")) == count


@pytest.mark.parametrize("width, count", [(0.3, 0), (0.301, 1)])
def test_line_must_be_wider_than_the_limit(tmp_path, width, count):
    path = rule_cases.beside(tmp_path, "Metal1", 0.15, width=width)
    assert len(spacing(path, "Metal1", "M1.e")) == count


def test_two_narrow_lines_pass(tmp_path):
    path = rule_cases.beside(tmp_path, "Metal1", 0.2, width=0.3, narrow=0.3)
    assert spacing(path, "Metal1", "M1.e") == []


@pytest.mark.parametrize("layer, count", [("Metal1", 0), ("Metal2", 1), ("Metal4", 1)])
def test_upper_metals_need_more_space(tmp_path, layer, count):
    rule = "M1.e" if layer == "Metal1" else f"M{layer[-1]}.e"
    assert len(spacing(rule_cases.beside(tmp_path, layer, 0.23), layer, rule)) == count


@pytest.mark.parametrize("left, right, centre_x", [(0.1, 0.2, -0.05), (0.2, 0.1, 2.05)])
def test_closest_gap_first_in_either_order(tmp_path, left, right, centre_x):
    misses = spacing(rule_cases.two_gaps(tmp_path, "Metal2", left, right), "Metal2", "M2.e")
    assert [round(miss.distance(), 6) for miss in misses] == [0.1, 0.2]
    assert misses[0].bbox().center().x == pytest.approx(centre_x)


def test_slot_in_a_plate_fails(tmp_path):
    misses = spacing(rule_cases.slot(tmp_path, "Metal3", 0.1), "Metal3", "M3.e")
    assert [round(miss.distance(), 6) for miss in misses] == [0.1]


@pytest.mark.parametrize("gap, size, count", [(3, 60, 1), (6, 60, 0), (3, 50, 0)])
def test_topmetal2_wide_lines(tmp_path, gap, size, count):
    path = rule_cases.plates(tmp_path, "TopMetal2", gap, size=size)
    assert len(spacing(path, "TopMetal2", "TM2.bR")) == count


# script
def test_clean_layout_passes(tmp_path):
    result = run_script(rule_cases.clean(tmp_path), "--cell", rule_cases.CELL)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0] == "LU.b = 0"
    assert [line.split()[0] for line in lines[1:]] == [entry[0] for entry in rules.SPACING_RULES]
    assert all(line.split()[1:] == ["=", "0"] for line in lines)


def test_script_reports_the_worst_place(tmp_path):
    result = run_script(rule_cases.plates(tmp_path, "Metal5", 0.4))
    assert result.returncode == 1
    assert "M5.f = 1  worst 0.400 um < 0.6 um at (20.200, 10.000) um" in result.stdout
    assert "no Activ" in result.stderr


def test_latchup_miss_is_located(tmp_path, capsys):
    assert rules.main([str(rule_cases.lu_device(tmp_path, False))]) == 1
    output = capsys.readouterr()
    assert "LU.b = 1  worst 34 um2 beyond 20 um of a tie in (19.000, 0.000)-(36.000, 2.000) um" in output.out
    assert "no metal" in output.err


def test_missing_file_fails(tmp_path, capsys):
    assert rules.main([str(tmp_path / "absent.gds")]) == 1
    assert "no such file" in capsys.readouterr().err


def test_wrong_cell_fails(tmp_path, capsys):
    assert rules.main([str(rule_cases.clean(tmp_path)), "--cell", "nokit_core"]) == 1
    assert "no cell nokit_core" in capsys.readouterr().err


def test_two_top_cells_need_a_name(tmp_path, capsys):
    path = rule_cases.write(tmp_path, "two_tops", rule_cases.tied_device(0, 0, 10, True), extra_top=True)
    assert rules.main([str(path)]) == 1
    assert "2 top cells" in capsys.readouterr().err


def test_empty_layout_fails(tmp_path, capsys):
    assert rules.main([str(rule_cases.empty(tmp_path))]) == 1
    err = capsys.readouterr().err
    assert "no Activ" in err and "no metal" in err


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x00" + b"nokit" * 20)
    assert rules.main([str(path)]) == 1
    assert capsys.readouterr().err.startswith("error:")
