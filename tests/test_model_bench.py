import subprocess
from pathlib import Path

import numpy as np
import pytest

from ringfilter import model_bench
from ringfilter.model_bench import (BenchError, effective_capacitance, fit_compression, fit_series_rc,
                                    input_ip3, ip3_from_rows, joined, model_ring, read_columns, spice_lines,
                                    subckt_ports, tone_plan, tone_powers, two_tone_result, worst)

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "arm_bank.va"
GHZ = 1e9


# R-C FIT

def series_rc(frequency, resistance, capacitance):
    return resistance + 1 / (2j * np.pi * np.asarray(frequency) * capacitance)


def test_series_rc_fit_recovers_a_known_tap():
    frequency = np.array([135, 155]) * GHZ
    resistance, capacitance = fit_series_rc(frequency, series_rc(frequency, 4.7, 35.5e-15))
    assert resistance == pytest.approx(4.7, rel=1e-9)
    assert capacitance == pytest.approx(35.5e-15, rel=1e-9)


def test_series_rc_fit_of_a_lossless_mim_is_floored():
    frequency = np.array([135, 155]) * GHZ
    resistance, capacitance = fit_series_rc(frequency, series_rc(frequency, 0.0, 2.2e-15))
    assert resistance == model_bench.LEAST_OHM
    assert capacitance == pytest.approx(2.2e-15, rel=1e-9)


@pytest.mark.parametrize("impedance", [[1 + 50j, 1 + 60j], [-5 - 50j, -5 - 45j]])
def test_series_rc_fit_refuses_what_is_not_an_rc(impedance):
    with pytest.raises(BenchError):
        fit_series_rc(np.array([135, 155]) * GHZ, np.array(impedance))


# COMPRESSION FIT

def tone_record(amplitude, resistance=3.0, capacitance=30e-15, compression=0.2, frequency=145 * GHZ):
    """Tap voltage and current of a series R and a capacitor with q = C0 (v - k v^3 / 3) whose own
    voltage is amplitude * cos(w t)."""
    omega = 2 * np.pi * frequency
    time = np.arange(16 * 64) / (64 * frequency)
    plate = amplitude * np.cos(omega * time)
    current = capacitance * (1 - compression * plate ** 2) * (-amplitude * omega * np.sin(omega * time))
    return time, plate + resistance * current, current


def test_effective_capacitance_of_a_cubic_charge():
    time, voltage, current = tone_record(0.5)
    capacitance, amplitude = effective_capacitance(time, voltage, current, 145 * GHZ, 6)
    assert capacitance == pytest.approx(30e-15 * (1 - 0.2 * 0.5 ** 2 / 4), rel=1e-6)
    assert amplitude == pytest.approx(0.5, rel=1e-6)


@pytest.mark.parametrize("compression", [0.2, -0.05])
def test_compression_fit_recovers_a_known_k(compression):
    points = [effective_capacitance(*tone_record(amplitude, compression=compression), 145 * GHZ, 6)
              for amplitude in (0.05, 0.5)]
    assert fit_compression(*points) == pytest.approx(compression, rel=1e-4)


def test_compression_fit_refuses_a_capacitance_that_turns_negative():
    with pytest.raises(BenchError):
        fit_compression((30e-15, 0.05), (1e-15, 0.5))


# TWO TONES

def two_tone_record(tones, window, fundamental_dbm, products_dbm, points=80):
    step = 1 / (max(tones) * points)
    time = np.arange(int(round(window / step))) * step
    lower, upper = tones
    parts = [(lower, fundamental_dbm), (upper, fundamental_dbm),
             (2 * lower - upper, products_dbm[0]), (2 * upper - lower, products_dbm[1])]
    voltage = sum(np.sqrt(2 * model_bench.PORT_OHM * 1e-3 * 10 ** (level / 10)) * np.cos(2 * np.pi * frequency * time + 0.3 * number)
                  for number, (frequency, level) in enumerate(parts))
    return time, voltage


def test_tone_powers_read_back_known_levels():
    tones, window = tone_plan(144.2 * GHZ, 1 * GHZ)
    time, voltage = two_tone_record(tones, window, -5.0, (-62.0, -65.0))
    assert tone_powers(time, voltage, tones, window) == pytest.approx([-5.0, -5.0, -62.0, -65.0], abs=1e-6)


def test_tone_plan_keeps_the_spacing_on_the_window_grid():
    for spacing in (0.2, 0.5, 1, 2, 5):
        (lower, upper), window = tone_plan(152.93 * GHZ, spacing * GHZ, 2.5 * GHZ)
        assert upper - lower == pytest.approx(spacing * GHZ)
        assert window * spacing * GHZ == pytest.approx(round(window * spacing * GHZ))
        assert abs((lower + upper) / 2 - 155.43 * GHZ) <= 0.5 / window


def test_input_ip3_arithmetic():
    assert input_ip3(0.0, -5.0, -65.0) == pytest.approx(30.0)
    assert input_ip3(5.0, 0.0, -50.0) == pytest.approx(30.0)


