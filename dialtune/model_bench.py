import math
import os
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import measure
from .bench import CRITICAL_CURRENT_PER_SQUARE, SWITCH_LENGTH, SWITCH_WIDTH, environment, main, run_ngspice
from .loop import subckt
from .measure import MeasurementError
from .model import (CARRIER_HZ, Amplifier, Bank, Detector, Gate, ModelError, Network, Switch, calibrate,
                    fit_capacitance, fit_channel, series_rc)
from .raw import read_raw

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
TOP = ROOT / "spice" / "dialtune.spice"
LOAD = ROOT / "spice" / "dialtune_load.spice"

TEMPERATURES = (-40.0, 27.0, 105.0)
SUPPLIES = (0.7, 0.8, 0.9)  # the shunt deck's drain biases

# The datasheet's records are too long for CI, so `make model-records` sets MODEL_RECORDS for
# a finer grid of the same model.
RECORD_TEMPERATURES = (-40.0, -20.0, 0.0, 27.0, 45.0, 65.0, 85.0, 105.0)
RECORD_SUPPLIES = tuple(np.round(np.arange(0.7, 0.9001, 0.025), 3))
PERIOD = 1 / CARRIER_HZ
OMEGA = 2 * math.pi * CARRIER_HZ
SETTLED_CYCLES = 8
CHANNEL_DRAIN = 0.1       # V, as in model_switch.sp
RAMP_SLOPE = 0.1e9        # V/s, as in model_switch.sp
# The body diode conducts below 0 V at 105 C, so the ramp's current there is no capacitance.
# Below the range the fitted curve is held at its 0 V value.
RAMP_RANGE = (0.0, 3.6)   # V of the ramp used for the fits
SEED = 1
SPICE_SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
ERRORS = re.compile(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                    r"interrupted due to error|unable to open|no such command|undefined parameter")


class BenchError(ModelError):
    pass


# NETLIST READING
def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", text.strip().lower())
    if not match:
        raise BenchError(f"cannot read the value {text!r}")
    return float(match[1]) * SPICE_SUFFIXES.get(match[2] or "", 1.0)


@dataclass(frozen=True)
class Element:
    name: str
    nodes: tuple
    kind: str        # l, r, c or a kit device name
    value: float     # H, ohm, F, or 0 for kit devices
    params: dict


def elements(path, name):
    try:
        text = path.read_text()
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}") from None
    found = []
    for line in subckt(text, name)[1:-1]:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        letter = fields[0][0].lower()
        params = dict(field.lower().split("=", 1) for field in fields if "=" in field)
        plain = [field for field in fields if "=" not in field]
        if letter in "lrc":
            found.append(Element(fields[0], tuple(plain[1:3]), letter, spice_number(plain[3]), params))
        elif letter == "x":
            found.append(Element(fields[0], tuple(plain[1:-1]), plain[-1].lower(), 0.0, params))
        else:
            raise BenchError(f"{path}: element {fields[0]} of {name} is not read by the model")
    return found


def chain(parts, start, end):
    """The two-terminal elements in series from node `start` to node `end`."""
    path, node, left = [], start, list(parts)
    while node != end:
        touching = [part for part in left if node in part.nodes and len(part.nodes) == 2]
        if len(touching) != 1:
            raise BenchError(f"node {node} is not a plain series connection toward {end}")
        part = touching[0]
        left.remove(part)
        path.append(part)
        node = part.nodes[1] if part.nodes[0] == node else part.nodes[0]
    return path


def one_capacitor(parts, where):
    capacitors = [part for part in parts if part.kind == "cap_cmim"]
    if len(capacitors) != 1 or len(parts) != len(capacitors) + sum(part.kind in "lr" for part in parts):
        raise BenchError(f"expected one cap_cmim and plain L and R in {where}")
    if capacitors[0].params.get("m", "1") != "1":
        raise BenchError(f"{capacitors[0].name} has m other than 1")
    return capacitors[0]


