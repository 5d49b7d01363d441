import math
import os
import stat
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from dialtune.loop import LoopError, loop_gain, open_loop, phase_margin, simulate, subckt
from dialtune.measure import MeasurementError

ROOT = Path(__file__).resolve().parents[1]

NETLIST = """\
** sch_path: dialtune_buffer.sch
.subckt dialtune_buffer in out vdrv vss
*.PININFO in:I out:O vdrv:B vss:B
XC1 bias in cap_cmim w=26u l=26u m=1
XR1 out bias vss rhigh w=1e-6 l=7.4e-6 m=1 b=0
XMP1 out bias vdrv vdrv sg13_hv_pmos w=12u l=0.45u ng=1 m=1
+ as=4.56p ad=4.56p ps=24.76u pd=24.76u
XMN1 out bias vss vss sg13_hv_nmos w=5u l=0.45u ng=1 m=1 as=1.9p ad=1.9p ps=10.76u pd=10.76u
XC2 out vss cap_cmim w=1.6u l=1.6u m=1
.ends
.subckt dialtune_driver in gate strobe vdrv vss
.ends
.subckt dialtune_switch drain gate vss
.ends
"""
FEEDBACK_LINE = "XR1 out bias vss rhigh w=1e-6 l=7.4e-6 m=1 b=0\n"


# TWO-POLE LOOP
def two_pole(frequency, dc_gain, first_pole, second_pole):
    s = 1j * frequency
    return dc_gain / ((1 + s / first_pole) * (1 + s / second_pole))


def test_two_pole_phase_margin():
    first_pole, second_pole, crossing = 1e6, 200e6, 150e6
    dc_gain = math.hypot(1, crossing / first_pole) * math.hypot(1, crossing / second_pole)
    expected = 180 - math.degrees(math.atan(crossing / first_pole) + math.atan(crossing / second_pole))
    frequency = np.logspace(3, 11, 801)

    margin, unity = phase_margin(frequency, two_pole(frequency, dc_gain, first_pole, second_pole))

    assert expected == pytest.approx(53.5, abs=0.1)
    assert margin == pytest.approx(expected, abs=0.05)
    assert unity == pytest.approx(crossing, rel=2e-3)


def test_no_unity_crossing_fails():
    frequency = np.logspace(3, 11, 801)
    with pytest.raises(MeasurementError, match="never crosses unity"):
        phase_margin(frequency, two_pole(frequency, 0.5, 1e6, 1e9))


def test_positive_feedback_fails():
    frequency = np.logspace(3, 11, 801)
    with pytest.raises(MeasurementError, match="negative feedback"):
        phase_margin(frequency, -two_pole(frequency, 100, 1e6, 1e9))


# DOUBLE INJECTION
def injection_results(frequency):
    """Both injections into a loop broken between a source Z_S and a load Z_L.

    The return side is a Thevenin source H v_forward behind Z_S, and the forward side
    is Z_L to ground. Z_S is not small against Z_L, so voltage injection alone is wrong.
    """
    s = 2j * np.pi * frequency
    transfer = -50 / (1 + s / (2 * np.pi * 2e6))
    source = 10e3 / (1 + s * 10e3 * 150e-15)
    load = 1 / (s * 1.2e-12) + 200

    # 1 V in series, forward side minus return side
    voltage_forward = 1 / (1 - transfer + source / load)
    voltage_return = voltage_forward - 1

    # 1 A into the joined node
    node = 1 / (1 / load - (transfer - 1) / source)
    current_return = (transfer - 1) * node / source
    current_forward = node / load

    true_gain = -transfer * load / (source + load)
    return (voltage_return, voltage_forward, current_return, current_forward), true_gain


def test_double_injection_gives_true_loop_gain():
    frequency = np.logspace(3, 11, 401)
    results, true_gain = injection_results(frequency)

    assert np.allclose(loop_gain(*results), true_gain, rtol=1e-9, atol=0)


