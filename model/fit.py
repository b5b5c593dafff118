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


def swing_and_cubic(input_diff, out_p, out_n, span):
    """Output limits and the cubic of the input needed for an output, from a DC sweep."""
    input_diff = np.asarray(input_diff, dtype=float)
    out_p = np.asarray(out_p, dtype=float)
    out_n = np.asarray(out_n, dtype=float)
    output = out_p - out_n
    inside = np.abs(output) <= span
    if np.count_nonzero(inside) < 8:
        raise FitError(f"{np.count_nonzero(inside)} sweep points within {span} V of output, at least 8 needed")
    if output[inside].max() < 0.8 * span or output[inside].min() > -0.8 * span:
        raise FitError("the sweep does not cover the fit span on both sides")

    # Fit input = c0 + c1 v + c2 v^2 + c3 v^3 over the span
    coefficients = np.polyfit(output[inside], input_diff[inside], 3)
    high = float(max(out_p.max(), out_n.max()))
    low = float(min(out_p.min(), out_n.min()))
    if not high > low:
        raise FitError("the outputs never move")
    return {"c3": float(coefficients[0]), "vhigh": high, "vlow": low}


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
