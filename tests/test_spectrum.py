"""Model spectrum measurement tests"""

import math

import numpy as np
import pytest

from model import spectrum

FREQUENCY = 1e6
CYCLES = 31
SECOND = 1e-3
THIRD = 3e-3


def record(cycles=CYCLES + 3, frequency=FREQUENCY, points=40000, tone=FREQUENCY):
    """A distorted sine on an uneven time axis, as a simulator writes it."""
    rng = np.random.default_rng(3)
    steps = rng.uniform(0.6, 1.4, points)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time *= cycles / frequency / time[-1]
    phase = 2 * np.pi * tone * time
    values = 0.4 * (np.sin(phase) + SECOND * np.sin(2 * phase + 0.5) + THIRD * np.sin(3 * phase + 1.2))
    return time, values


def write(path, time, values):
    np.savetxt(path, np.column_stack([time, values]), fmt="%.12e")
    return path


def test_known_harmonics():
    time, values = record()
    found = spectrum.distortion(spectrum.coherent_bins(time, values, FREQUENCY))
    print(found)
    assert found.amplitude == pytest.approx(0.4, rel=1e-4)
    assert found.thd_db == pytest.approx(10 * math.log10(SECOND**2 + THIRD**2), abs=0.1)
    assert found.sfdr_db == pytest.approx(-20 * math.log10(THIRD), abs=0.1)
    assert found.spur_bin == 3 * CYCLES


def test_off_frequency_tone_is_not_coherent():
    time, values = record(tone=FREQUENCY * 1.001)
    with pytest.raises(spectrum.SpectrumError, match="not coherent"):
        spectrum.distortion(spectrum.coherent_bins(time, values, FREQUENCY))


def test_short_record_is_refused():
    time, values = record(cycles=CYCLES - 5)
    with pytest.raises(spectrum.SpectrumError, match="too short"):
        spectrum.coherent_bins(time, values, FREQUENCY)


def test_sparse_record_is_refused():
    time, values = record(points=3000)
    with pytest.raises(spectrum.SpectrumError, match="too sparse"):
        spectrum.coherent_bins(time, values, FREQUENCY)


@pytest.mark.parametrize("cycles, samples", [(32, 4096), (31, 2048)])
def test_bad_grid_is_refused(cycles, samples):
    time, values = record()
    with pytest.raises(spectrum.SpectrumError):
        spectrum.coherent_bins(time, values, FREQUENCY, cycles=cycles, samples=samples)


def test_file_round_trip(tmp_path):
    path = write(tmp_path / "tone.txt", *record())
    found = spectrum.measure_file(path, FREQUENCY)
    assert found.sfdr_db == pytest.approx(-20 * math.log10(THIRD), abs=0.1)


def test_missing_file_fails(tmp_path):
    with pytest.raises(spectrum.SpectrumError, match="no such file"):
        spectrum.measure_file(tmp_path / "tone.txt", FREQUENCY)


@pytest.mark.parametrize("text", ["", "0 0.1\n1e-9 nan\n", "0 0.1\n1e-9 0.2 3\n", "0 0.1\n1e-9 volts\n"])
def test_garbled_file_fails(tmp_path, text):
    path = tmp_path / "tone.txt"
    path.write_text(text)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.measure_file(path, FREQUENCY)


def test_bandwidth_of_one_pole():
    frequency = np.logspace(4, 9, 201)
    magnitude = 4 / np.sqrt(1 + (frequency / 20e6) ** 2)
    peaking, edge = spectrum.bandwidth(frequency, magnitude)
    assert peaking == pytest.approx(0.0, abs=1e-9)
    assert edge == pytest.approx(20e6, rel=0.01)


CARD = (".model illa_model illa_amp_va rp1=4595 rp2=3199 rp3=3996 rp4=12008 a0=2038 gbw=1.007e8 "
        "fp2=8.81e7 c3={c3} vhigh=1.19 vlow=0.03\n")


def test_worst_corner_has_largest_predicted_hd3():
    cards = {name: spectrum.parse_card(CARD.format(c3=c3))
             for name, c3 in (("typical", 9.7e-5), ("fs_hot_low", 1.4e-3), ("slow_hot", 7.1e-4))}
    predicted = {name: spectrum.predicted_hd3(card) for name, card in cards.items()}
    print(predicted)
    assert predicted["typical"] == pytest.approx(-94.3, abs=0.2)
    assert spectrum.worst_corner(cards) == "fs_hot_low"


@pytest.mark.parametrize("text", ["", CARD.format(c3="x"), CARD.replace("a0=2038 ", "").format(c3=0),
                                  ".model other illa_amp_va a0=1\n"])
def test_garbled_card_fails(text):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.parse_card(text)
