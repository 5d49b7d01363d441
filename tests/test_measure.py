import math

import numpy as np
import pytest

from dialtune import measure
from dialtune.measure import MeasurementError
from waves import PERIOD, sample, track_and_hold, trapezoid_corners, uneven_grid

CYCLES = 32


# SPECTRUM
def test_sine_power_into_fifty_ohms():
    time = uneven_grid(40 * PERIOD, 200)
    amplitude = 0.6
    wave = amplitude * np.sin(2 * np.pi * time / PERIOD + 0.3)
    amplitudes = measure.harmonics(time, wave, PERIOD, CYCLES)
    power = measure.load_power(amplitudes[1], 50.0)
    assert measure.dbm(power) == pytest.approx(10 * math.log10(0.36 / 100 / 1e-3), abs=0.05)
    assert measure.dbm(power) == pytest.approx(5.5630, abs=0.01)


def test_square_wave_harmonics():
    end = 40 * PERIOD
    corners = trapezoid_corners(0.1 * PERIOD, 1e-13, PERIOD / 2 - 1e-13, 1e-13, -1.0, 1.0, PERIOD, end)
    time = uneven_grid(end, 200, extra=corners[0])
    amplitudes = measure.harmonics(time, sample(time, corners), PERIOD, CYCLES)
    assert amplitudes[1] == pytest.approx(4 / np.pi, rel=1e-3)
    assert measure.dbc(amplitudes[3], amplitudes[1]) == pytest.approx(-9.54, abs=0.02)
    assert measure.dbc(amplitudes[2], amplitudes[1]) < -60


def test_window_ends_at_record_end():
    time = uneven_grid(40.3 * PERIOD, 200)
    wave = np.where(time > 8.3 * PERIOD, np.sin(2 * np.pi * time / PERIOD), 5.0)
    amplitudes = measure.harmonics(time, wave, PERIOD, CYCLES)
    assert amplitudes[0] == pytest.approx(0.0, abs=2e-3)
    assert amplitudes[1] == pytest.approx(1.0, abs=2e-3)


def test_short_record_raises():
    time = uneven_grid(20 * PERIOD, 100)
    with pytest.raises(MeasurementError, match="shorter"):
        measure.harmonics(time, np.sin(time), PERIOD, CYCLES)


# SUPPLY
def test_supply_power_from_source_current():
    time = uneven_grid(40 * PERIOD, 100)
    voltage = np.full_like(time, 0.8)
    current = -(0.02 + 0.01 * np.sin(2 * np.pi * time / PERIOD))
    power = measure.supply_power(time, voltage, current, PERIOD, CYCLES)
    assert power == pytest.approx(0.016, rel=1e-4)


def test_swapped_supply_current_sign_raises():
    time = uneven_grid(40 * PERIOD, 100)
    voltage = np.full_like(time, 0.8)
    with pytest.raises(MeasurementError, match="current sign"):
        measure.supply_power(time, voltage, np.full_like(time, 0.02), PERIOD, CYCLES)


# THRESHOLD
def test_branch_power_of_a_resistor():
    time = uneven_grid(40 * PERIOD, 200)
    current = 0.02 * np.sin(2 * np.pi * time / PERIOD) + 0.01
    ohms = 7.5
    power = measure.branch_power(time, current, ohms * current, np.zeros_like(time), PERIOD, CYCLES)
    assert power == pytest.approx(ohms * (0.02 ** 2 / 2 + 0.01 ** 2), rel=2e-3)


def test_branch_power_of_a_capacitor_is_zero():
    time = uneven_grid(40 * PERIOD, 200)
    voltage = np.sin(2 * np.pi * time / PERIOD)
    current = np.cos(2 * np.pi * time / PERIOD)
    assert measure.branch_power(time, current, voltage, np.zeros_like(time), PERIOD, CYCLES) == \
        pytest.approx(0.0, abs=2e-3)


def test_branch_power_with_the_current_reversed_is_negative():
    time = uneven_grid(40 * PERIOD, 200)
    current = 0.02 * np.sin(2 * np.pi * time / PERIOD)
    voltage = 5.0 * current
    power = measure.branch_power(time, current, np.zeros_like(time), voltage, PERIOD, CYCLES)
    assert power == pytest.approx(-5.0 * 0.02 ** 2 / 2, rel=2e-3)


def test_constant_current_threshold_subthreshold():
    gate = np.arange(0.0, 1.2, 0.013)
    critical = 100e-9 * 1200 / 0.45
    current = critical * np.exp((gate - 0.5) / 0.04)
    assert measure.constant_current_threshold(gate, current, critical) == pytest.approx(0.5, abs=1e-9)
    assert measure.constant_current_threshold(gate[::-1], current[::-1], critical) == \
        pytest.approx(0.5, abs=1e-9)


