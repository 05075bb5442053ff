# ----------------------------------------------------------------------------
# test_model.py  model fit and two-tone intercept against known answers
# ----------------------------------------------------------------------------
import math
import re
import shutil

import numpy as np
import pytest

from benchfiles import CASES, ROOT, even_grid, write_wrdata
from lna import model, p1db, twotone
from lna.data import MeasurementError

F0 = 5.25e9
OMEGA0 = 2 * math.pi * F0
SWEEP = np.linspace(5.15e9, 5.35e9, 21)

# a network of the size of the fitted amplifier
KNOWN = {
    "rin": 33.0, "lin": 1.8e-9, "cin": 630e-15,
    "gm": 0.2, "g3": -2.2,
    "cs": 0.65e-12, "rt": 145.0, "ct": 1.7e-12, "lt": 0.455e-9,
    "en2": 4.7e-19,
}


def series_z(freq, r, l, c):
    omega = 2 * np.pi * np.asarray(freq)
    return r + 1j * omega * l + 1 / (1j * omega * c)


# ---- fits --------------------------------------------------------------------

# series R L C read back
@pytest.mark.parametrize("r, l, c", [(33.0, 1.8e-9, 630e-15), (50.0, 3.1e-9, 264e-15), (12.0, 0.9e-9, 2e-12)])
def test_series_rlc_reads_back(r, l, c):
    fitted = model.series_rlc(SWEEP, series_z(SWEEP, r, l, c))
    assert fitted["r"] == pytest.approx(r, rel=0.01)
    assert fitted["l"] == pytest.approx(l, rel=0.01)
    assert fitted["c"] == pytest.approx(c, rel=0.01)


# series C into parallel R C L read back
@pytest.mark.parametrize("cs, rt, ct, lt", [(0.65e-12, 145.0, 1.7e-12, 0.455e-9), (0.3e-12, 600.0, 0.2e-12, 2.1e-9),
                                            (2e-12, 80.0, 3e-12, 0.3e-9)])
def test_output_network_reads_back(cs, rt, ct, lt):
    known = {"cs": cs, "rt": rt, "ct": ct, "lt": lt}
    fitted = model.output_network(SWEEP, model.output_impedance(SWEEP, known))
    assert fitted["cs"] == pytest.approx(cs, rel=0.01)
    assert fitted["r"] == pytest.approx(rt, rel=0.01)
    assert fitted["c"] == pytest.approx(ct, rel=0.01)
    assert fitted["l"] == pytest.approx(lt, rel=0.01)
    assert fitted["miss"] < 1e-3


# a network of another shape is refused
def test_output_network_of_other_shape_fails():
    z = 50 + 20j * np.sin(2 * np.pi * (SWEEP - SWEEP[0]) / 50e6)
    with pytest.raises(MeasurementError):
        model.output_network(SWEEP, z)


# doubled C reads apart
def test_doubled_capacitance_is_distinct():
    fitted = model.series_rlc(SWEEP, series_z(SWEEP, 33.0, 1.8e-9, 2 * 630e-15))
    assert fitted["c"] == pytest.approx(2 * 630e-15, rel=0.01)
    assert fitted["l"] == pytest.approx(1.8e-9, rel=0.01)


# a parallel network is no series one
def test_series_fit_of_capacitor_alone_fails():
    with pytest.raises(MeasurementError):
        model.series_rlc(SWEEP, 30 + 1 / (1j * 2 * np.pi * SWEEP * 1e-12) - 1j * 500)


def test_negative_resistance_fails():
    with pytest.raises(MeasurementError):
        model.series_rlc(SWEEP, series_z(SWEEP, -5.0, 1.8e-9, 630e-15))


def test_f0_outside_sweep_fails():
    with pytest.raises(MeasurementError):
        model.series_rlc(SWEEP[:8], series_z(SWEEP[:8], 33.0, 1.8e-9, 630e-15))


