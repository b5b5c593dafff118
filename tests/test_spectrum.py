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
        "fp2=8.81e7 c3={c3} c3pair={c3pair} c3out={c3out} vhigh=1.19 vlow=0.03 dvcm=0.001\n")


def card(c3=0.0, c3pair=0.0, c3out=0.0):
    return spectrum.parse_card(CARD.format(c3=c3, c3pair=c3pair, c3out=c3out))


def expected_hd3(c3, c3pair, c3out, peak=0.4, tone=1e6):
    """The input-referred error of the three cubics and the limiter through the 12 dB noise gain."""
    a0, gbw, fp2 = 2038, 1.007e8, 8.81e7
    beta = (200 + 4595) / (200 + 4595 + 3199 + 3996 + 12008)
    vmax = 2 * min(1.19 - 0.7 - 0.001, 0.7 + 0.001 - 0.03)

    def ota(frequency):
        return a0 / ((1 + 1j * frequency * a0 / gbw) * (1 + 1j * frequency / fp2))

    # leading term of the eighth-order limiter, 84/512 of v^6/vmax^8
    limiter = -0.1640625 * peak**6 / vmax**8 / ota(3 * tone)
    error = c3 + c3pair / ota(tone) ** 3 + c3out * (1 + 3j * tone * a0 / gbw) / a0 - limiter
    loop = beta * ota(3 * tone)
    return 20 * math.log10(abs(error) * peak**2 / 4 * abs(loop / (1 + loop)) / beta)


@pytest.mark.parametrize("cubics", [(1e-4, 0, 0), (0, 0, 0.008), (0, 25.0, 0.008), (4e-5, 25.0, -0.008)])
def test_predicted_hd3_known_answer(cubics):
    predicted = spectrum.predicted_hd3(card(*cubics))
    print(cubics, predicted)
    assert predicted == pytest.approx(expected_hd3(*cubics), abs=0.02)


def test_pair_and_output_stage_cancel():
    # Both compressive, so at 1 MHz their errors meet in antiphase
    alone = spectrum.predicted_hd3(card(c3out=0.008))
    assert spectrum.predicted_hd3(card(c3pair=50.0, c3out=0.008)) < alone - 1
    assert spectrum.predicted_hd3(card(c3pair=-50.0, c3out=0.008)) > alone + 1


def test_output_stage_error_rises_with_frequency():
    parameters = card(c3out=0.008)
    assert spectrum.predicted_hd3(parameters, frequency=2e6) > spectrum.predicted_hd3(parameters) + 3


@pytest.mark.parametrize("order", [0, 1])
def test_worst_corner_has_largest_predicted_hd3(order):
    values = [(4e-5, 23.0, 0.0075), (3.8e-4, 34.0, 0.051)]
    if order:
        values.reverse()
    cards = {"typical": card(*values[0]), "fs_hot_low": card(*values[1]), "slow_hot": card(2.6e-4, 17.0, 0.03)}
    predicted = {name: spectrum.predicted_hd3(parameters) for name, parameters in cards.items()}
    print(predicted)
    assert spectrum.worst_corner(cards) == ("typical" if order else "fs_hot_low")


def test_worst_corner_needs_a_card():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.worst_corner({})


@pytest.mark.parametrize("text", ["", CARD.format(c3="x", c3pair=0, c3out=0),
                                  CARD.replace("a0=2038 ", "").format(c3=0, c3pair=0, c3out=0),
                                  CARD.replace("c3out={c3out} ", "").format(c3=0, c3pair=0),
                                  ".model other illa_amp_va a0=1\n"])
def test_garbled_card_fails(text):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.parse_card(text)
