import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot

from adc import predict
from plots import style
from plots.run import CORNERS, RunError, corner_columns

LIMIT_LSB = 1.0


def draw(run, output):
    corners = corner_columns(run)
    counts = {corner: len(rows) for corner, rows in corners.items()}
    if len(set(counts.values())) != 1:
        raise RunError("the corners of %s hold different numbers of columns: %s" % (run, counts))

    figure, (error, ramp) = pyplot.subplots(2, 1, figsize=(6.4, 4.6), sharex=True,
                                            gridspec_kw=dict(height_ratios=(1, 1)))

    # CODE ERROR
    worst = max(abs(row["error_lsb"]) for rows in corners.values() for row in rows)
    span = max(1.5 * LIMIT_LSB, worst + 0.5)
    for side in (-1, 1):
        error.axhline(side * LIMIT_LSB, color="0.5", linestyle="--", linewidth=0.8)
    error.axhline(0, color="0.8", linewidth=0.6)
    for corner in CORNERS:
        marker = style.CORNER_STYLES[corner]
        error.plot([row["input_mv"] for row in corners[corner]], [row["error_lsb"] for row in corners[corner]],
                   linestyle="none", markerfacecolor="none", markersize=6, label=corner, **marker)
    error.set_ylim(-span, span)
    error.set_ylabel("code error (LSB)")
    error.legend(loc="upper left", fontsize=7, ncol=3, frameon=False)
    error.text(1.0, LIMIT_LSB, "limit", transform=error.get_yaxis_transform(), fontsize=7, va="bottom", ha="right")

    # RAMP CHOICE
    # Open markers are the ramp that the column ended on, a small dot the ideal channel's choice, so a
    # wrong ramp shows as a dot outside its ring.
    for corner in CORNERS:
        marker = style.CORNER_STYLES[corner]
        inputs = [row["input_mv"] for row in corners[corner]]
        ramp.plot(inputs, [row["ramp"] for row in corners[corner]], linestyle="none", markerfacecolor="none",
                  markersize=7, **marker)
        ramp.plot(inputs, [row["predicted_ramp"] for row in corners[corner]], linestyle="none", marker=".",
                  markersize=3, color=marker["color"])
    ramp.plot([], [], linestyle="none", marker="o", markerfacecolor="none", color="0.3", label="ramp taken")
    ramp.plot([], [], linestyle="none", marker=".", markersize=3, color="0.3", label="ideal channel")
    ramp.set_yticks([4, 3, 2, 1])
    ramp.set_yticklabels(["4 (%d)" % predict.DURATION[4], "3 (%d)" % predict.DURATION[3],
                          "2 (%d)" % predict.DURATION[2], "1 (%d)" % predict.DURATION[1]])
    ramp.set_ylim(4.5, 0.5)
    ramp.set_ylabel("ramp (clocks)")
    ramp.set_xlabel("input step at COL (mV)")
    ramp.legend(loc="lower right", fontsize=7, frameon=False)

    for axes in (error, ramp):
        style.tidy(axes)
        axes.grid(axis="x", color="0.92", linewidth=0.6)
    figure.tight_layout()
    style.save(figure, output)


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m plots.codes RUN_FOLDER OUTPUT_PNG\n"
              "doc/img/code_error.png is made by make plots and committed with this script", file=sys.stderr)
        return 2
    try:
        draw(argv[1], argv[2])
    except RunError as error:
        print("plots.codes: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
