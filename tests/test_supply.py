# ----------------------------------------------------------------------------
# test_supply.py  known answers of the supply impedance
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from benchfiles import ROOT
from lna import supply
from lna.data import MeasurementError


def write(path, points=supply.SWEEP_POINTS):
    """Z of 0.1 + j1 ohm, 0.2 ohm real in the band and 0.25 ohm at 5.2 GHz, a 12 ohm peak at 7.5 GHz."""
    freq = supply.sweep()
    real = np.full(freq.size, 0.1)
    imag = np.full(freq.size, 1.0)
    real[(freq >= 5.15e9 - 1) & (freq <= 5.35e9 + 1)] = 0.2
    real[np.argmin(np.abs(freq - 5.2e9))] = 0.25
    # higher, out of band
    real[np.argmin(np.abs(freq - 5.5e9))] = 3.0
    imag[np.argmin(np.abs(freq - 7.5e9))] = 12.0
    rows = [" frequency vddc_re vddc_im"]
    rows += [f" {f:.10e} {r:.10e} {i:.10e}" for f, r, i in zip(freq[:points], real, imag)]
    path.write_text("\n".join(rows) + "\n")
    return path


def run(path, capsys):
    status = supply.main([str(path)])
    output = capsys.readouterr()
    figures = {}
    for line in output.out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return status, figures


def test_known_peak_and_real_part(tmp_path, capsys):
    status, figures = run(write(tmp_path / "supply.txt"), capsys)
    assert status == 0
    assert figures["vddc_re_ohm"] == pytest.approx(0.25, rel=1e-4)
    assert figures["vddc_peak_ohm"] == pytest.approx(math.hypot(0.1, 12.0), rel=1e-4)
    assert figures["vddc_peak_ghz"] == pytest.approx(7.5, rel=1e-6)


def test_truncated_sweep_fails(tmp_path, capsys):
    status, figures = run(write(tmp_path / "supply.txt", points=supply.SWEEP_POINTS - 10), capsys)
    assert status != 0
    assert not figures


def test_cut_row_fails(tmp_path):
    path = write(tmp_path / "supply.txt")
    text = path.read_text().rstrip("\n")
    path.write_text(text.rsplit(" ", 1)[0] + "\n")
    with pytest.raises(MeasurementError):
        supply.read(path)


def test_missing_file_fails(tmp_path, capsys):
    status, figures = run(tmp_path / "supply.txt", capsys)
    assert status != 0
    assert not figures


def elements(lines):
    return [line.split() for line in lines if line.strip() and not line.lstrip().startswith(("*", "."))]


def lna_subckt():
    """Ports, includes and element lines of subckt lna in netlist/lna.sp."""
    lines = (ROOT / "netlist" / "lna.sp").read_text().splitlines()
    heads = [number for number, line in enumerate(lines) if line.split()[:2] == [".subckt", "lna"]]
    assert len(heads) == 1, "netlist/lna.sp defines subckt lna once"
    end = next(number for number in range(heads[0], len(lines)) if lines[number].split()[:1] == [".ends"])
    includes = [line.split()[1] for line in lines if line.split()[:1] == [".include"]]
    return lines[heads[0]].split()[2:], includes, elements(lines[heads[0] + 1:end])


# supply.sp mirrors lna.sp
def test_bench_mirrors_lna():
    ports, includes, body = lna_subckt()
    assert "vss" in ports
    bench = (ROOT / "benches" / "supply.sp").read_text().splitlines()
    bench_includes = [line.split()[1] for line in bench if line.split()[:1] == [".include"]]
    for name in includes:
        assert "../netlist/" + name in bench_includes, f"benches/supply.sp does not include {name}"
    written = {fields[0]: fields for fields in elements(bench)}
    for fields in body:
        expected = ["0" if field == "vss" else field for field in fields]
        assert written.get(fields[0]) == expected, f"benches/supply.sp: {fields[0]} differs from netlist/lna.sp"
