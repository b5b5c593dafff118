"""Bench waveform measurements"""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "measure.py"

sys.path.append(str(ROOT / "benches"))
import measure  # noqa: E402

F0 = 1e6
SPUR_FREQUENCY = 50e6


def time_axis(stop, step, jitter=0.0, seed=7):
    rng = np.random.default_rng(seed)
    count = int(stop / step * 1.1) + 10
    steps = step * (1 + jitter * rng.uniform(-1, 1, count))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < stop - 0.1 * step], stop)


def write_record(path, time, *vectors):
    columns = []
    for values in vectors:
        columns += [time, values]
    np.savetxt(path, np.column_stack(columns), fmt="%.8e")
    return path


def run_cli(*args, signoff_dir=None):
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    if signoff_dir is not None:
        env["SIGNOFF_DIR"] = str(signoff_dir)
    print("running measure.py", *args)
    return subprocess.run(
        [sys.executable, str(SCRIPT), *map(str, args)],
        capture_output=True,
        text=True,
        cwd=ROOT,
        env=env,
    )


def figures(stdout):
    result = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        result[name] = float(value)
    return result


def assert_refused(result, message):
    assert result.returncode != 0
    assert "= " not in result.stdout
    assert message in result.stderr


# THD records

def distorted_sine(time, second=0.005, third=0.01):
    phase = 2 * np.pi * F0 * time
    values = 0.2 + np.sin(phase + 0.4) + second * np.sin(2 * phase + 0.3) + third * np.sin(3 * phase + 1.1)

    # Spoil the first periods so that only the last five give the answer
    return values + np.where(time < 1.5e-6, 0.1 * np.sin(5 * phase), 0.0)


def expected_thd(second=0.005, third=0.01):
    return 10 * math.log10(second**2 + third**2)


def test_thd_known_harmonics():
    time = time_axis(7.3e-6, 1e-9)
    thd = measure.measure_thd(time, distorted_sine(time), F0)
    assert abs(expected_thd()) == pytest.approx(39.03, abs=0.01)
    assert thd == pytest.approx(expected_thd(), abs=0.1)


def test_third_harmonic_alone():
    time = time_axis(7.3e-6, 1e-9)
    hd3 = measure.measure_harmonic(time, distorted_sine(time), F0, 3)
    hd2 = measure.measure_harmonic(time, distorted_sine(time), F0, 2)
    print(f"HD2 = {hd2:.2f} dBc, HD3 = {hd3:.2f} dBc")
    assert hd3 == pytest.approx(-40.0, abs=0.05)
    assert hd2 == pytest.approx(-46.02, abs=0.05)

    # Swap the two harmonics, which must swap the answers
    swapped = distorted_sine(time, second=0.01, third=0.005)
    assert measure.measure_harmonic(time, swapped, F0, 3) == pytest.approx(-46.02, abs=0.05)


def test_third_harmonic_refuses_silence():
    time = time_axis(7.3e-6, 1e-9)
    with pytest.raises(measure.MeasureError):
        measure.measure_harmonic(time, np.zeros_like(time), F0, 3)


def test_thd_jittered_time_points():
    uniform = time_axis(7.3e-6, 1e-9)
    jittered = time_axis(7.3e-6, 1e-9, jitter=0.6)
    assert np.ptp(np.diff(jittered)) > 1e-9
    reference = measure.measure_thd(uniform, distorted_sine(uniform), F0)
    thd = measure.measure_thd(jittered, distorted_sine(jittered), F0)
    assert thd == pytest.approx(reference, abs=0.02)
    assert thd == pytest.approx(expected_thd(), abs=0.1)


def test_thd_harmonic_count():
    time = time_axis(7e-6, 1e-9, jitter=0.3)
    values = distorted_sine(time)
    assert measure.measure_thd(time, values, F0, harmonics=2) == pytest.approx(
        20 * math.log10(0.005), abs=0.1
    )
    doubled = measure.measure_thd(time, distorted_sine(time, third=0.02), F0)
    assert doubled == pytest.approx(expected_thd(third=0.02), abs=0.1)


