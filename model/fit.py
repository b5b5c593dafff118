"""Model parameters from block simulations"""

import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.append(str(Path(__file__).resolve().parent.parent / "benches"))

import measure  # noqa: E402

STEPS = ("gain0", "gain6", "gain12")
SOURCE_OHM = 200.0

# The card leaves the limiter sharpness nlim of model/illa_amp.va at its default, and
# benches/illa_env.spi holds vcm at 0.7 V.
LIMITER_ORDER = 8
OUTPUT_CM_V = 0.7

# Open-loop tones: harmonics solved for, and the polynomial that takes up the start-up drift
HARMONICS = 9
DRIFT_DEGREE = 3

# OTA distortion of the model: static, input pair and output stage cubics
CUBICS = ("c3", "c3pair", "c3out")
CARD = re.compile(r"^\.model\s+illa_model\s+illa_amp_va\s+(?P<fields>.*\S)\s*$")


class FitError(Exception):
    pass


def read_columns(path, vectors, min_rows=1):
    """Value columns of an ngspice wrdata file of (x, value) pairs, and its x column."""
    try:
        path, data, _ = measure.read_table(Path(path).resolve(), vectors=vectors)
    except measure.MeasureError as error:
        raise FitError(str(error)) from None
    if len(data) < min_rows:
        raise FitError(f"{path}: {len(data)} rows, expected at least {min_rows}")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(vectors)]


def read_point(path, vectors):
    """Values of a one-row wrdata file, as an operating point writes it."""
    try:
        return measure.read_point(Path(path).resolve(), vectors)
    except measure.MeasureError as error:
        raise FitError(str(error)) from None


def simulate(folder, name, text, outputs):
    """Run one deck in a folder, and fail unless it wrote its outputs."""
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FitError(f"ngspice exited with {result.returncode}, see {log}")
    for output in outputs:
        if not (folder / output).is_file():
            raise FitError(f"ngspice wrote no {output}, see {log}")


