import math

import numpy as np
import pytest

from dialtune import model_bench
from dialtune.model import (CARRIER_HZ, Amplifier, Channel, Gate, ModelError, Network, Solver, Switch,
                            fit_capacitance, fit_channel, fixed_bank, ideal_channel, junction_curve,
                            linear_capacitance, search)
from dialtune.model_bench import BenchError
from dialtune.raw import RawFileError
from rawfile import write_raw

LOAD = 50.0
OMEGA = 2 * math.pi * CARRIER_HZ
PERIOD = 1 / CARRIER_HZ
VDD = 0.8

# Sokal's nominal class E at 50% duty and infinite loaded Q
SOKAL_SHUNT = 0.1836 / (OMEGA * LOAD)
SOKAL_EXCESS = 1.1525 * LOAD
SOKAL_POWER = 0.5768
SOKAL_PEAK = 3.562

# The finite-Q correction to the nominal design is near 0.45/Q (Raab), and a choke of 1e4 R/omega
# adds under 0.1%, so both answers should land within 0.3% of the infinite-Q values.
LOADED_Q = 200.0
CHOKE = 1e4 * LOAD / OMEGA
ON_RESISTANCE = 0.02
EDGE = 1e-12
SWING = 1.0


# IDEAL CLASS E
def ideal_amplifier():
    network = Network(choke=CHOKE, choke_resistance=0.0,
                      series=(LOADED_Q * LOAD + SOKAL_EXCESS) / OMEGA, series_resistance=0.0,
                      series_capacitance=1 / (OMEGA * LOADED_Q * LOAD),
                      output_capacitance=0.0, output_resistance=0.0, load=LOAD)
    # Sokal's shunt C is split: half in the switch's Coss, a quarter each in the fixed bank and the drain shunt.
    switch = Switch(ideal_channel(ON_RESISTANCE, SWING), linear_capacitance(0.5 * SOKAL_SHUNT),
                    linear_capacitance(0.0))
    # The channel conducts above half the swing, so a 50% duty needs the high time short by one edge.
    gate = Gate(SWING, EDGE, EDGE, PERIOD / 2 - EDGE)
    return Amplifier(vdd=VDD, network=network, switch=switch, gate=gate, bank=fixed_bank(0.25 * SOKAL_SHUNT),
                     shunt_capacitance=0.25 * SOKAL_SHUNT, shunt_conductance=0.0)


@pytest.fixture(scope="module")
def nominal():
    return Solver(ideal_amplifier()).steady_state(0)


def test_nominal_class_e_power_and_peak(nominal):
    assert nominal.pout == pytest.approx(SOKAL_POWER * VDD ** 2 / LOAD, rel=0.02)
    assert nominal.peak == pytest.approx(SOKAL_PEAK * VDD, rel=0.02)
    assert nominal.turn_on == pytest.approx(0.0, abs=0.01 * VDD)


def test_lossless_network_efficiency(nominal):
    # The on-resistance costs about 1.365 Ron/R of the output, here below 0.1%.
    assert nominal.efficiency == pytest.approx(1.0, abs=0.01)
    assert nominal.efficiency < 1.0


# CAPACITANCE FIT
@pytest.mark.parametrize("junction, potential, grading, fixed", [
    (0.8e-12, 0.7, 0.45, 0.3e-12),
    (2.5e-12, 0.55, 0.33, 0.1e-12),
])
def test_capacitance_fit_recovers_the_curve(junction, potential, grading, fixed):
    voltage = np.linspace(-0.25, 3.6, 60)
    curve = fit_capacitance(voltage, junction_curve(voltage, junction, potential, grading, fixed))
    assert curve.junction == pytest.approx(junction, rel=1e-4)
    assert curve.potential == pytest.approx(potential, rel=1e-4)
    assert curve.grading == pytest.approx(grading, rel=1e-4)
    assert curve.fixed == pytest.approx(fixed, rel=1e-4)
    assert curve.floor == -0.25
    assert curve(-1.0) == pytest.approx(curve(-0.25))


def garbage_curves():
    voltage = np.linspace(-0.25, 3.6, 60)
    clean = junction_curve(voltage, 0.8e-12, 0.7, 0.45, 0.3e-12)
    negative = clean.copy()
    negative[10] = -clean[10]
    missing = clean.copy()
    missing[20] = np.nan
    ragged = clean * (1 + 0.3 * (np.arange(clean.size) % 2))
    return {
        "too few": (voltage[:7], clean[:7]),
        "unmatched": (voltage, clean[:-1]),
        "negative": (voltage, negative),
        "nan": (voltage, missing),
        "ragged": (voltage, ragged),
    }


@pytest.mark.parametrize("case", list(garbage_curves()))
def test_capacitance_fit_rejects_garbage(case):
    voltage, capacitance = garbage_curves()[case]
    with pytest.raises(ModelError):
        fit_capacitance(voltage, capacitance)