def test_thd_record_too_short():
    time = time_axis(3e-6, 1e-9)
    with pytest.raises(measure.MeasureError, match="don't fit"):
        measure.measure_thd(time, distorted_sine(time), F0)


def test_thd_record_too_sparse():
    time = time_axis(7e-6, 1e-7)
    with pytest.raises(measure.MeasureError, match="too short"):
        measure.measure_thd(time, distorted_sine(time), F0)


# Tone records

EDGES = (11.7e-6, 21.7e-6)
WINDOWS = [(1.5e-6, 10e-6, 1.0), (11.5e-6, 20e-6, 2.0), (21.5e-6, 30e-6, 4.0)]


def tone_record(offsets_db=(0.0, 0.0, 0.0), jitter=0.5):
    time = time_axis(31e-6, 2e-9, jitter=jitter)
    phase = 2 * np.pi * F0 * time
    source = 0.1 * np.sin(phase + 0.2)
    gains = [ratio * 10 ** (offset / 20) for (_, _, ratio), offset in zip(WINDOWS, offsets_db)]
    gain = np.select([time < EDGES[0], time < EDGES[1]], gains[:2], gains[2])

    # Invert and delay the output as the amplifier does
    output = -gain * 0.1 * np.sin(phase + 0.2 - 0.7) + 0.6
    return time, source, output


def test_tone_exact_gains():
    time, source, output = tone_record()
    gains, error = measure.measure_tone(time, source, output, F0, WINDOWS)
    assert gains == pytest.approx([0.0, 6.0206, 12.0412], abs=0.002)
    assert error < 0.002


@pytest.mark.parametrize(
    "offsets_db",
    [(0.3, 0.0, 0.0), (0.0, 0.0, 0.3), (0.0, -0.3, 0.0), (0.1, 0.0, -0.3), (-0.3, 0.0, 0.1)],
)
def test_tone_worst_window(offsets_db):
    time, source, output = tone_record(offsets_db)
    gains, error = measure.measure_tone(time, source, output, F0, WINDOWS)
    nominal = [0.0, 6.0206, 12.0412]
    assert gains == pytest.approx([n + o for n, o in zip(nominal, offsets_db)], abs=0.002)
    assert error == pytest.approx(0.3, abs=0.005)


def test_tone_window_ends_at_stop():
    time, source, output = tone_record()

    # Window 1 starts 0.2 us before the gain step, so it must begin at 12 us
    gains, _ = measure.measure_tone(time, source, output, F0, [(11.5e-6, 20e-6, 2.0)])
    assert gains[0] == pytest.approx(6.0206, abs=0.002)


def test_tone_short_window():
    time, source, output = tone_record()
    with pytest.raises(measure.MeasureError, match="less than one period"):
        measure.measure_tone(time, source, output, F0, [(5e-6, 5.9e-6, 1.0)])
    with pytest.raises(measure.MeasureError, match="don't fit"):
        measure.measure_tone(time, source, output, F0, [(25e-6, 40e-6, 4.0)])


# Dual tone records

B_CHANGES = (3.1e-6, 4.6e-6, 6.1e-6)
A_WINDOWS = [(2.7e-6, 3.7e-6, 4.0), (4.2e-6, 5.2e-6, 4.0), (5.7e-6, 6.7e-6, 4.0)]
B_WINDOWS = [(3.4e-6, 4.4e-6, 2.0), (4.9e-6, 5.9e-6, 4.0), (6.4e-6, 7.4e-6, 1.0)]
A_NOMINAL = [12.0412] * 3
B_NOMINAL = [6.0206, 12.0412, 0.0]