def edge_3db(frequency, magnitude):
    """The frequency where a gain sweep first falls 3 dB below its first point."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    if len(frequency) < 2 or magnitude[0] <= 0:
        raise FitError("gain sweep too short or dead")
    corner = magnitude[0] / math.sqrt(2)
    below = np.flatnonzero(magnitude < corner)
    if len(below) == 0:
        raise FitError(f"gain never falls 3 dB below {frequency[-1]:g} Hz")
    upper = int(below[0])
    share = (magnitude[upper - 1] - corner) / (magnitude[upper - 1] - magnitude[upper])
    return float(frequency[upper - 1] * (frequency[upper] / frequency[upper - 1]) ** share)


def segment_resistances(current, voltages):
    """Four segment resistances of a string from its node voltages, pin first."""
    if len(voltages) != 5:
        raise FitError(f"{len(voltages)} string voltages, expected 5")
    if not current > 0:
        raise FitError(f"string current {current:g} A, expected a positive current")
    segments = [(voltages[index] - voltages[index + 1]) / current for index in range(4)]
    if min(segments) <= 0:
        raise FitError(f"segment resistances {segments} are not all positive")
    return segments


def step_ratios(segments, source=SOURCE_OHM):
    """Ideal gain of each step: resistance after the tap over resistance before it."""
    r1, r2, r3, r4 = segments
    return {
        "gain0": r4 / (source + r1 + r2 + r3),
        "gain6": (r3 + r4) / (source + r1 + r2),
        "gain12": (r2 + r3 + r4) / (source + r1),
    }


def closed_loop_db(ratio, a0):
    """Step gain in dB of a ratio held by an OTA of finite gain a0."""
    return 20 * math.log10(ratio / (1 + (1 + ratio) / a0))


def two_pole(frequency, magnitude, phase_deg):
    """DC gain, unity-gain frequency and second pole of an open-loop response.

    The fit keeps the measured crossover and the phase there, which set the
    closed-loop bandwidth and peaking.
    """
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    phase = np.asarray(phase_deg, dtype=float)
    if len(frequency) < 3 or not (len(frequency) == len(magnitude) == len(phase)):
        raise FitError("open-loop response too short or ragged")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise FitError("open-loop frequencies are not rising")

    a0 = float(magnitude[0])
    if not a0 > 1:
        raise FitError(f"open-loop DC gain {a0:g} is not above 1")
    if abs(phase[0]) > 5:
        raise FitError(f"open-loop phase {phase[0]:.1f} deg at {frequency[0]:g} Hz, expected near 0")

    # Interpolate the unity crossing on log axes
    below = np.flatnonzero(magnitude < 1)
    if len(below) == 0 or below[0] == 0:
        raise FitError("open-loop response never crosses unity gain")
    upper = int(below[0])
    lower = upper - 1
    share = math.log(magnitude[lower]) / (math.log(magnitude[lower]) - math.log(magnitude[upper]))
    crossover = math.exp(
        math.log(frequency[lower]) + share * (math.log(frequency[upper]) - math.log(frequency[lower]))
    )
    phase_at = phase[lower] + share * (phase[upper] - phase[lower])
    if not -180 < phase_at < -90:
        raise FitError(f"phase {phase_at:.1f} deg at the crossover, expected between -180 and -90")

    # Solve both poles so the model crosses unity at the same frequency and phase
    first = crossover / a0
    for _ in range(50):
        second = crossover / math.tan(math.radians(-phase_at) - math.atan(crossover / first))
        if second <= 0:
            raise FitError("no second pole matches the crossover phase")
        gain_left = a0 / math.sqrt(1 + (crossover / second) ** 2)
        first = crossover / math.sqrt(gain_left**2 - 1)
    return {"a0": a0, "gbw": a0 * first, "fp2": second, "crossover": crossover, "phase": phase_at}


def gain_at(frequency, magnitude, phase_deg, at):
    """Complex gain at one frequency of a sweep, interpolated on a log frequency axis."""
    frequency = np.asarray(frequency, dtype=float)
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise FitError("gain sweep too short or its frequencies are not rising")
    if not frequency[0] <= at <= frequency[-1]:
        raise FitError(f"{at:g} Hz lies outside the sweep ({frequency[0]:g} to {frequency[-1]:g} Hz)")
    if np.min(magnitude) <= 0:
        raise FitError("gain sweep has a zero magnitude")
    axis = np.log(frequency)
    size = math.exp(np.interp(math.log(at), axis, np.log(magnitude)))
    angle = math.radians(np.interp(math.log(at), axis, phase_deg))
    return size * complex(math.cos(angle), math.sin(angle))


def swing_limits(out_p, out_n, span):
    """Highest and lowest output of a DC sweep that drives the differential output past span both ways."""
    out_p = np.asarray(out_p, dtype=float)
    out_n = np.asarray(out_n, dtype=float)
    if len(out_p) < 8 or len(out_p) != len(out_n):
        raise FitError("DC sweep too short or ragged")
    output = out_p - out_n
    if output.max() < span or output.min() > -span:
        raise FitError(f"the sweep does not drive the output past {span} V on both sides")
    high = float(max(out_p.max(), out_n.max()))
    low = float(min(out_p.min(), out_n.min()))
    if not high > low:
        raise FitError("the outputs never move")
    return {"vhigh": high, "vlow": low}


# Distortion

def harmonic_phasors(time, values, frequency, periods, harmonics=HARMONICS, degree=DRIFT_DEGREE):
    """Complex peak amplitude of each harmonic over the last whole periods of a record.

    Element k is harmonic k, with its phase against the start of the window, and element 0
    is the mean. A polynomial in time is solved for together with the harmonics, so the slow
    drift left by an open-loop start does not leak into them.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(time) != len(values) or len(time) < 2:
        raise FitError("record too short or ragged")
    try:
        (samples,) = measure.sample_periods(time, [values], time[-1], periods, frequency, harmonics)
    except measure.MeasureError as error:
        raise FitError(str(error)) from None

    # Least squares on the uniform grid, time scaled to -1..1
    count = len(samples)
    cycle = np.arange(count) * periods / count
    scaled = 2 * np.arange(count) / count - 1
    columns = [scaled**power for power in range(degree + 1)]
    for order in range(1, harmonics + 1):
        columns += [np.cos(2 * np.pi * order * cycle), np.sin(2 * np.pi * order * cycle)]
    basis = np.column_stack(columns)
    solution, _, rank, _ = np.linalg.lstsq(basis, samples, rcond=None)
    if rank < basis.shape[1]:
        raise FitError("the harmonics and the drift can't be told apart on this record")

    # a cos + b sin is the phasor a - jb
    phasors = np.zeros(harmonics + 1, dtype=complex)
    phasors[0] = solution[0]
    for order in range(1, harmonics + 1):
        cosine, sine = solution[degree + 2 * order - 1], solution[degree + 2 * order]
        phasors[order] = cosine - 1j * sine
    if abs(phasors[1]) <= measure.DEAD_LEVEL:
        raise FitError(f"no signal at {frequency:.6g} Hz")
    return phasors


