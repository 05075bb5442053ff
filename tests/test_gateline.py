# ----------------------------------------------------------------------------
# test_gateline.py  gate line rewrite, bar inductance and search
# ----------------------------------------------------------------------------
import json
import os
import re
from pathlib import Path

import numpy as np
import pytest

from benchfiles import CASES
from lna import gateline, sparams
from lna.data import MeasurementError
from lna.gateline import Segment, bar_inductance_nh, largest_holding, rewrite

FAKE = CASES / "gateline_core.spice"
FINGERS = ["X0", "X2", "X4", "X8", "X11"]


def fake():
    return FAKE.read_text()


def finger_line(k):
    """One M2 finger as Magic writes it, source and drain swapped on odd k."""
    ends = ("mid", "drain") if k % 2 == 0 else ("drain", "mid")
    return f"X{k} {ends[0]} vddc {ends[1]} vss sg13_lv_nmos w=2.4u l=0.13u rfmode=1"


def core(count):
    body = [finger_line(k) for k in range(count)]
    return "\n".join([".subckt lna_core in src drain out vdd vddc iref pd vss",
                      f"X{count} src g mid vss sg13_lv_nmos w=2.4u l=0.13u rfmode=1",
                      *body, ".ends lna_core", ""])


# ---- rewrite ----

# only the five fingers move; every other line stays as it was
def test_rewrite_moves_only_m2_fingers():
    old = fake().split("\n")
    text, moved = rewrite(fake(), 0.5, fingers=5)
    assert moved == FINGERS
    new = text.split("\n")
    end = old.index(".ends lna_core")
    assert new[end:end + 2] == ["* gate line of M2, lna/gateline.py: 5 fingers on vddc_m2g",
                                "Lgateline vddc vddc_m2g 0.5n"]
    assert new[end + 2:] == old[end:]
    changed = [k for k in range(end) if new[k] != old[k]]
    assert [old[k].split()[0] for k in changed] == FINGERS
    for k in changed:
        a, b = old[k].split(), new[k].split()
        assert a[2] == "vddc" and b[2] == "vddc_m2g"
        assert a[:2] + a[3:] == b[:2] + b[3:]
    # the continuation of X11 and the other cell's device stay
    assert "+ as=0.456p ps=2.78u w=2.4u l=0.13u pre_layout=0 rfmode=1" in new
    assert "X0 drain vddc a vss sg13_lv_nmos w=2.4u l=0.13u" in new


# with a series resistance: L, then R, into the fingers' node
def test_rewrite_with_resistance():
    text, _ = rewrite(fake(), 0.25, 12.5, fingers=5)
    assert "Lgateline vddc vddc_m2g_r 0.25n\nRgateline vddc_m2g_r vddc_m2g 12.5\n.ends lna_core" in text
    text, _ = rewrite(fake(), 0.0, 6.0, fingers=5)
    assert "Rgateline vddc vddc_m2g 6\n.ends lna_core" in text
    assert "Lgateline" not in text


# a core whose vddc gates are elsewhere has no finger to move
def test_rewrite_without_fingers_fails():
    text = re.sub(r"^(X\d+ \S+) vddc ", r"\1 vg ", fake(), flags=re.M)
    with pytest.raises(MeasurementError, match="no sg13_lv_nmos finger"):
        rewrite(text, 0.5, fingers=5)


# 48 by default: five fingers, or 47 or 49, fail; 48 pass
def test_rewrite_counts_48_fingers():
    with pytest.raises(MeasurementError, match="5 fingers of M2 in lna_core, expected 48"):
        rewrite(fake(), 0.5)
    for count in (47, 49):
        with pytest.raises(MeasurementError, match=f"{count} fingers of M2"):
            rewrite(core(count), 0.5)
    text, moved = rewrite(core(48), 0.5)
    assert len(moved) == 48
    gates = [line.split()[2] for line in text.split("\n") if line.startswith("X")]
    assert gates.count("vddc_m2g") == 48 and "X48 src g mid" in text


