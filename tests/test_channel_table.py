import pytest

from adc import channel_table


def output(extra=""):
    items = []
    for i in range(10):
        items += ["target_%d=%d" % (i, 12 + i), "placed_ramp_%d=4" % i, "ramp_%d=4" % i, "predicted_ramp_%d=4" % i,
                  "code_%d=%d" % (i, 80 + i), "predicted_%d=%d" % (i, 72 + 2 * i), "c0_%d=6.4" % i,
                  "crossing_%d=11.5" % i]
    return "channel tt: " + ", ".join(items + ["wrong_ramps=0"]) + extra + "\nrow code_error_tt, met\n"


def test_figures_of_the_last_channel_line():
    corner, figures = channel_table.bench_figures("channel slow: a=1\n" + output())
    assert corner == "tt"
    assert figures["code_3"] == 83.0


def test_error_column_is_code_less_prediction_in_lsb():
    _, figures = channel_table.bench_figures(output())
    table = channel_table.column_table(figures)
    assert "| 0 | 12 | 4 | 4 | 4 | 80 | 72 | 1.000 |" in table
    assert "| 9 | 21 | 4 | 4 | 4 | 89 | 90 | -0.125 |" in table


def test_missing_column_figure_fails():
    _, figures = channel_table.bench_figures(output())
    del figures["code_7"]
    with pytest.raises(ValueError):
        channel_table.column_table(figures)


def test_no_channel_line_or_garbled_figure_fails():
    with pytest.raises(ValueError):
        channel_table.bench_figures("ramps tt: a=1\n")
    with pytest.raises(ValueError):
        channel_table.bench_figures("channel tt: a=1, b\n")