def cubic_ratio(phasors):
    """4 h3 / h1^3 (1/V^2), the cubic that would make a tone's third harmonic with its phase."""
    return complex(4 * phasors[3] / phasors[1] ** 3)


def ota_gain(parameters, frequency):
    """Complex gain of the model's two-pole OTA."""
    first = parameters["gbw"] / parameters["a0"]
    return parameters["a0"] / ((1 + 1j * frequency / first) * (1 + 1j * frequency / parameters["fp2"]))


def limiter_ratio(parameters, amplitude, order=LIMITER_ORDER, common_mode=OUTPUT_CM_V):
    """4 h3 / h1^3 that the model's swing limiter adds to a differential output of the given peak.

    The limiter needs y = v / (1 - |v/vmax|^n)^(1/n) for an output v, and the excess over v
    counts like the output stage's cubic.
    """
    vmax = 2 * min(parameters["vhigh"] - common_mode - parameters["dvcm"],
                   common_mode + parameters["dvcm"] - parameters["vlow"])
    if not 0 < amplitude < vmax:
        raise FitError(f"output peak {amplitude:g} V is outside the swing limits ({vmax:g} V)")
    angle = 2 * np.pi * np.arange(512) / 512
    output = amplitude * np.cos(angle)
    excess = output * ((1 - np.abs(output / vmax) ** order) ** (-1 / order) - 1)
    third = 2 * np.mean(excess * np.cos(3 * angle))
    return -4 * third / amplitude**3


def input_error(parameters, frequency, amplitude):
    """The model OTA's third-order error referred to its input, as a cubic of the output (1/V^2).

    At a tone of this frequency and output peak, the error's third harmonic is this times
    vod^3/4. The output stage's cubic and the limiter sit after the first stage, so they are
    referred through its gain at the harmonic.
    """
    first = parameters["gbw"] / parameters["a0"]
    pair = parameters["c3pair"] / ota_gain(parameters, frequency) ** 3
    stage = parameters["c3out"] * (1 + 3j * frequency / first) / parameters["a0"]
    limiter = limiter_ratio(parameters, amplitude) / ota_gain(parameters, 3 * frequency)
    return -(parameters["c3"] + pair + stage) + limiter


