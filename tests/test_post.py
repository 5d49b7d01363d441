import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from dialtune.bench import main_each, measure_each
from dialtune.measure import MeasurementError
from rawfile import write_raw
from waves import PERIOD, sample, track_and_hold, trapezoid_corners, uneven_grid

ROOT = Path(__file__).resolve().parents[1]
CRITICAL = 100e-9 * 1000 / 0.45

# AMPLIFIER RECORD
END = 50 * PERIOD
GATE_START = 0.2 * PERIOD  # the 0 to 2 V gate edge crosses the 0.5 V threshold 25 ps later
TURN_ON = GATE_START + 25e-12
RESET_RELEASE = 1e-9 + 50e-12
DONE_RISE = RESET_RELEASE + 2.5 * 16 * PERIOD
CODE = (1, 0, 1, 1, 0)  # code4 to code0
SAMPLE_LEAD = 5e-12  # the track-and-hold opens this long before turn-on
CHOKE_OHMS = 7.67
SERIES_OHMS = 7.43


def amp_vectors():
    # Above 0.5 V for the last 75 ps of the rise, the width and the first 75 ps of the fall.
    gate_corners = trapezoid_corners(GATE_START, 100e-12, 0.4 * PERIOD - 150e-12, 100e-12, 0.0, 2.0,
                                     PERIOD, END)
    strobe_corners = trapezoid_corners(TURN_ON - 8e-12 - 75e-12, 100e-12, 0.5 * PERIOD, 100e-12,
                                       0.0, 2.0, PERIOD, END)
    peaks = TURN_ON + (np.arange(60) + 0.5) * PERIOD
    time = uneven_grid(END, 120, extra=np.concatenate((gate_corners[0], strobe_corners[0], peaks,
                                                       [1e-9, 1.1e-9, DONE_RISE - 50e-12,
                                                        DONE_RISE + 50e-12])))
    phase = 2 * np.pi * time / PERIOD
    ones = np.ones_like(time)
    vectors = {
        "time": time,
        "v(rfout)": 0.6 * np.sin(phase) + 0.0006 * np.sin(2 * phase) + 0.006 * np.sin(3 * phase),
        "v(xdut.drain)": 0.05 + 1.5 * np.sin(np.pi * (time - TURN_ON) / PERIOD) ** 2,
        "v(xdut.gate)": sample(time, gate_corners),
        "v(xdut.strobe)": 2.0 - sample(time, strobe_corners),
        "v(rst_n)": np.interp(time, [1e-9, 1.1e-9], [0.0, 1.2]),
        "v(done)": np.interp(time, [DONE_RISE - 50e-12, DONE_RISE + 50e-12], [0.0, 1.2]),
        "v(vdd)": 0.8 * ones,
        "v(vdrv)": 2.0 * ones,
        "v(vlog)": 1.2 * ones,
        "i(vvdd)": -(0.02 + 0.01 * np.sin(phase)),
        "i(vvdrv)": -0.002 * ones,
        "i(vvlog)": -0.0005 * ones,
    }
    for bit, value in zip(range(4, -1, -1), CODE):
        vectors[f"v(code{bit})"] = 1.2 * value * ones

    # LOAD NETWORK
    choke_current = 0.02 + 0.01 * np.sin(phase)
    series_current = 0.012 * np.sin(phase)
    vectors["i(l.xdut.xload.lchoke)"] = choke_current
    vectors["i(l.xdut.xload.lseries)"] = series_current
    vectors["v(xdut.xload.choke)"] = vectors["v(xdut.drain)"] + CHOKE_OHMS * choke_current
    vectors["v(xdut.xload.series_r)"] = 0.3 * np.cos(phase)
    vectors["v(xdut.xload.series)"] = vectors["v(xdut.xload.series_r)"] + SERIES_OHMS * series_current

    # DETECTOR
    tap = -0.2 * np.sin(2 * np.pi * (time - TURN_ON) / PERIOD)
    opens = TURN_ON - SAMPLE_LEAD + np.arange(60) * PERIOD
    vectors["v(xdut.xdetector.tapd)"] = tap + 0.02
    vectors["v(xdut.xdetector.held)"] = track_and_hold(time, tap, opens) + 0.02
    vectors["v(xdut.xdetector.tapr)"] = 0.02 * ones
    vectors["v(xdut.xdetector.holdr)"] = 0.02 * ones
    return vectors


def write_threshold(folder, sweep_name="v(gth)", ceiling=50 * CRITICAL):
    gate = np.arange(0.0, 1.2, 0.013)
    current = CRITICAL * np.exp((gate - 0.5) / 0.04)
    current = np.minimum(current, ceiling)
    write_raw(folder / "vth.raw", {sweep_name: gate, "i(vdth)": -current},
              plotname="DC transfer characteristic")


def run(module, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, "-m", module], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result, figures


