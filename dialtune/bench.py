import math
import os
import subprocess
import sys
from pathlib import Path

from .measure import MeasurementError, constant_current_threshold
from .raw import RawFileError, read_raw

CARRIER_HZ = 915e6
PERIOD = 1 / CARRIER_HZ
CYCLES = 32

# SWITCH THRESHOLD
SWITCH_WIDTH = 1000e-6
SWITCH_LENGTH = 0.45e-6
CRITICAL_CURRENT_PER_SQUARE = 100e-9


def environment(names, error=MeasurementError):
    """The SIGNOFF_ variables that a command bench needs."""
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise error(f"{', '.join(missing)} not set")
    return {name: os.environ[name] for name in names}


def run_ngspice(folder, deck, log, error=MeasurementError):
    """Run a deck in batch mode in its folder, with its output in log."""
    with open(log, "w") as handle:
        try:
            result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle,
                                    stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise error("ngspice is not on the path") from None
    if result.returncode != 0:
        raise error(f"ngspice exited with {result.returncode}; see {log}")


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set")
    return Path(folder)


def load(name, needed):
    path = run_folder() / name
    vectors = read_raw(path)
    missing = [vector for vector in needed if vector not in vectors]
    if missing:
        raise MeasurementError(f"{path}: no vector {', '.join(missing)}")
    return vectors


def threshold_sweep():
    """Gate voltage and drain current of the vth.raw sweep."""
    path = run_folder() / "vth.raw"
    vectors = read_raw(path)
    # ngspice names the swept source's value v(v-sweep) when the gate node is not written.
    gate = vectors.get("v(gth)", vectors.get("v(v-sweep)"))
    if gate is None:
        raise MeasurementError(f"{path}: no vector v(gth) or v(v-sweep)")
    if "i(vdth)" not in vectors:
        raise MeasurementError(f"{path}: no vector i(vdth)")
    # Drain current flows out of the + terminal of vdth, so ngspice reports it negative.
    return gate, -vectors["i(vdth)"]


def switch_threshold(sweep=None):
    """Constant-current threshold of the switch from the vth.raw sweep, read here unless given."""
    gate, current = threshold_sweep() if sweep is None else sweep
    critical = CRITICAL_CURRENT_PER_SQUARE * SWITCH_WIDTH / SWITCH_LENGTH
    return constant_current_threshold(gate, current, critical)


def report(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasurementError(f"{name} is {value}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(measure, program):
    try:
        report(measure())
    except (RawFileError, MeasurementError, OSError) as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    return 0


# FIGURE BY FIGURE
def measure_each(measures):
    """Run each name -> callable on its own; return the figures and the reason for each one left out."""
    figures, reasons = {}, {}
    for name, measurement in measures.items():
        try:
            value = measurement()
        except MeasurementError as error:
            reasons[name] = str(error)
            continue
        if math.isfinite(value):
            figures[name] = value
        else:
            reasons[name] = f"value is {value}"
    return figures, reasons


def main_each(measurements, program):
    """Like main, but a figure that can't be measured is left out and its reason printed.

    `measurements` reads the record and returns name -> callable; a failure there voids every figure.
    """
    try:
        figures, reasons = measure_each(measurements())
    except (RawFileError, MeasurementError, OSError) as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for name, reason in reasons.items():
        print(f"{program}: {name} not measured: {reason}", file=sys.stderr)
    # Partial output still exits 0: a row without its figure fails, and the others keep their figures.
    return 0 if figures else 1
