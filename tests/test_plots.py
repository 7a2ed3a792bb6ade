import shutil
from pathlib import Path

import numpy
import pytest

import klayout.db as db

from adc import channel_bench, rawfile
from plots import codes, layout, ramps, run, style

CASE = Path(__file__).parent / "cases" / "channel_run"


def copy_case(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASE, folder)
    return folder


def edit_log(folder, corner, old, new):
    log = folder / "channel" / corner / "command.log"
    text = log.read_text()
    assert old in text
    log.write_text(text.replace(old, new))


# CODE ERROR AND RAMP CHOICE

def test_columns_of_each_corner_in_order():
    corners = run.corner_columns(CASE)
    assert [row["error_lsb"] for row in corners["tt"]] == [1.0, -0.5, 0.0]
    assert [row["error_lsb"] for row in corners["slow"]] == [0.0, 1.0, -1.5]
    assert [row["error_lsb"] for row in corners["fast"]] == [-0.5, 0.0, 0.0]
    assert [row["ramp"] for row in corners["slow"]] == [4, 3, 2]
    assert [row["predicted_ramp"] for row in corners["tt"]] == [4, 3, 2]


def test_input_is_the_isolated_step():
    rows = run.corner_columns(CASE)["tt"]
    assert [row["input_mv"] for row in rows] == pytest.approx([3.75, 28.5, 89.375])


def test_missing_corner_fails(tmp_path):
    folder = copy_case(tmp_path)
    shutil.rmtree(folder / "channel" / "fast")
    with pytest.raises(run.RunError, match="fast"):
        run.corner_columns(folder)
    assert codes.main(["codes", str(folder), str(tmp_path / "codes.png")]) == 1
    assert not (tmp_path / "codes.png").exists()


def test_swapped_corner_folders_fail(tmp_path):
    folder = copy_case(tmp_path)
    slow, fast = folder / "channel" / "slow", folder / "channel" / "fast"
    slow.rename(folder / "channel" / "swap")
    fast.rename(slow)
    (folder / "channel" / "swap").rename(fast)
    with pytest.raises(run.RunError, match="names corner fast, not slow"):
        run.corner_columns(folder)


def test_missing_header_fails(tmp_path):
    folder = copy_case(tmp_path)
    (folder / "channel" / "tt" / "header.spice").unlink()
    with pytest.raises(run.RunError, match="header.spice"):
        run.corner_columns(folder)


def test_garbled_figure_fails(tmp_path):
    folder = copy_case(tmp_path)
    edit_log(folder, "slow", "code_1 = 208", "code_1 = 208?")
    with pytest.raises(run.RunError, match="slow"):
        run.corner_columns(folder)


def test_missing_figure_fails(tmp_path):
    folder = copy_case(tmp_path)
    edit_log(folder, "tt", "predicted_1 = 228\n", "")
    with pytest.raises(run.RunError, match="predicted_1"):
        run.corner_columns(folder)


def test_skipped_column_fails(tmp_path):
    folder = copy_case(tmp_path)
    edit_log(folder, "fast", "target_1 = 36", "target_one = 36")
    with pytest.raises(run.RunError, match="skips column 1"):
        run.corner_columns(folder)


def test_ramp_out_of_range_fails(tmp_path):
    folder = copy_case(tmp_path)
    edit_log(folder, "tt", "ramp_1 = 3", "ramp_1 = 5")
    with pytest.raises(run.RunError, match="ramp of 5"):
        run.corner_columns(folder)


def test_code_plot_is_small(tmp_path):
    output = tmp_path / "codes.png"
    assert codes.main(["codes", str(CASE), str(output)]) == 0
    assert 0 < output.stat().st_size < 100_000


# RAMPS OVER THE LINE

STEP = 0.05       # clocks


def ramp_volts(ramp, clock):
    return ramp + clock / 1000


def write_line(folder, crossings):
    """Line raw file with ramp k at k + clock/1000 V and each CMP rising at a line clock."""
    clock = numpy.arange(-10, channel_bench.LINE + 1, STEP)
    time = channel_bench.FIRST_EDGE + clock * channel_bench.CLOCK
    names = ["time"] + ["v(ramp%d)" % k for k in (1, 2, 3, 4)] + ["v(cmp%d)" % i for i in range(len(crossings))]
    vectors = [time] + [ramp_volts(k, clock) for k in (1, 2, 3, 4)]
    vectors += [numpy.where(clock >= crossing, 1.8, 0.0) for crossing in crossings]
    rawfile.write(folder / "channel" / "tt" / "channel.raw", names, vectors)


def logged_crossings():
    return [channel_bench.SIGNAL + c for c in (11.5, 35.5, 97.4)]