def dual_tone_record(offsets_a=(0.0, 0.0, 0.0), offsets_b=(0.0, 0.0, 0.0), jitter=0.5):
    time = time_axis(7.4e-6, 2e-9, jitter=jitter)
    phase = 2 * np.pi * F0 * time
    source = 0.1 * np.sin(phase + 0.2)

    # Hold channel A at 12 dB, off by each window's offset
    gains_a = [4.0 * 10 ** (offset / 20) for offset in offsets_a]
    gain_a = np.select([time < 3.95e-6, time < 5.45e-6], gains_a[:2], gains_a[2])

    # Step channel B from 0 dB at each change
    gains_b = [ratio * 10 ** (offset / 20) for (_, _, ratio), offset in zip(B_WINDOWS, offsets_b)]
    gain_b = np.select(
        [time < B_CHANGES[0], time < B_CHANGES[1], time < B_CHANGES[2]], [1.0, *gains_b[:2]], gains_b[2]
    )

    # Invert and delay both outputs as the amplifier does
    output_a = -gain_a * 0.1 * np.sin(phase + 0.2 - 0.7) + 0.01
    output_b = -gain_b * 0.1 * np.sin(phase + 0.2 - 0.4) - 0.02
    return time, (source, output_a), (source, output_b)


def test_dual_tone_exact_gains():
    time, channel_a, channel_b = dual_tone_record()
    gains_a, gains_b, error = measure.measure_dual_tone(
        time, channel_a, channel_b, F0, A_WINDOWS, B_WINDOWS
    )
    assert gains_a == pytest.approx(A_NOMINAL, abs=0.002)
    assert gains_b == pytest.approx(B_NOMINAL, abs=0.002)
    assert error < 0.002


@pytest.mark.parametrize(
    "offsets_a, offsets_b",
    [
        ((0.3, 0.0, 0.0), (0.1, 0.0, 0.0)),
        ((0.1, 0.0, 0.0), (0.0, 0.0, -0.3)),
        ((0.0, 0.0, -0.3), (0.0, 0.15, 0.0)),
        ((0.0, 0.15, 0.0), (0.3, 0.0, 0.0)),
        ((0.1, 0.0, -0.3), (0.0, 0.0, 0.0)),
        ((-0.3, 0.0, 0.1), (0.0, 0.0, 0.0)),
        ((0.0, 0.0, 0.0), (0.0, 0.3, -0.1)),
        ((0.0, 0.0, 0.0), (-0.1, 0.0, 0.3)),
    ],
)
def test_dual_tone_worst_window(offsets_a, offsets_b):
    time, channel_a, channel_b = dual_tone_record(offsets_a, offsets_b)
    gains_a, gains_b, error = measure.measure_dual_tone(
        time, channel_a, channel_b, F0, A_WINDOWS, B_WINDOWS
    )
    assert gains_a == pytest.approx([n + o for n, o in zip(A_NOMINAL, offsets_a)], abs=0.002)
    assert gains_b == pytest.approx([n + o for n, o in zip(B_NOMINAL, offsets_b)], abs=0.002)
    assert error == pytest.approx(0.3, abs=0.005)


def test_dual_tone_channels_kept_apart():
    # Channel A's record in channel B's place holds 12 dB where B returns to 0 dB
    time, channel_a, channel_b = dual_tone_record()
    _, gains_b, error = measure.measure_dual_tone(
        time, channel_b, channel_a, F0, A_WINDOWS, B_WINDOWS
    )
    assert gains_b == pytest.approx(A_NOMINAL, abs=0.002)
    assert error == pytest.approx(12.0412, abs=0.005)


def test_dual_tone_short_window():
    time, channel_a, channel_b = dual_tone_record()
    with pytest.raises(measure.MeasureError, match="less than one period"):
        measure.measure_dual_tone(
            time, channel_a, channel_b, F0, A_WINDOWS, [(6.5e-6, 7.4e-6, 1.0)]
        )
    with pytest.raises(measure.MeasureError, match="don't fit"):
        measure.measure_dual_tone(
            time, channel_a, channel_b, F0, [(6.5e-6, 7.6e-6, 4.0)], B_WINDOWS
        )


# Start-up records

RAMP_END = 10e-6


def supply_ramp(time):
    return 1.2 * np.clip(time / RAMP_END, 0, 1)


