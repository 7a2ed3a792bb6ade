import re

import numpy
import pytest

from adc import channel_bench as channel, lines_bench as bench, rawfile
from adc.trim import TrimError

from tests.test_channel_bench import HEADER, LINEAR, deck_timing


def code_lines(lines, codes=None):
    text = []
    for n in range(lines):
        for i in range(2):
            code = codes[n][i] if codes else 8 * n + i
            text.append("column %d code %d ramp 4 ovf %d" % (i, code, n % 2))
        text.append("bank code %d ramp 1 ovf 0" % (100 + n))
    return "\n".join(text) + "\n"


def test_words_come_back_line_by_line():
    words = bench.line_words(code_lines(3), 2, 3)
    assert words[0] == [(0, 4, False), (1, 4, False), (100, 1, False)]
    assert words[2] == [(16, 4, False), (17, 4, False), (102, 1, False)]
    assert words[1][0] == (8, 4, True)


def test_a_missing_or_garbled_line_fails():
    with pytest.raises(TrimError):
        bench.line_words(code_lines(2), 2, 3)
    with pytest.raises(TrimError):
        bench.line_words(code_lines(3).replace("column 1 code 9", "column 1 code x"), 2, 3)
    with pytest.raises(TrimError):
        bench.line_words(code_lines(3).replace("bank code 101", "bank cod 101"), 2, 3)


def ramp_waves(first_edge, lines=3, level=0.9):
    """VSTART at 1 V, ramp 4 at a known level below it at clock 40 of each line."""
    end = first_edge + (lines * channel.LINE + 10) * channel.CLOCK
    time = numpy.linspace(0, end, 200001)
    ramp = numpy.full_like(time, 1.0)
    for n in range(lines):
        at = first_edge + (n * channel.LINE + bench.AZ2_OPEN) * channel.CLOCK
        ramp[(time > at - 20e-9) & (time < at + 20e-9)] = level - 0.001 * n
    return rawfile.Waveforms(time, {"time": time, "v(vstart4)": numpy.full_like(time, 1.0), "v(ramp4)": ramp})


@pytest.mark.parametrize("first_edge", [channel.FIRST_EDGE, 65e-9])
def test_each_line_reads_its_own_pedestal(first_edge):
    waves = ramp_waves(first_edge)
    pedestals = [bench.pedestal_mv(bench.Line(waves, first_edge, n)) for n in range(3)]
    assert pedestals == pytest.approx([100.0, 101.0, 102.0], abs=1e-6)


def test_a_line_times_its_rises_from_its_own_start():
    time = numpy.linspace(0, 20e-6, 400001)
    line = 1
    at = channel.edge(channel.RESET_RELEASES[0] + 3.5) + line * channel.LINE * channel.CLOCK
    cmp = numpy.where(time > at, 1.8, 0.0)
    waves = rawfile.Waveforms(time, {"time": time, "v(cmp0)": cmp})
    view = bench.Line(waves, channel.FIRST_EDGE, line)
    assert channel.first_rise(view, "v(cmp0)", channel.RESET_RELEASES[0], 28, 0.9) == pytest.approx(3.5, abs=0.01)
    assert channel.first_rise(bench.Line(waves, channel.FIRST_EDGE, 0), "v(cmp0)", channel.RESET_RELEASES[0],
                              28, 0.9) is None


def rows(errors, wrong=(False, False, False)):
    return [dict(error_lsb=e, wrong=w) for e, w in zip(errors, wrong)]


def test_summary_takes_the_worst_of_the_judged_lines():
    results = [dict(pedestal=5.0, rows=rows([3.0, 0, 0], (True, True, True))),
               dict(pedestal=6.5, rows=rows([0.25, 0.5, 0])),
               dict(pedestal=6.0, rows=rows([0.75, 0, 0], (False, True, False)))]
    assert bench.summary(results, 1) == dict(wrong_ramps=4, code_error_lsb=3.0, pedestal_shift_mv=1.5)
    assert bench.summary(results, 2) == dict(wrong_ramps=1, code_error_lsb=0.75, pedestal_shift_mv=0.5)
    flipped = [results[0], results[2], results[1]]
    assert bench.summary(flipped, 2) == dict(wrong_ramps=1, code_error_lsb=0.75, pedestal_shift_mv=0.5)


def test_summary_with_no_judged_line_fails():
    with pytest.raises(TrimError):
        bench.summary([dict(pedestal=5.0, rows=rows([0, 0, 0]))], 2)