def test_line_gives_crossings_and_moves(tmp_path):
    folder = copy_case(tmp_path)
    write_line(folder, logged_crossings())
    (clock, waves), rows = run.line(folder)
    assert [row["moves"] for row in rows] == [[], [254], [254, 278, 326]]
    assert [row["crossing_clock"] for row in rows] == pytest.approx([239.5, 263.5, 325.4])
    assert [row["crossing_ramp"] for row in rows] == [4, 3, 2]
    assert rows[2]["crossing_volts"] == pytest.approx(ramp_volts(2, 325.4), abs=1e-9)
    assert waves[3][numpy.searchsorted(clock, 100.0)] == pytest.approx(ramp_volts(3, 100.0), abs=1e-6)


def test_swapped_columns_fail(tmp_path):
    folder = copy_case(tmp_path)
    first, second, third = logged_crossings()
    write_line(folder, [second, first, third])
    with pytest.raises(run.RunError, match="column 0"):
        run.line(folder)


def test_late_crossing_fails(tmp_path):
    folder = copy_case(tmp_path)
    crossings = logged_crossings()
    crossings[2] += 0.2
    write_line(folder, crossings)
    with pytest.raises(run.RunError, match="column 2"):
        run.line(folder)


def test_missing_or_cut_raw_fails(tmp_path):
    folder = copy_case(tmp_path)
    with pytest.raises(run.RunError, match="channel.raw is missing"):
        run.line(folder)
    write_line(folder, logged_crossings())
    raw = folder / "channel" / "tt" / "channel.raw"
    raw.write_bytes(raw.read_bytes()[:-1000])
    with pytest.raises(run.RunError, match="cut short"):
        run.line(folder)
    assert ramps.main(["ramps", str(folder), str(tmp_path / "ramps.png")]) == 1


def test_ramp_plot_is_small(tmp_path):
    folder = copy_case(tmp_path)
    write_line(folder, logged_crossings())
    output = tmp_path / "ramps.png"
    assert ramps.main(["ramps", str(folder), str(output)]) == 0
    assert 0 < output.stat().st_size < 100_000


def test_column_lists():
    assert style.column_list([2, 3, 4, 5, 8]) == "columns 2 to 5, 8"
    assert style.column_list([8, 9]) == "columns 8, 9"
    assert style.column_list([7]) == "column 7"


# LAYOUT

def write_gds(path, tops=1):
    drawing = db.Layout()
    drawing.dbu = 0.001
    cell = drawing.create_cell("core")
    cell.shapes(drawing.layer(68, 20)).insert(db.Box(0, 0, 10000, 20000))
    cell.shapes(drawing.layer(68, 20)).insert(db.Box(5000, 0, 15000, 20000))
    cell.shapes(drawing.layer(66, 20)).insert(db.Box(-2000, 1000, -1000, 3000))
    for k in range(1, tops):
        drawing.create_cell("extra%d" % k)
    drawing.write(str(path))
    return path


def area(polygon):
    xs, ys = numpy.array(polygon).T
    return abs(numpy.dot(xs, numpy.roll(ys, 1)) - numpy.dot(ys, numpy.roll(xs, 1))) / 2


def test_layout_layers_are_merged_in_um(tmp_path):
    name, shapes = layout.read(write_gds(tmp_path / "core.gds"))
    assert name == "core"
    assert sorted(shapes) == ["met1", "poly"]
    assert len(shapes["met1"]) == 1
    assert area(shapes["met1"][0]) == pytest.approx(300.0)
    assert area(shapes["poly"][0]) == pytest.approx(2.0)
    assert layout.extent(shapes) == pytest.approx((-2.0, 0.0, 15.0, 20.0))


def test_scale_bar_is_a_round_fifth():
    assert layout.scale_length(334.7) == 50
    assert layout.scale_length(1000.0) == 200
    assert layout.scale_length(12.0) == 2
    with pytest.raises(layout.LayoutError):
        layout.scale_length(0.0)


def test_bad_gds_fails(tmp_path):
    with pytest.raises(layout.LayoutError, match="missing"):
        layout.read(tmp_path / "none.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 10)
    with pytest.raises(layout.LayoutError, match="not a readable GDS"):
        layout.read(garbled)
    with pytest.raises(layout.LayoutError, match="2 top cells"):
        layout.read(write_gds(tmp_path / "two.gds", tops=2))
    assert layout.main(["layout", str(garbled), str(tmp_path / "layout.png")]) == 1


def test_layout_plot_is_small(tmp_path):
    output = tmp_path / "layout.png"
    assert layout.main(["layout", str(write_gds(tmp_path / "core.gds")), str(output)]) == 0
    assert 0 < output.stat().st_size < 100_000