def test_voltage_injection_alone_is_wrong():
    frequency = np.logspace(3, 11, 401)
    (voltage_return, voltage_forward, _, _), true_gain = injection_results(frequency)

    voltage_only = -voltage_return / voltage_forward

    assert np.max(np.abs(voltage_only / true_gain - 1)) > 0.5


@pytest.mark.parametrize("swap", ["voltage", "current"])
def test_swapped_pair_is_caught(swap):
    frequency = np.logspace(3, 11, 401)
    (voltage_return, voltage_forward, current_return, current_forward), true_gain = \
        injection_results(frequency)
    if swap == "voltage":
        voltage_return, voltage_forward = voltage_forward, voltage_return
    else:
        current_return, current_forward = current_forward, current_return

    wrong = loop_gain(voltage_return, voltage_forward, current_return, current_forward)

    assert np.max(np.abs(wrong / true_gain - 1)) > 0.1
    true_margin, _ = phase_margin(frequency, true_gain)
    try:
        wrong_margin, _ = phase_margin(frequency, wrong)
    except MeasurementError:
        return
    assert abs(wrong_margin - true_margin) > 5


# NETLIST EDIT
def test_open_loop_moves_rf_end_to_new_port():
    opened = open_loop(subckt(NETLIST, "dialtune_buffer"))

    assert opened[0] == ".subckt dialtune_buffer_open in out vdrv vss bias ret"
    assert "XR1 out ret vss rhigh w=1e-6 l=7.4e-6 m=1 b=0" in opened
    assert opened[-1] == ".ends"
    # every other device line is untouched, continuation lines joined
    assert any(line.startswith("XMP1 out bias vdrv vdrv") and line.endswith("pd=24.76u")
               for line in opened)
    assert sum("ret" in line.split() for line in opened) == 2


def test_netlist_without_rf_fails():
    with pytest.raises(LoopError, match="found 0"):
        open_loop(subckt(NETLIST.replace(FEEDBACK_LINE, ""), "dialtune_buffer"))


def test_netlist_with_two_rf_lines_fails():
    doubled = NETLIST.replace(FEEDBACK_LINE, FEEDBACK_LINE + FEEDBACK_LINE.replace("XR1", "XR2"))
    with pytest.raises(LoopError, match="found 2"):
        open_loop(subckt(doubled, "dialtune_buffer"))


def test_missing_buffer_fails():
    with pytest.raises(LoopError, match="no subcircuit dialtune_buffer"):
        subckt(NETLIST.replace("dialtune_buffer", "nokit_buffer"), "dialtune_buffer")


def test_missing_load_cell_fails(tmp_path):
    netlist = NETLIST.replace(".subckt dialtune_switch drain gate vss\n.ends\n", "")
    with pytest.raises(LoopError, match="dialtune_switch"):
        simulate(tmp_path, "header.spice", tmp_path / "cells.spice", netlist)


# COMMAND
def run_command(tmp_path, netlist_text, path=None):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(netlist_text)
    (tmp_path / "header.spice").write_text("* header\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_HEADER=str(tmp_path / "header.spice"))
    if path is not None:
        environment["PATH"] = path
    return subprocess.run([sys.executable, "-m", "dialtune.loop"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_command_without_rf_exits_nonzero(tmp_path):
    result = run_command(tmp_path, NETLIST.replace(FEEDBACK_LINE, ""))

    assert result.returncode != 0
    assert "rhigh between out and bias" in result.stderr
    assert "phase_margin_deg" not in result.stdout


def test_command_with_failing_ngspice_exits_nonzero(tmp_path):
    tools = tmp_path / "tools"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text("#!/bin/sh\necho 'Error: nokit model missing'\nexit 1\n")
    fake.chmod(fake.stat().st_mode | stat.S_IXUSR)
    folder = tmp_path / "run"
    folder.mkdir()

    result = run_command(folder, NETLIST, path=f"{tools}:{os.environ['PATH']}")

    assert result.returncode != 0
    assert "ngspice exited with 1" in result.stderr
    assert "phase_margin_deg" not in result.stdout


def test_command_without_environment_exits_nonzero():
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_HEADER")}
    result = subprocess.run([sys.executable, "-m", "dialtune.loop"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)

    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
