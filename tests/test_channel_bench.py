import re

import numpy
import pytest

from adc import channel_bench as bench, rawfile
from adc.trim import ROOT, TrimError

HEADER = """/* Generated code: do not edit. */
VL_DATA(16,columns_d,8,0)
VL_DATA(,controls,21,0)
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
    assert len(nodes) == 22 + 90


def test_wrong_width_fails():
    with pytest.raises(TrimError):
        bench.output_ports(HEADER.replace("controls,21,0", "controls,20,0"))


def test_missing_port_fails():
    with pytest.raises(TrimError):
        bench.output_ports(HEADER.replace("VL_DATA(,columns_c,26,0)\n", ""))


def inputs(columns, others):
    return bench.run_inputs("h.spice", "n.spice", "/tmp", 2e-6, columns, 1e-15, bench.output_ports(HEADER),
                            dict(vbl=0.6, vcl=1.0, vbn=0.7, vbp=0.9), others=others)


def test_dark_line_carries_nine_lumped_columns_in_the_next_slot():
    text = inputs([(0.0, 0.0)], True)
    assert "column_x9.spice" in text
    logic = [line for line in text.splitlines() if line.startswith("alogic")][0]
    assert "cmpd0 cmpd1 idle" in logic
    deck = bench.DARK_DECK.read_text()
    assert "ramp1 ramp2 ramp3 ramp4 vbl vcl vbn vbp cmp_others eq1_a column_x9" in deck
    assert "acmp_others [cmp_others] [cmpd1] to_logic" in deck


def test_line_inputs_carry_every_column_and_the_bias_levels():
    columns = [(1e-16 * (i + 1), 2e-18 * (i + 1)) for i in range(10)]
    text = inputs(columns, False)
    assert "column_x9" not in text
    assert ".param signal_charge9=1.000000e-15 reset_current9=1.000000e-09" in text
    assert ".param vcl_start=1.000000" in text
    logic = [line for line in text.splitlines() if line.startswith("alogic")][0]
    assert "cmpd8 cmpd9 bank_cmpd]" in logic and "idle" not in logic


def test_each_deck_takes_its_own_column_count():
    with pytest.raises(TrimError):
        inputs([(0.0, 0.0), (0.0, 0.0)], True)
    with pytest.raises(TrimError):
        inputs([(0.0, 0.0)] * 9, False)


def test_decks_use_every_input_and_save_every_probe():
    columns = [(1e-16, 1e-18)] * 10
    for deck, text, count, others in ((bench.LINE_DECK, inputs(columns, False), 10, False),
                                      (bench.DARK_DECK, inputs(columns[:1], True), 1, True)):
        body = deck.read_text()
        for name in re.findall(r"^\.param (\w+)=", text, re.MULTILINE):
            assert "{%s}" % name in body
        for name in re.findall(r"\.param \w+=\S+ (\w+)=", text):
            assert "{%s}" % name in body
        saved = " ".join(line[5:] for line in body.splitlines() if line.startswith("save "))
        assert saved.split() == bench.saved_vectors(count, others)


def spice_value(text, params):
    text = re.sub(r"(\d)([num])\b", lambda m: m.group(1) + dict(n="e-9", u="e-6", m="e-3")[m.group(2)], text)
    return eval(text, {}, params)


def deck_timing(deck):
    params = {}
    for name, value in re.findall(r"(\w+)=\{?([^{}\s]+(?: [-+*] [^{}\s]+)*)\}?", " ".join(
            line for line in deck.splitlines() if line.startswith((".param", ".csparam")))):
        params[name] = spice_value(value, params)
    return params


@pytest.mark.parametrize("deck", [bench.LINE_DECK, bench.DARK_DECK])
def test_deck_timing_matches_the_bench(deck):
    timing = deck_timing(deck.read_text())
    assert timing["clock"] == pytest.approx(bench.CLOCK)
    assert timing["settle"] == pytest.approx(bench.SETTLE)
    assert timing["first_edge"] == pytest.approx(bench.FIRST_EDGE)
    assert timing["clock_on"] == pytest.approx(bench.CLOCK_ON)
    assert timing["ttx"] == pytest.approx((bench.TRANSFER[1] - bench.TRANSFER[0]) * bench.CLOCK)
    assert timing["injection_on"] == pytest.approx(bench.edge(bench.INJECTION[0]))
    assert timing["injection_off"] == pytest.approx(bench.edge(bench.INJECTION[1]))
    assert timing["line_end"] == pytest.approx(bench.edge(bench.LINE + 1))


def test_deck_timing_reader_sees_a_changed_edge():
    text = bench.LINE_DECK.read_text().replace("{settle + 20n}", "{settle + 30n}")
    assert deck_timing(text)["first_edge"] != pytest.approx(bench.FIRST_EDGE)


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


# PLACEMENT

LINEAR = [(k * 0.2e-15, k * 0.02) for k in range(13)]     # 100 mV a fC


def test_pulse_rises_at_its_start_and_falls_at_its_end():
    points = bench.pulse_at(1e-6, 2e-6, "{vdd}")[4:-1].split()
    times = [float(t) for t in points[0::2]]
    levels = points[1::2]
    assert times == sorted(times)
    assert levels == ["0", "0", "{vdd}", "{vdd}", "0"]
    assert times[2] == pytest.approx(1e-6, abs=1e-10)
    assert times[4] == pytest.approx(2e-6, abs=1e-10)


def test_charge_is_interpolated_in_the_table():
    assert bench.charge_for(0.05, LINEAR) == pytest.approx(0.5e-15)
    assert bench.charge_for(0.0, LINEAR) == pytest.approx(0.0)


def test_charge_outside_the_table_fails():
    with pytest.raises(TrimError):
        bench.charge_for(0.3, LINEAR)
    with pytest.raises(TrimError):
        bench.charge_for(-0.001, LINEAR)


def test_table_that_does_not_fall_steadily_fails():
    table = list(LINEAR)
    table[5], table[6] = table[6], table[5]
    with pytest.raises(TrimError):
        bench.charge_for(0.05, [(c, d) for c, d in table])


@pytest.mark.parametrize("c0, placed", [(6.2, 6.5), (6.8, 7.5), (6.5, 6.5), (5.1, 5.5)])
def test_reset_crossing_moves_later_to_the_middle_of_a_clock(c0, placed):
    assert bench.reset_place(c0) == pytest.approx(placed)


def test_reset_place_refuses_a_dark_crossing_outside_the_sample():
    with pytest.raises(TrimError):
        bench.reset_place(float("nan"))
    with pytest.raises(TrimError):
        bench.reset_place(-1.0)


def flat_falls(slopes=(1.0, 1.0, 1.0, 1.0), reset_slope=1.0, start=1.0, starts=None):
    """Every fall of the line in volts, from slopes in mV per clock."""
    starts = starts or [start] * 4
    falls = {"r4_%d" % n: bench.Fall.straight(start, reset_slope * 1e-3) for n in range(4)}
    for ramp in (1, 2, 3, 4):
        for n in range(len(bench.releases(ramp))):
            falls["s%d_%d" % (ramp, n)] = bench.Fall.straight(starts[ramp - 1], slopes[ramp - 1] * 1e-3)
    falls["first"] = composite_first(falls)
    return falls


def composite_first(falls):
    """First signal fall as an uncrossed column meets it, from each ramp's first fall."""
    clocks = [k * 0.5 for k in range(2, 503)]
    return bench.Fall(clocks, [falls["s%d_0" % bench.first_ramp(c)].level(c) for c in clocks])