# transconductance from gate voltage
@pytest.mark.parametrize("sign", [1, -1])
def test_transconductance_reads_back(sign):
    z = series_z(F0, 33.0, 1.8e-9, 630e-15)
    i_in = 1 / (50 + z)
    gate = i_in / (1j * OMEGA0 * 630e-15)
    gm = model.transconductance(sign * 0.2 * gate, i_in, 630e-15)
    assert gm == pytest.approx(0.2, rel=0.01)


def test_transconductance_with_halved_capacitance_is_distinct():
    z = series_z(F0, 33.0, 1.8e-9, 630e-15)
    i_in = 1 / (50 + z)
    gate = i_in / (1j * OMEGA0 * 630e-15)
    assert model.transconductance(0.2 * gate, i_in, 315e-15) == pytest.approx(0.1, rel=0.01)


# a tank that passes half its current
def test_transconductance_through_share():
    z = series_z(F0, 33.0, 1.8e-9, 630e-15)
    i_in = 1 / (50 + z)
    gate = i_in / (1j * OMEGA0 * 630e-15)
    share = 0.5 * np.exp(1j * 0.7)
    assert model.transconductance(0.2 * gate * share, i_in, 630e-15, share) == pytest.approx(0.2, rel=0.01)
    assert model.transconductance(0.2 * gate * share, i_in, 630e-15) == pytest.approx(0.1, rel=0.01)


def test_zero_input_current_fails():
    with pytest.raises(MeasurementError):
        model.transconductance(1e-3, 0, 630e-15)


# gate voltage at resonance
def test_gate_transfer_at_resonance():
    l, c = 1.8e-9, 630e-15
    f = 1 / (2 * math.pi * math.sqrt(l * c))
    expected = 1 / (2 * math.pi * f * c * (50 + 33))
    assert abs(model.gate_transfer(33, l, c, f)) == pytest.approx(expected, rel=1e-9)


# ---- cubic term ------------------------------------------------------------------

def fundamental(gm, g3, amplitude, g5=0.0):
    return gm * amplitude + 0.75 * g3 * amplitude ** 3 + 0.625 * g5 * amplitude ** 5


@pytest.mark.parametrize("g3", [-2.2, 2.2, -0.7])
def test_cubic_ratio_reads_back(g3):
    gates = np.array([0.01, 0.016, 0.025, 0.04])
    ratio = model.cubic_ratio(gates, fundamental(0.2, g3, gates))
    assert ratio * 0.2 == pytest.approx(g3, rel=0.01)


# fifth order taken up by the A^4 term
def test_cubic_ratio_with_fifth_order():
    gates = np.array([0.01, 0.016, 0.025, 0.04, 0.05])
    ratio = model.cubic_ratio(gates, fundamental(0.2, -2.2, gates, g5=-300.0))
    assert ratio * 0.2 == pytest.approx(-2.2, rel=0.01)


# doubled and swapped read apart
def test_cubic_ratio_sign_and_factor():
    gates = np.array([0.01, 0.016, 0.025, 0.04])
    right = model.cubic_ratio(gates, fundamental(0.2, -2.2, gates))
    assert model.cubic_ratio(gates, fundamental(0.2, 2.2, gates)) == pytest.approx(-right, rel=0.01)
    assert model.cubic_ratio(gates, fundamental(0.2, -4.4, gates)) == pytest.approx(2 * right, rel=0.01)


@pytest.mark.parametrize("gates, outputs", [
    ([0.01, 0.02, 0.03], [1e-3, 2e-3, 3e-3]),
    ([0.01, 0.02, 0.02, 0.03], [1e-3, 2e-3, 2e-3, 3e-3]),
    ([0.01, 0.02, 0.03, 0.04], [1e-3, 2e-3, float("nan"), 4e-3]),
    ([0.01, 0.02, 0.03, 0.04], [1e-3, 2e-3, 0.0, 4e-3]),
])
def test_cubic_ratio_bad_input_fails(gates, outputs):
    with pytest.raises(MeasurementError):
        model.cubic_ratio(gates, outputs)


