import io
from pathlib import Path

import matplotlib
from PIL import Image

matplotlib.use("Agg")

RAMP_COLOURS = {1: "#1b6ca8", 2: "#2e9c4a", 3: "#e08a1e", 4: "#c23b3b"}
CORNER_STYLES = {"tt": dict(marker="o", color="#222222"), "slow": dict(marker="s", color="#1b6ca8"),
                 "fast": dict(marker="^", color="#c23b3b")}
DPI = 110


def column_list(columns):
    """Column numbers with runs joined, as 'columns 2 to 5, 8'."""
    if not columns:
        return "no column"
    runs = []
    for i in sorted(columns):
        if runs and i == runs[-1][1] + 1:
            runs[-1][1] = i
        else:
            runs.append([i, i])
    parts = ["%d" % a if a == b else "%d, %d" % (a, b) if b == a + 1 else "%d to %d" % (a, b) for a, b in runs]
    return ("column " if len(columns) == 1 else "columns ") + ", ".join(parts)


def tidy(axes):
    axes.tick_params(labelsize=8)
    axes.xaxis.label.set_size(9)
    axes.yaxis.label.set_size(9)
    for side in ("top", "right"):
        axes.spines[side].set_visible(False)


def save(figure, output, colours=64):
    """PNG on a small palette, which keeps a plot of long traces well under 100 kB."""
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png", bbox_inches="tight", pad_inches=0.05)
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").quantize(colors=colours, method=Image.Quantize.MEDIANCUT)
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    image.save(output, optimize=True)