def fit_distortion(points, parameters):
    """c3, c3pair and c3out that give the model the transistor OTA's input-referred error.

    Each point is (frequency, ratio, gain3, amplitude) of an open-loop tone: the cubic_ratio
    of the output, the OTA's complex gain at the third harmonic and the output peak. The
    model's error is linear in the three cubics, and each point is weighted by its own size,
    because the error grows about tenfold from 0.3 to 2 MHz.
    """
    frequencies = [point[0] for point in points]
    if len(set(frequencies)) < 2:
        raise FitError(f"{len(set(frequencies))} distinct tone frequencies, at least 2 needed")
    quiet = dict(parameters, **{name: 0.0 for name in CUBICS})
    rows, targets = [], []
    for frequency, ratio, gain3, amplitude in points:
        if not (frequency > 0 and math.isfinite(abs(ratio)) and abs(gain3) > 0 and amplitude > 0):
            raise FitError(f"tone at {frequency:g} Hz is not usable")
        measured = ratio / gain3
        if measured == 0:
            raise FitError(f"tone at {frequency:g} Hz has no third harmonic")

        # One column a cubic, from the model's own error with that cubic at 1
        weight = 1 / abs(measured)
        floor = input_error(quiet, frequency, amplitude)
        columns = [input_error(dict(quiet, **{name: 1.0}), frequency, amplitude) - floor for name in CUBICS]
        rows += [[weight * column.real for column in columns], [weight * column.imag for column in columns]]
        targets += [weight * (measured - floor).real, weight * (measured - floor).imag]

    # Solve on columns of unit size, since the pair's column is some 1e-6 of the others
    rows = np.array(rows)
    scale = np.linalg.norm(rows, axis=0)
    if not np.all(scale > 0):
        raise FitError("the tones do not fix the three cubics")
    solution, _, rank, _ = np.linalg.lstsq(rows / scale, np.array(targets), rcond=None)
    solution = solution / scale
    if rank < 3 or not np.all(np.isfinite(solution)):
        raise FitError("the tones do not fix the three cubics")
    return {name: float(value) for name, value in zip(CUBICS, solution)}


def noise_density(target, floor, with_unit, unit):
    """Input noise density that makes the model's total noise match the transistors'.

    floor is the model's total with no OTA noise and with_unit its total with an OTA
    density of unit, so the OTA's share scales as density squared.
    """
    if not (target > 0 and floor > 0 and with_unit > floor and unit > 0):
        raise FitError(f"noise totals {target:g}, {floor:g}, {with_unit:g} can't be fitted")
    if target <= floor:
        raise FitError(f"transistor noise {target:g} is below the model's floor {floor:g}")
    return unit * math.sqrt((target**2 - floor**2) / (with_unit**2 - floor**2))


def worst_error(model_db, transistor_db):
    """Largest step gain difference in dB, with the step it comes from."""
    if set(model_db) != set(STEPS) or set(transistor_db) != set(STEPS):
        raise FitError(f"step gains {sorted(model_db)} and {sorted(transistor_db)}, expected {list(STEPS)}")
    errors = {step: abs(model_db[step] - transistor_db[step]) for step in STEPS}
    for step, error in errors.items():
        if not math.isfinite(error):
            raise FitError(f"{step}: gain difference is not finite")
    step = max(STEPS, key=lambda name: errors[name])
    return errors[step], step


def parse_card(text):
    """Parameters of a one-line illa_model card for illa_amp_va."""
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) != 1:
        raise FitError(f"card has {len(lines)} lines, expected one .model line")
    match = CARD.match(lines[0])
    if not match:
        raise FitError(f"not an illa_model card: {lines[0][:60]!r}")
    parameters = {}
    for field in match["fields"].split():
        name, equals, value = field.partition("=")
        if not equals:
            raise FitError(f"card field {field!r} is not name=value")
        try:
            parameters[name] = float(value)
        except ValueError:
            raise FitError(f"card field {field!r} is not a number") from None
        if not math.isfinite(parameters[name]):
            raise FitError(f"card field {field!r} is not finite")
    return parameters


def model_card(parameters, name="illa_model"):
    """An ngspice .model line for illa_amp_va."""
    fields = " ".join(f"{key}={value:.8g}" for key, value in parameters.items())
    return f".model {name} illa_amp_va {fields}\n"