@pytest.mark.parametrize("crossings, shift", [([6.2], 0.3), ([6.2, 6.4], 0.2), ([6.4, 6.2], 0.2),
                                              ([6.9, 7.1], 0.5), ([7.1, 6.9], 0.5), ([5.5], 0.0)])
def test_centre_shift_moves_the_middle_of_the_samples(crossings, shift):
    assert bench.centre_shift(crossings) == pytest.approx(shift)


def test_centre_shift_refuses_a_missing_crossing():
    with pytest.raises(TrimError):
        bench.centre_shift([6.2, None])
    with pytest.raises(TrimError):
        bench.centre_shift([])


def test_centred_threshold_takes_the_middle_of_drifting_samples():
    # The second fall starts 0.2 mV lower, so its crossing comes 0.2 clock earlier.
    samples = [bench.Fall.straight(1.0, 1e-3), bench.Fall.straight(0.9998, 1e-3)]
    threshold = bench.centred_threshold(12, samples)
    crossings = [sample.crossing(threshold) for sample in samples]
    assert crossings[0] == pytest.approx(11.6, abs=1e-6)
    assert crossings[1] == pytest.approx(11.4, abs=1e-6)
    assert bench.centred_threshold(12, samples[::-1]) == pytest.approx(threshold, abs=1e-12)


