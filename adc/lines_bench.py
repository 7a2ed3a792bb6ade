"""Lines bench: two columns and the lumped 310 convert lines in succession, from a settled start or
after power-up."""
import re
import sys

from adc import channel_bench as channel, predict, rawfile
from adc.trim import ROOT, TrimError, run_ngspice, trim_iref

LINE = channel.LINE
AZ2_OPEN = 40
DECK = ROOT / "benches/lines.sp"

# IMAGE
# COL steps of the bank (310 columns) and of the two test columns, line by line, by start. Column 0
# stays dark. From a settled start one bright line sits between two dark ones. After power-up the
# first line is discarded and every later line is bright, with column 1 at the middle of ramp 1's
# range (crossing near 168 clocks), so that bright lines follow each other while the bias lines
# settle.
POWERUP_LINES = 8
IMAGES = {
    "settled": dict(bank=(0, 200, 0), columns=((0, 0, 0), (0, 150, 0))),
    "powerup": dict(bank=(0,) + (200,) * (POWERUP_LINES - 1),
                    columns=((0,) * POWERUP_LINES, (0,) + (165,) * (POWERUP_LINES - 1))),
}

# STARTS
# From a settled start the biases are held at their operating point and the logic in reset for
# 1.5 us. From power-up the supplies rise in 10 ns from 0 V, with VSTART and the bias references
# already present, and the logic leaves reset 50 ns after the supplies are up. first_judged is the
# first line judged: after power-up the first that the datasheet names as right.
STARTS = {
    "settled": dict(steady=1, settle=channel.SETTLE, supply_ramp=1e-9, first_judged=1),
    "powerup": dict(steady=0, settle=45e-9, supply_ramp=10e-9, first_judged=7),
}

class Line:
    """Waveforms of one line of a run, timed from that line's cycle 0."""

    def __init__(self, waves, first_edge, line):
        self.waves = waves
        self.offset = line * LINE * channel.CLOCK + first_edge - channel.FIRST_EDGE

    def at(self, name, when):
        return self.waves.at(name, when + self.offset)

    def rises(self, name, level, start, stop):
        return [t - self.offset for t in self.waves.rises(name, level, start + self.offset, stop + self.offset)]

    def span(self, name, start, stop):
        return self.waves.span(name, start + self.offset, stop + self.offset)


def line_words(log, columns, lines):
    """Code, ramp and overflow of each column in each line, as the logic printed them."""
    words = []
    for i in list(range(columns)) + ["bank"]:
        pattern = r"^column %d code" % i if i != "bank" else r"^bank code"
        found = re.findall(pattern + r" (-?\d+) ramp ([1-4]) ovf ([01])\s*$", log, re.MULTILINE)
        if len(found) != lines:
            raise TrimError("expected %d code lines for column %s, found %d" % (lines, i, len(found)))
        words.append([(int(code), int(ramp), overflow == "1") for code, ramp, overflow in found])
    return [[column[n] for column in words] for n in range(lines)]


def stored_level(line):
    """Ramp 4 just before AZ2 opens, volts."""
    return line.at("v(ramp4)", channel.edge(AZ2_OPEN) - 0.5e-9)


def pedestal_mv(line):
    """Ramp 4 below its VSTART strap just before AZ2 opens, mV."""
    return 1e3 * (line.at("v(vstart4)", channel.edge(AZ2_OPEN) - 0.5e-9) - stored_level(line))


def probes():
    return [("v(cmp0)", "xcolumn0"), ("v(cmp1)", "xcolumn1"), ("v(bank_cmp)", "xbank")]


def judge(line, falls, word, probe, step, vdd, fallback_c0):
    """One column in one line against the ideal channel.

    A column whose comparator never crossed in the line has no reset crossing of its own, so its
    ideal code takes the dark crossing c0 that fallback_c0 gives, or where no column crossed in any
    line, the level of ramp 4 that the comparators stored as AZ2 opened.
    """
    code, ramp, overflow = word
    node, instance = probe
    reset, signal = channel.sample_crossings(line, node, ramp, vdd / 2)
    c0 = reset[0] if reset[0] is not None else fallback_c0
    reset_falls, signal_falls = falls
    start, slope = reset_falls[0]
    threshold = start - slope * c0 if c0 is not None else stored_level(line)
    predicted, predicted_ramp, predicted_overflow = predict.ideal_code(threshold, threshold - step, reset_falls,
                                                                      signal_falls)
    return dict(code=code, ramp=ramp, overflow=overflow, predicted=predicted, predicted_ramp=predicted_ramp,
                c0=reset[0], wrong=ramp != predicted_ramp or overflow != predicted_overflow,
                error_lsb=abs(code - predicted) / predict.LSB_COUNTS)


