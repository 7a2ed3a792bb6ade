import pytest
from PIL import Image, ImageDraw

from plots import schematic

SHEET = """v {xschem version=3.4.5 file_version=1.2}
N -100 -50 300 -50 {lab=VDD}
N -100 150 300 150 {lab=VSS}
C {devices/ipin.sym} -100 0 0 0 {name=p1 lab=IN}
"""


def test_aspect_of_the_drawing():
    assert schematic.drawing_aspect(SHEET) == pytest.approx(2.0)
    assert schematic.drawing_aspect(SHEET.replace("300", "1900")) == 4.0


def test_empty_drawing_fails():
    with pytest.raises(schematic.SchematicError):
        schematic.drawing_aspect("v {xschem version=3.4.5 file_version=1.2}\n")


def page(width=400, height=300, box=(100, 50, 200, 250)):
    image = Image.new("RGB", (width, height), "white")
    ImageDraw.Draw(image).rectangle(box, outline="black", fill="blue")
    return image


def test_crop_keeps_the_drawing_and_a_margin():
    cropped = schematic.crop(page(), margin=10)
    assert cropped.size == (121, 221)
    assert cropped.getpixel((10, 10)) == (0, 0, 0)
    assert cropped.getpixel((5, 5)) == (255, 255, 255)


def test_finish_scales_to_the_figure_width():
    figure = schematic.finish(page(4000, 3000, (100, 100, 3100, 1100)), width=600)
    assert figure.width == 600
    assert figure.height == pytest.approx(600 * 1021 / 3021, abs=1)


def test_blank_page_fails():
    with pytest.raises(schematic.SchematicError):
        schematic.crop(Image.new("RGB", (50, 50), "white"))


def test_missing_tool_or_file_fails(tmp_path, monkeypatch):
    assert schematic.main(["schematic", str(tmp_path / "none.sch"), str(tmp_path / "none.png")]) == 1
    sheet = tmp_path / "cell.sch"
    sheet.write_text(SHEET)
    monkeypatch.setattr(schematic.shutil, "which", lambda tool: None)
    with pytest.raises(schematic.SchematicError, match="xvfb-run"):
        schematic.render(sheet, tmp_path / "cell.png")
