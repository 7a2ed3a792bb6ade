import numpy as np
import pytest

from adc import swap

SLOPE = -1e5                 # 1 mV per 10 ns clock


def table(steps=None, caps=None):
    """A synthetic swap table: ramps falling 1 mV per clock, a step at each instant, and test-column
    currents that draw caps[k] farads on ramp k during the long fall."""
    steps = steps or {}
    caps = caps or {1: 20e-15, 2: 20e-15, 3: 20e-15, 4: 20e-15}
    time = np.arange(0, swap.LONG_RELEASE + 300 * swap.CLOCK, 0.5e-9)
    hold = swap.RELEASE + 112 * swap.CLOCK
    signal = (time > swap.RELEASE) & (time < hold)
    long_fall = time > swap.LONG_RELEASE
    data = {"time": time}
    for ramp in range(1, 5):
        volts = np.ones_like(time)
        volts[signal] += SLOPE * (time[signal] - swap.RELEASE)
        for clock, receiving, _, _ in swap.INSTANTS:
            if receiving == ramp:
                volts[signal & (time >= swap.RELEASE + clock * swap.CLOCK)] += 1e-3 * steps.get(ramp, 0.0)
        volts[long_fall] += SLOPE * (time[long_fall] - swap.LONG_RELEASE)
        data["v(ramp%d)" % ramp] = volts
        data["i(vsense%d)" % ramp] = np.zeros_like(time)
        current = np.zeros_like(time)
        current[long_fall] = caps[ramp] * SLOPE
        data["i(vtsense%d)" % ramp] = current
    return data


def write(path, data):
    rows = np.column_stack([data[name] for name in swap.COLUMNS])
    with open(path, "w") as handle:
        handle.write(" ".join(swap.COLUMNS) + "\n")
        np.savetxt(handle, rows, fmt="%.12e")


# STEPS

def test_steps_have_their_size_and_sign():
    steps = swap.swap_steps(table({3: 0.5, 2: -0.2, 1: 0.08}))
    assert steps[3] == pytest.approx(0.5, abs=1e-3)
    assert steps[2] == pytest.approx(-0.2, abs=1e-3)
    assert steps[1] == pytest.approx(0.08, abs=1e-3)


def test_no_step_reads_zero():
    steps = swap.swap_steps(table())
    assert max(abs(value) for value in steps.values()) < 1e-4


def test_worst_step_in_both_orders(tmp_path, capsys):
    for given, worst in (({3: 0.3, 2: -0.5, 1: 0.1}, 0.5), ({3: -0.7, 2: 0.2, 1: 0.4}, 0.7)):
        path = tmp_path / "swap.txt"
        write(path, table(given))
        assert swap.main([str(path)]) == 0
        printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
        assert float(printed["swap_step_mv"]) == pytest.approx(worst, abs=2e-3)
        assert float(printed["swap_step_2_mv"]) == pytest.approx(given[2], abs=2e-3)


# DUMMY MATCH

def test_match_has_its_size_and_sign():
    caps = {1: 20e-15, 2: 20.4e-15, 3: 19.8e-15, 4: 20.1e-15}
    assert swap.dummy_match_pct(table(caps=caps)) == pytest.approx(2.0, abs=0.01)


def test_worst_dummy_in_both_orders():
    first = {1: 20e-15, 2: 20.2e-15, 3: 20e-15, 4: 19.4e-15}
    second = {1: 20e-15, 2: 19.4e-15, 3: 20e-15, 4: 20.2e-15}
    assert swap.dummy_match_pct(table(caps=first)) == pytest.approx(-3.0, abs=0.01)
    assert swap.dummy_match_pct(table(caps=second)) == pytest.approx(-3.0, abs=0.01)


def test_segment_capacitance_is_absolute():
    caps = swap.segment_capacitances(table(), 2)
    assert np.allclose(caps, 20e-15, rtol=1e-3)


# BROKEN INPUT

def test_missing_table_fails(tmp_path):
    assert swap.main([str(tmp_path / "swap.txt")]) == 1


def test_wrong_columns_fail(tmp_path):
    path = tmp_path / "swap.txt"
    path.write_text("time v(ramp1)\n0 1\n1e-9 1\n")
    with pytest.raises(swap.SwapError):
        swap.read_table(path)


def test_garbled_values_fail(tmp_path):
    data = table()
    data["v(ramp2)"][100] = np.nan
    path = tmp_path / "swap.txt"
    write(path, data)
    with pytest.raises(swap.SwapError):
        swap.read_table(path)
    assert swap.main([str(path)]) == 1


def test_ramp_that_stops_short_fails():
    data = table()
    data["v(ramp1)"] = np.maximum(data["v(ramp1)"], 0.9)
    with pytest.raises(swap.SwapError):
        swap.dummy_match_pct(data)
