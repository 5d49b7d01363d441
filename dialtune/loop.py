import math
import sys
from pathlib import Path

import numpy as np

from .bench import environment, main, run_ngspice
from .measure import MeasurementError

CELL = "dialtune_buffer"
OPEN_CELL = "dialtune_buffer_open"
LOAD_CELLS = ("dialtune_driver", "dialtune_switch")
FEEDBACK_ENDS = {"out", "bias"}
DECK = "loop.sp"
DATA = "loop.txt"
LOG = "loop.log"

# Both injections share one AC run. Each copy of the buffer carries its own driver and
# switch, so the two operating points are identical.
DECK_BODY = """\
* SUPPLIES
vvdd vdd 0 {{vdd}}
vvdrv vdrv 0 {{vdrv}}

* VOLTAGE INJECTION
vsource_v source_v 0 0
rsource_v source_v rfin_v 50
xbuffer_v rfin_v out_v vdrv 0 bias_v ret_v {open_cell}
vinj_v bias_v ret_v dc 0 ac 1
xdriver_v out_v gate_v strobe_v vdrv 0 dialtune_driver
xswitch_v vdd gate_v 0 dialtune_switch
xstrobe_v strobe_v 0 cap_cmim w=5u l=5u m=1

* CURRENT INJECTION
vsource_i source_i 0 0
rsource_i source_i rfin_i 50
xbuffer_i rfin_i out_i vdrv 0 bias_i ret_i {open_cell}
vinj_i bias_i ret_i dc 0 ac 0
iinj_i 0 bias_i dc 0 ac 1
xdriver_i out_i gate_i strobe_i vdrv 0 dialtune_driver
xswitch_i vdd gate_i 0 dialtune_switch
xstrobe_i strobe_i 0 cap_cmim w=5u l=5u m=1

.options method=gear reltol=1e-4
.control
set num_threads=1
op
print v(bias_v) v(out_v)
ac dec 100 1k 100g
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata {data} v(ret_v) v(bias_v) i(vinj_i)
.endc
.end
"""


class LoopError(MeasurementError):
    pass


# NETLIST
def logical_lines(text):
    """SPICE lines with continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def subckt(text, name):
    lines = logical_lines(text)
    start = None
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1].lower() == name:
            start = index
            break
    if start is None:
        raise LoopError(f"no subcircuit {name} in the netlist")
    for end in range(start + 1, len(lines)):
        if lines[end].split()[:1] and lines[end].split()[0].lower() == ".ends":
            return lines[start:end + 1]
    raise LoopError(f"subcircuit {name} has no .ends")


def is_feedback_resistor(line):
    fields = line.split()
    return (len(fields) >= 5 and fields[0][:1].lower() == "x" and fields[4].lower() == "rhigh"
            and {fields[1].lower(), fields[2].lower()} == FEEDBACK_ENDS)


def open_loop(lines):
    """Copy of the buffer with the Rf end at bias moved to a new port ret."""
    found = [index for index, line in enumerate(lines) if is_feedback_resistor(line)]
    if len(found) != 1:
        raise LoopError(f"expected one rhigh between out and bias in {CELL}, found {len(found)}")
    header = lines[0].split()
    ports = [field for field in header[2:] if "=" not in field]
    if "bias" in (port.lower() for port in ports) or "ret" in (port.lower() for port in ports):
        raise LoopError(f"{CELL} already has a port named bias or ret")
    params = [field for field in header[2:] if "=" in field]
    opened = [" ".join([".subckt", OPEN_CELL] + ports + ["bias", "ret"] + params)]
    for index, line in enumerate(lines[1:], start=1):
        if index == found[0]:
            fields = line.split()
            for position in (1, 2):
                if fields[position].lower() == "bias":
                    fields[position] = "ret"
            line = " ".join(fields)
        opened.append(line)
    return opened


def deck(header, netlist, netlist_text):
    for name in LOAD_CELLS:
        subckt(netlist_text, name)
    opened = open_loop(subckt(netlist_text, CELL))
    return "\n".join(["* dialtune buffer loop gain, double injection at the Rf end",
                      f".include {header}",
                      f".include {netlist}",
                      "",
                      *opened,
                      "",
                      DECK_BODY.format(open_cell=OPEN_CELL, data=DATA)])


# LOOP GAIN
def loop_gain(voltage_return, voltage_forward, current_return, current_forward):
    """Loop gain from Middlebrook's voltage and current injection ratios.

    Each pair is measured on either side of the break, the return side being the Rf
    end and the forward side the inverter input. Currents are taken in the loop's
    direction on both sides.
    """
    voltage_ratio = -np.asarray(voltage_return) / np.asarray(voltage_forward)
    current_ratio = -np.asarray(current_return) / np.asarray(current_forward)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def phase_margin(frequency, gain):
    """Smallest phase margin over the unity crossings, and the crossing frequency."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if np.any(gain == 0) or not np.all(np.isfinite(gain)):
        raise MeasurementError("loop gain has zero or non-finite points")
    magnitude = np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 90:
        raise MeasurementError(f"loop gain starts at {phase[0]:.4g} deg, not as negative feedback")
    above = magnitude >= 0
    hits = np.nonzero(above[:-1] != above[1:])[0]
    if hits.size == 0:
        raise MeasurementError(f"loop gain never crosses unity between {frequency[0]:.4g} "
                               f"and {frequency[-1]:.4g} Hz")
    results = []
    for hit in hits:
        fraction = -magnitude[hit] / (magnitude[hit + 1] - magnitude[hit])
        log_f = np.log10(frequency[hit]) + fraction * np.log10(frequency[hit + 1] / frequency[hit])
        crossing_phase = phase[hit] + fraction * (phase[hit + 1] - phase[hit])
        results.append((180 - abs(crossing_phase), 10 ** log_f))
    margin, crossing = min(results)
    return float(margin), float(crossing)