@pytest.fixture(scope="module")
def amp_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("amp")
    write_raw(folder / "amp.raw", amp_vectors(), binary=True)
    write_threshold(folder)
    return folder


@pytest.fixture(scope="module")
def amp_figures(amp_folder):
    return run("dialtune.amp", amp_folder)[1]


def test_amp_figures(amp_folder):
    result, figures = run("dialtune.amp", amp_folder)
    assert result.returncode == 0, result.stderr
    output = 0.36 / 100
    expected = {
        "pout_dbm": 10 * math.log10(output / 1e-3),
        "h2_dbc": -60.0,
        "h3_dbc": -40.0,
        "pdc_drain_mw": 16.0,
        "pdc_driver_mw": 4.0,
        "pdc_logic_mw": 0.6,
        "pdc_total_mw": 20.6,
        "loss_choke_mw": 1e3 * CHOKE_OHMS * (0.02 ** 2 + 0.01 ** 2 / 2),
        "loss_series_mw": 1e3 * SERIES_OHMS * 0.012 ** 2 / 2,
        "loss_drain_node_mw": 16.0 + 0.75 * math.sin(2 * math.pi * TURN_ON / PERIOD),
        "load_total_mw": 1e3 * (0.6 ** 2 + 0.0006 ** 2 + 0.006 ** 2) / 2 / 50,
        "eff_pct": 100 * output / 0.016,
        "overall_eff_pct": 100 * output / 0.0206,
        "vds_peak_v": 1.55,
        "vth_v": 0.5,
        "von_v": 0.05,
        "von_ratio": 0.0625,
        "strobe_lead_ps": 8.0,
        "sample_lead_ps": 1e12 * SAMPLE_LEAD,
        "duty_pct": 40.0,
        "code": 22,
        "cal_cycles": 3,
    }
    assert list(figures) == list(expected)
    tolerance = {"pout_dbm": 0.02, "h2_dbc": 0.05, "h3_dbc": 0.05, "eff_pct": 0.05, "loss_choke_mw": 0.01,
                 "loss_series_mw": 0.002, "loss_drain_node_mw": 0.01, "load_total_mw": 0.005,
                 "overall_eff_pct": 0.05, "strobe_lead_ps": 0.01, "sample_lead_ps": 1.0, "duty_pct": 1e-4}
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=tolerance.get(name, 1e-3)), name


