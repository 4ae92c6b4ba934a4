"""Raw file reading, whole or not at all."""

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from honquad import measure, raw
from signals import ngspice_like_time, tone

CASES = Path(__file__).parent / "cases"
TITLE = "synthetic record written by tests/test_raw.py"


def record():
    time = ngspice_like_time(stop=3e-9)
    return {
        "time": time,
        "v(outp)": 1.8 + tone(time, 0.25, 2.44e9),
        "v(outn)": 1.8 - tone(time, 0.25, 2.44e9),
        "i(vsupply)": -3e-3 + tone(time, 1e-4, 2.44e9, 30),
    }


def ac_record():
    frequency = np.array([1e9, 2e9, 3e9])
    return {"frequency": frequency.astype(complex), "v(out)": 1 / (1 + 1j * frequency / 2e9)}


@pytest.fixture(params=[True, False], ids=["binary", "ascii"])
def written(request, tmp_path):
    path = tmp_path / "record.raw"
    raw.write(path, record(), TITLE, binary=request.param)
    return path


# Whole files

def test_round_trip(written):
    plot = raw.read(written, ["time", "v(outp)"])
    assert plot.title == TITLE
    assert plot.plotname == "Transient Analysis"
    assert list(plot.vectors) == list(record())
    for name, values in record().items():
        np.testing.assert_allclose(plot[name], values, rtol=1e-14, atol=0)


@pytest.mark.parametrize("binary", [True, False], ids=["binary", "ascii"])
def test_complex_round_trip(tmp_path, binary):
    path = tmp_path / "ac.raw"
    raw.write(path, ac_record(), TITLE, plotname="AC Analysis", binary=binary)
    plot = raw.read(path)
    assert plot.flags == "complex"
    for name, values in ac_record().items():
        np.testing.assert_allclose(plot[name], values, rtol=1e-14)


def test_two_plots_are_read_apart(tmp_path):
    first, second, both = tmp_path / "first.raw", tmp_path / "second.raw", tmp_path / "both.raw"
    raw.write(first, record(), TITLE)
    raw.write(second, ac_record(), TITLE, plotname="AC Analysis")
    both.write_bytes(first.read_bytes() + second.read_bytes())
    plots = raw.read_all(both)
    assert [plot.plotname for plot in plots] == ["Transient Analysis", "AC Analysis"]
    with pytest.raises(raw.RawError, match="2 plots"):
        raw.read(both)


# Missing data

@pytest.mark.parametrize("keep", [0.999, 0.9, 0.5, 0.1, 0.02])
def test_truncated_file_fails(written, keep):
    data = written.read_bytes()
    written.write_bytes(data[: int(len(data) * keep)])
    with pytest.raises(raw.RawError):
        raw.read(written)


def test_one_byte_short_fails(tmp_path):
    path = tmp_path / "record.raw"
    raw.write(path, record(), TITLE)
    path.write_bytes(path.read_bytes()[:-1])
    with pytest.raises(raw.RawError, match="truncated"):
        raw.read(path)


def test_one_point_short_fails(tmp_path):
    path = tmp_path / "record.raw"
    raw.write(path, record(), TITLE, binary=False)
    text = path.read_text()
    path.write_text(text[: text.rstrip().rfind("\n\n")] + "\n")
    with pytest.raises(raw.RawError, match="truncated"):
        raw.read(path)


def test_ascii_cut_inside_the_last_number_fails(tmp_path):
    path = tmp_path / "record.raw"
    raw.write(path, record(), TITLE, binary=False)
    path.write_text(path.read_text().rstrip()[:-4])
    with pytest.raises(raw.RawError, match="truncated"):
        raw.read(path)


def test_stray_bytes_fail(tmp_path):
    path = tmp_path / "record.raw"
    raw.write(path, record(), TITLE)
    path.write_bytes(path.read_bytes() + b"\0" * 8)
    with pytest.raises(raw.RawError, match="stray"):
        raw.read(path)


def test_missing_vector_fails(written):
    with pytest.raises(raw.RawError, match=r"v\(tq_p\)"):
        raw.read(written, ["time", "v(tq_p)"])
    plot = raw.read(written)
    with pytest.raises(raw.RawError, match="V\\(OUTP\\)"):
        plot["V(OUTP)"]


def test_missing_or_empty_file_fails(tmp_path):
    with pytest.raises(raw.RawError, match="cannot read"):
        raw.read(tmp_path / "absent.raw")
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(raw.RawError, match="empty"):
        raw.read(tmp_path / "empty.raw")


