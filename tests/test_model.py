"""Channel model in Icarus against the same equations worked in numpy."""

import importlib.util
import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["model/phase_rotator_pkg.sv", "model/channel_model.sv", "model/channel_report.sv", "rtl/phase_update.sv"]
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)

spec = importlib.util.spec_from_file_location("iq_phase", ROOT / "scripts" / "iq_phase.py")
iq_phase = importlib.util.module_from_spec(spec)
spec.loader.exec_module(iq_phase)

STEP = 11.25
LEVELS = range(16)


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    path = tmp_path_factory.mktemp("model") / "channel_report.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(path), *[str(ROOT / source) for source in SOURCES]],
                   check=True, capture_output=True)
    return path


def run_model(compiled, folder, parameters=None):
    arguments = ["vvp", "-n", str(compiled), f"+out={folder}"]
    if parameters is not None:
        (folder / "params.txt").write_text(parameters)
        arguments.append(f"+params={folder / 'params.txt'}")
    result = subprocess.run(arguments, capture_output=True, text=True)
    return result, {name: float(value) for name, value in FIGURE.findall(result.stdout)}


def code_weights(code):
    angle = math.radians(STEP * code)
    return (int(15 * abs(math.cos(angle)) + 0.5) * (-1 if math.cos(angle) < -1e-9 else 1),
            int(15 * abs(math.sin(angle)) + 0.5) * (-1 if math.sin(angle) < -1e-9 else 1))


def weight_lines(weights):
    """weights(axis, sign, level) -> three complex harmonics"""
    lines = []
    for axis in (0, 1):
        for sign in (0, 1):
            for level in LEVELS:
                for order, value in enumerate(weights(axis, sign, level)):
                    lines.append(f"weight {axis} {sign} {level} {order} {value.real:.9e} {value.imag:.9e}")
    return lines


def expected_harmonics(weights, ratio_db, error_deg, zero):
    """y_k = zero_k + d_I,k + g_Q^k d_Q,k for every code"""
    gain, angle = 10 ** (ratio_db / 20), math.radians(90 + error_deg)
    result = []
    for code in range(32):
        weight_i, weight_q = code_weights(code)
        harmonics = []
        for index, order in enumerate((1, 3, 5)):
            d_i = weights(0, int(weight_i < 0), abs(weight_i))[index]
            d_q = weights(1, int(weight_q < 0), abs(weight_q))[index]
            harmonics.append(zero[index] + d_i + gain * np.exp(1j * order * angle) * d_q)
        result.append(harmonics)
    return result


def rms_residual(phase):
    return float(np.sqrt(np.mean(iq_phase.residuals(np.asarray(phase)) ** 2)))


def ideal_weights(axis, sign, level):
    return [(-1 if sign else 1) * level / 15, 0j, 0j]


def test_ideal_channel_has_only_rounding(compiled, tmp_path):
    result, figures = run_model(compiled, tmp_path)
    assert result.returncode == 0
    phase = [math.degrees(math.atan2(q, i)) for i, q in map(code_weights, range(32))]
    assert figures["phase_rms_deg"] == pytest.approx(rms_residual(phase), abs=1e-3)
    assert figures["switch_phase_rms_deg"] == pytest.approx(rms_residual(phase), abs=0.02)


def test_imbalance_and_harmonics_follow_the_equations(compiled, tmp_path):
    def weights(axis, sign, level):
        turn = np.exp(1j * math.radians(2.0 * level / 15 - 1.0 + 4.0 * axis))
        third = 0.08 * level / 15 * np.exp(1j * math.radians(30.0 + 50.0 * axis))
        return [(-1 if sign else 1) * level / 15 * turn, (-1 if sign else 1) * third, 0.02j * level / 15]

    zero = [0.01 + 0.005j, 0.002j, 0j]
    ratio_db, error_deg, pole_ghz, frequency_ghz = 0.7, 3.0, 4.0, 2.6
    parameters = [f"f_lo_ghz {frequency_ghz}", f"iq_ratio_db {ratio_db}", f"iq_error_deg {error_deg}",
                  f"pole_ghz {pole_ghz}", "limit_amplitude 0.4", "knee 0.3"]
    parameters += [f"zero {index} {value.real} {value.imag}" for index, value in enumerate(zero)]
    parameters += weight_lines(weights)
    result, figures = run_model(compiled, tmp_path, "\n".join(parameters) + "\n")
    assert result.returncode == 0, result.stdout + result.stderr

    harmonics = expected_harmonics(weights, ratio_db, error_deg, zero)

    # one period through the pole, then the limiter's fundamental and the sign's crossings
    frequency = frequency_ghz * 1e9
    time = np.linspace(0, 1 / frequency, 4096, endpoint=False)
    phase, switch, levels = [], [], []
    for y in harmonics:
        wave = sum((value / (1 + 1j * order * frequency_ghz / pole_ghz) *
                    np.exp(2j * math.pi * order * frequency * time)).real
                   for value, order in zip(y, (1, 3, 5)))
        limited = 2 * np.mean(0.4 * np.tanh(wave / 0.3) * np.exp(-2j * math.pi * frequency * time))
        phase.append(math.degrees(np.angle(limited)))
        levels.append(20 * math.log10(abs(limited)))
        span = np.append(time, 1 / frequency)
        phasor = iq_phase.switch_phasor("synthetic", span, np.append(wave, wave[0]), frequency, 0.0, 1 / frequency)
        switch.append(math.degrees(np.angle(phasor)))

    assert figures["phase_rms_deg"] == pytest.approx(rms_residual(phase), abs=0.01)
    assert figures["switch_phase_rms_deg"] == pytest.approx(rms_residual(switch), abs=0.02)
    assert abs(figures["switch_phase_rms_deg"] - figures["phase_rms_deg"]) > 0.1
    table = np.genfromtxt(tmp_path / "model_table.csv", delimiter=",", names=True)
    assert np.allclose(table["level_db"], np.array(levels) - np.mean(levels), atol=1e-3)


def test_missing_weight_stops_the_model(compiled, tmp_path):
    lines = [line for line in weight_lines(ideal_weights) if not line.startswith("weight 1 0 12 ")]
    result, figures = run_model(compiled, tmp_path, "\n".join(lines) + "\n")
    assert result.returncode != 0 or "FATAL" in result.stdout + result.stderr
    assert "phase_rms_deg" not in figures


def test_unknown_parameter_stops_the_model(compiled, tmp_path):
    result, figures = run_model(compiled, tmp_path, "iq_skew_deg 1.0\n")
    assert result.returncode != 0 or "FATAL" in result.stdout + result.stderr
    assert not figures


def test_array_pattern_of_the_ideal_channel(compiled, tmp_path):
    result, figures = run_model(compiled, tmp_path)
    steering = np.genfromtxt(tmp_path / "array_steering.csv", delimiter=",", names=True)
    assert len(steering) == 121
    # the beam points within the half step that the code rounding allows
    limit = np.degrees(np.arcsin(np.clip(np.abs(np.sin(np.radians(steering["steer_deg"]))) + 1 / 32, 0, 1)))
    assert np.all(np.abs(steering["peak_deg"]) <= limit + 0.05)
    assert figures["peak_to_null_db"] == pytest.approx(steering["peak_to_null_db"].min(), abs=1e-3)