def test_amp_reads_ascii_and_sweep_name(tmp_path):
    write_raw(tmp_path / "amp.raw", amp_vectors())
    write_threshold(tmp_path, "v(v-sweep)")
    result, figures = run("dialtune.amp", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["vth_v"] == pytest.approx(0.5, abs=1e-6)
    assert figures["code"] == 22


def test_amp_missing_threshold_sweep_fails(tmp_path):
    write_raw(tmp_path / "amp.raw", amp_vectors(), binary=True)
    result, figures = run("dialtune.amp", tmp_path)
    assert result.returncode != 0
    assert "vth.raw: no such file" in result.stderr
    assert figures == {}


def no_done(vectors):
    vectors["v(done)"] = np.zeros_like(vectors["time"])


def swapped_drain_current(vectors):
    vectors["i(vvdd)"] = -vectors["i(vvdd)"]


def dropped(name):
    def damage(vectors):
        del vectors[name]
    return damage


@pytest.mark.parametrize("damage, message", [(dropped("v(code2)"), "v(code2)"),
                                             (dropped("i(vvlog)"), "i(vvlog)"),
                                             (dropped("v(done)"), "v(done)"),
                                             (dropped("v(xdut.xdetector.holdr)"), "v(xdut.xdetector.holdr)")])
def test_amp_bad_record_fails(tmp_path, damage, message):
    vectors = amp_vectors()
    damage(vectors)
    write_raw(tmp_path / "amp.raw", vectors, binary=True)
    write_threshold(tmp_path)
    result, figures = run("dialtune.amp", tmp_path)
    assert result.returncode != 0
    assert message in result.stderr
    assert figures == {}


def test_amp_truncated_record_fails(amp_folder, tmp_path):
    data = (amp_folder / "amp.raw").read_bytes()
    (tmp_path / "amp.raw").write_bytes(data[:-100])
    write_threshold(tmp_path)
    result, figures = run("dialtune.amp", tmp_path)
    assert result.returncode != 0
    assert "truncated" in result.stderr
    assert figures == {}


# FIGURES LEFT OUT
def crossed_hold(vectors):
    vectors["v(xdut.xdetector.held)"] = vectors["v(xdut.xdetector.holdr)"] + 1.0  # tracked swing is 0.2 V


DRAIN_GROUP = ["pdc_drain_mw", "pdc_total_mw", "eff_pct", "overall_eff_pct"]
THRESHOLD_GROUP = ["vth_v", "von_v", "von_ratio", "strobe_lead_ps", "sample_lead_ps", "duty_pct"]


def check_left_out(result, figures, good, missing, message):
    assert result.returncode == 0, result.stderr
    assert figures == {name: value for name, value in good.items() if name not in missing}
    reasons = result.stderr.splitlines()
    assert len(reasons) == len(missing), result.stderr
    for name, line in zip(missing, reasons):
        assert line.startswith(f"dialtune.amp: {name} not measured: {message}"), line


@pytest.mark.parametrize("damage, missing, message", [
    (crossed_hold, ["sample_lead_ps"], "tracked difference never reaches the value held"),
    (no_done, ["cal_cycles"], "done never rises after reset release"),
    (swapped_drain_current, DRAIN_GROUP, "supply absorbs"),
])
def test_amp_figure_left_out(amp_figures, tmp_path, damage, missing, message):
    vectors = amp_vectors()
    damage(vectors)
    write_raw(tmp_path / "amp.raw", vectors, binary=True)
    write_threshold(tmp_path)
    result, figures = run("dialtune.amp", tmp_path)
    check_left_out(result, figures, amp_figures, missing, message)


def test_amp_threshold_never_reached(amp_folder, amp_figures, tmp_path):
    (tmp_path / "amp.raw").write_bytes((amp_folder / "amp.raw").read_bytes())
    write_threshold(tmp_path, ceiling=0.5 * CRITICAL)
    result, figures = run("dialtune.amp", tmp_path)
    check_left_out(result, figures, amp_figures, THRESHOLD_GROUP, "drain current never reaches")


# FIGURE BY FIGURE
def no_edge():
    raise MeasurementError("no edge in the window")


@pytest.mark.parametrize("order", [("lost", "kept"), ("kept", "lost")])
def test_measure_each_keeps_what_measures(order):
    measures = {"lost": no_edge, "kept": lambda: 2.5}
    figures, reasons = measure_each({name: measures[name] for name in order})
    assert figures == {"kept": 2.5}
    assert reasons == {"lost": "no edge in the window"}


def test_measure_each_leaves_out_nan():
    figures, reasons = measure_each({"ratio": lambda: math.nan, "kept": lambda: 3})
    assert figures == {"kept": 3}
    assert reasons == {"ratio": "value is nan"}


@pytest.mark.parametrize("measures, status, output, errors", [
    ({"kept": lambda: 2.5}, 0, "kept = 2.5\n", ""),
    ({"lost": no_edge, "kept": lambda: 2.5}, 0, "kept = 2.5\n",
     "bench: lost not measured: no edge in the window\n"),
    ({"lost": no_edge}, 1, "", "bench: lost not measured: no edge in the window\n"),
])
def test_main_each_status(capsys, measures, status, output, errors):
    assert main_each(lambda: measures, "bench") == status
    assert capsys.readouterr() == (output, errors)


def test_main_each_setup_failure(capsys):
    def unreadable():
        raise MeasurementError("amp.raw: no vector v(done)")
    assert main_each(unreadable, "bench") == 1
    assert capsys.readouterr() == ("", "bench: amp.raw: no vector v(done)\n")


# DRIVER RECORD
def test_driver_figures(tmp_path):
    end = 40 * PERIOD
    gate_corners = trapezoid_corners(GATE_START, 100e-12, 0.5 * PERIOD - 100e-12, 200e-12, 0.0, 2.0,
                                     PERIOD, end)
    strobe_corners = trapezoid_corners(TURN_ON - 6e-12 - 75e-12, 100e-12, 0.5 * PERIOD, 100e-12,
                                       0.0, 2.0, PERIOD, end)
    time = uneven_grid(end, 120, extra=np.concatenate((gate_corners[0], strobe_corners[0])))
    write_raw(tmp_path / "driver.raw", {
        "time": time,
        "v(gate)": sample(time, gate_corners),
        "v(strobe)": 2.0 - sample(time, strobe_corners),
        "v(vdrv)": np.full_like(time, 2.0),
    })
    write_threshold(tmp_path)
    result, figures = run("dialtune.driver", tmp_path)
    assert result.returncode == 0, result.stderr
    # Above 0.5 V from 25 ps into the rise to 150 ps into the fall.
    duty = (0.5 * PERIOD - 100e-12 + 75e-12 + 150e-12) / PERIOD
    assert list(figures) == ["duty_pct", "rise_ps", "fall_ps", "strobe_lead_ps"]
    assert figures["duty_pct"] == pytest.approx(100 * duty, abs=1e-4)
    assert figures["rise_ps"] == pytest.approx(60.0, abs=0.01)
    assert figures["fall_ps"] == pytest.approx(120.0, abs=0.01)
    assert figures["strobe_lead_ps"] == pytest.approx(6.0, abs=0.01)


def test_driver_without_run_folder_fails():
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "-m", "dialtune.driver"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