# Garbled headers

GARBLES = {
    "points not a number": ("No. Points: {points}", "No. Points: many"),
    "more variables declared": ("No. Variables: 4", "No. Variables: 5"),
    "fewer variables declared": ("No. Variables: 4", "No. Variables: 3"),
    "no flags line": ("Flags: real\n", ""),
    "unknown flags": ("Flags: real", "Flags: sideways"),
    "variables out of order": ("\t1\tv(outp)", "\t2\tv(outp)"),
    "vector listed twice": ("\tv(outn)\t", "\tv(outp)\t"),
    "line without a colon": ("Plotname: Transient Analysis", "Plotname Transient Analysis"),
    "no data heading": ("Binary:\n", ""),
    "short variable line": ("\t3\ti(vsupply)\tcurrent", "\t3\ti(vsupply)"),
}


@pytest.mark.parametrize("garble", GARBLES.values(), ids=GARBLES.keys())
def test_garbled_header_fails(tmp_path, garble):
    path = tmp_path / "record.raw"
    raw.write(path, record(), TITLE)
    data = path.read_bytes()
    head, body = data.split(b"Binary:\n", 1)
    old, new = (text.format(points=len(record()["time"])).encode() for text in garble)
    header = head + b"Binary:\n"
    assert old in header
    path.write_bytes(header.replace(old, new, 1) + body)
    with pytest.raises(raw.RawError):
        raw.read(path)


def test_binary_junk_fails(tmp_path):
    path = tmp_path / "junk.raw"
    path.write_bytes(bytes(range(256)) * 8)
    with pytest.raises(raw.RawError):
        raw.read(path)


def test_garbled_ascii_values_fail(tmp_path):
    path = tmp_path / "record.raw"
    raw.write(path, record(), TITLE, binary=False)
    text = path.read_text()
    values = text.index("Values:")
    path.write_text(text[:values] + text[values:].replace("e-", "q-", 1))
    with pytest.raises(raw.RawError, match="garbled"):
        raw.read(path)


# Files written by ngspice

@pytest.fixture(scope="module")
def ngspice_files(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ngspice")
    shutil.copy(CASES / "rc_sine.sp", folder)
    print("running ngspice on rc_sine.sp")
    result = subprocess.run(["ngspice", "-b", "rc_sine.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


@pytest.mark.parametrize("name", ["rc_tran_binary.raw", "rc_tran_ascii.raw"])
def test_ngspice_transient(ngspice_files, name):
    plot = raw.read(ngspice_files / name, ["time", "v(a)", "v(b)", "i(vsense)"])
    time, source, filtered = plot["time"], plot["v(a)"], plot["v(b)"]
    expected = 1 / (1 + 1e3 / 1e6 + 2j * np.pi * 1e9 * 1e3 * 100e-15)

    assert measure.frequency(time, source, start=2e-9) == pytest.approx(1e9, rel=1e-6)
    assert measure.amplitude(time, filtered, 1e9, start=2e-9) == pytest.approx(abs(expected), rel=2e-3)
    phase = measure.quadrature_phase(time, source, filtered, 1e9, start=2e-9)
    assert phase == pytest.approx(np.degrees(np.angle(expected)), abs=0.1)
    np.testing.assert_allclose(plot["i(vsense)"], filtered / 1e6, atol=1e-12)


def test_ngspice_binary_and_ascii_agree(ngspice_files):
    binary = raw.read(ngspice_files / "rc_tran_binary.raw")
    ascii_plot = raw.read(ngspice_files / "rc_tran_ascii.raw")
    for name in binary.vectors:
        np.testing.assert_allclose(ascii_plot[name], binary[name], rtol=1e-14, atol=1e-300)


@pytest.mark.parametrize("name", ["rc_ac_binary.raw", "rc_ac_ascii.raw"])
def test_ngspice_ac(ngspice_files, name):
    plot = raw.read(ngspice_files / name, ["frequency", "v(b)"])
    frequency = plot["frequency"].real
    expected = 1 / (1 + 1e3 / 1e6 + 2j * np.pi * frequency * 1e3 * 100e-15)
    np.testing.assert_allclose(frequency, [0.5e9, 0.75e9, 1e9])
    np.testing.assert_allclose(plot["v(b)"], expected, rtol=1e-6)


def test_ngspice_file_cut_fails(ngspice_files, tmp_path):
    data = (ngspice_files / "rc_tran_binary.raw").read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[:-100])
    with pytest.raises(raw.RawError, match="truncated"):
        raw.read(cut)