def dark_crossings(views, vdd):
    """First reset crossing of each column in each line, None where it did not cross."""
    return [[channel.first_rise(view, node, channel.RESET_RELEASES[0], 28, vdd / 2) for node, _ in probes()]
            for view in views]


def fallback(crossings, line, column):
    """Dark crossing for a column that did not cross: its own in the nearest line that has one, else
    the first of another column in the same line, else of any column in any line. The columns are
    copies of one design without mismatch, so their dark crossings agree within a fraction of a clock."""
    order = sorted(range(len(crossings)), key=lambda n: (abs(n - line), n))
    for found in [crossings[n][column] for n in order] + crossings[line] + [c for row in crossings for c in row]:
        if found is not None:
            return found
    return None


def evaluate(waves, log, first_edge, steps, vdd):
    """Rows of every column in every line, and each line's stored pedestal.

    steps: for each line, the isolated COL step of each column in probe order, volts.
    """
    lines = len(steps)
    words = line_words(log, 2, lines)
    views = [Line(waves, first_edge, n) for n in range(lines)]
    crossings = dark_crossings(views, vdd)
    results = []
    for n, view in enumerate(views):
        falls = channel.ramp_falls(view)
        rows = [judge(view, falls, word, probe, step, vdd, fallback(crossings, n, k))
                for k, (word, probe, step) in enumerate(zip(words[n], probes(), steps[n]))]
        results.append(dict(pedestal=pedestal_mv(view), rows=rows))
    return results


# RIGHT
# A line is right where every column takes its predicted ramp and OVF and reads within 1 LSB of its
# predicted code, as the binding row on the extracted generator reads.
RIGHT_LSB = 1.0


def first_right(results):
    """First line from which every line is right, None where the last is not."""
    first = None
    for n, line in enumerate(results, 1):
        right = all(not row["wrong"] and row["error_lsb"] <= RIGHT_LSB for row in line["rows"])
        first = (first or n) if right else None
    return first


def summary(results, first_judged):
    """Wrong ramps, worst code error and the pedestal's spread over the judged lines."""
    judged = results[first_judged - 1:]
    if not judged:
        raise TrimError("no line is judged: %d lines, first judged %d" % (len(results), first_judged))
    rows = [row for line in judged for row in line["rows"]]
    pedestals = [line["pedestal"] for line in judged]
    return dict(wrong_ramps=sum(row["wrong"] for row in rows),
                code_error_lsb=max(row["error_lsb"] for row in rows),
                pedestal_shift_mv=max(pedestals) - min(pedestals))


# INPUTS

def image_charges(image, table):
    """FD charges of the bank pixel and each test pixel, the lines that transfer them, and each line's
    isolated COL steps in probe order.

    The pixels share one transfer enable and each holds one charge, so a line is lit where the bank
    is, and each test column has one step in every lit line and none in the others.
    """
    bank, columns = image["bank"], image["columns"]
    transfers = [bool(mv) for mv in bank]
    if not any(transfers) or any(len(c) != len(bank) for c in columns):
        raise TrimError("the image needs a lit line and one step per line for every column")
    first_lit = transfers.index(True)
    levels = [line[first_lit] for line in (bank, *columns)]
    for level, line in zip(levels, [bank] + list(columns)):
        if list(line) != [level if lit else 0 for lit in transfers]:
            raise TrimError("a pixel holds one charge: the same step in every lit line and none elsewhere")
    charges = [channel.charge_for(mv * 1e-3, table) if mv else 0.0 for mv in levels]
    steps = [[channel.isolated_step(0.0, charge if lit else 0.0, table) for charge in charges[1:] + charges[:1]]
             for lit in transfers]
    return charges, transfers, steps