def test_constant_current_threshold_linear_start():
    gate = np.array([0.0, 0.2, 0.4, 0.6])
    current = np.array([0.0, 1e-3, 2e-3, 3e-3])
    assert measure.constant_current_threshold(gate, current, 0.5e-3) == pytest.approx(0.1)


def test_threshold_with_negative_current_raises():
    gate = np.arange(0.0, 1.2, 0.01)
    current = 1e-3 * np.exp((gate - 0.5) / 0.04)
    with pytest.raises(MeasurementError, match="current sign"):
        measure.constant_current_threshold(gate, -current, 1e-3)
    with pytest.raises(MeasurementError, match="never reaches"):
        measure.constant_current_threshold(gate, current, 1e6)


# EDGES
def test_crossings_of_a_sine():
    time = uneven_grid(3 * PERIOD, 400)
    wave = np.sin(2 * np.pi * time / PERIOD)
    rising = measure.crossings(time, wave, 0.5, "rising")
    falling = measure.crossings(time, wave, 0.5, "falling")
    assert rising / PERIOD == pytest.approx([1 / 12, 13 / 12, 25 / 12], abs=1e-4)
    assert falling / PERIOD == pytest.approx([5 / 12, 17 / 12, 29 / 12], abs=1e-4)


def test_duty_of_a_thirty_percent_pulse():
    end = 40 * PERIOD
    rise = fall = 100e-12
    # A 0 to 2 V edge crosses 1 V half way, so the time above 1 V is width plus one edge.
    width = 0.3 * PERIOD - rise
    corners = trapezoid_corners(0.2 * PERIOD, rise, width, fall, 0.0, 2.0, PERIOD, end)
    time = uneven_grid(end, 150, extra=corners[0])
    gate = sample(time, corners)
    assert measure.duty(time, gate, 1.0, PERIOD, CYCLES) == pytest.approx(0.30, abs=1e-9)
    assert measure.duty(time, 2.0 - gate, 1.0, PERIOD, CYCLES) == pytest.approx(0.70, abs=1e-9)


def test_turn_on_voltage_at_gate_rise():
    end = 40 * PERIOD
    corners = trapezoid_corners(0.2 * PERIOD, 100e-12, 0.4 * PERIOD, 100e-12, 0.0, 2.0, PERIOD, end)
    turn_on = 0.2 * PERIOD + 25e-12
    time = uneven_grid(end, 150, extra=corners[0])
    drain = 0.05 + 1.5 * np.sin(np.pi * (time - turn_on) / PERIOD) ** 2
    values, average = measure.turn_on_voltage(time, sample(time, corners), drain, 0.5, PERIOD, CYCLES)
    assert len(values) == CYCLES
    assert average == pytest.approx(0.05, abs=2e-3)


def test_rise_and_fall_times():
    end = 40 * PERIOD
    corners = trapezoid_corners(0.2 * PERIOD, 100e-12, 0.4 * PERIOD, 200e-12, 0.0, 2.0, PERIOD, end)
    time = uneven_grid(end, 150, extra=corners[0])
    gate = sample(time, corners)
    assert measure.transition_time(time, gate, 0.0, 2.0, "rising", PERIOD, CYCLES) == \
        pytest.approx(60e-12, abs=1e-15)
    assert measure.transition_time(time, gate, 0.0, 2.0, "falling", PERIOD, CYCLES) == \
        pytest.approx(120e-12, abs=1e-15)


def test_edge_cut_by_record_end_is_left_out():
    corners = trapezoid_corners(0.2 * PERIOD, 100e-12, 0.4 * PERIOD, 200e-12, 0.0, 2.0, PERIOD, 50 * PERIOD)
    # The record ends 50 ps into a rising edge, past its 50% point only for a faster edge.
    end = 39 * PERIOD + 0.2 * PERIOD + 50e-12
    time = uneven_grid(end, 150, extra=corners[0])
    gate = sample(time, corners)
    assert measure.transition_time(time, gate, 0.0, 2.0, "rising", PERIOD, CYCLES) == \
        pytest.approx(60e-12, abs=1e-15)
    short = time < 0.2 * PERIOD + 50e-12
    with pytest.raises(measure.MeasurementError):
        measure.transition_time(time[short], gate[short], 0.0, 2.0, "rising", 0.2 * PERIOD, 1)


