import pytest

from adc import channel_table


def output(extra=""):
    lines = ["iref_ua = 2.9", "trim1 log line without a figure"]
    for i in range(10):
        lines += ["target_%d = %d" % (i, 12 + i), "placed_ramp_%d = 4" % i, "ramp_%d = 4" % i,
                  "predicted_ramp_%d = 4" % i, "code_%d = %d" % (i, 80 + i), "predicted_%d = %d" % (i, 72 + 2 * i),
                  "c0_%d = 6.4" % i, "crossing_%d = 11.5" % i]
    return "\n".join(lines + ["wrong_ramps = 0"]) + extra + "\n"


def test_figures_of_the_bench_output():
    figures = channel_table.bench_figures(output())
    assert figures["code_3"] == 83.0
    assert figures["iref_ua"] == 2.9


def test_error_column_is_code_less_prediction_in_lsb():
    table = channel_table.column_table(channel_table.bench_figures(output()))
    assert "| 0 | 12 | 4 | 4 | 4 | 80 | 72 | 1.000 |" in table
    assert "| 9 | 21 | 4 | 4 | 4 | 89 | 90 | -0.125 |" in table


def test_missing_column_figure_fails():
    figures = channel_table.bench_figures(output())
    del figures["code_7"]
    with pytest.raises(ValueError):
        channel_table.column_table(figures)


def test_empty_or_garbled_output_fails():
    with pytest.raises(ValueError):
        channel_table.bench_figures("channel bench failed: no raw file\n")
    with pytest.raises(ValueError):
        channel_table.bench_figures(output("\ncode_error_lsb = nan?"))
