import argparse
import os
import sys
from pathlib import Path

import numpy as np

CLOCK = 10e-9
RELEASE = 900e-9                    # signal-phase release, t0 of the deck
LONG_RELEASE = RELEASE + 132 * CLOCK  # release of the long fall, t1 of the deck

# Selection instants in ramp clocks, the receiving ramp, and the fit windows before and after.
# The after-window of ramp 2 ends before ramps 3 and 4 reset at clock 60.
INSTANTS = [
    (26, 3, (14.0, 25.5), (27.5, 40.0)),
    (50, 2, (38.0, 49.5), (51.5, 59.5)),
    (98, 1, (84.0, 97.5), (99.5, 111.0)),
]

SPAN = (0.995, 0.740)               # volts, the ramp span less the release edge
SEGMENT = 0.015
PATH_RAMP = 1                       # the test column's path in the long fall
DUMMY_RAMPS = (2, 3, 4)

COLUMNS = (["time"] + ["v(ramp%d)" % k for k in range(1, 5)] + ["i(vsense%d)" % k for k in range(1, 5)]
           + ["i(vtsense%d)" % k for k in range(1, 5)])


class SwapError(RuntimeError):
    pass


def read_table(path):
    """Columns of the deck's wrdata table, by name."""
    path = Path(path)
    if not path.exists():
        raise SwapError("%s is missing" % path)
    with path.open() as handle:
        names = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise SwapError("%s: %s" % (path, error))
    if names != COLUMNS:
        raise SwapError("%s has columns %s" % (path, names))
    if data.shape[0] < 100 or data.shape[1] != len(COLUMNS):
        raise SwapError("%s holds %d rows of %d columns" % (path, data.shape[0], data.shape[1]))
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise SwapError("%s holds non-finite values or times out of order" % path)
    return {name: data[:, k] for k, name in enumerate(names)}


def line_fit(time, volts, start, end):
    """Least-squares line over [start, end] in seconds: (slope, value at start)."""
    inside = (time >= start) & (time <= end)
    if inside.sum() < 5:
        raise SwapError("only %d points between %.4g and %.4g s" % (inside.sum(), start, end))
    slope, offset = np.polyfit(time[inside] - start, volts[inside], 1)
    return slope, offset


def step_mv(time, volts, instant, before, after):
    """Step at the instant, in mV, between the lines fitted before and after it."""
    slope_b, offset_b = line_fit(time, volts, before[0], before[1])
    slope_a, offset_a = line_fit(time, volts, after[0], after[1])
    at_before = offset_b + slope_b * (instant - before[0])
    at_after = offset_a + slope_a * (instant - after[0])
    return 1e3 * (at_after - at_before)


def swap_steps(table, release=RELEASE, instants=INSTANTS):
    steps = {}
    for clock, ramp, before, after in instants:
        instant = release + clock * CLOCK
        window_b = (release + before[0] * CLOCK, release + before[1] * CLOCK)
        window_a = (release + after[0] * CLOCK, release + after[1] * CLOCK)
        steps[ramp] = step_mv(table["time"], table["v(ramp%d)" % ramp], instant, window_b, window_a)
    return steps


def crossing(time, volts, level, start):
    """First time after start at which a falling waveform passes level, interpolated."""
    after = np.nonzero((time[1:] >= start) & (volts[:-1] > level) & (volts[1:] <= level))[0]
    if after.size == 0:
        raise SwapError("the ramp never falls through %.4f V after %.4g s" % (level, start))
    k = after[0]
    return time[k] + (level - volts[k]) * (time[k + 1] - time[k]) / (volts[k + 1] - volts[k])


def charge(time, current, start, end):
    """Integral of the current from start to end (trapezoids, ends interpolated)."""
    inside = (time > start) & (time < end)
    points = np.concatenate(([start], time[inside], [end]))
    values = np.interp(points, time, current)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points)))


def segment_capacitances(table, ramp, probe="vtsense", release=LONG_RELEASE, span=SPAN, segment=SEGMENT):
    """Capacitance that a column's pin on one ramp draws, segment by segment over the span."""
    time = table["time"]
    volts = table["v(ramp%d)" % ramp]
    current = table["i(%s%d)" % (probe, ramp)]
    count = int(round((span[0] - span[1]) / segment))
    levels = [span[0] - k * segment for k in range(count + 1)]
    times = [crossing(time, volts, level, release) for level in levels]
    # The sense source carries the current from the ramp into the column, so a falling ramp
    # gives a negative current and a positive capacitance.
    return np.array([charge(time, current, times[k], times[k + 1]) / (levels[k + 1] - levels[k])
                     for k in range(count)])


def dummy_match_pct(table, path_ramp=PATH_RAMP, dummy_ramps=DUMMY_RAMPS, **options):
    """Worst (C_dummy - C_input) / C_input over the span, in %, with the sign of the worst."""
    selected = segment_capacitances(table, path_ramp, **options)
    if np.any(selected <= 0):
        raise SwapError("the selected path draws no charge in some segment")
    worst = 0.0
    for ramp in dummy_ramps:
        error = 100 * (segment_capacitances(table, ramp, **options) - selected) / selected
        k = int(np.argmax(np.abs(error)))
        if abs(error[k]) > abs(worst):
            worst = float(error[k])
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(description="Swap step and dummy match from the swap deck's table.")
    parser.add_argument("table", nargs="?", help="default: swap.txt in $SIGNOFF_DIR")
    args = parser.parse_args(argv)
    path = args.table or Path(os.environ.get("SIGNOFF_DIR", ".")) / "swap.txt"
    try:
        table = read_table(path)
        steps = swap_steps(table)
        match = dummy_match_pct(table)
    except SwapError as error:
        print("swap: %s" % error, file=sys.stderr)
        return 1
    for ramp in (3, 2, 1):
        print("swap_step_%d_mv = %.4f" % (ramp, steps[ramp]))
    print("swap_step_mv = %.4f" % max(abs(value) for value in steps.values()))
    print("dummy_match_pct = %.4f" % abs(match))
    return 0


if __name__ == "__main__":
    sys.exit(main())