def falls():
    reset = [(1.0, 1e-3)] * 4
    signal = {ramp: [(1.0, 1e-3)] * (256 // channel.predict.DURATION[ramp]) for ramp in (1, 2, 3, 4)}
    return reset, signal


def cmp_waves(crossings, line=0):
    """A comparator that rises at the given clocks after each reset and signal release of ramp 4."""
    time = numpy.linspace(0, 8e-6, 800001)
    cmp = numpy.zeros_like(time)
    offset = line * channel.LINE * channel.CLOCK
    for cycle in channel.RESET_RELEASES + channel.releases(4):
        start = channel.edge(cycle) + offset
        if crossings is not None:
            cmp[(time > start + crossings * channel.CLOCK) & (time < start + 20 * channel.CLOCK)] = 1.8
    return rawfile.Waveforms(time, {"time": time, "v(cmp0)": cmp})


def test_a_dark_column_reads_its_dark_code():
    waves = cmp_waves(5.5)
    row = bench.judge(bench.Line(waves, channel.FIRST_EDGE, 0), falls(), (0, 4, False), ("v(cmp0)", "xcolumn0"),
                      0.0, 1.8, None)
    assert row["c0"] == pytest.approx(5.5, abs=0.01)
    assert row["predicted"] == 0 and row["predicted_ramp"] == 4
    assert not row["wrong"] and row["error_lsb"] == 0


def test_a_wrong_ramp_and_overflow_count_against_the_column():
    waves = cmp_waves(5.5)
    row = bench.judge(bench.Line(waves, channel.FIRST_EDGE, 0), falls(), (16, 3, True), ("v(cmp0)", "xcolumn0"),
                      0.0, 1.8, None)
    assert row["wrong"] and row["error_lsb"] == 2.0


def test_a_column_that_never_crossed_takes_its_dark_crossing_from_another_line():
    waves = cmp_waves(None)
    view = bench.Line(waves, channel.FIRST_EDGE, 0)
    row = bench.judge(view, falls(), (1792, 1, True), ("v(cmp0)", "xcolumn0"), 0.0, 1.8, 5.5)
    assert row["c0"] is None and row["predicted"] == 0 and row["wrong"]


def test_with_no_crossing_anywhere_the_stored_level_sets_the_prediction():
    waves = cmp_waves(None)
    for level, ramp in ((0.9945, 4), (0.97, 3)):
        vectors = dict(waves.vectors, **{"v(ramp4)": numpy.full_like(waves.time, level)})
        view = bench.Line(rawfile.Waveforms(waves.time, vectors), channel.FIRST_EDGE, 0)
        row = bench.judge(view, falls(), (1792, 1, True), ("v(cmp0)", "xcolumn0"), 0.0, 1.8, None)
        assert row["predicted_ramp"] == ramp and row["c0"] is None


def inputs(start, transfers=(False, True, False)):
    return bench.run_inputs("h.spice", "n.spice", "/tmp", 3e-6, channel.output_ports(HEADER),
                            dict(vbl=0.6, vcl=1.0, vbn=0.7, vbp=0.9), bench.STARTS[start], [2e-15, 0.0, 1.5e-15],
                            list(transfers))


def transfer_points(text):
    line = [l for l in text.splitlines() if l.startswith("vtransfer")][0]
    values = re.search(r"pwl\((.*)\)", line).group(1).split()
    return [(float(t), level) for t, level in zip(values[::2], values[1::2])]


@pytest.mark.parametrize("start", ["settled", "powerup"])
def test_pixels_transfer_only_in_their_line(start):
    points = transfer_points(inputs(start))
    first_edge = bench.STARTS[start]["settle"] + 20e-9
    high = [t for t, level in points if level == "{vdd}"]
    assert min(high) == pytest.approx(first_edge + (bench.LINE + 100) * channel.CLOCK + 50e-12)
    assert max(high) == pytest.approx(first_edge + (2 * bench.LINE + 100) * channel.CLOCK - 50e-12)
    assert all(b[0] > a[0] for a, b in zip(points, points[1:]))


def test_power_up_starts_from_the_supplies_at_zero():
    text = inputs("powerup")
    assert ".param steady=0 settle=4.500000e-08 supply_ramp=1.000000e-08" in text
    settled = inputs("settled")
    assert ".param steady=1" in settled
    assert "bank_charge=2.000000e-15" in settled and ".param signal_charge1=1.500000e-15" in settled


def test_deck_uses_every_input_and_saves_every_probe():
    body = bench.DECK.read_text()
    used = set(re.findall(r"\w+", " ".join(re.findall(r"\{([^}]*)\}", body))))
    for name in re.findall(r"(\w+)=", " ".join(l for l in inputs("settled").splitlines() if l.startswith(".param"))):
        assert name in used
    saved = " ".join(line[5:] for line in body.splitlines() if line.startswith("save "))
    for node, instance in bench.probes():
        assert node in saved
        for inner in channel.COMPARATOR_INPUTS:
            assert "v(%s.%s)" % (instance, inner) in saved
    assert "v(vstart4)" in saved and "v(ramp4)" in saved


def test_deck_timing_matches_the_bench():
    text = bench.DECK.read_text()
    timing = deck_timing("\n".join([".param settle=%r lines=3" % channel.SETTLE] + text.splitlines()))
    assert timing["clock"] == pytest.approx(channel.CLOCK)
    assert timing["first_edge"] == pytest.approx(channel.FIRST_EDGE)
    assert timing["clock_on"] == pytest.approx(channel.CLOCK_ON)
    assert timing["line_end"] == pytest.approx(channel.FIRST_EDGE + (3 * bench.LINE + 1) * channel.CLOCK)
    assert len(bench.IMAGES["settled"]["bank"]) == 3


@pytest.mark.parametrize("mode", ["settled", "powerup"])
def test_each_image_gives_every_column_a_step_in_every_line(mode):
    image = bench.IMAGES[mode]
    assert all(len(column) == len(image["bank"]) for column in image["columns"])
    charges, transfers, steps = bench.image_charges(image, LINEAR)
    assert len(transfers) == len(steps) == len(image["bank"]) and not transfers[0]


def test_the_powerup_image_has_bright_lines_in_succession_from_the_first_judged():
    image = bench.IMAGES["powerup"]
    judged = bench.STARTS["powerup"]["first_judged"]
    assert all(image["bank"][judged - 1:judged + 1]) and len(image["bank"]) >= judged + 1
    assert all(image["columns"][1][judged - 1:judged + 1]) and not any(image["columns"][0])


def test_image_charges_give_each_lit_line_its_steps():
    image = dict(bank=(0, 200, 200, 0), columns=((0, 0, 0, 0), (0, 150, 150, 0)))
    charges, transfers, steps = bench.image_charges(image, LINEAR)
    assert transfers == [False, True, True, False]
    assert charges == pytest.approx([2.0e-15, 0.0, 1.5e-15])
    # probe order: column 0, column 1, bank
    assert steps[1] == pytest.approx([0.0, 0.150, 0.200])
    assert steps[2] == steps[1] and steps[0] == steps[3] == pytest.approx([0.0, 0.0, 0.0])


@pytest.mark.parametrize("image", [dict(bank=(0, 200, 0), columns=((0, 150, 150), (0, 0, 0))),
                                   dict(bank=(0, 200, 200), columns=((0, 0, 0), (0, 150, 100))),
                                   dict(bank=(0, 0, 0), columns=((0, 0, 0), (0, 0, 0))),
                                   dict(bank=(0, 200, 0), columns=((0, 0), (0, 150, 0)))])
def test_an_image_a_pixel_cannot_hold_fails(image):
    with pytest.raises(TrimError):
        bench.image_charges(image, LINEAR)


def lines_of(errors, wrong=None):
    wrong = wrong or [False] * len(errors)
    return [dict(pedestal=0.0, rows=rows([e, 0, 0], (w, False, False))) for e, w in zip(errors, wrong)]


def test_the_first_right_line_is_the_first_of_a_right_run_to_the_end():
    assert bench.first_right(lines_of([3.0, 2.0, 1.0, 0.5])) == 3
    assert bench.first_right(lines_of([3.0, 0.5, 2.0, 1.0, 0.0])) == 4
    assert bench.first_right(lines_of([0.0, 0.5, 0.25])) == 1
    assert bench.first_right(lines_of([0.0, 0.5, 1.25])) is None
    assert bench.first_right(lines_of([0.0, 0.5, 0.0], [False, False, True])) is None
    assert bench.first_right(lines_of([0.0, 0.0, 0.0], [True, False, False])) == 2


def test_fallback_prefers_the_column_then_the_line():
    crossings = [[None, None, None], [5.0, None, 6.0], [None, 7.0, None]]
    assert bench.fallback(crossings, 0, 0) == 5.0
    assert bench.fallback(crossings, 2, 0) == 5.0
    assert bench.fallback(crossings, 1, 1) == 7.0
    assert bench.fallback(crossings, 0, 2) == 6.0
    assert bench.fallback([[None, None, 4.0]], 0, 0) == 4.0
    assert bench.fallback([[None] * 3] * 2, 1, 1) is None