# intercept by hand: A^2 = 4/3 gm / |g3| at the gate
def test_iip3_of_known_cubic():
    transfer = 0.5
    gate = math.sqrt(4 / 3 * 0.2 / 2.2)
    expected = 10 * math.log10((gate / transfer) ** 2 / 400 / 1e-3)
    assert model.iip3_dbm(0.2, -2.2, transfer) == pytest.approx(expected, abs=1e-9)
    assert model.iip3_dbm(0.2, -4.4, transfer) == pytest.approx(expected - 10 * math.log10(2), abs=1e-9)


def test_iip3_without_cubic_fails():
    with pytest.raises(MeasurementError):
        model.iip3_dbm(0.2, 0.0, 0.5)


# ---- two-tone intercept ----------------------------------------------------------

def two_tone(gm, g3, gate_per_emf, level_dbm=twotone.LEVEL_DBM, step=4e-12):
    time = even_grid(twotone.SETTLE_S + twotone.WINDOW_S, step)
    emf = p1db.source_amplitude(level_dbm)
    low, high = twotone.TONES_HZ
    gate = gate_per_emf * emf * (np.sin(2 * np.pi * low * time) + np.sin(2 * np.pi * high * time))
    return time, gm * gate + g3 * gate ** 3


@pytest.mark.parametrize("g3", [-2.2, 2.2, -0.5])
def test_two_tone_intercept_of_known_cubic(g3):
    time, out = two_tone(0.2, g3, 0.5)
    result = twotone.figures(time, out)
    assert result["iip3_dbm"] == pytest.approx(model.iip3_dbm(0.2, g3, 0.5), abs=0.2)


def test_two_tone_doubled_cubic_is_distinct():
    time, out = two_tone(0.2, -2.2, 0.5)
    right = twotone.figures(time, out)["iip3_dbm"]
    time, out = two_tone(0.2, -4.4, 0.5)
    assert right - twotone.figures(time, out)["iip3_dbm"] == pytest.approx(10 * math.log10(2), abs=0.05)


# worst side, both orders
@pytest.mark.parametrize("worse", ["low", "high"])
def test_two_tone_picks_lower_intercept(worse):
    time = even_grid(twotone.SETTLE_S + twotone.WINDOW_S, 4e-12)
    low, high = twotone.TONES_HZ
    im_low, im_high = twotone.products_hz()
    strong, weak = 1e-3, 1e-4
    products = (strong, weak) if worse == "low" else (weak, strong)
    out = (np.cos(2 * np.pi * low * time) + np.cos(2 * np.pi * high * time)
           + products[0] * np.cos(2 * np.pi * im_low * time) + products[1] * np.cos(2 * np.pi * im_high * time))
    result = twotone.figures(time, out)
    assert result["iip3_low_dbm"] == pytest.approx(twotone.LEVEL_DBM + 10 * math.log10(1 / products[0]), abs=0.01)
    assert result["iip3_high_dbm"] == pytest.approx(twotone.LEVEL_DBM + 10 * math.log10(1 / products[1]), abs=0.01)
    assert result["iip3_dbm"] == pytest.approx(twotone.LEVEL_DBM + 30, abs=0.01)


def test_two_tone_of_dead_output_fails():
    time = even_grid(twotone.SETTLE_S + twotone.WINDOW_S, 4e-12)
    with pytest.raises(MeasurementError):
        twotone.figures(time, np.zeros_like(time))


def test_two_tone_short_run_fails(tmp_path):
    time, out = two_tone(0.2, -2.2, 0.5)
    keep = time < 80e-9
    path = write_wrdata(tmp_path / "twotone.txt", ["time", "v(rfout)"], time[keep], [out[keep]])
    with pytest.raises(MeasurementError):
        twotone.measure(path)
    assert twotone.main([str(path)]) != 0


