import numpy
import pytest

from adc import rawfile


def ramp_file(tmp_path, name="ramp.raw"):
    time = numpy.linspace(0, 100e-9, 101)
    falling = 1.0 - 1e6 * time                  # 1 mV a ns
    step = numpy.where(time >= 40.25e-9, 1.8, 0.0)
    path = tmp_path / name
    rawfile.write(path, ["time", "v(ramp)", "v(cmp)"], [time, falling, step])
    return path


def test_values_read_back(tmp_path):
    waves = rawfile.read(ramp_file(tmp_path))
    assert waves.at("v(ramp)", 10e-9) == pytest.approx(0.990)
    assert waves.at("V(RAMP)", 55.5e-9) == pytest.approx(0.9445)


def test_rise_is_interpolated(tmp_path):
    waves = rawfile.read(ramp_file(tmp_path))
    rises = waves.rises("v(cmp)", 0.9, 0, 100e-9)
    assert len(rises) == 1
    assert rises[0] == pytest.approx(40.5e-9)


def test_falling_edge_is_not_a_rise(tmp_path):
    time = numpy.linspace(0, 10e-9, 11)
    level = numpy.where(time < 5e-9, 1.8, 0.0)
    path = tmp_path / "fall.raw"
    rawfile.write(path, ["time", "v(cmp)"], [time, level])
    assert rawfile.read(path).rises("v(cmp)", 0.9, 0, 10e-9) == []


def test_span_sees_both_ends(tmp_path):
    waves = rawfile.read(ramp_file(tmp_path))
    assert waves.span("v(ramp)", 20e-9, 30e-9) == pytest.approx(0.010)


def test_missing_vector_fails(tmp_path):
    waves = rawfile.read(ramp_file(tmp_path))
    with pytest.raises(rawfile.RawError):
        waves.at("v(col)", 1e-9)


def test_outside_the_run_fails(tmp_path):
    waves = rawfile.read(ramp_file(tmp_path))
    with pytest.raises(rawfile.RawError):
        waves.at("v(ramp)", 200e-9)


def test_cut_file_fails(tmp_path):
    path = ramp_file(tmp_path)
    path.write_bytes(path.read_bytes()[:-100])
    with pytest.raises(rawfile.RawError):
        rawfile.read(path)


def test_text_file_fails(tmp_path):
    path = tmp_path / "text.raw"
    path.write_text("Title: x\nValues:\n0 0\n")
    with pytest.raises(rawfile.RawError):
        rawfile.read(path)


def test_fraction_and_edge_distance():
    assert rawfile.fraction(11.5) == pytest.approx(0.5)
    assert rawfile.edge_distance(11.9) == pytest.approx(0.1)
    assert rawfile.edge_distance(12.1) == pytest.approx(0.1)
    with pytest.raises(rawfile.RawError):
        rawfile.fraction(float("nan"))
