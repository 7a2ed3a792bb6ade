import bisect
import math
from pathlib import Path

import numpy


class RawError(RuntimeError):
    pass


class Waveforms:
    """Real transient vectors of one raw file, by lower-case name."""

    def __init__(self, time, vectors):
        if len(time) < 2 or numpy.any(numpy.diff(time) < 0):
            raise RawError("time is not a rising vector of at least two points")
        self.time = time
        self.vectors = vectors

    def __getitem__(self, name):
        try:
            return self.vectors[name.lower()]
        except KeyError:
            raise RawError("vector %s is not in the raw file" % name)

    def at(self, name, when):
        """Value of a vector at a time, interpolated."""
        if not self.time[0] <= when <= self.time[-1]:
            raise RawError("%s asked at %g s, outside the run" % (name, when))
        return float(numpy.interp(when, self.time, self[name]))

    def rises(self, name, level, start, stop):
        """Times at which a vector rises through a level between two times, interpolated."""
        values = self[name]
        first = max(bisect.bisect_left(self.time, start), 1)
        last = bisect.bisect_right(self.time, stop)
        times = []
        for k in range(first, last):
            if values[k - 1] < level <= values[k]:
                t0, t1 = self.time[k - 1], self.time[k]
                times.append(t0 + (level - values[k - 1]) * (t1 - t0) / (values[k] - values[k - 1]))
        return times

    def span(self, name, start, stop):
        """Largest minus smallest value of a vector between two times."""
        mask = (self.time >= start) & (self.time <= stop)
        if not mask.any():
            raise RawError("no point of %s between %g and %g s" % (name, start, stop))
        values = numpy.concatenate([self[name][mask], [self.at(name, start), self.at(name, stop)]])
        return float(values.max() - values.min())


def read(path):
    """Waveforms of a binary raw file that holds one real transient plot."""
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise RawError("%s is not a binary raw file" % path)
    header = data[:marker].decode("ascii", errors="replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit():
                raise RawError("garbled variable line %r" % line)
            names.append(parts[1].lower())
        elif line.startswith("Variables:"):
            in_variables = True
        elif ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip()] = value.strip()
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise RawError("%s has no variable or point count" % path)
    if "complex" in fields.get("Flags", ""):
        raise RawError("%s holds complex data" % path)
    if len(names) != count or not names or names[0] != "time":
        raise RawError("%s lists %d variables, not %d starting with time" % (path, len(names), count))

    body = data[marker + len(b"Binary:\n"):]
    if len(body) < 8 * count * points:
        raise RawError("%s is cut short: %d bytes for %d points" % (path, len(body), points))
    table = numpy.frombuffer(body, dtype="<f8", count=count * points).reshape(points, count)
    if not numpy.all(numpy.isfinite(table)):
        raise RawError("%s holds a value that is not finite" % path)
    time = numpy.abs(table[:, 0])
    return Waveforms(time, {name: table[:, k] for k, name in enumerate(names)})


def write(path, names, columns, title="test"):
    """Binary raw file of real vectors, the first of them time, as ngspice writes it."""
    columns = [numpy.asarray(c, dtype="<f8") for c in columns]
    lines = ["Title: %s" % title, "Date: none", "Plotname: Transient Analysis", "Flags: real",
             "No. Variables: %d" % len(names), "No. Points: %d" % len(columns[0]), "Variables:"]
    for k, name in enumerate(names):
        lines.append("\t%d\t%s\t%s" % (k, name, "time" if k == 0 else "voltage"))
    table = numpy.stack(columns, axis=1)
    Path(path).write_bytes(("\n".join(lines) + "\nBinary:\n").encode("ascii") + table.tobytes())


def fraction(clocks):
    """Position of a crossing inside its clock, 0 to 1."""
    if not math.isfinite(clocks):
        raise RawError("crossing is not finite: %r" % clocks)
    return clocks - math.floor(clocks)


def edge_distance(clocks):
    """Distance of a crossing from the nearest clock edge, in clocks."""
    part = fraction(clocks)
    return min(part, 1.0 - part)
