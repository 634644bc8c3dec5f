"""Tests of the wrdata reader"""

import numpy as np
import pytest

from measure.waveform import MeasureError, read_wrdata


# Read the ngspice fixtures

def test_transient_fixture(cases):
    vectors = read_wrdata(cases / "powerup_rc.data", ["time", "vref", "done", "vref_full"])
    assert vectors["time"].size == 634
    assert np.all(np.diff(vectors["time"]) > 0)
    assert vectors["vref"][0] == 0.0
    assert vectors["vref"][-1] == pytest.approx(1.2, abs=1e-5)
    assert vectors["vref_full"][0] == pytest.approx(1.6)
    assert vectors["done"].max() == pytest.approx(1.8)


def test_ac_fixture_is_complex(cases):
    vectors = read_wrdata(
        cases / "loop_two_pole.data", ["frequency", "vf", "vr", "if", "ir"], complex_data=True
    )
    assert vectors["frequency"].dtype == float
    assert vectors["frequency"][0] == 10.0
    assert vectors["vf"].dtype == complex
    assert vectors["vf"][0] == pytest.approx(9.08182726e-04 + 9.08182726e-06j, rel=1e-9)
    assert vectors["vr"][0] == pytest.approx(-9.99091817e-01 + 9.08182726e-06j, rel=1e-9)


def test_temperature_scale_name(cases):
    vectors = read_wrdata(cases / "tempco_divider.data", ["temp-sweep", "vref"])
    assert vectors["temp-sweep"][0] == -40.0
    assert vectors["temp-sweep"][-1] == 125.0


def test_names_ignore_case(cases):
    vectors = read_wrdata(cases / "powerup_rc.data", ["TIME", "Vref"])
    assert set(vectors) == {"TIME", "Vref"}


# Refuse a mismatch of real and complex

def test_complex_vector_read_as_real(cases):
    with pytest.raises(MeasureError, match="expected one real column"):
        read_wrdata(cases / "loop_two_pole.data", ["frequency", "vf"])


def test_real_vector_read_as_complex(cases):
    with pytest.raises(MeasureError, match="real and imaginary pair"):
        read_wrdata(cases / "tempco_divider.data", ["vref"], complex_data=True)


# Refuse broken files

@pytest.mark.parametrize(
    "name, message",
    [
        ("absent.data", "no such file"),
        ("empty.data", "empty file"),
        ("header_only.data", "no data rows"),
        ("no_header.data", "expected vector names"),
        ("short_row.data", "line 4 has 2 fields, the header has 3"),
        ("not_a_number.data", "'1.1000000oe\\+00', which is not a number"),
        ("missing_column.data", "no vector 'vref'"),
        ("repeated_time.data", "does not increase at line 4"),
        ("nan_value.data", "line 3 holds NaN"),
    ],
)
def test_broken_file(cases, name, message):
    print(f"reading {name}")
    with pytest.raises(MeasureError, match=message):
        read_wrdata(cases / name, ["time", "vref", "done"])


def test_folder_is_not_a_file(cases):
    with pytest.raises(MeasureError, match="is a folder"):
        read_wrdata(cases, ["time"])
