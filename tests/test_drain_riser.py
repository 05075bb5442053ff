# ----------------------------------------------------------------------------
# test_drain_riser.py  the planted drain riser against the current measure
# ----------------------------------------------------------------------------
import shutil
import subprocess
import sys

import pytest

from benchfiles import ROOT
from layout import rules

PATCH = ROOT / "tests" / "faults" / "drain_riser.patch"


def draw(folder, patch=None):
    """GDS of a copy of the layout script, with the patch applied when given."""
    (folder / "layout").mkdir()
    shutil.copy(ROOT / "layout" / "lna_core.py", folder / "layout" / "lna_core.py")
    if patch:
        applied = subprocess.run(["git", "apply", str(patch)], cwd=folder, capture_output=True, text=True)
        assert applied.returncode == 0, applied.stderr
    gds = folder / "lna_core.gds"
    result = subprocess.run([sys.executable, "layout/lna_core.py", "--out", str(gds)], cwd=folder,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    return gds


def test_core_as_drawn_holds_every_path(tmp_path, capsys):
    assert rules.main([str(draw(tmp_path)), "--cell", "lna_core", "--currents", "lna_core"]) == 0
    assert "currents = 0  (8 paths" in capsys.readouterr().out


def test_landed_riser_fails(tmp_path, capsys):
    assert rules.main([str(draw(tmp_path, PATCH)), "--cell", "lna_core", "--currents", "lna_core"]) == 1
    out = capsys.readouterr().out
    rows = {tuple(line.split()[:3]): line.split() for line in out.splitlines() if line.startswith("drain ")}
    for level in ("Via2", "Via3", "Via4"):
        row = rows[("drain", "7.950", level)]
        assert row[3] == "6" and float(row[4]) == pytest.approx(7.95 / 6, abs=1e-3) and "over" in row
    row = rows[("drain", "7.950", "TopVia1")]
    assert row[3] == "3" and float(row[4]) == pytest.approx(7.95 / 3, abs=1e-3) and "over" in row
    assert "over" in rows[("drain", "7.950", "Metal2")]


def test_patch_says_it_is_a_test_bug():
    assert PATCH.read_text().startswith("Deliberate test bug:")