@pytest.mark.parametrize("offset, expected", [(8e-12, 8e-12), (-5e-12, -5e-12)])
def test_strobe_lead(offset, expected):
    end = 40 * PERIOD
    gate_corners = trapezoid_corners(0.2 * PERIOD, 100e-12, 0.4 * PERIOD, 100e-12, 0.0, 2.0, PERIOD, end)
    # The strobe is high except for a pulse low whose falling edge crosses 0.5 V at gate rise minus offset.
    strobe_fall = 0.2 * PERIOD + 25e-12 - offset - 75e-12
    strobe_corners = trapezoid_corners(strobe_fall, 100e-12, 0.5 * PERIOD, 100e-12, 0.0, 2.0, PERIOD, end)
    time = uneven_grid(end, 150, extra=np.concatenate((gate_corners[0], strobe_corners[0])))
    gate = sample(time, gate_corners)
    strobe = 2.0 - sample(time, strobe_corners)
    assert measure.lead(time, gate, 0.5, strobe, 0.5, PERIOD, CYCLES) == pytest.approx(expected, abs=1e-15)


def test_no_crossing_in_window_raises():
    time = uneven_grid(40 * PERIOD, 50)
    with pytest.raises(MeasurementError, match="no rising crossing"):
        measure.turn_on_voltage(time, np.zeros_like(time), np.ones_like(time), 0.5, PERIOD, CYCLES)


# WORST CASE
@pytest.mark.parametrize("values", [[2.6, 1.1, 0.4], [0.4, 1.1, 2.6]])
def test_peak_and_trough_in_both_orders(values):
    assert measure.peak(values) == 2.6
    assert measure.trough(values) == 0.4


def test_gate_rise_at_record_end_is_left_out_of_the_lead():
    end = 39 * PERIOD + 0.2 * PERIOD + 30e-12
    gate_corners = trapezoid_corners(0.2 * PERIOD, 100e-12, 0.4 * PERIOD, 100e-12, 0.0, 2.0, PERIOD, 50 * PERIOD)
    # The strobe falls 60 ps after each gate rise crosses 0.5 V, so the last one falls after the record ends.
    strobe_fall = 0.2 * PERIOD + 25e-12 + 60e-12 - 75e-12
    strobe_corners = trapezoid_corners(strobe_fall, 100e-12, 0.5 * PERIOD, 100e-12, 0.0, 2.0, PERIOD, 50 * PERIOD)
    time = uneven_grid(end, 150, extra=np.concatenate((gate_corners[0], strobe_corners[0])))
    gate = sample(time, gate_corners)
    strobe = 2.0 - sample(time, strobe_corners)
    assert measure.lead(time, gate, 0.5, strobe, 0.5, PERIOD, CYCLES) == pytest.approx(-60e-12, abs=1e-15)


# SAMPLING INSTANT
@pytest.mark.parametrize("early", [8e-12, -5e-12])
def test_sample_lead_of_a_track_and_hold(early):
    time = uneven_grid(40 * PERIOD, 400)
    phase = (time / PERIOD) % 1.0
    turn_on = 0.5
    tap = 0.6 * np.cos(2 * np.pi * (phase - turn_on + 0.25)) + 0.05
    gate = np.where(phase >= turn_on, 2.0, 0.0)
    cycles_start = np.arange(40) * PERIOD
    strobe_falls = cycles_start + turn_on * PERIOD - early - 30e-12
    strobe = np.ones_like(time) * 2.0
    for fall in strobe_falls:
        strobe[(time >= fall) & (time < fall + 0.4 * PERIOD)] = 0.0
    held = track_and_hold(time, tap, cycles_start + turn_on * PERIOD - early)
    lead = measure.sample_lead(time, gate, 1.0, strobe, 1.0, held, tap, 100e-12, PERIOD, CYCLES)
    assert lead == pytest.approx(early, abs=1.5e-12)


def test_late_sample_on_a_rising_drain_gives_a_negative_lead():
    time = uneven_grid(40 * PERIOD, 400)
    phase = (time / PERIOD) % 1.0
    # The tracked difference bottoms out just before turn-on and rises again after it.
    tap = 0.3 * np.cos(2 * np.pi * (phase - 0.48))
    gate = np.where(phase >= 0.5, 2.0, 0.0)
    opens = np.arange(40) * PERIOD + 0.5 * PERIOD + 20e-12
    strobe = np.where((phase >= 0.5 + 10e-12 / PERIOD) & (phase < 0.9), 0.0, 2.0)
    held = track_and_hold(time, tap, opens)
    lead = measure.sample_lead(time, gate, 1.0, strobe, 1.0, held, tap, 100e-12, PERIOD, CYCLES)
    assert lead == pytest.approx(-20e-12, abs=1.5e-12)


def test_sample_lead_without_a_matching_level_raises():
    time = uneven_grid(40 * PERIOD, 400)
    phase = (time / PERIOD) % 1.0
    gate = np.where(phase >= 0.5, 2.0, 0.0)
    strobe = np.where((phase >= 0.45) & (phase < 0.9), 0.0, 2.0)
    tap = 0.1 * np.ones_like(time)
    with pytest.raises(MeasurementError):
        measure.sample_lead(time, gate, 1.0, strobe, 1.0, tap + 0.5, tap, 100e-12, PERIOD, CYCLES)
