import sys

from . import measure
from .bench import CYCLES, PERIOD, load, main, switch_threshold

VECTORS = ("time", "v(gate)", "v(strobe)", "v(vdrv)")


def figures():
    vectors = load("driver.raw", VECTORS)
    threshold = switch_threshold()
    time, gate = vectors["time"], vectors["v(gate)"]
    swing = measure.mean(time, vectors["v(vdrv)"], PERIOD, CYCLES)

    return {
        "duty_pct": 100 * measure.duty(time, gate, threshold, PERIOD, CYCLES),
        "rise_ps": 1e12 * measure.transition_time(time, gate, 0.0, swing, "rising", PERIOD, CYCLES),
        "fall_ps": 1e12 * measure.transition_time(time, gate, 0.0, swing, "falling", PERIOD, CYCLES),
        "strobe_lead_ps": 1e12 * measure.lead(time, gate, threshold, vectors["v(strobe)"], threshold,
                                              PERIOD, CYCLES),
    }


if __name__ == "__main__":
    sys.exit(main(figures, "dialtune.driver"))