def test_placement_puts_each_crossing_half_a_clock_before_its_count():
    placed, columns = bench.placement([12, 168], [6.2] * 4, flat_falls(), LINEAR, 0.0)
    assert placed == pytest.approx(6.5)
    assert columns[0]["reset_mv"] == pytest.approx(0.3)
    assert columns[0]["reset_charge"] == pytest.approx(0.003e-15)
    assert columns[0]["signal_charge"] == pytest.approx(0.05e-15)      # 11.5 - 6.5 clocks at 1 mV
    assert columns[1]["signal_charge"] == pytest.approx(1.61e-15)      # 167.5 - 6.5
    assert [c["ramp"] for c in columns] == [4, 1]


def test_placement_centres_the_reset_samples():
    placed, columns = bench.placement([12], [6.2, 6.3, 6.4, 6.4], flat_falls(), LINEAR, 0.0)
    assert placed == pytest.approx(6.4)
    assert columns[0]["reset_mv"] == pytest.approx(0.2)


def test_placement_keeps_the_gain_run_drift_out():
    drifting = [(c, d + 0.5e-3) for c, d in LINEAR]       # the gain run's COL falls 0.5 mV without charge
    _, columns = bench.placement([12], [6.2] * 4, flat_falls(), drifting, 0.0)
    assert columns[0]["reset_charge"] == pytest.approx(0.003e-15)
    assert columns[0]["signal_charge"] == pytest.approx(0.05e-15)


@pytest.mark.parametrize("drift, charge", [(0.3e-3, 0.047e-15), (-0.3e-3, 0.053e-15)])
def test_placement_takes_the_dark_line_drift_off_the_signal(drift, charge):
    _, columns = bench.placement([12], [6.2] * 4, flat_falls(), LINEAR, drift)
    assert columns[0]["reset_charge"] == pytest.approx(0.003e-15)
    assert columns[0]["signal_charge"] == pytest.approx(charge)          # 5 mV less the line's drift


def test_placement_takes_the_slope_of_the_final_ramp():
    _, columns = bench.placement([168], [6.2] * 4, flat_falls(slopes=(1.02, 1.0, 1.0, 1.0), reset_slope=0.99),
                                 LINEAR, 0.0)
    drop = 167.5 * 1.02 - 6.5 * 0.99
    assert columns[0]["signal_charge"] == pytest.approx(drop * 1e-18 * 10, rel=1e-6)


def test_placement_takes_the_start_of_the_final_ramp():
    # Ramp 3 starts 0.4 mV lower than ramp 4, so its crossing needs 0.4 mV less signal.
    _, columns = bench.placement([36], [6.2] * 4, flat_falls(starts=[1.0, 1.0, 0.9996, 1.0]), LINEAR, 0.0)
    assert columns[0]["signal_charge"] == pytest.approx((35.5 - 6.5 - 0.4) * 1e-17, rel=1e-6)


def test_fall_crossing_and_level_are_inverse():
    bent = bench.Fall([0, 10, 20], [1.0, 0.99, 0.9805])      # 1 mV a clock, then 0.95
    assert bent.crossing(0.995) == pytest.approx(5.0)
    assert bent.crossing(0.985) == pytest.approx(10 + 5 / 0.95)
    assert bent.level(15) == pytest.approx(0.98525)
    assert bent.crossing(bent.level(17.3)) == pytest.approx(17.3)
    assert bent.crossing(0.9705) == pytest.approx(20 + 10 / 0.95)   # carried on past the end


def test_fall_takes_its_first_crossing_past_a_step_up():
    stepped = bench.Fall([0, 1, 2, 3], [1.0, 0.999, 0.9992, 0.997])
    assert stepped.crossing(0.9991) == pytest.approx(0.9)
    assert stepped.crossing(0.998) == pytest.approx(2 + 0.12 / 0.22)


def test_garbled_fall_fails():
    with pytest.raises(TrimError):
        bench.Fall([0, 1], [0.99, 1.0])
    with pytest.raises(TrimError):
        bench.Fall([1, 0], [1.0, 0.99])
    with pytest.raises(TrimError):
        bench.Fall([0, 1, 2], [1.0, 0.99])


def test_placement_follows_a_bent_ramp():
    # Ramp 1 falls 1 mV a clock to clock 96 and 0.99 mV after, so a crossing at 167.5 needs
    # 0.7 mV less signal than the straight line of its first 96 clocks gives.
    falls = flat_falls()
    falls["s1_0"] = bench.Fall([0, 96, 256], [1.0, 0.904, 0.904 - 160 * 0.99e-3])
    falls["first"] = composite_first(falls)
    _, columns = bench.placement([168], [6.2] * 4, falls, LINEAR, 0.0)
    drop = (96 + 71.5 * 0.99 - 6.5) * 1e-3
    assert columns[0]["signal_charge"] == pytest.approx(drop * 1e-14, rel=1e-6)


