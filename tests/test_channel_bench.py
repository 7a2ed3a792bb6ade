import pytest

from adc import channel_bench as bench
from adc.trim import TrimError

HEADER = """/* Generated code: do not edit. */
VL_DATA(16,columns_d,8,0)
VL_DATA(,controls,19,0)
VL_DATA(,columns_a,26,0)
VL_DATA(,columns_b,26,0)
VL_DATA(,columns_c,26,0)
"""


def test_output_order_follows_the_header():
    ports = bench.output_ports(HEADER)
    assert ports == ["columns_d", "controls", "columns_a", "columns_b", "columns_c"]
    nodes = bench.output_nodes(ports)
    assert nodes[:9] == ["sel4_9", "sel3_9", "sel2_9", "sel1_9", "dum4_9", "dum3_9", "dum2_9", "dum1_9", "eq9"]
    assert nodes[9] == "rst4"
    assert len(nodes) == 20 + 90


def test_wrong_width_fails():
    with pytest.raises(TrimError):
        bench.output_ports(HEADER.replace("controls,19,0", "controls,18,0"))


def test_missing_port_fails():
    with pytest.raises(TrimError):
        bench.output_ports(HEADER.replace("VL_DATA(,columns_c,26,0)\n", ""))


def test_codes_read_back():
    log = "\n".join("column %d code %d ramp %d ovf 0" % (i, -8 * i, 4 - i % 4) for i in range(10))
    words = bench.logic_words(log + "\n", 10)
    assert words[0] == (0, 4, False)
    assert words[3] == (-24, 1, False)


def test_missing_or_doubled_code_fails():
    log = "\n".join("column %d code 8 ramp 1 ovf 1" % i for i in range(9))
    with pytest.raises(TrimError):
        bench.logic_words(log, 10)
    with pytest.raises(TrimError):
        bench.logic_words(log + "\ncolumn 3 code 8 ramp 1 ovf 1\ncolumn 9 code 1 ramp 1 ovf 0", 10)


def test_measures_take_the_last_value_and_refuse_gaps():
    log = "a = 1.0\nb = 2.5e-3\na = 3.0\n"
    assert bench.measures(log, ["a", "b"]) == {"a": 3.0, "b": 2.5e-3}
    with pytest.raises(TrimError):
        bench.measures(log, ["a", "c"])
    with pytest.raises(TrimError):
        bench.measures("a = nan\n", ["a"])


def test_target_ramps_at_the_boundaries():
    assert [bench.target_ramp(t) for t in (22, 26, 46, 50, 94, 98)] == [4, 3, 3, 2, 2, 1]


def test_first_falls_end_before_the_columns_leave():
    falls = {name: (ramp, cycle, last) for name, ramp, cycle, last in bench.fall_list()}
    assert falls["s4_0"] == (4, 228, 25)
    assert falls["s4_1"] == (4, 260, 27)
    assert falls["s1_0"] == (1, 228, 251)
    assert falls["r4_3"] == (4, 146, 27)


def test_slope_is_volts_per_clock_and_positive_for_a_fall():
    values = {}
    for name, ramp, cycle, last in bench.fall_list():
        values["start_" + name] = 1.0
        values["early_" + name] = 1.0 - 2e-3
        values["late_" + name] = 1.0 - last * 1e-3
    table = bench.fall_table(values)
    assert table["s4_0"][1] == pytest.approx(1e-3)
    assert table["s1_0"][1] == pytest.approx(1e-3)