# SIMULATION
def read_data(path):
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise LoopError(f"{path}: {error.strerror}") from None
    if len(lines) < 2:
        raise LoopError(f"{path}: no data")
    expected = ["frequency", "v(ret_v)", "v(ret_v)", "v(bias_v)", "v(bias_v)",
                "i(vinj_i)", "i(vinj_i)"]
    if lines[0].split() != expected:
        raise LoopError(f"{path}: unexpected columns {lines[0].split()}")
    try:
        table = np.array([[float(value) for value in line.split()] for line in lines[1:]])
    except ValueError:
        raise LoopError(f"{path}: garbled value") from None
    if table.ndim != 2 or table.shape[1] != len(expected):
        raise LoopError(f"{path}: ragged data")
    return table


def simulate(folder, header, netlist, netlist_text):
    (folder / DECK).write_text(deck(header, netlist, netlist_text))
    data = folder / DATA
    data.unlink(missing_ok=True)
    run_ngspice(folder, DECK, folder / LOG, LoopError)
    if not data.exists():
        raise LoopError(f"ngspice wrote no {DATA}; see {folder / LOG}")
    return read_data(data)


def figures():
    given = environment(("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"), LoopError)
    folder = Path(given["SIGNOFF_DIR"])
    netlist = Path(given["SIGNOFF_NETLIST"])
    try:
        netlist_text = netlist.read_text()
    except OSError as error:
        raise LoopError(f"{netlist}: {error.strerror}") from None

    table = simulate(folder, given["SIGNOFF_HEADER"], netlist, netlist_text)
    frequency = table[:, 0]
    voltage_return = table[:, 1] + 1j * table[:, 2]
    voltage_forward = table[:, 3] + 1j * table[:, 4]
    # The probe's current runs from the inverter input back to the Rf end, against the loop.
    current_return = -(table[:, 5] + 1j * table[:, 6])
    current_forward = current_return + 1  # 1 A injected into the inverter input
    gain = loop_gain(voltage_return, voltage_forward, current_return, current_forward)
    margin, crossing = phase_margin(frequency, gain)
    return {
        "phase_margin_deg": margin,
        "unity_gain_mhz": crossing / 1e6,
        "low_frequency_gain_db": 20 * math.log10(abs(gain[0])),
    }


if __name__ == "__main__":
    sys.exit(main(figures, "dialtune.loop"))
