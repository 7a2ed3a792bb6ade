import io
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from PIL import Image, ImageChops

RENDER = 3600                 # pixels along the longer side, before the crop
WIDTH = 1800                  # pixels of the datasheet figure
MARGIN = 12

SCRIPT = """xschem zoom_full
xschem print png {png} {width} {height}
xschem exit closewindow force
"""


class SchematicError(RuntimeError):
    pass


def xschemrc():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/xschem/xschemrc"


def export(schematic, png, width, height):
    """xschem's own PNG export of a schematic, on a light background."""
    for tool in ("xvfb-run", "xschem"):
        if not shutil.which(tool):
            raise SchematicError("%s is not installed (apt-get install xvfb for xvfb-run)" % tool)
    (Path.home() / ".xschem").mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory() as folder:
        script = Path(folder) / "export.tcl"
        script.write_text(SCRIPT.format(png=png, width=width, height=height))
        done = subprocess.run(["xvfb-run", "-a", "xschem", "-q", "--rcfile", str(xschemrc()),
                               "--tcl", "set dark_colorscheme 0; set undo_type memory",
                               "--script", str(script), str(schematic)],
                              capture_output=True, text=True, timeout=120)
    if done.returncode != 0 or not Path(png).is_file():
        raise SchematicError("xschem did not export %s: %s" % (schematic, (done.stderr or done.stdout).strip()[-400:]))


def crop(image, margin=MARGIN):
    """The drawing without the empty page around it."""
    background = Image.new(image.mode, image.size, image.getpixel((0, 0)))
    box = ImageChops.difference(image, background).getbbox()
    if box is None:
        raise SchematicError("the exported page is empty")
    left, top, right, bottom = box
    return image.crop((max(left - margin, 0), max(top - margin, 0),
                       min(right + margin, image.width), min(bottom + margin, image.height)))


def finish(image, width=WIDTH, colours=32):
    """Cropped, scaled to the figure width and put on a small palette."""
    image = crop(image.convert("RGB"))
    if image.width > width:
        image = image.resize((width, round(image.height * width / image.width)), Image.LANCZOS)
    return image.quantize(colors=colours, method=Image.Quantize.MEDIANCUT)


def drawing_aspect(text):
    """Width over height of the wires and symbol origins of an xschem schematic."""
    points = [(float(x), float(y)) for x, y in re.findall(r"^N (\S+) (\S+) \S+ \S+ ", text, re.M)]
    points += [(float(x), float(y)) for x, y in re.findall(r"^N \S+ \S+ (\S+) (\S+) ", text, re.M)]
    points += [(float(x), float(y)) for x, y in re.findall(r"^C \{[^}]*\} (\S+) (\S+) ", text, re.M)]
    if len(points) < 2:
        raise SchematicError("the schematic holds no drawing")
    xs, ys = zip(*points)
    width, height = max(xs) - min(xs), max(ys) - min(ys)
    if not width > 0 or not height > 0:
        raise SchematicError("the drawing has no extent")
    return min(max(width / height, 0.5), 4.0)


def render(schematic, output):
    try:
        aspect = drawing_aspect(Path(schematic).read_text())
    except OSError as error:
        raise SchematicError("cannot read %s: %s" % (schematic, error.strerror or error))
    with tempfile.TemporaryDirectory() as folder:
        page = Path(folder) / "page.png"
        export(schematic, page, RENDER, round(RENDER / aspect))
        image = Image.open(page)
        image.load()
    figure = finish(image)
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    buffer = io.BytesIO()
    figure.save(buffer, format="png", optimize=True)
    Path(output).write_bytes(buffer.getvalue())


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m plots.schematic CELL_SCH OUTPUT_PNG\n"
              "doc/img/schematic_CELL.png is made by make schematics and committed with this script",
              file=sys.stderr)
        return 2
    try:
        render(argv[1], argv[2])
    except (SchematicError, subprocess.TimeoutExpired, OSError) as error:
        print("plots.schematic: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
