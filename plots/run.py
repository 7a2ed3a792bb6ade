import re
from pathlib import Path

from adc import channel_bench, predict, rawfile
from adc.channel_table import bench_figures

CORNERS = ("tt", "slow", "fast")
FIELDS = ("target", "placed_ramp", "ramp", "predicted_ramp", "code", "predicted", "crossing", "col_step",
          "col_crosstalk")
SYNCHRONISER = 2              # clocks from a ramp's release to the opening of its count
CROSSING_TOLERANCE = 0.05     # clocks between the log's crossing and CMP in the raw file


class RunError(RuntimeError):
    pass


def bench_folder(run, corner):
    folder = Path(run) / "channel" / corner
    if not folder.is_dir():
        raise RunError("%s holds no channel bench at %s (%s is missing)" % (run, corner, folder))
    return folder


def check_corner(folder, corner):
    """The run's own header names the corner on its first line, which catches a folder copied to the wrong name."""
    header = folder / "header.spice"
    try:
        first = header.read_text().splitlines()[:1]
    except OSError as error:
        raise RunError("cannot read %s: %s" % (header, error.strerror or error))
    named = first[0].lstrip("*").strip() if first and first[0].startswith("*") else None
    if named != corner:
        raise RunError("%s names corner %s, not %s" % (header, named, corner))


def figures(run, corner):
    """Figures of the channel bench's log at one corner, by name."""
    folder = bench_folder(run, corner)
    check_corner(folder, corner)
    log = folder / "command.log"
    try:
        return bench_figures(log.read_text())
    except OSError as error:
        raise RunError("cannot read %s: %s" % (log, error.strerror or error))
    except ValueError as error:
        raise RunError("%s: %s" % (log, error))


def columns(found, source="the log"):
    """One dict a column, in column order.

    col_step and col_crosstalk are in mV. input_mv is the step that an isolated column would show,
    which is the ideal channel's input, and error_lsb the code error in LSB.
    """
    count = 0
    while "target_%d" % count in found:
        count += 1
    if not count:
        raise RunError("%s holds no column (no target_0)" % source)
    beyond = sorted(int(name[7:]) for name in found if re.fullmatch(r"target_\d+", name) and int(name[7:]) > count)
    if beyond:
        raise RunError("%s skips column %d but has column %d" % (source, count, beyond[0]))

    rows = []
    for i in range(count):
        row = {}
        for field in FIELDS:
            name = "%s_%d_mv" % (field, i) if field.startswith("col_") else "%s_%d" % (field, i)
            if name not in found:
                raise RunError("%s lacks %s" % (source, name))
            row[field] = found[name]
        for field in ("ramp", "placed_ramp", "predicted_ramp"):
            if row[field] not in predict.DURATION:
                raise RunError("%s gives column %d a %s of %g" % (source, i, field, row[field]))
        row["input_mv"] = row["col_step"] - row["col_crosstalk"]
        row["error_lsb"] = (row["code"] - row["predicted"]) / predict.LSB_COUNTS
        rows.append(row)
    return rows


def corner_columns(run):
    """Columns of every corner, by corner."""
    return {corner: columns(figures(run, corner), "%s/channel/%s/command.log" % (run, corner)) for corner in CORNERS}


# LINE WAVEFORMS

def clocks(seconds):
    """Clocks of the line from its cycle 0."""
    return (seconds - channel_bench.FIRST_EDGE) / channel_bench.CLOCK


def selection_clocks(ramp):
    """Line clocks at which a column that ends on a ramp moved up, one for each ramp that it left."""
    return [channel_bench.SIGNAL + predict.LEAVE_AT[left] + SYNCHRONISER for left in (4, 3, 2) if left > ramp]


def line_waves(run, corner):
    path = bench_folder(run, corner) / "channel.raw"
    if not path.is_file():
        raise RunError("%s is missing" % path)
    try:
        waves = rawfile.read(path)
        for ramp in (1, 2, 3, 4):
            waves["v(ramp%d)" % ramp]
    except rawfile.RawError as error:
        raise RunError("%s: %s" % (path, error))
    return waves


def first_signal_rise(waves, column, ramp):
    """Line clock of the first CMP rise of a column in its ramp's first signal fall, or None."""
    node = "v(cmp%d)" % column
    values = waves[node]
    level = (values.min() + values.max()) / 2
    start = channel_bench.edge(channel_bench.SIGNAL)
    stop = channel_bench.edge(channel_bench.SIGNAL + predict.DURATION[ramp] - predict.RESET_CLOCKS)
    found = waves.rises(node, level, start, stop)
    return clocks(found[0]) if found else None


def line(run, corner="tt"):
    """Ramps of the line and each column's crossing and selection instants, checked against each other.

    Returns (clock, {ramp: volts}) and the columns, each with crossing_clock (line clock of its first
    signal crossing), moves (line clocks at which it moved up), crossing_ramp (the ramp that it was on
    as it crossed, which can be the one before its last) and crossing_volts (that ramp there).
    """
    waves = line_waves(run, corner)
    rows = columns(figures(run, corner), "%s/channel/%s/command.log" % (run, corner))
    source = bench_folder(run, corner) / "channel.raw"
    for i, row in enumerate(rows):
        ramp = int(row["ramp"])
        row["crossing_clock"] = channel_bench.SIGNAL + row["crossing"]
        row["moves"] = selection_clocks(ramp)
        row["crossing_ramp"] = 4 - sum(1 for move in row["moves"] if move <= row["crossing_clock"])
        try:
            seen = first_signal_rise(waves, i, ramp)
            when = channel_bench.edge(row["crossing_clock"])
            row["crossing_volts"] = waves.at("v(ramp%d)" % row["crossing_ramp"], when)
        except rawfile.RawError as error:
            raise RunError("%s: %s" % (source, error))
        if seen is None or abs(seen - row["crossing_clock"]) > CROSSING_TOLERANCE:
            raise RunError("column %d crosses at line clock %s in %s but at %.3f in its log, so the two are"
                           " not of one run" % (i, "never" if seen is None else "%.3f" % seen, source,
                                                  row["crossing_clock"]))
    return (clocks(waves.time), {ramp: waves["v(ramp%d)" % ramp] for ramp in (1, 2, 3, 4)}), rows