def settling(time, crossing, final=0.6, overshoot=False):
    """Signal that leaves the 10% band for the last time at crossing."""
    excess = np.minimum(0.1 * np.exp(-(time - crossing) / 1e-6), 1.0)
    return final * (1 + excess) if overshoot else final * (1 - excess)


@pytest.mark.parametrize(
    "final, overshoot", [(0.6, False), (0.6, True), (-0.3, False), (2e-5, True)]
)
def test_startup_after_ramp(final, overshoot):
    time = time_axis(100e-6, 50e-9, jitter=0.5)
    signal = settling(time, RAMP_END + 3e-6, final, overshoot)
    startup = measure.measure_startup(time, supply_ramp(time), [signal], RAMP_END)
    assert startup == pytest.approx(3.0, abs=0.05)


def test_startup_before_ramp_end():
    time = time_axis(100e-6, 50e-9, jitter=0.5)
    signal = settling(time, RAMP_END - 2e-6)
    assert measure.measure_startup(time, supply_ramp(time), [signal], RAMP_END) == 0.0


@pytest.mark.parametrize("order", [1, -1])
def test_startup_latest_signal(order):
    time = time_axis(100e-6, 50e-9, jitter=0.5)
    signals = [settling(time, RAMP_END + 3e-6), settling(time, RAMP_END + 6e-6, 1e-5)][::order]
    startup = measure.measure_startup(time, supply_ramp(time), signals, RAMP_END)
    assert startup == pytest.approx(6.0, abs=0.05)


def test_startup_band():
    time = time_axis(100e-6, 50e-9, jitter=0.5)
    signal = settling(time, RAMP_END + 3e-6)

    # The exponential reaches 5% one time constant later
    startup = measure.measure_startup(time, supply_ramp(time), [signal], RAMP_END, band=0.05)
    assert startup == pytest.approx(3.0 + math.log(2) * 1.0, abs=0.05)


def test_startup_refusals():
    time = time_axis(100e-6, 50e-9, jitter=0.5)
    supply = supply_ramp(time)
    with pytest.raises(measure.MeasureError, match="dead"):
        measure.measure_startup(time, supply, [settling(time, 13e-6), 0 * time], RAMP_END)
    with pytest.raises(measure.MeasureError, match="final time is wrong"):
        measure.measure_startup(time, supply, [settling(time, 13e-6)], 1e-6)
    with pytest.raises(measure.MeasureError, match="last 2%"):
        measure.measure_startup(time, supply, [settling(time, 13e-6)], 99e-6)
    late = settling(time, 13e-6)
    late[-1] *= 2
    with pytest.raises(measure.MeasureError, match="still outside"):
        measure.measure_startup(time, supply, [late], RAMP_END)


@pytest.mark.parametrize("order", [1, -1])
def test_startup_expected_finals(order):
    time = time_axis(100e-6, 50e-9, jitter=0.5)
    signals = [settling(time, RAMP_END + 3e-6, 2e-5), settling(time, RAMP_END + 6e-6, 0.7)][::order]
    expected = [2e-5, 0.7][::order]
    startup = measure.measure_startup(time, supply_ramp(time), signals, RAMP_END, expected=expected)
    assert startup == pytest.approx(6.0, abs=0.05)


@pytest.mark.parametrize("order", [1, -1])
def test_startup_wrong_state(order):
    # The output common mode rests at 0.4 V before the ramp ends: timed alone it reads 0
    time = time_axis(100e-6, 50e-9, jitter=0.5)
    signals = [settling(time, RAMP_END - 2e-6, 2e-5), settling(time, RAMP_END - 2e-6, 0.4)][::order]
    supply = supply_ramp(time)
    assert measure.measure_startup(time, supply, signals, RAMP_END) == 0.0
    with pytest.raises(measure.MeasureError, match="wrong state"):
        measure.measure_startup(time, supply, signals, RAMP_END, expected=[2e-5, 0.7][::order])