def test_two_tone_missing_file_fails(tmp_path):
    assert twotone.main([str(tmp_path / "absent.txt")]) != 0


# bench and code agree
def test_two_tone_bench_matches_code():
    text = (ROOT / "benches" / "twotone.sp").read_text()
    tones = re.findall(r"^vtone\d\s+\S+\s+\S+\s+dc 0 sin\(0 (\S+) (\S+)\)", text, re.MULTILINE)
    assert [float(f) for _, f in tones] == list(twotone.TONES_HZ)
    emf = 20e-3
    assert all(a == "20m" for a, _ in tones)
    assert p1db.source_amplitude(twotone.LEVEL_DBM) == pytest.approx(emf, rel=1e-6)
    step, stop = re.search(r"^tran (\S+) (\S+) 0 \S+$", text, re.MULTILINE).groups()
    assert float(step.rstrip("p")) * 1e-12 == pytest.approx(twotone.STEP_S)
    assert float(stop.rstrip("n")) * 1e-9 == pytest.approx(twotone.SETTLE_S + twotone.WINDOW_S)
    # every tone and product fits the window a whole number of times
    for f in twotone.TONES_HZ + twotone.products_hz():
        assert f * twotone.WINDOW_S == pytest.approx(round(f * twotone.WINDOW_S), abs=1e-6)


# ---- netlists ------------------------------------------------------------------

def test_amplifier_copy_drops_core_and_fixes_coils():
    text = model.amplifier_copy((ROOT / "netlist" / "lna.sp").read_text(), ROOT / "netlist" / "coils.sp")
    assert "lna_core.sp" not in text
    assert f".include {ROOT / 'netlist' / 'coils.sp'}" in text
    assert "xcore" in text


@pytest.mark.parametrize("text", [".include coils.sp\n.subckt lna a b\n", ".include lna_core.sp\n"])
def test_amplifier_copy_without_includes_fails(text):
    with pytest.raises(MeasurementError):
        model.amplifier_copy(text, "/x/coils.sp")


def test_pins_read_from_netlist():
    pins = model.subckt_pins((ROOT / "netlist" / "lna.sp").read_text())
    assert {"rfin", "rfout", "vss"} <= set(pins)


def test_pins_without_output_fail():
    with pytest.raises(MeasurementError):
        model.subckt_pins(".subckt lna rfin vdd vss iref\n.ends\n")


# a pin the model does not drive is tied off
def test_wrapper_ties_other_pins():
    text = model.model_wrapper(["rfin", "rfout", "vdd", "vss", "iref", "pd"], KNOWN)
    assert text.splitlines()[0] == ".subckt lna rfin rfout vdd vss iref pd"
    for pin in ("vdd", "iref", "pd"):
        assert re.search(rf"^rtie_{pin} {pin} vss ", text, re.MULTILINE)
    assert "nmodel rfin rfout vss lna_va rin=33 " in text


# ---- bench files -----------------------------------------------------------------

def write_ac(folder, freq=SWEEP):
    """Bench files of a known series input and parallel output, 1 V behind 50 ohm."""
    z_in = series_z(freq, KNOWN["rin"], KNOWN["lin"], KNOWN["cin"])
    v_in = z_in / (50 + z_in)
    i_in = 1 / (50 + z_in)
    i_short = KNOWN["gm"] * i_in / (1j * 2 * np.pi * freq * KNOWN["cin"]) * model.output_share(freq, KNOWN)
    z_out = model.output_impedance(freq, KNOWN)
    files = {
        "loaded.txt": (["vin", "vout"], [v_in, 0.1 * v_in]),
        "shorted.txt": (["vin", "isc"], [v_in, i_short]),
        "output.txt": (["vout"], [z_out]),
    }
    for name, (pairs, values) in files.items():
        names = ["frequency"] + [f"{pair}_{part}" for pair in pairs for part in ("re", "im")]
        columns = [part(value) for value in values for part in (np.real, np.imag)]
        write_wrdata(folder / name, names, freq, columns)