def load_network():
    """Inductors, resistors and capacitor sizes of dialtune_load."""
    parts = elements(LOAD, "dialtune_load")
    choke = chain(parts, "vdd", "drain")
    series = chain([part for part in parts if part not in choke], "drain", "rfout")
    shunt = [part for part in parts if set(part.nodes) == {"rfout", "vss"}]
    if [part.kind for part in choke if part.kind not in "lr"] or sum(part.kind == "l" for part in choke) != 1:
        raise BenchError("the choke path is not one inductor and its resistors")
    if sum(part.kind == "l" for part in series) != 1:
        raise BenchError("the series branch is not one inductor, resistors and a capacitor")
    return {
        "choke": sum(part.value for part in choke if part.kind == "l"),
        "choke_resistance": sum(part.value for part in choke if part.kind == "r"),
        "series": sum(part.value for part in series if part.kind == "l"),
        "series_resistance": sum(part.value for part in series if part.kind == "r"),
        "series_cap": one_capacitor(series, "the series branch"),
        "shunt_cap": one_capacitor(shunt, "the output shunt"),
    }


def drain_wire():
    """The top level's own capacitor from drain to vss."""
    parts = [part for part in elements(TOP, "dialtune") if set(part.nodes) == {"drain", "vss"}]
    return one_capacitor(parts, "the top level between drain and vss")


# SIMULATION
@dataclass(frozen=True)
class Corner:
    folder: Path
    header: Path
    netlist: Path
    name: str
    vdd: float
    temp: float
    vdrv: float
    vlog: float


def corner():
    given = environment(("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD",
                         "SIGNOFF_TEMP", "SIGNOFF_VDRV", "SIGNOFF_VLOG"), BenchError)
    return Corner(Path(given["SIGNOFF_DIR"]), Path(given["SIGNOFF_HEADER"]), Path(given["SIGNOFF_NETLIST"]),
                  given["SIGNOFF_CORNER"], float(given["SIGNOFF_VDD"]), float(given["SIGNOFF_TEMP"]),
                  float(given["SIGNOFF_VDRV"]), float(given["SIGNOFF_VLOG"]))


def temperature_name(temp):
    return f"m{-temp:g}" if temp < 0 else f"{temp:g}"


def compose(template, includes, temp=None, params=None):
    """The template's title, the includes, the temperature and parameters, then the template's body."""
    try:
        lines = template.read_text().splitlines()
    except OSError as error:
        raise BenchError(f"{template}: {error.strerror}") from None
    head = [lines[0]] + [f".include {path}" for path in includes]
    if temp is not None:
        head.append(f".temp {temp:g}")
    # A deck's own .param comes later and would win, so the parameters go after its last one.
    body = lines[1:]
    last = max((index for index, line in enumerate(body) if line.lower().startswith(".param")), default=-1)
    given = [f".param {name}={value}" for name, value in (params or {}).items()]
    return "\n".join(head + body[:last + 1] + given + body[last + 1:]) + "\n"


class Runner:
    def __init__(self, place):
        self.place = place
        self.cpu = 0.0

    def run(self, folder, name, text):
        """Write and run one deck, and return its log. Any error in the log fails the bench."""
        folder.mkdir(parents=True, exist_ok=True)
        deck = folder / f"{name}.sp"
        deck.write_text(text)
        log = folder / f"{name}.log"
        before = os.times()
        try:
            run_ngspice(folder, deck.name, log, BenchError)
        finally:
            after = os.times()
            self.cpu += after.children_user - before.children_user + after.children_system - before.children_system
        output = log.read_text(errors="replace")
        found = ERRORS.search(output)
        if found:
            raise BenchError(f"{log}: {found[0].strip()}")
        return output

    def folder(self, temp):
        return self.place.folder / temperature_name(temp)

    def block(self, template, temp, params=None, extra=()):
        folder = self.folder(temp)
        includes = [self.place.header, self.place.netlist, *extra]
        return folder, self.run(folder, template.stem, compose(template, includes, temp, params))


def printed(log, names, where):
    """Values that ngspice printed as 'name = number', each exactly once."""
    values = {}
    for name in names:
        found = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", log)
        if len(found) != 1:
            raise BenchError(f"{where}: expected one value of {name}, found {len(found)}")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise BenchError(f"{where}: {name} = {found[0]} is not a number") from None
        if not math.isfinite(values[name]):
            raise BenchError(f"{where}: {name} is {values[name]}")
    return values


def complex_values(log, names, where):
    """Complex currents printed by an AC run as 'i(v) = real,imag', in order of the runs."""
    values = {name: [] for name in names}
    for name, real, imaginary in re.findall(r"(?im)^\s*(i\(\w+\))\s*=\s*(\S+),(\S+)\s*$", log):
        if name.lower() in values:
            values[name.lower()].append(complex(float(real), float(imaginary)))
    for name, found in values.items():
        if len(found) != len(SUPPLIES):
            raise BenchError(f"{where}: {name} has {len(found)} values, expected {len(SUPPLIES)}")
    return values