def test_startup_expected_refusals():
    time = time_axis(100e-6, 50e-9, jitter=0.5)
    supply = supply_ramp(time)
    signal = settling(time, 13e-6, 0.7)
    with pytest.raises(measure.MeasureError, match="2 expected values for 1"):
        measure.measure_startup(time, supply, [signal], RAMP_END, expected=[0.7, 0.7])
    with pytest.raises(measure.MeasureError, match="dead state"):
        measure.measure_startup(time, supply, [signal], RAMP_END, expected=[0.0])

    # The band is relative to the expected value: 0.7 against 0.6 is outside 10%, inside 20%
    with pytest.raises(measure.MeasureError, match="wrong state"):
        measure.measure_startup(time, supply, [signal], RAMP_END, expected=[0.6])
    assert measure.measure_startup(time, supply, [signal], RAMP_END, band=0.2, expected=[0.6]) > 0


# Spur records

def supply_spur(time, amplitude):
    signal = 0.4 * np.sin(2 * np.pi * F0 * time) + 0.05
    return signal + amplitude * np.sin(2 * np.pi * SPUR_FREQUENCY * time + 0.4)


@pytest.mark.parametrize("amplitude, expected", [(4e-3, -40.0), (2e-3, -46.02)])
def test_spur_known_tone(amplitude, expected):
    time = time_axis(5.3e-6, 0.25e-9, jitter=0.5)
    spur = measure.measure_spur(time, supply_spur(time, amplitude), SPUR_FREQUENCY, 0.4)
    assert spur == pytest.approx(expected, abs=0.05)


def test_spur_record_too_short():
    time = time_axis(1e-6, 0.25e-9)
    with pytest.raises(measure.MeasureError, match="don't fit"):
        measure.measure_spur(time, supply_spur(time, 4e-3), SPUR_FREQUENCY, 0.4)


# File reading

def test_read_record_layout(tmp_path):
    time = time_axis(1e-6, 1e-9, jitter=0.5)
    write_record(tmp_path / "two.txt", time, np.sin(time * 1e6), np.cos(time * 1e6))
    read_time, vectors = measure.read_record(tmp_path / "two.txt", vectors=2)
    assert len(vectors) == 2
    assert np.allclose(read_time, time, rtol=1e-7)
    assert vectors[1][0] == pytest.approx(1.0)
    with pytest.raises(measure.MeasureError, match="expected 1"):
        measure.read_record(tmp_path / "two.txt", vectors=1)


