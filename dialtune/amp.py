import math
import sys

import numpy as np

from . import measure
from .bench import CYCLES, PERIOD, load, main, switch_threshold
from .measure import MeasurementError

LOAD_OHMS = 50.0
CODE_BITS = 5
TICK_CYCLES = 16

VECTORS = ("time", "v(rfout)", "v(xdut.drain)", "v(xdut.gate)", "v(xdut.strobe)", "v(rst_n)", "v(done)",
           "v(vdd)", "v(vdrv)", "v(vlog)", "i(vvdd)", "i(vvdrv)", "i(vvlog)",
           "v(code4)", "v(code3)", "v(code2)", "v(code1)", "v(code0)",
           "v(xdut.xload.choke)", "v(xdut.xload.series)", "v(xdut.xload.series_r)",
           "i(l.xdut.xload.lchoke)", "i(l.xdut.xload.lseries)",
           "v(xdut.xdetector.tapd)", "v(xdut.xdetector.tapr)", "v(xdut.xdetector.held)",
           "v(xdut.xdetector.holdr)")
HOLD_DELAY = 100e-12  # after the strobe fall the hold switches are off, and the latch still resets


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


def figures():
    vectors = load("amp.raw", VECTORS)
    threshold = switch_threshold()
    time = vectors["time"]

    # OUTPUT SPECTRUM
    amplitudes = measure.harmonics(time, vectors["v(rfout)"], PERIOD, CYCLES, 3)
    output = measure.load_power(amplitudes[1], LOAD_OHMS)

    # SUPPLIES
    drain = measure.supply_power(time, vectors["v(vdd)"], vectors["i(vvdd)"], PERIOD, CYCLES)
    driver = measure.supply_power(time, vectors["v(vdrv)"], vectors["i(vvdrv)"], PERIOD, CYCLES)
    logic = measure.supply_power(time, vectors["v(vlog)"], vectors["i(vvlog)"], PERIOD, CYCLES)
    total = drain + driver + logic
    if drain <= 0:
        raise MeasurementError("drain supply delivers no power")

    # DRAIN POWER SPLIT
    # The drain node takes what the choke brings less what the series branch carries away,
    # and all of it is lost in the switch, the bank and the detector.
    drain_node = vectors["v(xdut.drain)"]
    choke_current = vectors["i(l.xdut.xload.lchoke)"]
    series_current = vectors["i(l.xdut.xload.lseries)"]
    zero = np.zeros_like(time)
    choke_loss = measure.branch_power(time, choke_current, vectors["v(xdut.xload.choke)"], drain_node,
                                      PERIOD, CYCLES)
    series_loss = measure.branch_power(time, series_current, vectors["v(xdut.xload.series)"],
                                       vectors["v(xdut.xload.series_r)"], PERIOD, CYCLES)
    node_loss = measure.branch_power(time, choke_current - series_current, drain_node, zero, PERIOD, CYCLES)
    load_total = measure.mean(time, vectors["v(rfout)"] ** 2 / LOAD_OHMS, PERIOD, CYCLES)

    # SWITCH
    _, turn_on = measure.turn_on_voltage(time, vectors["v(xdut.gate)"], vectors["v(xdut.drain)"],
                                         threshold, PERIOD, CYCLES)
    supply = measure.mean(time, vectors["v(vdd)"], PERIOD, CYCLES)
    lead = measure.lead(time, vectors["v(xdut.gate)"], threshold, vectors["v(xdut.strobe)"], threshold,
                        PERIOD, CYCLES)

    held = vectors["v(xdut.xdetector.held)"] - vectors["v(xdut.xdetector.holdr)"]
    tracked = vectors["v(xdut.xdetector.tapd)"] - vectors["v(xdut.xdetector.tapr)"]
    sample = measure.sample_lead(time, vectors["v(xdut.gate)"], threshold, vectors["v(xdut.strobe)"],
                                 threshold, held, tracked, HOLD_DELAY, PERIOD, CYCLES)

    # CALIBRATION
    logic_level = 0.5 * measure.mean(time, vectors["v(vlog)"], PERIOD, CYCLES)

    return {
        "pout_dbm": measure.dbm(output),
        "h2_dbc": measure.dbc(amplitudes[2], amplitudes[1]),
        "h3_dbc": measure.dbc(amplitudes[3], amplitudes[1]),
        "pdc_drain_mw": 1e3 * drain,
        "pdc_driver_mw": 1e3 * driver,
        "pdc_logic_mw": 1e3 * logic,
        "pdc_total_mw": 1e3 * total,
        "loss_choke_mw": 1e3 * choke_loss,
        "loss_series_mw": 1e3 * series_loss,
        "loss_drain_node_mw": 1e3 * node_loss,
        "load_total_mw": 1e3 * load_total,
        "eff_pct": 100 * output / drain,
        "overall_eff_pct": 100 * output / total,
        "vds_peak_v": measure.peak(measure.window_values(time, vectors["v(xdut.drain)"], PERIOD, CYCLES)),
        "vth_v": threshold,
        "von_v": turn_on,
        "von_ratio": abs(turn_on) / supply,
        "strobe_lead_ps": 1e12 * lead,
        "sample_lead_ps": 1e12 * sample,
        "duty_pct": 100 * measure.duty(time, vectors["v(xdut.gate)"], threshold, PERIOD, CYCLES),
        "code": code(vectors, logic_level),
        "cal_cycles": calibration_cycles(time, vectors["v(rst_n)"], vectors["v(done)"], logic_level),
    }


if __name__ == "__main__":
    sys.exit(main(figures, "dialtune.amp"))
