from pathlib import Path

import numpy as np
import pytest

from oribrix_meas import MeasError, raw

CASES = Path(__file__).resolve().parents[1] / "build" / "test_cases"


def damaged(tmp_path, case, change):
    data = (CASES / case).read_bytes()
    path = tmp_path / f"damaged_{case}"
    path.write_bytes(change(data))
    return path


def leg_a_zero_strain(temperature):
    delta = temperature - 27
    return 100e-6 * (1 + 540e-6 * delta) * 10e3 * (1 + 900e-6 * delta)


# reading ngspice output

def test_binary_dc_and_tran_in_one_file():
    plots = raw.read(CASES / "meas_span_zero.raw")
    assert [plot.name for plot in plots] == ["DC transfer characteristic", "Transient Analysis"]
    assert [plot.scale for plot in plots] == ["temp-sweep", "time"]
    assert list(plots[0].vectors) == ["temp-sweep", "v(leg_a)", "v(leg_b)", "v(vdd)", "i(vdd)"]
    assert plots[0].title == "oribrix_meas bridge span cases"
    assert plots[0].types["i(vdd)"] == "current"

    temperature = raw.vector(plots[0], "temp-sweep")
    np.testing.assert_allclose(temperature, np.arange(-40, 126, 5.0), rtol=0, atol=1e-9)
    np.testing.assert_allclose(raw.vector(plots[0], "V(LEG_A)"), leg_a_zero_strain(temperature), rtol=1e-9)
    np.testing.assert_allclose(raw.vector(plots[1], "v(leg_a)"), leg_a_zero_strain(27.0), rtol=1e-9)
    np.testing.assert_allclose(raw.vector(plots[1], "i(vdd)"), -200e-6, rtol=1e-9)


def test_ascii_real():
    (plot,) = raw.read(CASES / "meas_span_full.raw")
    assert plot.scale == "temp-sweep"
    assert not plot.is_complex
    delta = raw.vector(plot, "temp-sweep") - 27
    strain = 75 * 1.2e-4 * (1 - 1440e-6 * delta)
    expected = leg_a_zero_strain(delta + 27) * (1 - strain)
    np.testing.assert_allclose(raw.vector(plot, "v(leg_a)"), expected, rtol=1e-9)


@pytest.mark.parametrize("case", ["meas_ac_ascii.raw", "meas_ac_binary.raw"])
def test_complex(case):
    (plot,) = raw.read(CASES / case)
    assert plot.is_complex
    frequency = raw.vector(plot, "frequency")
    assert frequency.size == 16
    np.testing.assert_allclose(frequency.imag, 0)
    expected = 1 / (1 + 2j * np.pi * frequency.real * 1e3 * 1e-6)
    np.testing.assert_allclose(raw.vector(plot, "v(n)"), expected, rtol=1e-9)


def test_ascii_and_binary_agree():
    (ascii_plot,) = raw.read(CASES / "meas_ac_ascii.raw")
    (binary_plot,) = raw.read(CASES / "meas_ac_binary.raw")
    assert list(ascii_plot.vectors) == list(binary_plot.vectors)
    for name in ascii_plot.vectors:
        np.testing.assert_allclose(ascii_plot.vectors[name], binary_plot.vectors[name], rtol=1e-14)


def test_padded_vector_keeps_own_length():
    (plot,) = raw.read(CASES / "meas_dnl_const.raw")
    assert plot.scale == "yes"
    assert raw.vector(plot, "yes").tolist() == [1.0]
    assert raw.vector(plot, "dac_code").tolist() == list(range(64))


def test_missing_vector_names_what_is_there():
    (plot,) = raw.read(CASES / "meas_dnl.raw")
    with pytest.raises(MeasError, match=r"i\(nosuch\).*code, i_leg_a, i_leg_b"):
        raw.vector(plot, "i(nosuch)")


# damaged files

