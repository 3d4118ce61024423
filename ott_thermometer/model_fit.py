"""Parameters of the real-number sensor model from block readings, and its figures."""

import math
import re

import numpy as np

REFERENCE_C = 25.0

# the model's structural parameters, read from its source
STRUCTURE = ("VGS_25_V", "R1_UNIT_OHM", "R1_FIXED_UNITS", "R1_TC1", "MIRROR_FIXED_UNITS", "MIRROR_DIODE_UNITS",
             "STARVER_RATIO", "RING_STAGES")
PARAMETER = re.compile(r"^\s*parameter\s+(?:real|int)\s+(\w+)\s*=\s*([-+0-9.eE]+)\s*[,)]?\s*$", re.MULTILINE)


def _finite(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number, not {value!r}")
    return float(value)


def model_defaults(source):
    """Parameter defaults of ott_sensor_model from its SystemVerilog text."""
    values = {name: float(value) for name, value in PARAMETER.findall(source)}
    missing = [name for name in STRUCTURE if name not in values]
    if missing:
        raise ValueError("model source lacks " + ", ".join(missing))
    return values


def fit(readings, rtrim, itrim, vcore, structure):
    """VGS_TC_V, VGS_TC2_V and RING_C_F from (temperature, frequency) readings at one pair of codes.

    The model gives f (1 + R1_TC1 dT) = q0 + q1 dT + q2 dT^2 with dT = T - 25, which is linear in q, so three
    readings fix it and more are fitted by least squares. vcore is the model's own core voltage at the reading rail.
    """
    if len(readings) < 3:
        raise ValueError(f"the fit needs at least three readings, got {len(readings)}")
    points = [(_finite("temperature", t), _finite("frequency", f)) for t, f in readings]
    if len({t for t, _ in points}) < 3:
        raise ValueError("the fit needs three different temperatures")
    if any(f <= 0 for _, f in points):
        raise ValueError("frequencies must be positive")
    vcore = _finite("vcore", vcore)
    tc1 = structure["R1_TC1"]

    deltas = np.array([t - REFERENCE_C for t, _ in points])
    scaled = np.array([f * (1 + tc1 * d) for (_, f), d in zip(points, deltas)])
    basis = np.vstack([np.ones_like(deltas), deltas, deltas ** 2]).T
    (q0, q1, q2), *_ = np.linalg.lstsq(basis, scaled, rcond=None)
    if q0 <= 0:
        raise ValueError("the fitted frequency at 25 C is not positive")

    vgs_25 = structure["VGS_25_V"]
    r1 = structure["R1_UNIT_OHM"] * (structure["R1_FIXED_UNITS"] + 7 - rtrim)
    mirror = (structure["MIRROR_FIXED_UNITS"] + itrim) / structure["MIRROR_DIODE_UNITS"]
    current_25 = structure["STARVER_RATIO"] * mirror * vgs_25 / r1
    return {
        "VGS_TC_V": vgs_25 * q1 / q0,
        "VGS_TC2_V": vgs_25 * q2 / q0,
        "RING_C_F": current_25 / (structure["RING_STAGES"] * vcore * q0),
    }


def model_frequency(parameters, temperature, rtrim, itrim, vcore):
    """The model's ring frequency, from its parameters by name."""
    delta = temperature - REFERENCE_C
    vgs = parameters["VGS_25_V"] + parameters["VGS_TC_V"] * delta + parameters["VGS_TC2_V"] * delta ** 2
    r1 = parameters["R1_UNIT_OHM"] * (parameters["R1_FIXED_UNITS"] + 7 - rtrim) * (1 + parameters["R1_TC1"] * delta)
    mirror = (parameters["MIRROR_FIXED_UNITS"] + itrim) / parameters["MIRROR_DIODE_UNITS"]
    current = parameters["STARVER_RATIO"] * mirror * vgs / r1
    return current / (parameters["RING_STAGES"] * parameters["RING_C_F"] * vcore)


def parameter_include(parameters):
    """Override list for ott_sensor_model, one named parameter a line."""
    return ",\n".join(f".{name}({value:.9e})" for name, value in sorted(parameters.items())) + "\n"


def agreement(model, transistors, slopes):
    """Largest model-against-transistor difference in degrees, signed.

    model and transistors map temperature to frequency, slopes map temperature to the model's df/dT.
    """
    if not transistors or set(model) != set(transistors) or set(slopes) != set(transistors):
        raise ValueError("model, transistor and slope readings must cover the same temperatures")
    errors = []
    for temperature in sorted(transistors):
        slope = _finite("slope", slopes[temperature])
        if slope >= 0:
            raise ValueError(f"the model's frequency does not fall at {temperature:g} C")
        errors.append((_finite("model", model[temperature]) - _finite("transistors", transistors[temperature]))
                      / -slope)
    return max(errors, key=abs)


def precise_step(low, high):
    """Temperature step of one count from precise counts at two temperatures, each a (temperature, count)."""
    (t_low, count_low), (t_high, count_high) = low, high
    if not t_low < t_high:
        raise ValueError("the first count must be at the lower temperature")
    if not count_low > count_high:
        raise ValueError(f"the count does not fall with temperature ({count_low} to {count_high})")
    return (t_high - t_low) / (count_low - count_high)


MODEL_LINE = re.compile(r"^model (frequency|count) (\S+) (\S+)$", re.MULTILINE)


def model_log(text):
    """Frequencies and precise counts that the model bench printed, keyed by temperature."""
    frequencies, counts = {}, {}
    for kind, temperature, value in MODEL_LINE.findall(text):
        try:
            key = float(temperature)
            if kind == "frequency":
                frequencies[key] = float(value)
            else:
                counts[key] = int(value)
        except ValueError:
            raise ValueError(f"garbled model line: {kind} {temperature} {value}") from None
    if "model bench done" not in text or not frequencies or not counts:
        raise ValueError("the model bench log is missing or incomplete")
    return frequencies, counts


def window_frequency(times, volts, start, cycles, threshold):
    """Frequency over the first whole cycles of a waveform after start, from interpolated rising crossings."""
    times, volts = np.asarray(times, dtype=float), np.asarray(volts, dtype=float)
    if times.shape != volts.shape or times.ndim != 1 or len(times) < 2:
        raise ValueError("the waveform needs matching time and voltage columns")
    if not np.all(np.isfinite(times)) or not np.all(np.isfinite(volts)):
        raise ValueError("the waveform holds a value that is not a number")
    rising = np.nonzero((volts[:-1] < threshold) & (volts[1:] >= threshold))[0]
    crossings = times[rising] + (threshold - volts[rising]) * (times[rising + 1] - times[rising]) \
        / (volts[rising + 1] - volts[rising])
    crossings = crossings[crossings >= start]
    if len(crossings) < cycles + 1:
        raise ValueError(f"{len(crossings)} rising crossings after {start:g} s, {cycles + 1} needed")
    return cycles / (crossings[cycles] - crossings[0])