def test_first_sample_crosses_on_the_ramp_it_is_on():
    # Ramp 2 runs 0.35 mV above ramps 1, 3 and 4. A column placed at 98 counts crosses at 97.5,
    # before it moves up at clock 98, so it meets ramp 2 and needs 0.35 mV less signal than on ramp 1.
    falls = flat_falls(starts=[1.0, 1.00035, 1.0, 1.0])
    _, on_ramp_two = bench.placement([98], [6.2] * 4, falls, LINEAR, 0.0)
    _, past = bench.placement([168], [6.2] * 4, falls, LINEAR, 0.0)
    assert on_ramp_two[0]["signal_charge"] == pytest.approx((97.5 - 6.5 + 0.35) * 1e-17, rel=1e-6)
    assert past[0]["signal_charge"] == pytest.approx((167.5 - 6.5) * 1e-17, rel=1e-6)


@pytest.mark.parametrize("clocks, ramp", [(1.0, 4), (25.9, 4), (26.0, 3), (49.9, 3), (50.0, 2), (97.9, 2),
                                          (98.0, 1), (240.0, 1)])
def test_first_ramp_follows_the_selection_instants(clocks, ramp):
    assert bench.first_ramp(clocks) == ramp


def test_placement_refuses_missing_falls():
    falls = flat_falls()
    del falls["s2_1"]
    with pytest.raises(TrimError):
        bench.placement([72], [6.2] * 4, falls, LINEAR, 0.0)


# IDEAL CHANNEL'S SIGNAL INPUT

def test_drop_is_interpolated_in_the_table():
    assert bench.drop_for(0.5e-15, LINEAR) == pytest.approx(0.05)
    with pytest.raises(TrimError):
        bench.drop_for(3e-15, LINEAR)
    with pytest.raises(TrimError):
        bench.drop_for(0.5e-15, LINEAR[::-1])


def test_isolated_step_counts_the_charge_above_the_reset_charge():
    # 0.5 mV of drift without charge, a curved table, 0.4 fC of reset charge and 1 fC of signal.
    curved = [(k * 0.2e-15, 0.5e-3 + 0.1 * (k * 0.2) - 0.002 * (k * 0.2) ** 2) for k in range(13)]
    step = bench.isolated_step(0.4e-15, 1.0e-15, curved)
    assert step == pytest.approx(0.5e-3 + 0.1 - 0.002 * (1.4 ** 2 - 0.4 ** 2), abs=2e-6)
    assert bench.isolated_step(0.0, 0.0, curved) == pytest.approx(0.5e-3)
    assert bench.isolated_step(0.4e-15, 0.0, curved) == pytest.approx(0.5e-3)


def test_wrong_ramp_against_placement_and_ideal_channel():
    row = dict(ramp=2, placed_ramp=2, predicted_ramp=2, overflow=False)
    assert not bench.wrong_ramp(row)
    assert bench.wrong_ramp(dict(row, placed_ramp=3))
    assert bench.wrong_ramp(dict(row, predicted_ramp=1))
    assert bench.wrong_ramp(dict(row, overflow=True))


# CROSSINGS FROM WAVEFORMS

def waves_with_rises(rises_clocks, cycle):
    time = numpy.linspace(0, bench.edge(cycle + 40), 20001)
    cmp = numpy.zeros_like(time)
    for clocks in rises_clocks:
        start = bench.edge(cycle) + clocks * bench.CLOCK
        cmp = numpy.where((time >= start) & (time < start + 3 * bench.CLOCK), 1.8, cmp)
    grid = numpy.where(time >= bench.edge(cycle), 1e-3 * (time - bench.edge(cycle)) / bench.CLOCK, 0.0)
    return rawfile.Waveforms(time, {"v(cmp0)": cmp, "v(xcolumn0.xcomparator.gr)": -grid,
                                    "v(xcolumn0.xcomparator.gc)": numpy.zeros_like(time)})


def test_first_rise_in_clocks_from_the_release():
    waves = waves_with_rises([12.4, 30.0], 50)
    assert bench.first_rise(waves, "v(cmp0)", 50, 28, 0.9) == pytest.approx(12.4, abs=0.01)
    assert bench.first_rise(waves, "v(cmp0)", 50, 10, 0.9) is None


def test_trip_level_in_millivolts_with_its_sign():
    waves = waves_with_rises([12.4], 50)
    assert bench.trip_level(waves, "xcolumn0", 12.4, 50) == pytest.approx(-12.4, rel=1e-3)


