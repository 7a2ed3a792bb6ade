import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot

from adc import channel_bench
from plots import style
from plots.run import RunError, line, selection_clocks

PHASES = (("reset", channel_bench.RESET_CONVERSION, channel_bench.RESET_CONVERSION + 128),
          ("transfer", channel_bench.TRANSFER[0], channel_bench.TRANSFER[1]),
          ("signal", channel_bench.SIGNAL, channel_bench.LINE))
ZOOM = (channel_bench.SIGNAL - 4, channel_bench.SIGNAL + 176)


def draw(run, corner, output):
    (clock, ramps), rows = line(run, corner)
    figure, (whole, zoom) = pyplot.subplots(2, 1, figsize=(7.0, 5.8), gridspec_kw=dict(height_ratios=(1, 1.5)))

    # WHOLE LINE
    for ramp in (4, 3, 2, 1):
        whole.plot(clock, ramps[ramp], color=style.RAMP_COLOURS[ramp], linewidth=0.8, label="ramp %d" % ramp)
    for name, start, stop in PHASES:
        whole.axvspan(start, stop, color="0.93", zorder=0)
        whole.text((start + stop) / 2, 1.0, name, transform=whole.get_xaxis_transform(), ha="center", va="bottom",
                   fontsize=8)
    whole.axvspan(*ZOOM, fill=False, edgecolor="0.4", linestyle=":", linewidth=0.8)
    whole.set_xlim(0, channel_bench.LINE)
    whole.set_ylabel("ramp (V)")
    whole.legend(loc="lower left", fontsize=7, ncol=4, frameon=False)

    # SIGNAL PHASE
    mask = (clock >= ZOOM[0]) & (clock <= ZOOM[1])
    for ramp in (4, 3, 2, 1):
        zoom.plot(clock[mask], ramps[ramp][mask], color=style.RAMP_COLOURS[ramp], linewidth=1.0)
    for left, instant in zip((4, 3, 2), selection_clocks(1)):
        moved = [i for i, row in enumerate(rows) if instant in row["moves"]]
        zoom.axvline(instant, color="0.3", linestyle="--", linewidth=0.7)
        zoom.text(instant + 1, 0.02, "%d to %d\n%s" % (left, left - 1, style.column_list(moved)),
                  transform=zoom.get_xaxis_transform(), fontsize=7, va="bottom",
                  bbox=dict(facecolor="white", edgecolor="none", pad=1))
    for i, row in enumerate(rows):
        colour = style.RAMP_COLOURS[int(row["ramp"])]
        zoom.plot(row["crossing_clock"], row["crossing_volts"], "o", markersize=5, markerfacecolor="white",
                  markeredgecolor=colour, markeredgewidth=1.2)
        zoom.annotate(str(i), (row["crossing_clock"], row["crossing_volts"]), xytext=(4, 3),
                      textcoords="offset points", fontsize=7)
    zoom.set_xlim(*ZOOM)
    zoom.set_xlabel("clock of the line")
    zoom.set_ylabel("ramp (V)")
    zoom.plot([], [], "o", markersize=5, markerfacecolor="white", markeredgecolor="0.3",
              label="first signal crossing of column n, in the colour of its final ramp")
    zoom.plot([], [], "--", color="0.3", linewidth=0.7, label="selection instant")
    zoom.legend(loc="lower left", bbox_to_anchor=(0, 1.0), fontsize=7, ncol=2, frameon=False, borderaxespad=0.2)

    for axes in (whole, zoom):
        style.tidy(axes)
    figure.tight_layout()
    style.save(figure, output)


def main(argv):
    if len(argv) not in (3, 4):
        print("usage: python3 -m plots.ramps RUN_FOLDER OUTPUT_PNG [CORNER]\n"
              "doc/img/line_ramps.png is made by make plots and committed with this script", file=sys.stderr)
        return 2
    try:
        draw(argv[1], argv[3] if len(argv) == 4 else "tt", argv[2])
    except RunError as error:
        print("plots.ramps: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