def load_vectors(path, needed):
    vectors = read_raw(path)
    missing = [name for name in needed if name not in vectors]
    if missing:
        raise BenchError(f"{path}: no vector {', '.join(missing)}")
    return vectors


# BLOCK PARAMETERS
@dataclass(frozen=True)
class Blocks:
    """Every parameter at one temperature; bank and shunt are keyed by drain supply."""
    switch: Switch
    threshold: float          # constant-current threshold of the switch, V
    gate: Gate
    banks: dict
    shunt_capacitance: dict
    shunt_conductance: dict
    network: Network
    detector: Detector


def switch_parameters(runner, temp, swing):
    folder, _ = runner.block(BENCHES / "model_switch.sp", temp)
    sweep = load_vectors(folder / "channel.raw", ("v(gch)", "i(vdch)"))
    # The drain source delivers the channel current, so ngspice reports it negative.
    current = -sweep["i(vdch)"]
    channel = fit_channel(sweep["v(gch)"], current, CHANNEL_DRAIN, swing)
    threshold = measure.constant_current_threshold(sweep["v(gch)"], current,
                                                   CRITICAL_CURRENT_PER_SQUARE * SWITCH_WIDTH / SWITCH_LENGTH)

    ramp = load_vectors(folder / "coss.raw", ("time", "v(doff)", "i(vdoff)", "i(vgoff)"))
    inside = (ramp["v(doff)"] >= RAMP_RANGE[0]) & (ramp["v(doff)"] <= RAMP_RANGE[1]) & (ramp["time"] > 1.5e-9)
    voltage = ramp["v(doff)"][inside]
    output = fit_capacitance(voltage, -ramp["i(vdoff)"][inside] / RAMP_SLOPE)
    feedback = fit_capacitance(voltage, ramp["i(vgoff)"][inside] / RAMP_SLOPE)
    return Switch(channel, output, feedback), threshold


def driver_parameters(runner, temp, swing):
    folder, _ = runner.block(BENCHES / "model_driver.sp", temp)
    vectors = load_vectors(folder / "driver.raw", ("time", "v(gate)"))
    time, gate = vectors["time"], vectors["v(gate)"]
    try:
        rise = measure.transition_time(time, gate, 0.0, swing, "rising", PERIOD, SETTLED_CYCLES)
        fall = measure.transition_time(time, gate, 0.0, swing, "falling", PERIOD, SETTLED_CYCLES)
        duty = measure.duty(time, gate, swing / 2, PERIOD, SETTLED_CYCLES)
    except MeasurementError as error:
        raise BenchError(f"{folder / 'driver.raw'}: {error}") from None
    return Gate.from_edges(swing, rise, fall, duty, PERIOD)


def series_equivalent(admittance):
    if (1 / admittance).imag >= 0:
        raise BenchError("a capacitor of the load network is not capacitive at the carrier")
    return series_rc(admittance, CARRIER_HZ)


def shunt_parameters(runner, temp, load):
    sizes = {"wire": load["wire_cap"], "series": load["series_cap"], "shunt": load["shunt_cap"]}
    params = {f"{name}_{side}": part.params[side] for name, part in sizes.items() for side in ("w", "l")}
    folder, log = runner.block(BENCHES / "model_shunt.sp", temp, params)
    names = [f"i(vbank{code})" for code in (0, 1, 2, 4, 8, 16)] + ["i(vdetector)", "i(vwire)", "i(vseries)", "i(vshunt)"]
    currents = complex_values(log, names, folder / "model_shunt.log")
    # Each source's current is minus the admittance it drives at 1 V.
    admittance = {name: [-value for value in values] for name, values in currents.items()}

    banks, capacitance, conductance = {}, {}, {}
    for index, supply in enumerate(SUPPLIES):
        base = admittance["i(vbank0)"][index]
        bits = tuple(admittance[f"i(vbank{1 << bit})"][index] - base for bit in range(5))
        banks[supply] = Bank(base, bits)
        extra = admittance["i(vdetector)"][index] + admittance["i(vwire)"][index]
        capacitance[supply] = extra.imag / OMEGA
        conductance[supply] = extra.real
        if base.imag <= 0 or min(step.imag for step in bits) <= 0 or capacitance[supply] <= 0:
            raise BenchError(f"{folder}: a bank or drain capacitance is not positive at {supply} V")

    series_resistance, series_capacitance = series_equivalent(admittance["i(vseries)"][0])
    output_resistance, output_capacitance = series_equivalent(admittance["i(vshunt)"][0])
    network = Network(load["choke"], load["choke_resistance"], load["series"],
                      load["series_resistance"] + series_resistance, series_capacitance,
                      output_capacitance, output_resistance)
    return banks, capacitance, conductance, network


