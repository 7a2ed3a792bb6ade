import re
import sys
from pathlib import Path

COLUMNS = 10
FIELDS = ("target", "placed_ramp", "ramp", "predicted_ramp", "code", "predicted", "c0", "crossing")


def bench_figures(text):
    """Figures as the channel bench prints them, one 'name = number' a line; a garbled one fails."""
    figures = {}
    for line in text.splitlines():
        name, sep, value = line.partition(" = ")
        if not sep or not re.fullmatch(r"\w+", name.strip()):
            continue
        try:
            figures[name.strip()] = float(value)
        except ValueError:
            raise ValueError("garbled figure %r" % line)
    if not figures:
        raise ValueError("no figures in the bench output")
    return figures


def column_table(figures):
    lines = ["| Column | Target count | Placed ramp | Ramp | Ideal ramp | Code | Ideal code | Error, LSB | c0 | First crossing |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for i in range(COLUMNS):
        try:
            row = {field: figures["%s_%d" % (field, i)] for field in FIELDS}
        except KeyError as missing:
            raise ValueError("column %d lacks figure %s" % (i, missing))
        lines.append("| %d | %d | %d | %d | %d | %d | %d | %.3f | %.2f | %.2f |" % (
            i, row["target"], row["placed_ramp"], row["ramp"], row["predicted_ramp"], row["code"],
            row["predicted"], (row["code"] - row["predicted"]) / 8, row["c0"], row["crossing"]))
    return "\n".join(lines)


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m adc.channel_table BENCH_LOG TABLE_MD", file=sys.stderr)
        return 2
    try:
        log = Path(argv[1])
        figures = bench_figures(log.read_text())
        rows = Path(argv[2]).read_text()
        print("\nTen columns at %s (schematic cells, extracted generator)\n" % log.parent.name)
        print(column_table(figures))
        for name in ("wrong_ramps", "code_error_lsb", "count_margin_clocks", "release_margin_mv", "dark_code_error_lsb",
                     "trip_difference_mv", "reset_trip_spread_mv", "cpu_total_min"):
            if name in figures:
                print("%s = %g" % (name, figures[name]))
    except (OSError, ValueError) as error:
        print("channel table: %s" % error, file=sys.stderr)
        return 1
    print("\nRows\n")
    print(rows)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
