import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from rising_octave import rawfile
from rising_octave.harmonics import harmonics
from rising_octave.rawfile import Plot, RawFileError

CASES = Path(__file__).parent / "cases"


def transient_plot(points=200):
    time = np.linspace(0, 1e-9, points) ** 1.5 * 1e4
    vectors = {"time": time,
               "v(outp)": 0.2 + 0.5 * np.cos(2 * np.pi * 5e9 * time),
               "v(outn)": 0.2 - 0.5 * np.cos(2 * np.pi * 5e9 * time + 0.3),
               "i(vsrc)": -1e-3 * np.sin(2 * np.pi * 5e9 * time)}
    return Plot("synthetic", "Transient Analysis", "real", vectors)


def ac_plot():
    frequency = np.array([1e8, 1e9, 1e10], dtype=complex)
    vectors = {"frequency": frequency, "v(out)": 1 / (1 + 2j * np.pi * frequency * 1e-12)}
    return Plot("synthetic", "AC Analysis", "complex", vectors)


def write_case(tmp_path):
    path = tmp_path / "case.raw"
    rawfile.write(path, [transient_plot(), ac_plot()])
    return path


# round trip

def test_round_trip_keeps_plots_and_values(tmp_path):
    plots = rawfile.read(write_case(tmp_path))

    assert [plot.name for plot in plots] == ["Transient Analysis", "AC Analysis"]
    assert [plot.flags for plot in plots] == ["real", "complex"]
    assert list(plots[0].vectors) == ["time", "v(outp)", "v(outn)", "i(vsrc)"]
    assert plots[0].title == "synthetic"
    for name, values in transient_plot().vectors.items():
        assert plots[0].vectors[name].dtype == np.float64
        np.testing.assert_array_equal(plots[0].vectors[name], values)
    assert plots[1].vectors["v(out)"].dtype == np.complex128
    np.testing.assert_array_equal(plots[1].vectors["v(out)"], ac_plot().vectors["v(out)"])


def test_vector_lookup_names_file_and_vector(tmp_path):
    path = write_case(tmp_path)
    plots = rawfile.read(path)

    np.testing.assert_array_equal(rawfile.vector(plots, "V(OUT)"), ac_plot().vectors["v(out)"])
    with pytest.raises(RawFileError, match=r"case\.raw.*'v\(xp\)'"):
        rawfile.vector(plots, "v(xp)")


# ngspice-made files

