"""Model parameter fit tests"""

import math
from pathlib import Path

import numpy as np
import pytest

from model import fit

CASES = Path(__file__).parent / "cases"


# Reading ngspice tables
def test_reads_one_point():
    frequency, (magnitude,) = fit.read_columns(CASES / "model_gain_good.txt", 1)
    assert frequency[0] == 1e5
    assert magnitude[0] == pytest.approx(1.00234567)


@pytest.mark.parametrize("name", ["model_gain_garbled.txt", "model_gain_ragged.txt", "model_gain_nan.txt",
                                  "model_gain_empty.txt", "model_gain_missing.txt"])
def test_refuses_bad_tables(name):
    with pytest.raises(fit.FitError):
        fit.read_columns(CASES / name, 1)


def test_refuses_wrong_vector_count():
    with pytest.raises(fit.FitError):
        fit.read_columns(CASES / "model_gain_good.txt", 2)


# Strings
def test_segments_and_ratios():
    current = 0.2 / 23.8e3
    voltages = [0.8, 0.8 - 4.6e3 * current, 0.8 - 7.8e3 * current, 0.8 - 11.8e3 * current, 0.6]
    segments = fit.segment_resistances(current, voltages)
    assert segments == pytest.approx([4.6e3, 3.2e3, 4.0e3, 12.0e3], rel=1e-9)
    ratios = fit.step_ratios([4.6e3, 3.2e3, 4.0e3, 12.0e3])
    assert ratios["gain12"] == pytest.approx(4.0)
    assert ratios["gain6"] == pytest.approx(2.0)
    assert ratios["gain0"] == pytest.approx(1.0)


def test_segments_refuse_reversed_current():
    with pytest.raises(fit.FitError):
        fit.segment_resistances(-1e-5, [0.8, 0.75, 0.7, 0.65, 0.6])


def test_closed_loop_gain():
    assert fit.closed_loop_db(4.0, 1000.0) == pytest.approx(20 * math.log10(4 / 1.005))


# Open loop
def two_pole_response(a0, first, second, frequency):
    response = a0 / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))
    return np.abs(response), np.degrees(np.unwrap(np.angle(response)))


def test_two_pole_recovers_poles():
    frequency = np.logspace(1, 9.3, 400)
    magnitude, phase = two_pole_response(2000.0, 50e3, 150e6, frequency)
    poles = fit.two_pole(frequency, magnitude, phase)
    assert poles["a0"] == pytest.approx(2000.0, rel=1e-3)
    assert poles["gbw"] == pytest.approx(100e6, rel=0.01)
    assert poles["fp2"] == pytest.approx(150e6, rel=0.01)


def test_two_pole_refuses_no_crossing():
    frequency = np.logspace(1, 5, 50)
    magnitude, phase = two_pole_response(2000.0, 50e3, 150e6, frequency)
    with pytest.raises(fit.FitError):
        fit.two_pole(frequency, magnitude, phase)


def test_two_pole_refuses_inverted_response():
    frequency = np.logspace(1, 9.3, 400)
    magnitude, phase = two_pole_response(2000.0, 50e3, 150e6, frequency)
    with pytest.raises(fit.FitError):
        fit.two_pole(frequency, magnitude, phase + 180)


# Swing and cubic
def test_cubic_and_limits():
    output = np.linspace(-1.6, 1.6, 321)
    needed = output / 2000 + 2e-4 * output**3
    out_p = np.clip(0.7 + output / 2, 0.05, 1.15)
    out_n = np.clip(0.7 - output / 2, 0.05, 1.15)
    result = fit.swing_and_cubic(needed, out_p, out_n, 0.5)
    assert result["c3"] == pytest.approx(2e-4, rel=0.01)
    assert result["vhigh"] == pytest.approx(1.15)
    assert result["vlow"] == pytest.approx(0.05)


def test_cubic_refuses_one_sided_sweep():
    output = np.linspace(0.0, 1.0, 101)
    with pytest.raises(fit.FitError):
        fit.swing_and_cubic(output / 2000, 0.7 + output / 2, 0.7 - output / 2, 0.5)


# Noise
def test_noise_density_known_answer():
    density = fit.noise_density(math.sqrt(136.0), 10.0, math.sqrt(104.0), 1e-9)
    assert density == pytest.approx(3e-9)


def test_noise_density_refuses_target_below_floor():
    with pytest.raises(fit.FitError):
        fit.noise_density(9.0, 10.0, 11.0, 1e-9)


# Worst step
def test_worst_error_picks_largest_either_sign():
    transistor = {"gain0": 0.0, "gain6": 6.0, "gain12": 12.0}
    error, step = fit.worst_error({"gain0": 0.01, "gain6": 5.95, "gain12": 12.02}, transistor)
    assert (step, error) == ("gain6", pytest.approx(0.05))
    error, step = fit.worst_error({"gain0": 0.05, "gain6": 6.01, "gain12": 11.98}, transistor)
    assert (step, error) == ("gain0", pytest.approx(0.05))


def test_worst_error_refuses_missing_step():
    with pytest.raises(fit.FitError):
        fit.worst_error({"gain0": 0.0, "gain6": 6.0}, {"gain0": 0.0, "gain6": 6.0, "gain12": 12.0})


def test_model_card_lists_parameters():
    card = fit.model_card({"a0": 2038.06, "gbw": 1.0071e8})
    assert card == ".model illa_model illa_amp_va a0=2038.06 gbw=1.0071e+08\n"
