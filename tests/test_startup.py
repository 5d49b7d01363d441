import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from dialtune.measure import MeasurementError
from dialtune.measure import fraction_above
from dialtune.startup import cycle_duties, ramp_end, settling_time
from rawfile import write_raw
from waves import PERIOD, uneven_grid

ROOT = Path(__file__).resolve().parents[1]
RAMP = 10e-9
SUPPLY = 2.0
EDGE = 20e-12
CYCLES = 100
END = RAMP + CYCLES * PERIOD


# SYNTHETIC START-UP
def pulse_corners(duties):
    """Output pulses after the ramp, one per period, high from a quarter period on.

    The edges are centred on the ends of the high time, so the duty at half the supply
    is exactly the one given.
    """
    times, values = [0.0], [0.0]
    for index, duty in enumerate(duties):
        rise = RAMP + (index + 0.25) * PERIOD
        fall = rise + duty * PERIOD
        times += [rise - EDGE / 2, rise + EDGE / 2, fall - EDGE / 2, fall + EDGE / 2]
        values += [0.0, SUPPLY, SUPPLY, 0.0]
    times.append(END)
    values.append(0.0)
    return np.array(times), np.array(values)


def startup_vectors(duties):
    corners = pulse_corners(duties)
    time = uneven_grid(END, 200, extra=np.concatenate((corners[0], [RAMP])))
    return {
        "time": time,
        "v(out)": np.interp(time, *corners),
        "v(xbuffer.bias)": 0.9 + 0.5 * np.sin(2 * np.pi * time / PERIOD),
        "v(vdrv)": np.interp(time, [0.0, RAMP, END], [0.0, SUPPLY, SUPPLY]),
    }


def settle(duties):
    vectors = startup_vectors(duties)
    time, supply = vectors["time"], vectors["v(vdrv)"]
    start = ramp_end(time, supply)
    starts, measured = cycle_duties(time, vectors["v(out)"] - 0.5 * supply, 0.0, start, PERIOD)
    return settling_time(starts, measured, start)


def decaying_duties(first_in_band):
    """Duty falling from 60% to 46%, first within 1 point of 46% at `first_in_band`."""
    duties = np.full(CYCLES, 0.46)
    duties[:first_in_band] = np.linspace(0.60, 0.475, first_in_band)
    return duties


# SETTLING
def test_duty_of_one_period():
    vectors = startup_vectors(np.full(CYCLES, 0.37))
    start = RAMP + 5 * PERIOD
    duty = fraction_above(vectors["time"], vectors["v(out)"] - 1.0, 0.0, start, start + PERIOD)
    assert duty == pytest.approx(0.37, abs=1e-6)


def test_ramp_end_found():
    vectors = startup_vectors(np.full(CYCLES, 0.46))
    assert ramp_end(vectors["time"], vectors["v(vdrv)"]) == pytest.approx(RAMP, abs=20e-12)


def test_known_settling():
    value, final = settle(decaying_duties(14))
    assert final == pytest.approx(0.46, abs=1e-6)
    assert value == pytest.approx(14 * PERIOD, abs=20e-12)


def test_settled_from_the_start():
    value, _ = settle(np.full(CYCLES, 0.46))
    assert value == pytest.approx(0, abs=20e-12)


def test_late_excursion_counts():
    duties = decaying_duties(10)
    duties[40] = 0.475
    value, _ = settle(duties)
    assert value == pytest.approx(41 * PERIOD, abs=20e-12)


def test_excursion_inside_band_is_ignored():
    duties = decaying_duties(10)
    duties[40] = 0.468
    value, _ = settle(duties)
    assert value == pytest.approx(10 * PERIOD, abs=20e-12)


def test_never_settles_fails():
    with pytest.raises(MeasurementError, match="still outside"):
        settle(np.linspace(0.60, 0.40, CYCLES))


def test_short_record_fails():
    starts = RAMP + PERIOD * np.arange(20)
    with pytest.raises(MeasurementError, match="fewer than"):
        settling_time(starts, np.full(20, 0.46), RAMP)


# POST SCRIPT
def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "dialtune.startup"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_post_prints_settling(tmp_path):
    write_raw(tmp_path / "startup.raw", startup_vectors(decaying_duties(20)), binary=True)

    result = run_post(tmp_path)

    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["settle_ns"]) == pytest.approx(20 * PERIOD * 1e9, abs=0.02)
    assert float(figures["final_duty_pct"]) == pytest.approx(46, abs=1e-3)


def test_post_missing_vector_fails(tmp_path):
    vectors = startup_vectors(decaying_duties(20))
    del vectors["v(out)"]
    write_raw(tmp_path / "startup.raw", vectors)

    result = run_post(tmp_path)

    assert result.returncode != 0
    assert "v(out)" in result.stderr


def test_post_never_settled_fails(tmp_path):
    write_raw(tmp_path / "startup.raw", startup_vectors(np.linspace(0.60, 0.40, CYCLES)))

    result = run_post(tmp_path)

    assert result.returncode != 0
    assert "settle_ns" not in result.stdout


def test_post_without_raw_fails(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "startup.raw" in result.stderr
