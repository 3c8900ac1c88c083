import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from model import extract
from model import model_bench as bench
from scripts import measure, post
from scripts.measure import MeasureError

NOMINAL = Path(__file__).resolve().parent / "cases" / "model_parameters_nominal.txt"
PERIOD = 5e-9
FREQUENCIES = (bench.PASS_FREQUENCY, bench.ALIAS_FREQUENCY)

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")


def two_tones(time, pass_amplitude, alias_amplitude):
    return (pass_amplitude * np.sin(2 * math.pi * FREQUENCIES[0] * time + 0.3)
            + alias_amplitude * np.sin(2 * math.pi * FREQUENCIES[1] * time - 1.1) + 0.01)


def boxcar_response(weights, frequency):
    taps = np.asarray(weights, dtype=float)
    phases = np.exp(-2j * math.pi * frequency * PERIOD * np.arange(taps.size))
    return abs(np.sum(taps * phases)) / taps.sum()


# two-tone fit

def test_two_tone_fit_finds_both_amplitudes_at_output_instants():
    time = 200e-9 + 20e-9 * np.arange(24)
    first, second, offset = measure.two_tone_fit(time, two_tones(time, 0.25, 0.0135), FREQUENCIES)
    assert first == pytest.approx(0.25, rel=1e-9)
    assert second == pytest.approx(0.0135, rel=1e-9)
    assert offset == pytest.approx(0.01, abs=1e-9)


def test_two_tone_fit_keeps_the_order_of_the_frequencies():
    time = 200e-9 + 20e-9 * np.arange(24)
    first, second, _ = measure.two_tone_fit(time, two_tones(time, 0.25, 0.0135), FREQUENCIES[::-1])
    assert first == pytest.approx(0.0135, rel=1e-9)
    assert second == pytest.approx(0.25, rel=1e-9)


def test_two_tone_fit_refuses_too_few_or_mismatched_points():
    with pytest.raises(MeasureError):
        measure.two_tone_fit([0, 1e-9, 2e-9, 3e-9], [0, 1, 0, 1], FREQUENCIES)
    with pytest.raises(MeasureError):
        measure.two_tone_fit(np.arange(8) * 1e-9, np.zeros(7), FREQUENCIES)
    with pytest.raises(MeasureError):
        measure.two_tone_fit(np.arange(8) * 1e-9, np.zeros(8), (1e6,))


def test_ideal_boxcar_rejects_the_alias_tone_by_25_4_db():
    # four samples 5 ns apart averaged into each output, as the channel does
    starts = 205e-9 + 20e-9 * np.arange(24)
    samples = np.stack([two_tones(starts + k * PERIOD, 0.25, 0.25) for k in range(4)])
    held = samples.mean(axis=0)
    instants = starts + 1.5 * PERIOD
    source_time = np.linspace(instants[0], instants[-1], 400)
    rejection, gain = post.two_tone_rejection(instants, held, source_time, two_tones(source_time, 0.25, 0.25), FREQUENCIES)
    assert rejection == pytest.approx(25.37, abs=0.02)
    assert gain == pytest.approx(0.0, abs=0.01)


def test_rejection_is_pass_over_alias_not_the_reverse():
    starts = 205e-9 + 20e-9 * np.arange(24)
    instants = starts + 1.5 * PERIOD
    source_time = np.linspace(instants[0], instants[-1], 400)
    held = two_tones(instants, 0.25, 0.025)
    rejection, _ = post.two_tone_rejection(instants, held, source_time, two_tones(source_time, 0.25, 0.25), FREQUENCIES)
    assert rejection == pytest.approx(20.0, abs=1e-6)


# tap spread

def gains_with(values_a, values_b):
    gains = {}
    for side in "pn":
        for bank, values in (("a", values_a), ("b", values_b)):
            for index, value in enumerate(values):
                gains[(side, bank, index)] = value
    return gains


def test_tap_spread_takes_the_worst_bank_in_either_order():
    even = [1.0, 1.0, 1.0, 1.0]
    skewed = [1.0, 1.02, 1.0, 0.98]
    assert bench.tap_spread_pct(gains_with(even, skewed)) == pytest.approx(4.0, rel=1e-9)
    assert bench.tap_spread_pct(gains_with(skewed, even)) == pytest.approx(4.0, rel=1e-9)


# the model itself

def write_parameters(path, weights=(1.0, 1.0, 1.0, 1.0), drop=None):
    lines = []
    for line in NOMINAL.read_text().splitlines():
        name = line.split()[0]
        if name == drop:
            continue
        if name.startswith("weight_"):
            line = f"{name} {weights[int(name[-1])]}"
        lines.append(line)
    path.write_text("\n".join(lines) + "\n")
    return path


def run(tmp_path, parameters):
    return bench.model_rejection(parameters, tmp_path)