# a second definition, a node already used, no .ends or no line: refused
def test_rewrite_refuses_unclear_netlists():
    with pytest.raises(MeasurementError, match="2 definitions"):
        rewrite(fake() + fake(), 0.5, fingers=5)
    with pytest.raises(MeasurementError, match="already has a net"):
        rewrite(fake().replace("X12 byp", "X12 vddc_m2g"), 0.5, fingers=5)
    with pytest.raises(MeasurementError, match="no .ends"):
        rewrite(fake().replace(".ends lna_core", ""), 0.5, fingers=5)
    with pytest.raises(ValueError):
        rewrite(fake(), 0.0, fingers=5)


# ---- inductance ----

# 1 mm x 10 um x 2 um: 0.2 (ln(2000 / 12) + 0.5 + 12 / 3000) = 0.2 x 5.619996 = 1.1239992 nH
def test_bar_inductance_one_millimetre():
    assert bar_inductance_nh(1000, 10, 2) == pytest.approx(1.1239992, abs=1e-6)


# 100 um x 2 um x 2 um: 0.02 (ln(50) + 0.5 + 4 / 300) = 0.02 x 4.4253563 = 0.0885071 nH
def test_bar_inductance_short_line():
    assert bar_inductance_nh(100, 2, 2) == pytest.approx(0.0885071, abs=1e-6)


def test_bar_inductance_refuses_empty_bar():
    with pytest.raises(ValueError):
        bar_inductance_nh(0, 2, 2)


# a third where current leaves along; Cdec's own segments apart
def test_segments_add_in_series():
    line = Segment("line", "TopMetal1", 100, 2, 2, r_ohm=0.9)
    bar = Segment("bar", "Metal1", 100, 2, 2, 1 / 3, r_ohm=0.3)
    riser = Segment("riser", "TopMetal1", 100, 2, 2, r_ohm=0.1, cdec_only=True)
    assert bar.l_nh == pytest.approx(0.0885071 / 3, abs=1e-6)
    total = gateline.totals([line, bar, riser])
    assert total["l_nh"] == pytest.approx(0.0885071 * 7 / 3, abs=1e-6)
    assert total["l_cg2_nh"] == pytest.approx(0.0885071 * 4 / 3, abs=1e-6)
    assert total["r_ohm"] == pytest.approx(1.3) and total["r_cg2_ohm"] == pytest.approx(1.2)


# the stack's figures as the kit's parasitics file gives them
def test_stack_matches_the_kit():
    itf = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf")
    if not itf.is_file():
        pytest.skip("no kit")
    text = itf.read_text()
    for metal, thickness in gateline.METAL_T_UM.items():
        m = re.search(rf"CONDUCTOR\s+{metal}\s+{{THICKNESS=(\S+).*RPSQ=(\S+)", text)
        assert float(m.group(1)) == thickness
        assert float(m.group(2)) == gateline.RPSQ_OHM[metal]
    for via, rpv in gateline.RPV_OHM.items():
        assert float(re.search(rf"VIA\s+{via}\s+{{.*RPV=(\S+)", text).group(1)) == rpv


# ---- search ----

def threshold(limit, calls):
    def holds(l_nh):
        calls.append(l_nh)
        return l_nh <= limit
    return holds


# L = 0.0838 holds, 1 nH fails, the edge at 0.63: the same bisection in either order
@pytest.mark.parametrize("order", [1, -1])
def test_search_either_order(order):
    known = [(0.0, True), (0.0838, True), (1.0, False)][::order]
    calls = []
    lo, hi, judged = largest_holding(threshold(0.63, calls), known, 0.05)
    assert lo == pytest.approx(0.6278, abs=1e-4) and hi == pytest.approx(0.6564, abs=1e-4)
    assert calls == pytest.approx([0.5419, 0.771, 0.6564, 0.5992, 0.6278], abs=1e-4)
    assert [l for l, _ in judged] == sorted(l for l, _ in judged)


# results that fail below a holding L: the bracket starts at the smallest failing L
@pytest.mark.parametrize("order", [1, -1])
def test_search_brackets_below_the_first_failure(order):
    known = [(0.0, True), (0.3, False), (0.5, True)][::order]
    lo, hi, _ = largest_holding(threshold(0.2, []), known, 0.05)
    assert lo <= 0.2 < hi and hi - lo <= 0.05 + 1e-9


# no failure given: L doubles until one fails
def test_search_doubles_without_a_failure():
    calls = []
    lo, hi, _ = largest_holding(threshold(0.63, calls), [(0.0, True)], 0.05)
    assert calls[:5] == [0.05, 0.1, 0.2, 0.4, 0.8]
    assert lo <= 0.63 < hi and hi - lo <= 0.05 + 1e-9