def probe_netlist(runner, folder):
    """The detector with its hold, latch clock and leg nodes brought out as ports."""
    try:
        text = runner.place.netlist.read_text()
    except OSError as error:
        raise BenchError(f"{runner.place.netlist}: {error.strerror}") from None
    lines = subckt(text, "dialtune_detector")
    header = lines[0].split()
    ports = [field for field in header[2:] if "=" not in field]
    nets = {node for line in lines[1:-1] for node in line.split()[1:]}
    inner = ("held", "holdr", "latchclk", "legd", "legr")
    if missing := [node for node in inner if node not in nets]:
        raise BenchError(f"the detector netlist has no node {', '.join(missing)}")
    probe = [" ".join([".subckt", "dialtune_detector_probe", *ports, *inner])] + lines[1:-1] + [".ends"]
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "probe.spice"
    path.write_text("\n".join(probe) + "\n")
    return path


def detector_parameters(runner, temp):
    folder = runner.folder(temp)
    probe = probe_netlist(runner, folder)
    _, log = runner.block(BENCHES / "model_noise.sp", temp, extra=(probe,))
    noise = printed(log, ("track_noise_v", "track_gain", "latch_noise_v", "latch_gain"), folder / "model_noise.log")
    if not 0.2 < noise["track_gain"] < 0.3 or noise["latch_gain"] <= 0:
        raise BenchError(f"{folder}: divider gain {noise['track_gain']:.4g} or latch gain "
                         f"{noise['latch_gain']:.4g} is out of range")
    track = noise["track_noise_v"] / noise["track_gain"]
    latch = noise["latch_noise_v"] / noise["latch_gain"] / noise["track_gain"]

    _, log = runner.block(BENCHES / "detector_offset.sp", temp)
    offset = printed(log, ("offset_mv",), folder / "detector_offset.log")["offset_mv"] / 1e3
    return Detector(offset, math.hypot(track, latch))


def blocks_at(runner, temp, load):
    place = runner.place
    switch, threshold = switch_parameters(runner, temp, place.vdrv)
    gate = driver_parameters(runner, temp, place.vdrv)
    banks, capacitance, conductance, network = shunt_parameters(runner, temp, load)
    detector = detector_parameters(runner, temp)
    return Blocks(switch, threshold, gate, banks, capacitance, conductance, network, detector)


# MODEL
def at_supply(table, vdd):
    """A value of the shunt deck's biases, interpolated linearly at vdd."""
    supplies = sorted(table)
    if not supplies[0] - 1e-9 <= vdd <= supplies[-1] + 1e-9:
        raise BenchError(f"vdd {vdd} V is outside the biases {supplies[0]} to {supplies[-1]} V")
    values = [table[supply] for supply in supplies]
    if isinstance(values[0], Bank):
        base = np.interp(vdd, supplies, [bank.base.real for bank in values]) + 1j * np.interp(
            vdd, supplies, [bank.base.imag for bank in values])
        bits = tuple(np.interp(vdd, supplies, [bank.bits[bit].real for bank in values])
                     + 1j * np.interp(vdd, supplies, [bank.bits[bit].imag for bank in values])
                     for bit in range(len(values[0].bits)))
        return Bank(complex(base), tuple(map(complex, bits)))
    return float(np.interp(vdd, supplies, values))


def amplifier(blocks, vdd):
    return Amplifier(vdd=vdd, network=blocks.network, switch=blocks.switch, gate=blocks.gate,
                     bank=at_supply(blocks.banks, vdd),
                     shunt_capacitance=at_supply(blocks.shunt_capacitance, vdd),
                     shunt_conductance=at_supply(blocks.shunt_conductance, vdd),
                     detector=blocks.detector, turn_on_level=blocks.threshold)


def predict(blocks, vdd):
    return calibrate(amplifier(blocks, vdd), np.random.default_rng(SEED))


