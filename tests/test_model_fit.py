from pathlib import Path

import numpy as np
import pytest

from ott_thermometer.model_fit import (agreement, fit, model_defaults, model_log, parameter_include, precise_step,
                                       window_frequency)

SOURCE = (Path(__file__).resolve().parents[1] / "model/ott_sensor_model.sv").read_text()
STRUCTURE = model_defaults(SOURCE)
KNOWN = {"VGS_TC_V": -0.9e-3, "VGS_TC2_V": -3.0e-6, "RING_C_F": 50e-15}


def model_frequency(parameters, temperature, rtrim, itrim, vcore):
    # the model's equations, written out again for known answers
    values = dict(STRUCTURE, **parameters)
    delta = temperature - 25.0
    vgs = values["VGS_25_V"] + values["VGS_TC_V"] * delta + values["VGS_TC2_V"] * delta ** 2
    r1 = values["R1_UNIT_OHM"] * (values["R1_FIXED_UNITS"] + 7 - rtrim) * (1 + values["R1_TC1"] * delta)
    mirror = (values["MIRROR_FIXED_UNITS"] + itrim) / values["MIRROR_DIODE_UNITS"]
    current = values["STARVER_RATIO"] * mirror * vgs / r1
    return current / (values["RING_STAGES"] * values["RING_C_F"] * vcore)


def readings(parameters, temperatures=(-10.0, 40.0, 100.0), scale=1.0):
    return [(t, scale * model_frequency(parameters, t, 4, 6, 1.2)) for t in temperatures]


def test_defaults_come_from_the_source():
    assert STRUCTURE["R1_FIXED_UNITS"] == 24
    assert STRUCTURE["MIRROR_FIXED_UNITS"] == 14
    assert STRUCTURE["RING_STAGES"] == 3
    assert STRUCTURE["R1_TC1"] == pytest.approx(170e-6)


def test_source_without_a_parameter_fails():
    with pytest.raises(ValueError, match="RING_STAGES"):
        model_defaults(SOURCE.replace("RING_STAGES", "RING_COUNT"))


def test_fit_recovers_known_parameters():
    fitted = fit(readings(KNOWN), 4, 6, 1.2, STRUCTURE)
    for name, value in KNOWN.items():
        assert fitted[name] == pytest.approx(value, rel=1e-9)


def test_fit_order_does_not_matter():
    forward = fit(readings(KNOWN), 4, 6, 1.2, STRUCTURE)
    backward = fit(list(reversed(readings(KNOWN))), 4, 6, 1.2, STRUCTURE)
    assert forward == pytest.approx(backward, rel=1e-12)


def test_twice_the_frequency_halves_the_capacitance():
    fitted = fit(readings(KNOWN, scale=2.0), 4, 6, 1.2, STRUCTURE)
    assert fitted["RING_C_F"] == pytest.approx(25e-15, rel=1e-9)
    assert fitted["VGS_TC_V"] == pytest.approx(KNOWN["VGS_TC_V"], rel=1e-9)


def test_fit_predicts_outside_its_points():
    fitted = fit(readings(KNOWN), 4, 6, 1.2, STRUCTURE)
    for temperature in (-20.0, 25.0, 110.0):
        assert model_frequency(fitted, temperature, 4, 6, 1.2) == pytest.approx(
            model_frequency(KNOWN, temperature, 4, 6, 1.2), rel=1e-9)


def test_fit_needs_three_temperatures():
    with pytest.raises(ValueError):
        fit(readings(KNOWN)[:2], 4, 6, 1.2, STRUCTURE)
    with pytest.raises(ValueError):
        fit(readings(KNOWN, temperatures=(40.0, 40.0, 100.0)), 4, 6, 1.2, STRUCTURE)
    with pytest.raises(ValueError):
        fit([(-10.0, float("nan"))] + readings(KNOWN)[1:], 4, 6, 1.2, STRUCTURE)


