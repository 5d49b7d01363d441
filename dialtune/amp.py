import math
import sys
from functools import cache

import numpy as np

from . import measure
from .bench import CYCLES, PERIOD, load, main_each, switch_threshold, threshold_sweep
from .measure import MeasurementError

LOAD_OHMS = 50.0
CODE_BITS = 5
TICK_CYCLES = 16

# DETECTOR SAMPLE
TRACKED = ("v(xdut.xdetector.tapd)", "v(xdut.xdetector.tapr)")
HELD = ("v(xdut.xdetector.held)", "v(xdut.xdetector.holdr)")
HOLD_DELAY = 100e-12  # after the strobe fall the hold switches are off, and the latch still resets

VECTORS = ("time", "v(rfout)", "v(xdut.drain)", "v(xdut.gate)", "v(xdut.strobe)", "v(rst_n)", "v(done)",
           "v(vdd)", "v(vdrv)", "v(vlog)", "i(vvdd)", "i(vvdrv)", "i(vvlog)",
           "v(code4)", "v(code3)", "v(code2)", "v(code1)", "v(code0)",
           "v(xdut.xload.choke)", "v(xdut.xload.series)", "v(xdut.xload.series_r)",
           "i(l.xdut.xload.lchoke)", "i(l.xdut.xload.lseries)") + TRACKED + HELD


def code(vectors, level):
    value = 0
    for bit in range(CODE_BITS):
        if vectors[f"v(code{bit})"][-1] > level:
            value |= 1 << bit
    return value


def calibration_cycles(time, reset, done, level):
    releases = measure.crossings(time, reset, level, "rising")
    if releases.size == 0:
        raise MeasurementError("rst_n never rises")
    release = releases[-1]
    finishes = measure.crossings(time, done, level, "rising")
    finishes = finishes[finishes > release]
    if finishes.size == 0:
        raise MeasurementError("done never rises after reset release")
    return math.ceil((finishes[0] - release) / (TICK_CYCLES * PERIOD))


def sample_lead(vectors, threshold):
    """Time from the detector's effective sample to each gate rise, averaged."""
    held = vectors[HELD[0]] - vectors[HELD[1]]
    tracked = vectors[TRACKED[0]] - vectors[TRACKED[1]]
    return measure.sample_lead(vectors["time"], vectors["v(xdut.gate)"], threshold, vectors["v(xdut.strobe)"],
                               threshold, held, tracked, HOLD_DELAY, PERIOD, CYCLES)


def measurements():
    vectors = load("amp.raw", VECTORS)
    sweep = threshold_sweep()
    time = vectors["time"]
    gate, drain_node = vectors["v(xdut.gate)"], vectors["v(xdut.drain)"]

    @cache
    def threshold():
        return switch_threshold(sweep)

    # OUTPUT SPECTRUM
    @cache
    def amplitudes():
        return measure.harmonics(time, vectors["v(rfout)"], PERIOD, CYCLES, 3)

    def output():
        return measure.load_power(amplitudes()[1], LOAD_OHMS)

    # SUPPLIES
    @cache
    def drain():
        power = measure.supply_power(time, vectors["v(vdd)"], vectors["i(vvdd)"], PERIOD, CYCLES)
        if power <= 0:
            raise MeasurementError("drain supply delivers no power")
        return power

    @cache
    def driver():
        return measure.supply_power(time, vectors["v(vdrv)"], vectors["i(vvdrv)"], PERIOD, CYCLES)

    @cache
    def logic():
        return measure.supply_power(time, vectors["v(vlog)"], vectors["i(vvlog)"], PERIOD, CYCLES)

    def total():
        return drain() + driver() + logic()

    # DRAIN POWER SPLIT
    # The drain node takes what the choke brings less what the series branch carries away,
    # and all of it is lost in the switch, the bank and the detector.
    choke_current = vectors["i(l.xdut.xload.lchoke)"]
    series_current = vectors["i(l.xdut.xload.lseries)"]

    def choke_loss():
        return measure.branch_power(time, choke_current, vectors["v(xdut.xload.choke)"], drain_node,
                                    PERIOD, CYCLES)

    def series_loss():
        return measure.branch_power(time, series_current, vectors["v(xdut.xload.series)"],
                                    vectors["v(xdut.xload.series_r)"], PERIOD, CYCLES)

    def node_loss():
        return measure.branch_power(time, choke_current - series_current, drain_node, np.zeros_like(time),
                                    PERIOD, CYCLES)

    def load_total():
        return measure.mean(time, vectors["v(rfout)"] ** 2 / LOAD_OHMS, PERIOD, CYCLES)

    # SWITCH
    @cache
    def turn_on():
        return measure.turn_on_voltage(time, gate, drain_node, threshold(), PERIOD, CYCLES)[1]

    def turn_on_ratio():
        supply = measure.mean(time, vectors["v(vdd)"], PERIOD, CYCLES)
        if supply <= 0:
            raise MeasurementError(f"drain supply averages {supply:.4g} V")
        return abs(turn_on()) / supply

    def strobe_lead():
        return measure.lead(time, gate, threshold(), vectors["v(xdut.strobe)"], threshold(), PERIOD, CYCLES)

    # CALIBRATION
    @cache
    def logic_level():
        return 0.5 * measure.mean(time, vectors["v(vlog)"], PERIOD, CYCLES)

    return {
        "pout_dbm": lambda: measure.dbm(output()),
        "h2_dbc": lambda: measure.dbc(amplitudes()[2], amplitudes()[1]),
        "h3_dbc": lambda: measure.dbc(amplitudes()[3], amplitudes()[1]),
        "pdc_drain_mw": lambda: 1e3 * drain(),
        "pdc_driver_mw": lambda: 1e3 * driver(),
        "pdc_logic_mw": lambda: 1e3 * logic(),
        "pdc_total_mw": lambda: 1e3 * total(),
        "loss_choke_mw": lambda: 1e3 * choke_loss(),
        "loss_series_mw": lambda: 1e3 * series_loss(),
        "loss_drain_node_mw": lambda: 1e3 * node_loss(),
        "load_total_mw": lambda: 1e3 * load_total(),
        "eff_pct": lambda: 100 * output() / drain(),
        "overall_eff_pct": lambda: 100 * output() / total(),
        "vds_peak_v": lambda: measure.peak(measure.window_values(time, drain_node, PERIOD, CYCLES)),
        "vth_v": threshold,
        "von_v": turn_on,
        "von_ratio": turn_on_ratio,
        "strobe_lead_ps": lambda: 1e12 * strobe_lead(),
        "sample_lead_ps": lambda: 1e12 * sample_lead(vectors, threshold()),
        "duty_pct": lambda: 100 * measure.duty(time, gate, threshold(), PERIOD, CYCLES),
        "code": lambda: code(vectors, logic_level()),
        "cal_cycles": lambda: calibration_cycles(time, vectors["v(rst_n)"], vectors["v(done)"], logic_level()),
    }


if __name__ == "__main__":
    sys.exit(main_each(measurements, "dialtune.amp"))