@pytest.fixture(scope="module")
def made(tmp_path_factory):
    """The case deck run by ngspice, so that no waveform is kept in the project."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    folder = tmp_path_factory.mktemp("cases")
    shutil.copy(CASES / "rc_lowpass.sp", folder)
    subprocess.run(["ngspice", "-b", "rc_lowpass.sp"], cwd=folder, check=True, capture_output=True, timeout=120)
    return folder


def test_ngspice_case_binary_two_plots(made):
    tran, ac = rawfile.read(made / "rc_lowpass.raw")

    assert (tran.name, ac.name) == ("Transient Analysis", "AC Analysis")
    assert tran.vectors["time"][0] == 0 and tran.vectors["time"][-1] == pytest.approx(20e-9)
    frequency = ac.vectors["frequency"].real
    low_pass = 1 / (1 + 2j * np.pi * frequency * 1e3 * 1e-12)
    np.testing.assert_allclose(ac.vectors["v(out)"], low_pass, rtol=1e-9)


def test_ngspice_case_scalar_is_refused(made):
    with pytest.raises(RawFileError, match="rc_lowpass_ascii.raw: plot 1: header line 13: cannot read variable 4"):
        rawfile.read(made / "rc_lowpass_ascii.raw")


def test_ngspice_run_rc_sine(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    deck = tmp_path / "rc.sp"
    deck.write_text("* rc sine\n"
                    "vsrc in 0 sin(0 1 100meg)\n"
                    "r1 in out 1k\n"
                    "c1 out 0 1p\n"
                    ".control\n"
                    "set num_threads=1\n"
                    "tran 0.05n 200n 0 0.05n\n"
                    "write rc.raw v(in) v(out)\n"
                    ".endc\n"
                    ".end\n")
    subprocess.run(["ngspice", "-b", "rc.sp"], cwd=tmp_path, check=True, capture_output=True, timeout=120)

    # v(in) = sin(wt) = cos(wt - pi/2); v(out) = v(in) / (1 + j w R C) once settled
    expected = 1 / (1 + 2j * np.pi * 100e6 * 1e3 * 1e-12)
    plots = rawfile.read(tmp_path / "rc.raw")
    time = rawfile.vector(plots, "time")
    source = harmonics(time, rawfile.vector(plots, "v(in)"), 100e6, 10, count=3)
    output = harmonics(time, rawfile.vector(plots, "v(out)"), 100e6, 10, count=3)
    assert source[1] == pytest.approx(-1j, abs=1e-4)
    assert output[1] / source[1] == pytest.approx(expected, rel=1e-3)


# broken files

@pytest.mark.parametrize("cut", [2, 7, 100, 3000])
def test_truncated_file_raises(tmp_path, cut):
    path = write_case(tmp_path)
    data = path.read_bytes()
    path.write_bytes(data[:-cut])

    with pytest.raises(RawFileError, match="case"):
        rawfile.read(path)


def test_more_points_promised_than_written_raises(tmp_path):
    path = write_case(tmp_path)
    path.write_bytes(path.read_bytes().replace(b"No. Points: 200", b"No. Points: 250", 1))

    with pytest.raises(RawFileError, match="truncated"):
        rawfile.read(path)


def test_truncated_ngspice_case_raises(tmp_path, made):
    path = tmp_path / "rc_lowpass.raw"
    path.write_bytes((made / "rc_lowpass.raw").read_bytes()[:-20])

    with pytest.raises(RawFileError, match="rc_lowpass.raw: plot 2.*truncated"):
        rawfile.read(path)


@pytest.mark.parametrize("old, new, message", [
    (b"No. Points: 200", b"No. Points: many", "no. points"),
    (b"Flags: real", b"Flags: double", "flags"),
    (b"Flags: real", b"Flags: real complex", "flags"),
    (b"No. Points: 200", b"No. Points: 0", "no. points is 0"),
    (b"No. Variables: 4\n", b"", "no. variables"),
    (b"\t3\ti(vsrc)\tcurrent", b"\t3\ti(vsrc)\tcurrent dims=1", "variable 3"),
    (b"Plotname: Transient Analysis\n", b"", "plotname"),
    (b"Variables:", b"Variabels:", "header line"),
    (b"\t1\tv(outp)", b"\t7\tv(outp)", "variable 1"),
])
def test_garbled_header_raises(tmp_path, old, new, message):
    path = write_case(tmp_path)
    data = path.read_bytes()
    assert old in data
    path.write_bytes(data.replace(old, new, 1))

    with pytest.raises(RawFileError, match=f"case.*{message}"):
        rawfile.read(path)


def test_ascii_file_raises(tmp_path):
    path = tmp_path / "case.raw"
    path.write_text("Title: rc\nDate: now\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 1\n"
                    "No. Points: 1\nVariables:\n\t0\ttime\ttime\nValues:\n 0\t0.0\n")

    with pytest.raises(RawFileError, match="header line 9: cannot read 'Values:'"):
        rawfile.read(path)


@pytest.mark.parametrize("content", [b"", b"\n \n"])
def test_empty_file_raises(tmp_path, content):
    path = tmp_path / "nothing.raw"
    path.write_bytes(content)

    with pytest.raises(RawFileError, match="nothing.raw: no plots"):
        rawfile.read(path)


def test_raw_file_error_is_value_error():
    assert issubclass(RawFileError, ValueError)