@needs_icarus
def test_model_with_equal_units_is_the_ideal_boxcar(tmp_path):
    rejection, _ = run(tmp_path, write_parameters(tmp_path / "parameters.txt"))
    expected = 20 * math.log10(boxcar_response([1] * 4, FREQUENCIES[0]) / boxcar_response([1] * 4, FREQUENCIES[1]))
    assert rejection == pytest.approx(expected, abs=0.02)


@needs_icarus
def test_model_with_a_half_unit_loses_rejection_as_its_weights_say(tmp_path):
    weights = (0.5, 1.0, 1.0, 1.0)
    rejection, _ = run(tmp_path, write_parameters(tmp_path / "parameters.txt", weights))
    expected = 20 * math.log10(boxcar_response(weights, FREQUENCIES[0]) / boxcar_response(weights, FREQUENCIES[1]))
    assert rejection == pytest.approx(expected, abs=0.05)
    assert rejection < 22


@needs_icarus
def test_model_stops_without_its_parameter_file(tmp_path):
    with pytest.raises(bench.BenchError):
        run(tmp_path, tmp_path / "missing.txt")


@needs_icarus
def test_model_stops_on_a_missing_name(tmp_path):
    with pytest.raises(bench.BenchError):
        run(tmp_path, write_parameters(tmp_path / "parameters.txt", drop="residual_g"))


# inputs that must fail

def test_garbled_model_record_fails(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("clk 1e-9 1.2e-9 0.1\nsar 2e-9 not-a-number 1\nin 3e-9\n")
    with pytest.raises(MeasureError):
        bench.ModelRecord(path)
    path.write_text("clk 1e-9 1.2e-9 0.1\n")
    with pytest.raises(MeasureError):
        bench.ModelRecord(path)


def test_garbled_wrdata_fails(tmp_path):
    path = tmp_path / "core.txt"
    path.write_text("0 0.35 0 0.35\n1e-9 0.36 1e-9\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(path, ["a", "b"])


def test_netlist_without_the_drawn_core_fails():
    with pytest.raises(extract.ExtractError):
        extract.unit_devices(".subckt agas_core a b\nX1 a b sky130_fd_pr__cap_mim_m3_1 w=1 l=1\n.ends\n")
    with pytest.raises(extract.ExtractError):
        extract.unit_devices("* nothing here\n")


def test_unit_circuit_keeps_the_unit_and_turns_gates_off():
    lines = ["X7 xbank_ap_unit_2 vss sky130_fd_pr__cap_mim_m3_1 l=7.85 w=15.7",
             "X8 xbank_ap_samp phi_t2 xbank_ap_unit_2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15",
             "Cw1 gp xbank_ap_unit_2 1e-15"]
    out = extract.unit_circuit(("p", "a", 2), lines)
    assert out[1] == "Xpa2_0 unit_pa2 0 sky130_fd_pr__cap_mim_m3_1 l=7.85 w=15.7"
    assert out[2] == "Xpa2_1 quiet 0 unit_pa2 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15"
    assert out[3] == "Cpa2_2 quiet unit_pa2 1e-15"


@needs_icarus
def test_smoke_bench_of_the_model_passes(tmp_path):
    import subprocess
    root = Path(__file__).resolve().parent.parent
    program = tmp_path / "smoke.vvp"
    sources = [root / "model" / "smoke_tb.sv", root / "model" / "agas_model.sv", root / "rtl" / "agas_sequencer.sv"]
    subprocess.run(["iverilog", "-g2012", "-o", str(program)] + [str(source) for source in sources], check=True)
    result = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, cwd=root)
    assert result.returncode == 0
    assert "smoke: PASS" in result.stdout


# records

def test_spectrum_figures_of_a_tone_with_known_noise_and_spur():
    from model import records
    count, tone = 4096, 321
    index = np.arange(count)
    rng = np.random.default_rng(1)
    signal = np.sin(2 * math.pi * tone * index / count)
    spur = 1e-3 * np.sin(2 * math.pi * 2 * tone * index / count)
    noise = rng.normal(0, 1e-4, count)
    figures = records.spectrum_figures(signal + spur + noise, tone)
    assert figures["sfdr_db"] == pytest.approx(60.0, abs=0.5)
    # noise of 1e-4 rms against a tone of 0.707 rms is 77 dB, the spur brings SNDR to 60 dB
    assert figures["snr_db"] == pytest.approx(77.0, abs=0.5)
    assert figures["sndr_db"] == pytest.approx(59.9, abs=0.5)


def test_spectrum_figures_refuse_a_tone_outside_the_record():
    from model import records
    with pytest.raises(MeasureError):
        records.spectrum_figures(np.zeros(64), 40)


def test_values_without_a_rejection_row_fail(tmp_path):
    from model import records
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ngain,tt,-0.88,dB,extracted\n")
    with pytest.raises(MeasureError):
        records.transistor_points([path])
    path.write_text("row,where,value,unit,netlist\nrejection,tt,24.74,dB,extracted\nrejection,ff_hot,24.64,dB,extracted\n")
    assert [value for _, value, _ in records.transistor_points([path])] == [24.74, 24.64]
