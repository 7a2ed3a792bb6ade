import argparse
import math
import re
import sys
from pathlib import Path

from adc.model import SIGNAL_SAMPLES

LOG = "command.log"
CORNER_ORDER = ("tt", "slow", "fast")


class PlotError(ValueError):
    pass


def read_ratios(path):
    """Model and white-noise ratios by number of signal samples, from one model bench output."""
    path = Path(path)
    if not path.is_file():
        raise PlotError("%s: no model bench output" % path)
    found = {}
    for line in path.read_text().splitlines():
        match = re.match(r"^\s*(dark|white)_noise_ratio_n(\d+)\s*=\s*(\S+)\s*$", line)
        if not match:
            continue
        kind, samples, text = match.group(1), int(match.group(2)), match.group(3)
        try:
            value = float(text)
        except ValueError:
            raise PlotError("%s: %s_noise_ratio_n%d is not a number: %r" % (path, kind, samples, text)) from None
        if not math.isfinite(value) or value <= 0:
            raise PlotError("%s: %s_noise_ratio_n%d must be a positive number, got %r" % (path, kind, samples, text))
        if (kind, samples) in found:
            raise PlotError("%s: %s_noise_ratio_n%d is printed twice" % (path, kind, samples))
        found[kind, samples] = value
    missing = ["%s_noise_ratio_n%d" % (kind, n) for kind in ("dark", "white") for n in SIGNAL_SAMPLES
               if (kind, n) not in found]
    if missing:
        raise PlotError("%s: %s missing" % (path, ", ".join(missing)))
    return ({n: found["dark", n] for n in SIGNAL_SAMPLES}, {n: found["white", n] for n in SIGNAL_SAMPLES})


def read_run(folder):
    """Ratios of every corner of a model bench run: a corner's own folder or the folder of its corners."""
    folder = Path(folder)
    if (folder / LOG).is_file():
        return {folder.name: read_ratios(folder / LOG)}
    corners = sorted((path.parent.name for path in folder.glob("*/" + LOG)),
                     key=lambda name: (CORNER_ORDER.index(name) if name in CORNER_ORDER else len(CORNER_ORDER), name))
    if not corners:
        raise PlotError("%s holds no model bench output (%s)" % (folder, LOG))
    return {corner: read_ratios(folder / corner / LOG) for corner in corners}


def plot(runs, output):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(4.6, 3.2), dpi=100)
    white = next(iter(runs.values()))[1]
    axes.plot(SIGNAL_SAMPLES, [white[n] for n in SIGNAL_SAMPLES], "k--", label="white noise alone")
    for corner, (ratios, _) in runs.items():
        axes.plot(SIGNAL_SAMPLES, [ratios[n] for n in SIGNAL_SAMPLES], "o-", label="model, %s" % corner)
    axes.set_xscale("log", base=2)
    axes.set_xticks(SIGNAL_SAMPLES, [str(n) for n in SIGNAL_SAMPLES])
    axes.set_xlabel("signal samples N (four reset samples)")
    axes.set_ylabel("code noise / one CDS pair")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output)
    pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Dark noise ratio against the number of signal samples.")
    parser.add_argument("run", help="model bench folder of one corner, or the folder that holds its corners")
    parser.add_argument("output", help="PNG to write")
    args = parser.parse_args(argv)
    try:
        runs = read_run(args.run)
    except PlotError as error:
        print("plot_noise_ratio: %s" % error, file=sys.stderr)
        return 1
    plot(runs, args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