def test_ip3_takes_the_worse_product_and_its_slope():
    rows = [(0.0, -5.0, -66.0, -64.0), (5.0, 0.0, -51.0, -49.0)]
    intercept, slope = ip3_from_rows(rows)
    assert intercept == pytest.approx(5.0 + 49.0 / 2)
    assert slope == pytest.approx(3.0)


def test_two_tone_result_from_written_records(tmp_path):
    tones, window = tone_plan(135.0 * GHZ, 1 * GHZ)
    for number, (fundamental, product) in enumerate(((-5.0, -67.0), (0.0, -52.0))):
        time, voltage = two_tone_record(tones, window, fundamental, (product, product - 1))
        time = time + model_bench.TWO_TONE_SETTLE
        rows = "\n".join(f" {moment:.10e} {value:.10e}" for moment, value in zip(time, voltage))
        (tmp_path / f"run_{number}.txt").write_text(" time v(rf_out)\n" + rows + "\n")
    rows, intercept, slope = two_tone_result(tmp_path, "run", tones, window)
    assert slope == pytest.approx(3.0, abs=1e-3)
    assert intercept == pytest.approx(5.0 + 52.0 / 2, abs=1e-3)


# WORST STATE

@pytest.mark.parametrize("values", [{"155": 0.12, "145": 0.31}, {"145": 0.31, "155": 0.12}])
def test_worst_error_is_the_largest(values):
    assert worst(values) == ("145", 0.31)


@pytest.mark.parametrize("values", [{"135wide": 28.0, "155": 31.5}, {"155": 31.5, "135wide": 28.0}])
def test_worst_intercept_is_the_smallest(values):
    assert worst(values, min) == ("135wide", 28.0)


# INPUT FILES

def test_missing_file_fails(tmp_path):
    with pytest.raises(BenchError, match="cannot read"):
        read_columns(tmp_path / "ring_155.txt", ["s21", "s11"])


@pytest.mark.parametrize("text", [
    " frequency s21 s21 s11 s11\n 1.0e11 0.1 0.2 0.3\n 1.1e11 0.1 0.2 0.3 0.4\n",
    " frequency s21 s21 s11 s11\n 1.0e11 0.1 0.2 0.3 nan\n 1.1e11 0.1 0.2 0.3 0.4\n",
    " frequency s21 s21 s11 s11\n 1.0e11 0.1 0.2 0.3 x\n 1.1e11 0.1 0.2 0.3 0.4\n",
    " frequency s21 s21\n 1.0e11 0.1 0.2\n 1.1e11 0.1 0.2\n",
    "",
])
def test_garbled_file_fails(tmp_path, text):
    path = tmp_path / "ring_155.txt"
    path.write_text(text)
    with pytest.raises(BenchError):
        read_columns(path, ["s21", "s11"])


# MODEL RING

def test_model_ring_replaces_every_bank_and_drops_the_band_control():
    lines = joined(spice_lines(ROOT / "spice" / "ring_filter.sp"))
    ports = {arm: subckt_ports(lines, cell) for arm, cell in model_bench.BANKS.items()}
    text = model_ring(lines, ports)
    devices = [line.split() for line in text.split("\n") if line.startswith("n")]
    assert len(devices) == 4
    assert all(words[-2].startswith("bank_z") and words[-1] == "state={model_state}" for words in devices)
    for word in ("band_decoder", "switch_driver", "arm_bank_z", "gate_", "bias_", "enable_", "vdd", "code"):
        assert word not in text


# VERILOG-A MODEL

def test_model_is_a_series_rc_in_ac(tmp_path):
    osdi = tmp_path / "arm_bank.osdi"
    done = subprocess.run(["openvaf", str(MODEL), "-o", str(osdi)], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    deck = tmp_path / "model.sp"
    deck.write_text(f"""* arm_bank at one AC point
.model bank arm_bank r_n1_2=4 c_n1_2=20f k_n1_2=0.3
in1 0 n1 dc 0 ac 1
iw1 0 w1 dc 0 ac 1
rn1 n1 0 1e9
rw1 w1 0 1e9
nbank w1 n1 0 0 0 0 0 0 bank state=2
.control
pre_osdi {osdi}
set num_threads=1
ac lin 1 150e9 150e9
print v(n1) v(w1)
.endc
.end
""")
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    values = {}
    for name in ("n1", "w1"):
        line = next(line for line in done.stdout.split("\n") if line.strip().startswith(f"v({name}) ="))
        real, imaginary = line.split("=")[1].split(",")
        values[name] = complex(float(real), float(imaginary))
    assert values["n1"] == pytest.approx(series_rc(150 * GHZ, 4.0, 20e-15), rel=1e-5)
    # a tap without capacitance is open, so only the 1 Gohm DC path is left
    assert abs(values["w1"]) == pytest.approx(1e9, rel=1e-3)