@pytest.mark.parametrize(
    "case, message",
    [
        ("wrdata_garbled.txt", ":3: not a number"),
        ("wrdata_nan.txt", "NaN"),
        ("wrdata_columns.txt", ":3: 3 columns"),
        ("wrdata_scales.txt", "differs"),
    ],
)
def test_read_record_garbled(case, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.read_record(CASES / case, min_vectors=1)


def test_read_record_missing_and_empty(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such file"):
        measure.read_record(tmp_path / "absent.txt")
    (tmp_path / "empty.txt").write_text("\n\n")
    with pytest.raises(measure.MeasureError, match="empty"):
        measure.read_record(tmp_path / "empty.txt")


# Command line

def test_cli_thd_in_signoff_dir(tmp_path):
    time = time_axis(7.3e-6, 1e-9, jitter=0.5)
    write_record(tmp_path / "thd.txt", time, distorted_sine(time))
    result = run_cli("thd", "thd.txt", "--f0", "1e6", signoff_dir=tmp_path)
    assert result.returncode == 0, result.stderr
    assert list(figures(result.stdout)) == ["thd_db", "hd3_db"]
    assert figures(result.stdout)["thd_db"] == pytest.approx(expected_thd(), abs=0.1)
    assert figures(result.stdout)["hd3_db"] == pytest.approx(-40.0, abs=0.1)


def test_cli_tone_lines(tmp_path):
    time, source, output = tone_record((0.0, 0.0, 0.3))
    write_record(tmp_path / "tone.txt", time, source, output)
    windows = [f"--window={start}:{stop}:{ratio}" for start, stop, ratio in WINDOWS]
    result = run_cli("tone", "tone.txt", "--f0", "1e6", *windows, signoff_dir=tmp_path)
    assert result.returncode == 0, result.stderr
    lines = figures(result.stdout)
    assert list(lines) == ["tone_gain_0_db", "tone_gain_1_db", "tone_gain_2_db", "tone_error_db"]
    assert lines["tone_gain_2_db"] == pytest.approx(12.3412, abs=0.002)
    assert lines["tone_error_db"] == pytest.approx(0.3, abs=0.005)


def dual_tone_arguments(name):
    windows = [f"--window-a={start}:{stop}:{ratio}" for start, stop, ratio in A_WINDOWS]
    windows += [f"--window-b={start}:{stop}:{ratio}" for start, stop, ratio in B_WINDOWS]
    return ["dualtone", name, "--f0", "1e6", *windows]


def test_cli_dual_tone_lines(tmp_path):
    time, channel_a, channel_b = dual_tone_record((0.0, -0.2, 0.0), (0.0, 0.0, 0.1))
    write_record(tmp_path / "dualtone.txt", time, *channel_a, *channel_b)
    result = run_cli(*dual_tone_arguments("dualtone.txt"), signoff_dir=tmp_path)
    assert result.returncode == 0, result.stderr
    lines = figures(result.stdout)
    assert list(lines) == [
        "dual_tone_a_gain_0_db", "dual_tone_a_gain_1_db", "dual_tone_a_gain_2_db",
        "dual_tone_b_gain_0_db", "dual_tone_b_gain_1_db", "dual_tone_b_gain_2_db",
        "dual_tone_points", "dual_tone_error_db",
    ]
    assert lines["dual_tone_a_gain_1_db"] == pytest.approx(11.8412, abs=0.002)
    assert lines["dual_tone_b_gain_2_db"] == pytest.approx(0.1, abs=0.002)
    assert lines["dual_tone_points"] == len(time)
    assert lines["dual_tone_error_db"] == pytest.approx(0.2, abs=0.005)


@pytest.mark.parametrize(
    "case, message",
    [
        ("absent.txt", "no such file"),
        (CASES / "dualtone_garbled.txt", ":4: not a number"),
        (CASES / "dualtone_truncated.txt", ":5: 5 columns where line 1 has 8"),
        (CASES / "dualtone_nan.txt", "NaN"),
    ],
)
def test_cli_dual_tone_bad_record(tmp_path, case, message):
    assert_refused(run_cli(*dual_tone_arguments(case), signoff_dir=tmp_path), message)


def test_cli_dual_tone_refusals(tmp_path):
    # Refuse a one-channel tone record
    time, source, output = tone_record()
    write_record(tmp_path / "tone.txt", time, source, output)
    result = run_cli(*dual_tone_arguments("tone.txt"), signoff_dir=tmp_path)
    assert_refused(result, "2 vectors, expected 4")

    # Refuse a record that stops before the last window
    time, channel_a, channel_b = dual_tone_record()
    short = time < 7e-6
    columns = [values[short] for values in (*channel_a, *channel_b)]
    write_record(tmp_path / "short.txt", time[short], *columns)
    assert_refused(run_cli(*dual_tone_arguments("short.txt"), signoff_dir=tmp_path), "don't fit")

    # Refuse a run without either channel's windows
    write_record(tmp_path / "dualtone.txt", time, *channel_a, *channel_b)
    arguments = dual_tone_arguments("dualtone.txt")
    for channel in ("--window-a", "--window-b"):
        kept = [argument for argument in arguments if not argument.startswith(channel)]
        assert_refused(run_cli(*kept, signoff_dir=tmp_path), channel)


def test_cli_startup_and_spur(tmp_path):
    time = time_axis(100e-6, 50e-9, jitter=0.5)
    signals = [settling(time, RAMP_END + 6e-6), settling(time, RAMP_END + 3e-6)]
    write_record(tmp_path / "startup.txt", time, supply_ramp(time), *signals)
    result = run_cli("startup", "startup.txt", "--final-time", RAMP_END, signoff_dir=tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["startup_us"] == pytest.approx(6.0, abs=0.05)

    time = time_axis(4.5e-6, 0.25e-9, jitter=0.5)
    write_record(tmp_path / "spur.txt", time, supply_spur(time, 4e-3))
    result = run_cli("spur", tmp_path / "spur.txt", "--f", "50e6", "--ref", "0.4")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"spur_dbc": pytest.approx(-40.0, abs=0.05)}


def test_cli_startup_expected(tmp_path):
    time = time_axis(100e-6, 50e-9, jitter=0.5)
    signals = [settling(time, RAMP_END + 3e-6, 2e-5), settling(time, RAMP_END - 2e-6, 0.4)]
    write_record(tmp_path / "startup.txt", time, supply_ramp(time), *signals)
    (tmp_path / "good.txt").write_text(" 1.08e+00  2.0e-05  1.08e+00  4.1e-01 \n")
    (tmp_path / "wrong.txt").write_text(" 1.08e+00  2.0e-05  1.08e+00  7.0e-01 \n")
    (tmp_path / "two.txt").write_text(" 1.08e+00  2.0e-05  1.08e+00  7.0e-01 \n" * 2)
    (tmp_path / "short.txt").write_text(" 1.08e+00  2.0e-05 \n")
    (tmp_path / "garbled.txt").write_text(" 1.08e+00  2.0e-05  1.08e+00  0.7V \n")
    arguments = ["startup", "startup.txt", "--final-time", RAMP_END, "--expected"]

    result = run_cli(*arguments, "good.txt", signoff_dir=tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["startup_us"] == pytest.approx(3.0, abs=0.05)
    assert_refused(run_cli(*arguments, "wrong.txt", signoff_dir=tmp_path), "wrong state")
    assert_refused(run_cli(*arguments, "two.txt", signoff_dir=tmp_path), "2 rows")
    assert_refused(run_cli(*arguments, "short.txt", signoff_dir=tmp_path), "1 vectors, expected 2")
    assert_refused(run_cli(*arguments, "garbled.txt", signoff_dir=tmp_path), "not a number")
    assert_refused(run_cli(*arguments, "absent.txt", signoff_dir=tmp_path), "no such file")


def test_cli_refusals(tmp_path):
    assert_refused(run_cli("thd", "absent.txt", "--f0", "1e6", signoff_dir=tmp_path), "no such file")
    assert_refused(run_cli("thd", CASES / "wrdata_garbled.txt", "--f0", "1e6"), "not a number")
    assert_refused(run_cli("spur", CASES / "wrdata_nan.txt", "--f", "50e6", "--ref", "0.4"), "NaN")

    # Short records
    time = time_axis(3e-6, 1e-9)
    write_record(tmp_path / "short.txt", time, distorted_sine(time))
    assert_refused(run_cli("thd", "short.txt", "--f0", "1e6", signoff_dir=tmp_path), "don't fit")
    assert_refused(
        run_cli("tone", tmp_path / "short.txt", "--f0", "1e6", "--window", "0:1e-6:1"),
        "1 vectors, expected 2",
    )

    # Dead start-up signal
    time = time_axis(100e-6, 50e-9, jitter=0.5)
    write_record(tmp_path / "dead.txt", time, supply_ramp(time), settling(time, 13e-6), 0 * time)
    assert_refused(
        run_cli("startup", "dead.txt", "--final-time", RAMP_END, signoff_dir=tmp_path), "dead"
    )


def test_cli_bad_window(tmp_path):
    time, source, output = tone_record()
    write_record(tmp_path / "tone.txt", time, source, output)
    for window in ("1e-6:9e-6", "9e-6:1e-6:1", "1e-6:9e-6:0", "1e-6:x:1"):
        result = run_cli("tone", "tone.txt", "--f0", "1e6", "--window", window, signoff_dir=tmp_path)
        assert_refused(result, "--window")
    result = run_cli(
        "tone", "tone.txt", "--f0", "1e6", "--window", "2e-6:10e-6:1", "--window",
        "5e-6:5.9e-6:1", signoff_dir=tmp_path,
    )
    assert_refused(result, "less than one period")