# CHANNEL FIT
def test_channel_fit_recovers_the_channel():
    known = Channel(gain=0.45, threshold=0.42, degradation=0.35)
    drain, swing = 0.1, 1.2
    gate = np.arange(-0.2, 1.5001, 0.01)
    current = np.array([known.current(level, drain) for level in gate])
    found = fit_channel(gate, current, drain, swing)
    assert found.gain == pytest.approx(known.gain, rel=1e-4)
    assert found.threshold == pytest.approx(known.threshold, rel=1e-4)
    assert found.degradation == pytest.approx(known.degradation, rel=1e-3)
    assert found.resistance(swing) == pytest.approx(known.resistance(swing), rel=1e-4)


def test_channel_fit_rejects_a_reversed_current():
    known = Channel(gain=0.45, threshold=0.42, degradation=0.35)
    gate = np.arange(-0.2, 1.5001, 0.01)
    current = np.array([known.current(level, 0.1) for level in gate])
    with pytest.raises(ModelError, match="current sign"):
        fit_channel(gate, -current, 0.1, 1.2)


# CODE SEARCH
@pytest.mark.parametrize("target", range(32))
def test_search_reaches_every_code(target):
    asked = []

    def decide(code):
        asked.append(code)
        return code > target

    assert search(decide) == target
    assert len(asked) == 5


def test_search_rails():
    assert search(lambda code: True) == 0
    assert search(lambda code: False) == 31


# BLOCK RESULTS
NOISE_LOG = """
No. of Data Rows : 1
track_noise_v = 1.250000e-03
track_gain = 2.500000e-01
"""


def test_bench_error_is_a_model_error():
    assert issubclass(BenchError, ModelError)


def test_printed_reads_each_value_once():
    values = model_bench.printed(NOISE_LOG, ("track_noise_v", "track_gain"), "noise.log")
    assert values == {"track_noise_v": 1.25e-3, "track_gain": 0.25}


@pytest.mark.parametrize("log", [
    NOISE_LOG.replace("track_gain = 2.500000e-01\n", ""),
    NOISE_LOG + "track_gain = 2.500000e-01\n",
    NOISE_LOG.replace("2.500000e-01", "nan"),
    NOISE_LOG.replace("2.500000e-01", "garbage"),
], ids=["missing", "repeated", "nan", "garbage"])
def test_printed_rejects_a_bad_log(log):
    with pytest.raises(BenchError):
        model_bench.printed(log, ("track_noise_v", "track_gain"), "noise.log")


def current_log(count):
    return "".join(f"i(vbank0) = {index + 1}e-03,{index + 2}e-03\n" for index in range(count))


def test_complex_values_per_supply():
    values = model_bench.complex_values(current_log(3), ["i(vbank0)"], "shunt.log")
    assert values["i(vbank0)"] == [1e-3 + 2e-3j, 2e-3 + 3e-3j, 3e-3 + 4e-3j]


@pytest.mark.parametrize("count", [2, 4])
def test_complex_values_wrong_count_raises(count):
    with pytest.raises(BenchError, match="expected 3"):
        model_bench.complex_values(current_log(count), ["i(vbank0)"], "shunt.log")


def test_load_vectors(tmp_path):
    path = tmp_path / "channel.raw"
    sweep = {"v(gch)": np.linspace(0.0, 1.2, 13), "i(vdch)": np.zeros(13)}
    write_raw(path, sweep, plotname="DC transfer characteristic")
    vectors = model_bench.load_vectors(path, ("v(gch)", "i(vdch)"))
    assert vectors["v(gch)"][-1] == pytest.approx(1.2)
    with pytest.raises(BenchError, match="no vector v\\(doff\\)"):
        model_bench.load_vectors(path, ("v(gch)", "v(doff)"))


def test_load_vectors_missing_or_truncated_file(tmp_path):
    # read_raw raises its own RawFileError, which the bench's main reports as a failure.
    with pytest.raises(RawFileError, match="no such file"):
        model_bench.load_vectors(tmp_path / "channel.raw", ("v(gch)",))
    path = tmp_path / "coss.raw"
    write_raw(path, {"time": np.linspace(0.0, 1e-9, 11), "v(doff)": np.linspace(0.0, 1.0, 11)})
    path.write_bytes(path.read_bytes()[:-40])
    with pytest.raises(RawFileError, match="truncated"):
        model_bench.load_vectors(path, ("time", "v(doff)"))


SIGNOFF = {"SIGNOFF_DIR": "/tmp/run", "SIGNOFF_HEADER": "/tmp/run/header.spice",
           "SIGNOFF_NETLIST": "/tmp/run/dialtune.spice", "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "0.8",
           "SIGNOFF_TEMP": "27", "SIGNOFF_VDRV": "1.2", "SIGNOFF_VLOG": "1.2"}


def test_corner_from_the_environment(monkeypatch):
    for name, value in SIGNOFF.items():
        monkeypatch.setenv(name, value)
    place = model_bench.corner()
    assert place.name == "tt"
    assert (place.vdd, place.temp, place.vdrv) == (0.8, 27.0, 1.2)


@pytest.mark.parametrize("missing", list(SIGNOFF))
def test_corner_missing_variable_raises(monkeypatch, missing):
    for name, value in SIGNOFF.items():
        monkeypatch.setenv(name, value)
    monkeypatch.delenv(missing)
    with pytest.raises(BenchError, match=missing):
        model_bench.corner()