def run_inputs(header, netlist, workdir, iref, ports, bias, start, charges, transfers):
    """charges: FD charge of the bank pixel (one column's share) and of each test pixel.
    transfers: True for each line in which those pixels transfer."""
    files = [header, netlist, ROOT / "build/lumped/column_x310.spice"]
    files += [ROOT / ("spice/%s.spice" % name) for name in ("column", "pixel", "bias", "ramp_bus", "vstart", "iref")]
    lines = [".include %s" % path for path in files]
    lines += ["", ".param iref=%.9e bank_charge=%.6e" % (iref, charges[0])]
    lines += [".param signal_charge%d=%.6e" % (i, charge) for i, charge in enumerate(charges[1:])]
    lines += [".param %s_start=%.6f" % (name, bias[name]) for name in channel.BIAS_LINES]
    lines += [".param steady=%d settle=%.6e supply_ramp=%.6e lines=%d" % (start["steady"], start["settle"],
                                                                         start["supply_ramp"], len(transfers)),
]

    first_edge = start["settle"] + 20e-9
    points, level = ["0 0"], "0"
    for n, lit in enumerate(transfers):
        when = first_edge + (n * LINE + 100) * channel.CLOCK
        points.append("%.6e %s" % (when - 50e-12, level))
        level = "{vdd}" if lit else "0"
        points.append("%.6e %s" % (when + 50e-12, level))
    lines.append("vtransfer transfer_pin 0 pwl(%s)" % " ".join(points))

    cmp_inputs = ["cmpd0", "cmpd1"] + ["idle"] * (channel.SLOTS - 2) + ["bank_cmpd"]
    lines += ["", "alogic [clk rst_n ms_en %s] [%s] channel_logic" % (" ".join(cmp_inputs),
                                                                     " ".join(channel.output_nodes(ports))),
              '.model channel_logic d_cosim(simulation="%s/channel_cosim.so" delay=100p)' % workdir]
    return "\n".join(lines) + "\n"


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    mode = "powerup" if "--powerup" in args else "settled"
    start = STARTS[mode]
    found = channel.setup("lines", "build/lines", channel.trim_files())
    if found is None:
        return 1
    header, netlist, workdir = found
    vdd = channel.vdd_value()

    try:
        ports = channel.output_ports(channel.COSIM_OUTPUTS.read_text())
        table = channel.gain_table(header, netlist, workdir)
        bright = channel.charge_for((200 - 7) * 1e-3, table)
        iref, _ = trim_iref(header, netlist, workdir, load=channel.trim_load(bright),
                            includes=channel.trim_files(), release=channel.TRIM_RELEASE)
        bias = channel.bias_point(header, workdir)

        charges, transfers, steps = image_charges(IMAGES[mode], table)
        inputs = run_inputs(header, netlist, workdir, iref, ports, bias, start, charges, transfers)
        (workdir / "inputs.spice").write_text(inputs)
        log = run_ngspice(DECK.read_text(), workdir, "lines")
        raw = workdir / "channel.raw"
        if not raw.exists():
            raise TrimError("the lines run wrote no raw file")
        waves = rawfile.read(raw)
        results = evaluate(waves, log, start["settle"] + 20e-9, steps, vdd)
        figures = summary(results, start["first_judged"])
    except (TrimError, rawfile.RawError, ValueError) as error:
        print("lines bench failed: %s" % error, file=sys.stderr)
        channel.print_cpu()
        return 1

    print("iref_ua = %.4f" % (iref * 1e6))
    print_lines(results)
    print("first_judged_line = %d" % start["first_judged"])
    right = first_right(results)
    if right is not None:
        print("first_right_line = %d" % right)
    else:
        print("lines bench: the last line is not right", file=sys.stderr)
    for name, value in figures.items():
        print("%s = %s" % (name, ("%d" if name == "wrong_ramps" else "%.4f") % value))
    channel.print_cpu()
    return 0


def print_lines(results):
    names = ("a", "b", "bank")
    for n, line in enumerate(results, 1):
        print("pedestal_line%d_mv = %.4f" % (n, line["pedestal"]))
        print("wrong_line%d = %d" % (n, sum(row["wrong"] for row in line["rows"])))
        print("error_line%d_lsb = %.4f" % (n, max(row["error_lsb"] for row in line["rows"])))
        for name, row in zip(names, line["rows"]):
            key = "%s_line%d" % (name, n)
            print("code_%s = %d" % (key, row["code"]))
            print("predicted_%s = %d" % (key, row["predicted"]))
            print("ramp_%s = %d" % (key, row["ramp"]))
            print("predicted_ramp_%s = %d" % (key, row["predicted_ramp"]))
            print("overflow_%s = %d" % (key, row["overflow"]))
            if row["c0"] is not None:
                print("c0_%s = %.3f" % (key, row["c0"]))


if __name__ == "__main__":
    sys.exit(main())