def empty_bench():
    zero = np.zeros(SWEEP.size, dtype=complex)
    return {"y_in": zero, "y_out": zero}


# the whole fit from bench files
def test_fit_reads_back(tmp_path):
    write_ac(tmp_path)
    transfer = abs(model.gate_transfer(KNOWN["rin"], KNOWN["lin"], KNOWN["cin"]))
    gates = transfer * p1db.source_amplitude(np.array(model.STEP_LEVELS_DBM))
    outputs = fundamental(KNOWN["gm"], KNOWN["g3"], gates)
    parameters = model.fit(model.read_ac(tmp_path), empty_bench(), outputs, KNOWN["en2"])
    for name, value in KNOWN.items():
        assert parameters[name] == pytest.approx(value, rel=0.01), name


@pytest.mark.parametrize("name", ["loaded.txt", "shorted.txt", "output.txt"])
def test_ac_missing_file_fails(tmp_path, name):
    write_ac(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(MeasurementError):
        model.read_ac(tmp_path)


def test_ac_garbled_file_fails(tmp_path):
    write_ac(tmp_path)
    lines = (tmp_path / "shorted.txt").read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    (tmp_path / "shorted.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        model.read_ac(tmp_path)


def test_ac_short_sweep_fails(tmp_path):
    write_ac(tmp_path, SWEEP[:20])
    with pytest.raises(MeasurementError):
        model.read_ac(tmp_path)


def test_steps_cut_short_fails(tmp_path):
    time = even_grid(20e-9, 4e-12)
    path = write_wrdata(tmp_path / "steps.txt", ["time", "v(rfout)"], time, [np.sin(2 * np.pi * F0 * time)])
    with pytest.raises(MeasurementError):
        model.read_steps(path)
    with pytest.raises(MeasurementError):
        model.read_steps(tmp_path / "absent.txt")


def test_command_without_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model.main([]) != 0


def test_command_without_header_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert model.main(["--work", str(tmp_path)]) != 0


# ---- the compiled model in ngspice ---------------------------------------------------

@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    assert shutil.which("openvaf"), "openvaf is not on PATH"
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    folder = tmp_path_factory.mktemp("model")
    osdi = model.compile_model(folder)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi.name}\n")
    (folder / "supply.sp").write_text(".param vdd=1.2\n.option reltol=1e-4 method=gear\n")
    pins = model.subckt_pins((ROOT / "netlist" / "lna.sp").read_text())
    (folder / "bench.sp").write_text(model.model_wrapper(pins))
    (folder / "lna.sp").write_text(model.model_wrapper(pins, KNOWN))
    return folder


def bench_includes(folder):
    """benches/power.inc and dut.inc, with the chip's bias block by its stand-in: no kit here."""
    text = (ROOT / "benches" / "power.inc").read_text()
    assert text.count(".include bias.inc") == 1, "benches/power.inc includes the bias block once"
    (folder / "power.inc").write_text(text.replace(".include bias.inc", f".include {CASES / 'bias_stand_in.inc'}"))
    shutil.copy(ROOT / "benches" / "dut.inc", folder / "dut.inc")
    return [folder / "power.inc", folder / "dut.inc"]


def run_deck(folder, name, text, outputs):
    (folder / name).write_text(text)
    model.run_ngspice(folder, name, outputs, 120)


# the model through the ac deck reads back through the fit
def test_model_in_ac_deck_reads_back(compiled):
    benches = bench_includes(compiled)
    files = ["loaded.txt", "shorted.txt", "output.txt"]
    bench_folder = compiled / "empty"
    bench_folder.mkdir(exist_ok=True)
    run_deck(bench_folder, "ac.sp", model.ac_deck([compiled / "supply.sp", compiled / "bench.sp"] + benches,
                                                  noise_run=False), files)
    bench = model.read_ac(bench_folder)
    run_deck(compiled, "ac.sp", model.ac_deck([compiled / "supply.sp", compiled / "lna.sp"] + benches),
             files + ["inoise.txt"])
    result = model.read_ac(compiled)
    i_in = result["i_in_short"] - bench["y_in"] * result["v_in_short"]
    entry = model.series_rlc(SWEEP, result["v_in_short"] / i_in)
    exit_ = model.output_network(SWEEP, 1 / (result["y_out"] - bench["y_out"]))
    network = {"cs": exit_["cs"], "rt": exit_["r"], "ct": exit_["c"], "lt": exit_["l"]}
    gm = model.transconductance(model.at_f0(SWEEP, result["i_short"]), model.at_f0(SWEEP, i_in), entry["c"],
                                model.output_share(F0, network))
    assert entry["r"] == pytest.approx(KNOWN["rin"], rel=0.01)
    assert entry["l"] == pytest.approx(KNOWN["lin"], rel=0.01)
    assert entry["c"] == pytest.approx(KNOWN["cin"], rel=0.01)
    assert exit_["cs"] == pytest.approx(KNOWN["cs"], rel=0.01)
    assert exit_["r"] == pytest.approx(KNOWN["rt"], rel=0.01)
    assert exit_["c"] == pytest.approx(KNOWN["ct"], rel=0.01)
    assert exit_["l"] == pytest.approx(KNOWN["lt"], rel=0.01)
    assert gm == pytest.approx(KNOWN["gm"], rel=0.01)
    freq, density = model.noise.read_density(compiled / "inoise.txt")
    assert np.allclose(density, KNOWN["en2"], rtol=1e-3)


# The 4 ps step of the transient leaves the gate amplitude about 1.6 % low at
# 5.25 GHz, which reads g3 3 % low; at 1 ps the fit is within 0.2 %.
def test_model_steps_give_cubic(compiled):
    run_deck(compiled, "steps.sp", model.steps_deck([compiled / "supply.sp", compiled / "lna.sp"]
                                                    + bench_includes(compiled)), ["steps.txt"])
    outputs = model.read_steps(compiled / "steps.txt")
    transfer = abs(model.gate_transfer(KNOWN["rin"], KNOWN["lin"], KNOWN["cin"]))
    gates = transfer * p1db.source_amplitude(np.array(model.STEP_LEVELS_DBM))
    assert model.cubic_ratio(gates, outputs) * KNOWN["gm"] == pytest.approx(KNOWN["g3"], rel=0.05)


# the model's two-tone run gives its intercept
def test_model_two_tone_gives_intercept(compiled):
    bench_includes(compiled)
    deck = model.tone_deck([compiled / "supply.sp", compiled / "lna.sp"], (ROOT / "benches" / "twotone.sp").read_text(),
                           compiled)
    run_deck(compiled, "twotone.sp", deck, ["twotone.txt"])
    result = twotone.measure(compiled / "twotone.txt")
    transfer = model.gate_transfer(KNOWN["rin"], KNOWN["lin"], KNOWN["cin"])
    assert result["iip3_dbm"] == pytest.approx(model.iip3_dbm(KNOWN["gm"], KNOWN["g3"], transfer), abs=0.2)


# ngspice errors fail the run
@pytest.mark.parametrize("body, outputs", [
    ("r1 a 0 1k\nv1 a 0 1\nx1 a nosuch\n.control\nop\nwrdata out.txt v(a)\n.endc\n", ["out.txt"]),
    ("r1 a 0 1k\nv1 a 0 1\n.control\nop\nsetplot nosuch\nwrdata out.txt v(a)\n.endc\n", ["out.txt"]),
    ("r1 a 0 1k\nv1 a 0 1\n.control\nop\n.endc\n", ["out.txt"]),
])
def test_failed_run_fails(compiled, body, outputs):
    with pytest.raises(MeasurementError):
        run_deck(compiled, "bad.sp", "* bad\n" + body + ".end\n", outputs)