# TIMING AGAINST THE SEQUENCER

def sequencer_timing(text):
    """Line timing read from the sequencer's source."""
    found = {
        "pixrst_end": re.search(r"pixrst\s*<=\s*int'\(next\)\s*<\s*(\d+);", text),
        "tx": re.search(r"tx\s*<=\s*int'\(next\)\s*>=\s*(\d+)\s*&&\s*int'\(next\)\s*<\s*(\d+);", text),
        "reset_conv": re.search(r"localparam int RESET_CONV\s*=\s*(\d+);", text),
        "signal": re.search(r"localparam int SIGNAL\s*=\s*(\d+);", text),
        "last": re.search(r"localparam logic \[8:0\] LAST = 9'd(\d+);", text),
    }
    missing = [name for name, match in found.items() if match is None]
    if missing:
        raise ValueError("sequencer timing not found: %s" % ", ".join(missing))
    return {name: tuple(int(g) for g in match.groups()) for name, match in found.items()}


def test_bench_timing_matches_the_sequencer():
    timing = sequencer_timing((ROOT / "rtl/sequencer.sv").read_text())
    assert timing["pixrst_end"] == (bench.PIXRST_END,)
    assert timing["tx"] == bench.TRANSFER
    assert timing["reset_conv"] == (bench.RESET_CONVERSION,)
    assert timing["signal"] == (bench.SIGNAL,)
    assert timing["last"] == (bench.LINE - 1,)


def test_sequencer_timing_refuses_a_changed_source():
    text = (ROOT / "rtl/sequencer.sv").read_text()
    with pytest.raises(ValueError):
        sequencer_timing(text.replace("pixrst     <=", "pixrst_q   <="))
    moved = sequencer_timing(text.replace("int'(next) < 16;", "int'(next) < 18;"))
    assert moved["pixrst_end"] == (18,)


# DARK LINE

def waves_with_margin(margin_mv, trip_mv, cycle=50):
    """Comparator input held margin_mv above a trip level until a release, then falling 1 mV a clock."""
    time = numpy.linspace(bench.edge(cycle - 5), bench.edge(cycle + 30), 35001)
    since = (time - bench.edge(cycle)) / bench.CLOCK
    difference = numpy.where(since < 0, trip_mv + margin_mv, trip_mv + margin_mv - since) * 1e-3
    crossing = margin_mv + 1.0                      # one clock of comparator delay past the trip level
    cmp = numpy.where(since >= crossing, 1.8, 0.0)
    return rawfile.Waveforms(time, {"v(cmp0)": cmp, "v(xcolumn0.xcomparator.gr)": difference,
                                    "v(xcolumn0.xcomparator.gc)": numpy.zeros_like(time)}), crossing


@pytest.mark.parametrize("margin", [3.0, 0.5, -1.0])
def test_release_margin_is_the_input_above_its_crossing_level(margin):
    waves, crossing = waves_with_margin(margin, -0.4)
    reset = [bench.first_rise(waves, "v(cmp0)", 50, 28, 0.9)]
    assert reset[0] == pytest.approx(crossing, abs=0.01)
    margins = bench.release_margins(waves, "xcolumn0", reset, [], 4, [-0.4 - 1.0])
    # The trip level is read where CMP rose, one clock of fall past the level itself.
    assert margins == [pytest.approx(margin + 1.0, abs=0.02)]


def test_release_margin_takes_the_mean_trip_where_a_sample_did_not_cross():
    waves, _ = waves_with_margin(3.0, 0.0)
    assert bench.release_margins(waves, "xcolumn0", [None], [], 4, [-1.0, -2.0]) == [pytest.approx(4.5, abs=0.02)]
    with pytest.raises(TrimError):
        bench.release_margins(waves, "xcolumn0", [None], [], 4, [])


def test_dark_error_and_overflow_in_both_orders():
    row = dict(code=-8, predicted=0, overflow=False, predicted_overflow=False)
    assert bench.dark_error(row) == 1.0
    assert bench.dark_error(dict(row, code=0, predicted=-12)) == 1.5
    assert not bench.overflowed(row)
    assert bench.overflowed(dict(row, overflow=True))
    assert not bench.overflowed(dict(row, overflow=True, predicted_overflow=True))


def test_probes_of_the_dark_line():
    assert bench.probes(1, others=True) == [("v(cmp0)", "xcolumn0"), ("v(cmp_others)", "xothers")]
    assert "v(xothers.xcomparator.gr)" in bench.saved_vectors(1, others=True)
    assert "v(xothers.xcomparator.gr)" not in bench.saved_vectors(10)