def test_include_names_every_parameter():
    text = parameter_include(KNOWN)
    assert ".RING_C_F(5.000000000e-14)" in text
    assert text.count(",") == len(KNOWN) - 1


def test_agreement_known_answer():
    # 100 kHz apart at a slope of -200 kHz/C is half a degree
    assert agreement({25.0: 60.1e6}, {25.0: 60.0e6}, {25.0: -200e3}) == pytest.approx(0.5)
    assert agreement({25.0: 59.9e6}, {25.0: 60.0e6}, {25.0: -200e3}) == pytest.approx(-0.5)


def test_agreement_takes_the_worst_in_both_orders():
    transistors = {-20.0: 68e6, 110.0: 43e6}
    slopes = {-20.0: -150e3, 110.0: -250e3}
    one = {-20.0: 68e6 + 30e3, 110.0: 43e6 - 200e3}
    other = {-20.0: 68e6 - 150e3, 110.0: 43e6 + 50e3}
    assert agreement(one, transistors, slopes) == pytest.approx(-0.8)
    assert agreement(other, transistors, slopes) == pytest.approx(-1.0)


def test_agreement_refuses_a_rising_model_or_missing_points():
    with pytest.raises(ValueError):
        agreement({25.0: 60e6}, {25.0: 60e6}, {25.0: 200e3})
    with pytest.raises(ValueError):
        agreement({25.0: 60e6}, {25.0: 60e6, 110.0: 43e6}, {25.0: -200e3})


def test_precise_step_known_answer():
    assert precise_step((105.0, 4530), (115.0, 4257)) == pytest.approx(10.0 / 273)


def test_precise_step_refuses_swapped_or_rising_counts():
    with pytest.raises(ValueError):
        precise_step((115.0, 4257), (105.0, 4530))
    with pytest.raises(ValueError):
        precise_step((105.0, 4257), (115.0, 4530))


LOG = """model frequency -20.0 6.790735650e+07
model frequency 110.0 4.292199821e+07
model count 105.0 4530
model count 115.0 4257
model bench done
"""


def test_model_log_reads_frequencies_and_counts():
    frequencies, counts = model_log(LOG)
    assert frequencies == {-20.0: 6.790735650e7, 110.0: 4.292199821e7}
    assert counts == {105.0: 4530, 115.0: 4257}


def test_missing_or_garbled_model_log_fails():
    with pytest.raises(ValueError):
        model_log("")
    with pytest.raises(ValueError):
        model_log(LOG.replace("model bench done\n", ""))
    with pytest.raises(ValueError):
        model_log(LOG.replace("4530", "45x0"))


def square_wave(frequency, stop, step=1e-11, delay=0.0):
    times = np.arange(0.0, stop, step)
    phase = np.mod((times - delay) * frequency, 1.0)
    return times, np.where(phase < 0.5, 1.2, 0.0) * (times >= delay)


def test_window_frequency_of_a_known_wave():
    times, volts = square_wave(61.3e6, 1e-6, delay=3.1e-9)
    assert window_frequency(times, volts, 0.5e-6, 10, 0.6) == pytest.approx(61.3e6, rel=1e-4)


def test_window_frequency_ignores_cycles_before_the_window():
    times, early = square_wave(40e6, 1e-6)
    _, late = square_wave(50e6, 1e-6)
    volts = np.where(times < 0.4e-6, early, late)
    assert window_frequency(times, volts, 0.45e-6, 10, 0.6) == pytest.approx(50e6, rel=1e-4)


def test_window_frequency_with_too_few_cycles_fails():
    times, volts = square_wave(6e6, 1e-6)
    with pytest.raises(ValueError, match="rising crossings"):
        window_frequency(times, volts, 0.5e-6, 10, 0.6)


def test_window_frequency_of_a_garbled_wave_fails():
    times, volts = square_wave(50e6, 1e-6)
    volts[500] = np.nan
    with pytest.raises(ValueError, match="not a number"):
        window_frequency(times, volts, 0.1e-6, 10, 0.6)
