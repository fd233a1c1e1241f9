import json
import math
import os
import subprocess
import sys

import numpy as np
import pytest

from nosvel import model

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")

CUBIC_A3 = -0.05
STEP_MV = 0.5
OFFSET_MV = 3.1


def case(name):
    return os.path.join(CASES, name)


def dbc(ratio):
    return 20.0 * math.log10(abs(ratio))


# DISTORTION

def test_cubic_transfer_gives_its_hd3():
    table = np.loadtxt(case("model_cubic_transfer.txt"))
    amplitude = 0.5
    expected = (CUBIC_A3 * amplitude**2 / 4) / (1 + 3 * CUBIC_A3 * amplitude**2 / 4)
    found = model.static_third(table[:, 0], table[:, 1], amplitude)
    assert found < 0, "a compressive cubic gives a third harmonic against the fundamental"
    assert dbc(found) == pytest.approx(dbc(expected), abs=0.1)


def test_cubic_hd3_follows_amplitude_squared():
    table = np.loadtxt(case("model_cubic_transfer.txt"))
    small = model.static_third(table[:, 0], table[:, 1], 0.25)
    large = model.static_third(table[:, 0], table[:, 1], 0.5)
    assert dbc(large) - dbc(small) == pytest.approx(20 * math.log10(4), abs=0.1)


def test_linear_amplifier_has_no_distortion():
    parameters = model.load_parameters(case("model_parameters_ideal.json"))
    assert abs(model.distortion(parameters, model.TONE)) < 1e-9


# SEARCH

def levels():
    return np.loadtxt(case("model_search_levels.txt"))[:, 1]


def test_search_lands_on_the_known_code():
    # 3.1 mV + 0.5 mV (code - 31.5) crosses zero between codes 25 and 26
    assert model.search(OFFSET_MV, levels(), 9.0) == 25


def test_search_with_negative_offset():
    assert model.search(-OFFSET_MV, levels(), 9.0) == 37


def test_search_on_reversed_levels_runs_to_the_rail():
    # Each trial bit raises the output past zero, so every bit is cleared
    assert model.search(OFFSET_MV, levels()[::-1], 9.0) == 0


def test_search_against_comparator_offset():
    # A threshold of 9 x 0.5 mV moves the landing code by one step
    assert model.search(OFFSET_MV, levels(), 9.0, comparator_offset_mv=4.5) == 26


# YIELD AND GAIN

def test_population_without_offset_yields_one():
    parameters = model.load_parameters(case("model_parameters_ideal.json"))
    residuals, codes = model.population(parameters, samples=50)
    assert np.all(codes == 31)
    assert np.allclose(residuals, -0.5)
    result = model.figures(parameters)
    assert result["yield_2mv"] == 1.0
    assert result["yield_1mv"] == 1.0


def test_residual_is_worst_gain_in_either_order():
    parameters = model.load_parameters(case("model_parameters_ideal.json"))
    forward = model.residual_mv(0.1, 0.2, parameters)
    parameters["ratio"] = parameters["ratio"][::-1]
    backward = model.residual_mv(0.1, 0.2, parameters)
    # The 0 dB setting doubles the OTA-input residual of 0.3 mV
    assert forward == pytest.approx(0.6)
    assert backward == pytest.approx(0.6)


def test_gain_error_of_exact_ratios():
    parameters = model.load_parameters(case("model_parameters_ideal.json"))
    for index, gain_db in enumerate(model.GAINS_DB):
        ideal = 20 * math.log10(parameters["ratio"][index]) - gain_db
        assert model.gain_error_db(parameters, index) == pytest.approx(ideal, abs=0.005)


def test_trim_step_and_dnl():
    parameters = model.load_parameters(case("model_parameters_ideal.json"))
    step, low, high = model.trim_step(parameters)
    assert step == pytest.approx(STEP_MV * 9 / 8)
    assert low == pytest.approx(0.0, abs=1e-9)
    assert high == pytest.approx(0.0, abs=1e-9)
    pins = parameters["trim_pin_mv"].copy()
    pins[32:] -= step   # an MSB one step short
    parameters["trim_pin_mv"] = pins
    _, low, high = model.trim_step(parameters)
    assert low < -0.9
    assert high < 0.1


# PARAMETER FILES

@pytest.mark.parametrize("name, message", [
    ("model_missing_file.json", "cannot read"),
    ("model_garbled_cut.json", "not a JSON parameter file"),
    ("model_garbled_missing.json", "offset_sigma_mv is missing"),
    ("model_garbled_short.json", "trim_pin_mv has 63 values"),
    ("model_garbled_text.json", "not a finite number"),
    ("model_garbled_nan.json", "not a finite number"),
])
def test_bad_parameter_file_fails(name, message):
    with pytest.raises(model.ModelError, match=message):
        model.load_parameters(case(name))


def test_command_line_fails_on_garbled_file():
    run = subprocess.run([sys.executable, "-m", "nosvel.model", case("model_garbled_cut.json")],
                         cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert run.returncode != 0
    assert run.stdout == ""
    assert "not a JSON parameter file" in run.stderr


def test_command_line_prints_figures():
    run = subprocess.run([sys.executable, "-m", "nosvel.model",
                          case("model_parameters_ideal.json")],
                         cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stderr
    printed = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert float(printed["yield_2mv"]) == 1.0
    assert float(printed["step_mv"]) == pytest.approx(STEP_MV * 9 / 8, rel=1e-4)