def test_search_without_a_holding_l_fails():
    with pytest.raises(MeasurementError, match="no L holds"):
        largest_holding(threshold(0.63, []), [(0.0, False), (1.0, False)])
    with pytest.raises(MeasurementError, match="no L below"):
        largest_holding(threshold(0.63, []), [(0.1, False), (1.0, True)])
    with pytest.raises(MeasurementError, match="every L up to"):
        largest_holding(threshold(100, []), [(0.0, True)], top=2.0)


# ---- runs ----

def touchstone(path):
    """A flat two-port on the bench's sweep: S11 0.1, S21 5, S12 0.01, S22 0.2."""
    rows = [f"{f:.1f} 0.1 0 5 0 0.01 0 0.2 0" for f in sparams.sweep()]
    path.write_text("# Hz S RI R 50\n" + "\n".join(rows) + "\n")
    return path


def run_folder(tmp_path, command, files=("run.sp", "cells.spice")):
    """A bench's run folder as signoff sim leaves it; command runs in its copy."""
    source = tmp_path / "bench" / "tt" / "spec" / "sparams" / "tt"
    source.mkdir(parents=True)
    (tmp_path / "bench" / "tt" / "spice").mkdir()
    (tmp_path / "bench" / "tt" / "spice" / ".spiceinit").write_text("set num_threads=1\n")
    for name in files:
        (source / name).write_text(fake() if name == "cells.spice" else "* deck\n")
    (source / "run.log.cmd").write_text(f"cd {source} && {command}\n")
    (source / "post.log").write_text("mu_min = 5\nmu_min_ghz = 0.1\nk_min = 5\nk_min_ghz = 0.1\ns21_min_db = 14\n")
    return source


# the copy runs the folder's command there, and its figures come from lna.sparams
def test_run_copy_reads_the_touchstone_file(tmp_path):
    good = touchstone(tmp_path / "good.s2p")
    source = run_folder(tmp_path, f"cp {good} lna.s2p")
    fig = gateline.run_copy(source, tmp_path / "copy", 0.0)
    s21 = 20 * np.log10(5)
    assert fig["s21_min_db"] == pytest.approx(s21) and fig["s21_min_db_check"] == pytest.approx(s21)
    assert fig["k_min"] == pytest.approx(fig["k_min_40"])
    assert (tmp_path / "copy" / "cells.spice").read_text() == fake()
    assert str(source) not in (tmp_path / "copy" / "run.log.cmd").read_text()


def study(tmp_path, command, files=("run.sp", "cells.spice")):
    run_folder(tmp_path, command, files)
    route = tmp_path / "route.json"
    route.write_text(json.dumps({"segments": [{"name": "line", "layer": "TopMetal1", "l_um": 100,
                                               "w_um": 2, "t_um": 2}]}))
    return gateline.main(["study", "--route", str(route), "--out", str(tmp_path), "--corners", "tt",
                          "--reuse-bench", "--no-r"])


# a failed run, an error in the log, no file, a cut file or a missing input: exit 1
@pytest.mark.parametrize("command", ["false", "echo 'Error: unknown subckt' && cp GOOD lna.s2p",
                                     "true", "head -c 5000 GOOD > lna.s2p"])
def test_study_fails_on_a_bad_run(tmp_path, command, capsys):
    good = touchstone(tmp_path / "good.s2p")
    assert study(tmp_path, command.replace("GOOD", str(good))) == 1
    assert capsys.readouterr().err.startswith("error:")


def test_study_fails_without_the_extracted_core(tmp_path, capsys):
    good = touchstone(tmp_path / "good.s2p")
    assert study(tmp_path, f"cp {good} lna.s2p", files=("run.sp",)) == 1
    assert "cells.spice: missing" in capsys.readouterr().err


# the unchanged copy must give the bench's figures: post.log's do not match here
def test_study_fails_when_the_copy_differs_from_the_bench(tmp_path, capsys):
    good = touchstone(tmp_path / "good.s2p")
    assert study(tmp_path, f"cp {good} lna.s2p") == 1
    assert "the unchanged copy gives" in capsys.readouterr().err