def test_missing_file(tmp_path):
    with pytest.raises(raw.RawError, match="no such raw file"):
        raw.read(tmp_path / "absent.raw")


def test_empty_file(tmp_path):
    with pytest.raises(raw.RawError, match="empty"):
        raw.read(damaged(tmp_path, "meas_dnl.raw", lambda data: b""))


GARBLED = {
    "no points line": (b"No. Points: 64\n", b""),
    "no variables line": (b"Variables:\n", b"Variable list\n"),
    "no binary line": (b"Binary:\n", b""),
    "binary line misspelt": (b"Binary:\n", b"Binray:\n"),
    "fewer variables declared": (b"No. Variables: 3\n", b"No. Variables: 2\n"),
    "more variables declared": (b"No. Variables: 3\n", b"No. Variables: 4\n"),
    "points not a number": (b"No. Points: 64\n", b"No. Points: sixty\n"),
    "variable index": (b"\t1\ti_leg_a", b"\t7\ti_leg_a"),
    "no flags": (b"Flags: real\n", b""),
    "no title": (b"Title: Anonymous\n", b""),
}


@pytest.mark.parametrize("label", GARBLED)
def test_garbled_header(tmp_path, label):
    old, new = GARBLED[label]
    path = damaged(tmp_path, "meas_dnl.raw", lambda data: data.replace(old, new, 1))
    assert path.read_bytes() != (CASES / "meas_dnl.raw").read_bytes()
    with pytest.raises(raw.RawError):
        raw.read(path)


@pytest.mark.parametrize("case", ["meas_dnl.raw", "meas_span_zero.raw"])
@pytest.mark.parametrize("cut", [1, 8, 100, 1000])
def test_truncated_binary(tmp_path, case, cut):
    path = damaged(tmp_path, case, lambda data: data[:-cut])
    with pytest.raises(raw.RawError):
        raw.read(path)


# a cut inside the last ASCII number can leave a valid shorter number, so whole lines are cut here
@pytest.mark.parametrize("case", ["meas_dnl_const.raw", "meas_span_full.raw"])
@pytest.mark.parametrize("cut", [30, 100, 1000])
def test_truncated_ascii(tmp_path, case, cut):
    path = damaged(tmp_path, case, lambda data: data[:-cut])
    with pytest.raises(raw.RawError):
        raw.read(path)


def test_truncated_names_point_count(tmp_path):
    path = damaged(tmp_path, "meas_dnl.raw", lambda data: data[:-8 * 3 * 5])
    with pytest.raises(raw.RawError, match="64 points declared but the data holds 59"):
        raw.read(path)


@pytest.mark.parametrize("case", ["meas_dnl.raw", "meas_dnl_const.raw"])
def test_more_points_declared_than_written(tmp_path, case):
    path = damaged(tmp_path, case, lambda data: data.replace(b"No. Points: 64\n", b"No. Points: 65\n"))
    with pytest.raises(raw.RawError, match="truncated"):
        raw.read(path)


@pytest.mark.parametrize("case", ["meas_dnl.raw", "meas_dnl_const.raw", "meas_span_zero.raw"])
@pytest.mark.parametrize("junk", [b"x", b"\n 64\t1.0\n", b"Plotname: extra\n"])
def test_trailing_garbage(tmp_path, case, junk):
    path = damaged(tmp_path, case, lambda data: data + junk)
    with pytest.raises(raw.RawError, match="trailing"):
        raw.read(path)


def test_garbled_ascii_value(tmp_path):
    path = damaged(tmp_path, "meas_span_full.raw", lambda data: data.replace(b"e-01\n", b"e-0x\n", 1))
    with pytest.raises(raw.RawError, match="unreadable value"):
        raw.read(path)


def test_second_plot_garbled(tmp_path):
    path = damaged(tmp_path, "meas_span_zero.raw", lambda data: data.replace(b"No. Points: 59\n", b""))
    with pytest.raises(raw.RawError, match="plot 2"):
        raw.read(path)
