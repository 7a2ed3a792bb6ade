import re
import sys
from pathlib import Path

COLUMNS = 10
FIELDS = ("target", "placed_ramp", "ramp", "predicted_ramp", "code", "predicted", "c0", "crossing")


def bench_figures(text, bench="channel"):
    """Figures of one bench run as signoff sim prints them, on its line 'BENCH CORNER: a=1, b=2'."""
    found = re.findall(r"^%s (\w+): (.*)$" % re.escape(bench), text, re.MULTILINE)
    if not found:
        raise ValueError("no figures of bench %s in the output" % bench)
    corner, body = found[-1]
    figures = {}
    for item in body.split(","):
        name, sep, value = item.strip().partition("=")
        if not sep:
            raise ValueError("garbled figure %r" % item)
        figures[name.strip()] = float(value)
    return corner, figures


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
        print("usage: python3 -m adc.channel_table SIM_OUTPUT TABLE_MD", file=sys.stderr)
        return 2
    try:
        corner, figures = bench_figures(Path(argv[1]).read_text())
        rows = Path(argv[2]).read_text()
        print("\nTen columns at %s (schematic unless the generator has its layout)\n" % corner)
        print(column_table(figures))
        for name in ("wrong_ramps", "code_error_lsb", "trip_difference_mv", "reset_trip_spread_mv", "edge_margin_clocks"):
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
