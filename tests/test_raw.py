import shutil
import subprocess

import numpy as np
import pytest

from dialtune.raw import RawFileError, read_plots, read_raw
from rawfile import write_raw

DECK = """raw file check
v1 supply 0 0.8
r1 supply 0 100
vp pulse 0 pulse(0 1 1n 100p 100p 2n 5n)
rp pulse 0 1k
.control
set num_threads=1
tran 10p 6n
set filetype=binary
write tran_binary.raw v(supply) i(v1) v(pulse)
set filetype=ascii
write tran_ascii.raw v(supply) i(v1) v(pulse)
dc v1 0 1 0.1
set filetype=binary
write dc_binary.raw i(v1)
set filetype=ascii
write dc_ascii.raw v(supply) i(v1)
.endc
.end
"""


@pytest.fixture(scope="module")
def ngspice_files(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ngspice")
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    (folder / "check.cir").write_text(DECK)
    result = subprocess.run(["ngspice", "-b", "check.cir"], cwd=folder, capture_output=True,
                            text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    return folder


# NGSPICE OUTPUT
@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_ngspice_transient(ngspice_files, kind):
    vectors = read_raw(ngspice_files / f"tran_{kind}.raw")
    assert set(vectors) == {"time", "v(supply)", "i(v1)", "v(pulse)"}
    assert vectors["time"][-1] == pytest.approx(6e-9)
    assert vectors["v(supply)"] == pytest.approx(0.8)
    # ngspice gives the current into the + terminal, so a delivering supply reads negative.
    assert vectors["i(v1)"] == pytest.approx(-8e-3)
    assert np.interp(2e-9, vectors["time"], vectors["v(pulse)"]) == pytest.approx(1.0)
    assert np.interp(1.05e-9, vectors["time"], vectors["v(pulse)"]) == pytest.approx(0.5, abs=1e-6)


@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_ngspice_dc_sweep(ngspice_files, kind):
    vectors = read_raw(ngspice_files / f"dc_{kind}.raw")
    sweep = vectors["v(v-sweep)"]
    assert sweep == pytest.approx(np.linspace(0, 1, 11))
    assert vectors["i(v1)"] == pytest.approx(-sweep / 100, abs=1e-12)
    if kind == "ascii":
        assert vectors["v(supply)"] == pytest.approx(sweep)


# DAMAGED FILES
def test_missing_file_raises(tmp_path):
    with pytest.raises(RawFileError, match="no such file"):
        read_raw(tmp_path / "absent.raw")


def test_empty_file_raises(tmp_path):
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(RawFileError, match="empty"):
        read_raw(tmp_path / "empty.raw")


@pytest.mark.parametrize("cut", [1, 5, 24, 48])
def test_truncated_binary_raises(ngspice_files, tmp_path, cut):
    data = (ngspice_files / "tran_binary.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(data[:-cut])
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(tmp_path / "cut.raw")


@pytest.mark.parametrize("cut", [1, 3, 30, 200])
def test_truncated_ascii_raises(ngspice_files, tmp_path, cut):
    data = (ngspice_files / "tran_ascii.raw").read_bytes().rstrip()
    (tmp_path / "cut.raw").write_bytes(data[:-cut])
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(tmp_path / "cut.raw")


def test_ascii_missing_last_record_raises(ngspice_files, tmp_path):
    text = (ngspice_files / "tran_ascii.raw").read_text()
    last = text.rstrip().rfind("\n\n")
    (tmp_path / "cut.raw").write_text(text[:last + 2])
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(tmp_path / "cut.raw")


@pytest.mark.parametrize("kind", ["binary", "ascii"])
@pytest.mark.parametrize("old, new", [
    (b"No. Points:", b"No. Pints:"),
    (b"No. Variables: 4", b"No. Variables: 4x"),
    (b"No. Variables: 4", b"No. Variables: 5"),
    (b"\t1\tv(supply)", b"\t7\tv(supply)"),
    (b"Flags: real", b"Fl\xffgs: real"),
    (b"Flags: real", b"Flags: complex"),
])
def test_garbled_header_raises(ngspice_files, tmp_path, kind, old, new):
    data = (ngspice_files / f"tran_{kind}.raw").read_bytes()
    assert old in data
    (tmp_path / "bad.raw").write_bytes(data.replace(old, new, 1))
    with pytest.raises(RawFileError):
        read_raw(tmp_path / "bad.raw")


@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_header_without_data_marker_raises(ngspice_files, tmp_path, kind):
    data = (ngspice_files / f"tran_{kind}.raw").read_bytes()
    marker = b"Binary:\n" if kind == "binary" else b"Values:\n"
    (tmp_path / "bad.raw").write_bytes(data[:data.index(marker)])
    with pytest.raises(RawFileError, match="header ends"):
        read_raw(tmp_path / "bad.raw")


def test_garbled_ascii_value_raises(tmp_path):
    write_raw(tmp_path / "bad.raw", {"time": [0.0, 1.0], "v(a)": [2.0, 3.0]})
    text = (tmp_path / "bad.raw").read_text().replace("3.000000000000000e+00", "3.0O0e+00")
    (tmp_path / "bad.raw").write_text(text)
    with pytest.raises(RawFileError, match="garbled value"):
        read_raw(tmp_path / "bad.raw")


def test_trailing_bytes_after_binary_data_raise(tmp_path):
    write_raw(tmp_path / "long.raw", {"time": [0.0, 1.0], "v(a)": [2.0, 3.0]}, binary=True)
    with open(tmp_path / "long.raw", "ab") as handle:
        handle.write(b"\x01\x02\x03")
    with pytest.raises(RawFileError, match="unexpected bytes"):
        read_raw(tmp_path / "long.raw")


# SEVERAL PLOTS
def test_two_plots_are_read_apart(tmp_path):
    write_raw(tmp_path / "one.raw", {"time": [0.0, 1.0], "v(a)": [2.0, 3.0]}, binary=True)
    write_raw(tmp_path / "two.raw", {"v(v-sweep)": [0.0, 0.5, 1.0], "i(vd)": [0.0, -1.0, -2.0]},
              plotname="DC transfer characteristic")
    joined = (tmp_path / "one.raw").read_bytes() + (tmp_path / "two.raw").read_bytes()
    (tmp_path / "both.raw").write_bytes(joined)
    plots = read_plots(tmp_path / "both.raw")
    assert [plot.name for plot in plots] == ["Transient Analysis", "DC transfer characteristic"]
    assert plots[1].vectors["i(vd)"] == pytest.approx([0.0, -1.0, -2.0])
    with pytest.raises(RawFileError, match="expected one plot"):
        read_raw(tmp_path / "both.raw")