# TRANSISTORS
def transistor_amp(runner, code, threshold):
    place = runner.place
    folder = place.folder / "amp"
    text = compose(BENCHES / "model_amp.sp", [place.header, place.netlist], params={"code": code})
    runner.run(folder, "model_amp", text)
    vectors = load_vectors(folder / "amp.raw", ("time", "v(rfout)", "v(vdd)", "i(vvdd)", "v(xdut.drain)",
                                                "v(xdut.gate)"))
    time = vectors["time"]
    try:
        amplitudes = measure.harmonics(time, vectors["v(rfout)"], PERIOD, SETTLED_CYCLES, 2)
        output = measure.load_power(amplitudes[1], 50.0)
        drain = measure.supply_power(time, vectors["v(vdd)"], vectors["i(vvdd)"], PERIOD, SETTLED_CYCLES)
        peak = measure.peak(measure.window_values(time, vectors["v(xdut.drain)"], PERIOD, SETTLED_CYCLES))
        _, turn_on = measure.turn_on_voltage(time, vectors["v(xdut.gate)"], vectors["v(xdut.drain)"], threshold,
                                             PERIOD, SETTLED_CYCLES)
    except MeasurementError as error:
        raise BenchError(f"{folder / 'amp.raw'}: {error}") from None
    return {"pout_dbm": measure.dbm(output), "eff_pct": 100 * output / drain, "vds_peak_v": peak,
            "turn_on_mv": 1e3 * turn_on}


# BENCH
def figures():
    place = corner()
    runner = Runner(place)
    start = time.process_time()

    records = bool(os.environ.get("MODEL_RECORDS"))
    temperatures = sorted(set(RECORD_TEMPERATURES if records else TEMPERATURES) | {place.temp})
    supplies = sorted(set(RECORD_SUPPLIES if records else SUPPLIES) | {place.vdd})
    load = dict(load_network(), wire_cap=drain_wire())
    blocks = {temp: blocks_at(runner, temp, load) for temp in temperatures}

    grid = {}
    for temp in temperatures:
        for vdd in supplies:
            grid[vdd, temp] = predict(blocks[temp], vdd)
    own = grid[place.vdd, place.temp]
    worst_point = min(grid, key=lambda point: grid[point].pout)
    transistors = transistor_amp(runner, own.code, blocks[place.temp].threshold)

    with open(place.folder / "model_grid.csv", "w") as table:
        table.write("vdd_v,temp_c,code,pout_dbm,eff_pct,turn_on_mv,vds_peak_v\n")
        for (vdd, temp), state in sorted(grid.items()):
            table.write(f"{vdd:g},{temp:g},{state.code},{state.pout_dbm:.4f},{100 * state.efficiency:.3f},"
                        f"{1e3 * state.turn_on:.2f},{state.peak:.4f}\n")

    here = blocks[place.temp]
    return {
        "pout_error_db": abs(own.pout_dbm - transistors["pout_dbm"]),
        "pout_dbm": own.pout_dbm,
        "eff_pct": 100 * own.efficiency,
        "code": own.code,
        "turn_on_mv": 1e3 * own.turn_on,
        "vds_peak_v": own.peak,
        "worst_pout_dbm": grid[worst_point].pout_dbm,
        "worst_vdd_v": worst_point[0],
        "worst_temp_c": worst_point[1],
        "amp_pout_dbm": transistors["pout_dbm"],
        "amp_eff_pct": transistors["eff_pct"],
        "amp_vds_peak_v": transistors["vds_peak_v"],
        "amp_turn_on_mv": transistors["turn_on_mv"],
        "ron_ohm": here.switch.channel.resistance(place.vdrv),
        "coss_0v_pf": 1e12 * here.switch.output(0.0),
        "coss_2vdd_pf": 1e12 * here.switch.output(2 * place.vdd),
        "bank_code0_pf": 1e12 * at_supply(here.banks, place.vdd).admittance(0).imag / OMEGA,
        "bank_code31_pf": 1e12 * at_supply(here.banks, place.vdd).admittance(31).imag / OMEGA,
        "rise_ps": 1e12 * here.gate.rise * 0.6,
        "fall_ps": 1e12 * here.gate.fall * 0.6,
        "detector_offset_mv": 1e3 * here.detector.trip,
        "detector_noise_mv": 1e3 * here.detector.noise,
        "spice_cpu_s": runner.cpu,
        "model_cpu_s": time.process_time() - start,
    }


def checked_figures():
    try:
        return figures()
    except ModelError as error:
        raise MeasurementError(str(error)) from None


if __name__ == "__main__":
    sys.exit(main(checked_figures, "dialtune.model_bench"))
