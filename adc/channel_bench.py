"""Channel bench: trims IREF, places the ten inputs, then the whole channel converts one line."""
import bisect
import math
import os
import re
import shutil
import sys
from pathlib import Path

import numpy

from adc import predict, rawfile
from adc.trim import CPU_SECONDS, ROOT, TrimError, parse_measures as measures, run_ngspice, trim_iref

CLOCK = 10e-9
SETTLE = 1.5e-6               # logic held in reset with the clock stopped
FIRST_EDGE = SETTLE + 20e-9   # first clock edge after reset, cycle 0 of the line
CLOCK_ON = FIRST_EDGE - 6.25 * CLOCK    # clock enable, in a low half of the oscillator
LINE = 484
RESET_CONVERSION = 50
TRANSFER = (180, 190)         # TX, as the sequencer drives it
SIGNAL = 228
TARGETS = [12, 22, 26, 36, 46, 50, 72, 94, 98, 168]    # counts of the first signal sample
BRIGHT_TARGET = 200           # the lumped column crosses late on ramp 1
INJECTION = (41, 43)          # small FD charge that places the reset crossings, after AZ2 opens at 40
PIXRST_END = 16
GAIN_START = 20e-9
TRIM_TX = 90e-9               # bright charge onto the trim load's FD after both auto-zero switches open
TRIM_RELEASE = 500e-9
SETTLE_MV = 0.05
GAIN_CHARGES = [k * 0.2e-15 for k in range(20)]     # COL steps of 0 to at least 280 mV at every corner
COMPARATOR_INPUTS = ("xcomparator.gr", "xcomparator.gc")
RESET_RELEASES = [RESET_CONVERSION + 32 * k for k in range(predict.RESET_SAMPLES)]


def edge(cycle):
    return FIRST_EDGE + cycle * CLOCK


def releases(ramp):
    """Release cycles of a ramp's falls in the signal phase."""
    duration = predict.DURATION[ramp]
    return [SIGNAL + k * duration for k in range(256 // duration)]


def target_ramp(target):
    counts = math.ceil(target)
    if counts <= 24:
        return 4
    if counts <= 48:
        return 3
    if counts <= 96:
        return 2
    return 1


# TRIM LOAD
# The channel's own ramp load: the lumped column and the ten test columns, lumped tenfold, dark, their
# paths on ramp 4 and their dummies on the other ramps after a preset as the logic makes it. AZ1 and
# AZ2 open before the release, because a closed one puts the coupling capacitors on a low-impedance node.

def trim_load(bright_charge):
    """Every column on ramp 4 and far above its trip level, as at the first signal release.

    A column's ramp input depends on its comparator's state, so a dark load would give ramp 4 the
    slope of the reset samples instead.
    """
    lines = ["vload_on load_on 0 {vdd}", "vload_off load_off 0 0", "vboost vboost 0 {vdd + 0.8}",
             "vpreset preset 0 pwl(0 {vdd} 59.95n {vdd} 60.05n 0)",
             "vpixrst_load pixrst_load 0 pwl(0 {vdd} 59.95n {vdd} 60.05n 0)",
             "vaz az 0 pwl(0 {vdd} 79.95n {vdd} 80.05n 0)",
             "vtx_load tx_load 0 %s" % pulse_at(100e-9, 100e-9 + TRIM_TX, "{vdd}"),
             "xbias vdd 0 vbl vcl vbn vbp bias_bank"]
    for name in ("x310", "x10"):
        lines += ["xpixel_%s vdd 0 fd_%s pixrst_load tx_load vboost pixel_line_%s qsig=%.6e ttx=%.6e"
                  % (name, name, name, bright_charge, TRIM_TX),
                  "xcolumns_%s vdd vdd 0 fd_%s load_on az az preset preset preset load_on"
                  " load_on load_on load_on preset far1 far2 far3 far4 vbl vcl vbn vbp cmp_%s load_off column_%s"
                  % (name, name, name, name)]
    return "\n".join(lines)


def trim_files():
    return [ROOT / "build/lumped/column_x310.spice", ROOT / "build/lumped/column_x10.spice",
            ROOT / "spice/bias.spice"]


def lumped_files():
    return trim_files() + [ROOT / "build/lumped/column_x9.spice"]


# BIAS OPERATING POINT
# The column sinks and tails draw no DC gate current, so the bias lines settle where the bias bank
# alone puts them. The channel's own operating point does not converge with the logic in it, and the
# 300 pF of gates on each line would take microseconds to settle from a wrong start.

BIAS_DECK = """Bias lines at their operating point

.include {header}
.include {root}/spice/bias.spice

vdd vdd 0 {{vdd}}
xbias vdd 0 vbl vcl vbn vbp bias_bank

.control
op
print {lines}
.endc
.end
"""
BIAS_LINES = ("vbl", "vcl", "vbn", "vbp")


def bias_point(header, workdir):
    """Operating point of each bias line, by name."""
    names = ["v(%s)" % line for line in BIAS_LINES]
    log = run_ngspice(BIAS_DECK.format(header=header, root=ROOT, lines=" ".join(names)), workdir, "bias")
    values = measures(log, names)
    return {line: values["v(%s)" % line] for line in BIAS_LINES}


# COLUMN STEP AGAINST CHARGE

GAIN_DECK = """Column-line step against transferred charge

.include {header}
.include {netlist}
.include {root}/spice/pixel.spice
.include {root}/spice/bias.spice
.option gmin=1e-15

vdd vdd 0 {{vdd}}
vboost vboost 0 {{vdd + 0.8}}
vpixrst pixrst 0 pwl(0 {{vdd}} {pixrst_end} {{vdd}} {pixrst_fall} 0)
vtx tx 0 {tx}
vrs rs 0 {{vdd}}
xbias vdd 0 vbl vcl vbn vbp bias_bank
{pixels}

.control
save {nodes}
tran 1n {end}
{measures}
.endc
.end
"""


def gain_table(header, netlist, workdir):
    """(charge, COL drop in volts) over the input range, from one short run.

    The run keeps the line's timing from the pixel reset to the signal read, so each drop holds
    the same drift of COL as the ideal channel's input. The column without charge gives that drift.
    """
    pixels, nodes, lines = [], [], []
    ttx = (TRANSFER[1] - TRANSFER[0]) * CLOCK
    for k, charge in enumerate(GAIN_CHARGES):
        pixels += ["xpixel%d vdd 0 fd%d pixrst tx vboost pixel_line qsig=%.6e ttx=%.6e" % (k, k, charge, ttx),
                   "xfollower%d vdd 0 fd%d rs vbl col%d vcl pixel_follower" % (k, k, k),
                   "ccol%d col%d 0 1.5p" % (k, k)]
        nodes.append("col%d" % k)
        lines += ["meas tran col_reset%d find v(col%d) at=%.6e" % (k, k, GAIN_START + RESET_CONVERSION * CLOCK - 0.5e-9),
                  "meas tran col_signal%d find v(col%d) at=%.6e" % (k, k, GAIN_START + SIGNAL * CLOCK - 0.5e-9)]
    deck = GAIN_DECK.format(header=header, netlist=netlist, root=ROOT, pixels="\n".join(pixels),
                            nodes=" ".join(nodes), measures="\n".join(lines),
                            pixrst_end="%.6e" % (GAIN_START + PIXRST_END * CLOCK - 50e-12),
                            pixrst_fall="%.6e" % (GAIN_START + PIXRST_END * CLOCK + 50e-12),
                            tx=pulse_at(GAIN_START + TRANSFER[0] * CLOCK, GAIN_START + TRANSFER[1] * CLOCK, "{vdd}"),
                            end="%.6e" % (GAIN_START + (SIGNAL + 1) * CLOCK))
    names = ["col_%s%d" % (kind, k) for k in range(len(GAIN_CHARGES)) for kind in ("reset", "signal")]
    values = measures(run_ngspice(deck, workdir, "gain"), names)
    drops = [values["col_reset%d" % k] - values["col_signal%d" % k] for k in range(len(GAIN_CHARGES))]
    return list(zip(GAIN_CHARGES, drops))


def pulse_at(start, end, level):
    """Pulse between two times, each 100 ps ramp centred on its time."""
    return "pwl(0 0 %.6e 0 %.6e %s %.6e %s %.6e 0)" % (start - 50e-12, start + 50e-12, level,
                                                     end - 50e-12, level, end + 50e-12)


def steady(table):
    """Charges and drops of a gain table, checked to rise together."""
    charges = [c for c, _ in table]
    drops = [d for _, d in table]
    if len(table) < 2 or any(b <= a for a, b in zip(charges, charges[1:])):
        raise TrimError("the gain table needs rising charges: %s" % charges)
    if any(b <= a for a, b in zip(drops, drops[1:])):
        raise TrimError("COL does not fall steadily with charge: %s" % drops)
    return charges, drops


def interpolate(x, xs, ys, what):
    if not xs[0] <= x <= xs[-1]:
        raise TrimError("%s of %.4g is outside the gain table (%.4g to %.4g)" % (what, x, xs[0], xs[-1]))
    k = min(max(bisect.bisect_left(xs, x), 1), len(xs) - 1)
    share = (x - xs[k - 1]) / (xs[k] - xs[k - 1])
    return ys[k - 1] + share * (ys[k] - ys[k - 1])


def charge_for(drop, table):
    """Charge that lowers COL by a drop, interpolated in the table."""
    charges, drops = steady(table)
    return interpolate(drop, drops, charges, "a COL step")


def drop_for(charge, table):
    """COL drop between the reads for a charge, interpolated in the table."""
    charges, drops = steady(table)
    return interpolate(charge, charges, drops, "a charge")


def isolated_step(reset_charge, signal_charge, table):
    """COL fall from the reset read to the signal read of an isolated column, in volts.

    The reset charge leaves FD before the reset read, so only the part of the table above it
    counts. The table's own drift, its drop without charge, stays in.
    """
    return drop_for(reset_charge + signal_charge, table) - drop_for(reset_charge, table) + drop_for(0.0, table)


# PLACEMENT

def reset_place(c0):
    """Reset crossing half a clock before its count, reached by moving the crossing later."""
    if not 0 < c0 < 30:
        raise TrimError("dark crossing c0 = %r clocks is outside a reset sample" % c0)
    return math.ceil(c0 - 0.5) + 0.5


def centre_shift(crossings):
    """Clocks to add so that the middle of a column's samples lies half a clock before a count."""
    if not crossings or not all(isinstance(c, (int, float)) and math.isfinite(c) for c in crossings):
        raise TrimError("crossings to centre must be finite numbers: %r" % (crossings,))
    middle = (min(crossings) + max(crossings)) / 2
    return reset_place(middle) - middle


class Fall:
    """One fall of a ramp as traced in a run: volts against clocks from its release."""

    def __init__(self, clocks, volts):
        self.clocks = numpy.asarray(clocks, dtype=float)
        self.volts = numpy.asarray(volts, dtype=float)
        if (len(self.clocks) < 2 or len(self.volts) != len(self.clocks) or numpy.any(numpy.diff(self.clocks) <= 0)
                or not self.volts[-1] < self.volts[0] or not numpy.all(numpy.isfinite(self.volts))):
            raise TrimError("a fall must be traced at rising clocks and end below its start")

    @classmethod
    def straight(cls, start, slope, length=256):
        return cls([0.0, float(length)], [start, start - slope * length])

    def level(self, clocks):
        """Volts at a time in clocks, carried on straight past either end."""
        return float(self._along(clocks, self.clocks, self.volts))

    def crossing(self, threshold):
        """Clocks at which the fall first reaches a threshold, carried on straight past either end."""
        if threshold > self.volts[0]:
            return float(self._along(threshold, self.volts[:2][::-1], self.clocks[:2][::-1]))
        below = numpy.nonzero(self.volts <= threshold)[0]
        if not len(below):
            return float(self._along(threshold, self.volts[-2:][::-1], self.clocks[-2:][::-1]))
        k = max(below[0], 1)
        share = (self.volts[k - 1] - threshold) / (self.volts[k - 1] - self.volts[k])
        return float(self.clocks[k - 1] + share * (self.clocks[k] - self.clocks[k - 1]))

    @staticmethod
    def _along(x, xs, ys):
        if x < xs[0]:
            return ys[0] + (x - xs[0]) * (ys[1] - ys[0]) / (xs[1] - xs[0])
        if x > xs[-1]:
            return ys[-1] + (x - xs[-1]) * (ys[-1] - ys[-2]) / (xs[-1] - xs[-2])
        return numpy.interp(x, xs, ys)


def fall(falls, name):
    try:
        return falls[name]
    except KeyError:
        raise TrimError("the dark line gave no fall %s" % name)


def centred_threshold(target, samples):
    """Threshold that puts the middle of the samples' crossings half a clock before a count.

    samples: the Fall of each sample of the column's ramp in the signal phase.
    """
    def middle(threshold):
        crossings = [sample.crossing(threshold) for sample in samples]
        return (min(crossings) + max(crossings)) / 2

    high, low = samples[0].level(target - 10), samples[0].level(target + 10)
    for _ in range(60):
        threshold = (high + low) / 2
        if middle(threshold) < target - 0.5:
            high = threshold
        else:
            low = threshold
    return (high + low) / 2


def placement(targets, resets, falls, table, drift):
    """FD charges that put the middle of each column's samples half a clock before a count.

    resets: the dark column's reset crossings in the dark line, in clocks. falls: every fall of the
    dark line as a Fall, by name (fall_list, and "first" as traced_falls makes it). A first sample
    crosses on whichever ramp the column is on at that instant, and the ramps bend where the columns
    arrive, so the placement follows the traced falls, not their straight lines. drift: the dark
    column's COL fall from the reset read to the signal read in that line, volts. Returns the first
    placed reset crossing and, for each target, the reset shift (mV of COL), the small reset
    charge, the signal charge and the ramp that the column must end on.
    """
    shift = centre_shift(resets)
    placed = resets[0] + shift
    reset_fall = fall(falls, "r4_0")
    reset_level = reset_fall.level(placed)
    reset_drop = reset_fall.level(resets[0]) - reset_level

    # The table's column without charge holds the gain run's own drift. The reset charge leaves FD
    # inside the reset phase and sees no drift; the signal sees the dark line's.
    still = [(c, d - table[0][1]) for c, d in table]
    line = [(c, d + drift) for c, d in still]
    reset_charge = charge_for(reset_drop, still) if reset_drop > 0 else 0.0
    columns = []
    for target in targets:
        ramp = target_ramp(target)
        samples = [fall(falls, "first")] + [fall(falls, "s%d_%d" % (ramp, n)) for n in range(1, len(releases(ramp)))]
        signal_drop = reset_level - centred_threshold(target, samples)
        if signal_drop <= 0:
            raise TrimError("target %g clocks lies before the placed reset crossing %.2f" % (target, placed))
        total = charge_for(reset_drop + signal_drop, line)
        columns.append(dict(target=target, ramp=ramp, reset_mv=reset_drop * 1e3, reset_charge=reset_charge,
                            signal_charge=total - reset_charge))
    return placed, columns


# CHANNEL DECK

PORT_NODES = {
    "controls": ["rst4", "rst3", "rst2", "rst1", "run4", "run3", "run2", "run1", "az1", "az2", "pixrst", "tx", "rs",
                 "bsel4", "bsel3", "bsel2", "bsel1", "bdum4", "bdum3", "bdum2", "bdum1", "beq"],
}
for _word, _columns in (("columns_a", (0, 1, 2)), ("columns_b", (3, 4, 5)), ("columns_c", (6, 7, 8)), ("columns_d", (9,))):
    PORT_NODES[_word] = [name % i for i in _columns for name in
                         ("sel4_%d", "sel3_%d", "sel2_%d", "sel1_%d", "dum4_%d", "dum3_%d", "dum2_%d", "dum1_%d", "eq%d")]
SLOTS = 10


def output_ports(header_text):
    """Output ports of the built model in the order that the d_cosim shim reads them."""
    ports = re.findall(r"^VL_DATA\(\w*,\s*(\w+),\s*(\d+),\s*(\d+)\)", header_text, re.MULTILINE)
    if sorted(name for name, _, _ in ports) != sorted(PORT_NODES):
        raise TrimError("the built model has outputs %s" % [name for name, _, _ in ports])
    for name, msb, lsb in ports:
        if int(msb) - int(lsb) + 1 != len(PORT_NODES[name]):
            raise TrimError("output %s of the built model is %s bits wide" % (name, int(msb) - int(lsb) + 1))
    return [name for name, _, _ in ports]


def output_nodes(ports):
    return [node for port in ports for node in PORT_NODES[port]]


LINE_DECK = ROOT / "benches/channel_line.sp"
DARK_DECK = ROOT / "benches/channel_dark.sp"


def run_inputs(header, netlist, workdir, iref, columns, bright_charge, ports, bias, others=False):
    """Inputs of one line deck; each column is (signal charge, reset charge).

    others: one test column beside the dark deck's ninefold column, else the ten of the line deck.
    """
    expected = 1 if others else SLOTS
    if len(columns) != expected:
        raise TrimError("the %s deck converts %d test columns, not %d"
                        % ("dark" if others else "line", expected, len(columns)))
    injection = (INJECTION[1] - INJECTION[0]) * CLOCK
    files = [header, netlist, ROOT / "build/lumped/column_x310.spice"]
    if others:
        files.append(ROOT / "build/lumped/column_x9.spice")
    files += [ROOT / ("spice/%s.spice" % name) for name in ("column", "pixel", "bias", "ramp_bus", "vstart", "iref")]
    lines = [".include %s" % path for path in files]

    lines += ["", ".param iref=%.9e bright_charge=%.6e" % (iref, bright_charge)]
    lines += [".param %s_start=%.6f" % (line, bias[line]) for line in BIAS_LINES]
    for i, (signal_charge, reset_charge) in enumerate(columns):
        lines.append(".param signal_charge%d=%.6e reset_current%d=%.6e" % (i, signal_charge, i, reset_charge / injection))

    used = len(columns) + (1 if others else 0)
    cmp_inputs = ["cmpd%d" % i if i < used else "idle" for i in range(SLOTS)] + ["bank_cmpd"]
    lines += ["", "alogic [clk rst_n ms_en %s] [%s] channel_logic" % (" ".join(cmp_inputs), " ".join(output_nodes(ports))),
              '.model channel_logic d_cosim(simulation="%s/channel_cosim.so" delay=100p)' % workdir]
    return "\n".join(lines) + "\n"


def probes(columns, others=False):
    """Comparator output and instance of each converting column, in logic slot order."""
    found = [("v(cmp%d)" % i, "xcolumn%d" % i) for i in range(columns)]
    if others:
        found.append(("v(cmp_others)", "xothers"))
    return found


def saved_vectors(columns, others=False):
    names = ["v(ramp%d)" % k for k in range(1, 5)] + ["v(vbn)", "v(vbp)", "v(bank_cmp)"]
    for cmp, instance in probes(columns, others):
        names += [cmp, "v(%s.col)" % instance]
        names += ["v(%s.%s)" % (instance, node) for node in COMPARATOR_INPUTS]
    return names


# RESULTS

def logic_words(log, columns):
    """Code, ramp and overflow of each column, as the logic printed them at the end of the line."""
    words = []
    for i in range(columns):
        found = re.findall(r"^column %d code (-?\d+) ramp ([1-4]) ovf ([01])\s*$" % i, log, re.MULTILINE)
        if len(found) != 1:
            raise TrimError("expected one code line for column %d, found %d" % (i, len(found)))
        code, ramp, overflow = found[0]
        words.append((int(code), int(ramp), overflow == "1"))
    return words


def fall_list():
    """Every fall that a sample can use: name, ramp, release cycle, clock of its last measured point.

    The first signal fall of ramps 4, 3 and 2 is measured only up to the selection instant, because
    the columns that leave the ramp there take their load with them.
    """
    falls = []
    for n, cycle in enumerate(RESET_RELEASES):
        for ramp in (1, 4):
            falls.append(("r%d_%d" % (ramp, n), ramp, cycle, 32 - 5))
    for ramp in (1, 2, 3, 4):
        for n, cycle in enumerate(releases(ramp)):
            last = predict.DURATION[ramp] - 5
            if n == 0 and ramp in predict.LEAVE_AT:
                last = predict.LEAVE_AT[ramp] + 1
            falls.append(("s%d_%d" % (ramp, n), ramp, cycle, last))
    return falls


def fall_values(waves):
    values = {}
    for name, ramp, cycle, last in fall_list():
        values["early_" + name] = waves.at("v(ramp%d)" % ramp, edge(cycle + 2))
        values["late_" + name] = waves.at("v(ramp%d)" % ramp, edge(cycle + last))
    return values


def first_ramp(clocks):
    """Ramp that an uncrossed column is on, clocks after the first signal release."""
    for ramp in (4, 3, 2):
        if clocks < predict.LEAVE_AT[ramp] + 2:
            return ramp
    return 1


def traced_falls(waves, step=0.1):
    """Every fall of a run as a Fall, from one clock after its release, past the reset switch's kick.

    "first" is the first signal fall as an uncrossed column meets it: ramp 4, then each next ramp
    from the instant at which the column moves up to it.
    """
    traced = {}
    for name, ramp, cycle, last in fall_list():
        clocks = numpy.arange(1.0, last + 1e-9, step)
        traced[name] = Fall(clocks, [waves.at("v(ramp%d)" % ramp, edge(cycle) + c * CLOCK) for c in clocks])
    clocks = numpy.arange(1.0, predict.DURATION[1] - 5 + 1e-9, step)
    traced["first"] = Fall(clocks, [waves.at("v(ramp%d)" % first_ramp(c), edge(SIGNAL) + c * CLOCK) for c in clocks])
    return traced


def fall_table(values):
    """(start, slope) of every fall, slope in volts per clock.

    The start is the straight fall carried back to its release edge. It holds the step that the
    reset switch gives each ramp as it opens, which the held level before the edge does not.
    """
    table = {}
    for name, ramp, cycle, last in fall_list():
        slope = (values["early_" + name] - values["late_" + name]) / (last - 2)
        table[name] = (values["early_" + name] + 2 * slope, slope)
    return table


def first_rise(waves, node, cycle, clocks, level):
    """Clocks from a release to the first rise of a comparator within the given clocks, or None."""
    found = waves.rises(node, level, edge(cycle), edge(cycle + clocks))
    return (found[0] - edge(cycle)) / CLOCK if found else None


def sample_crossings(waves, node, ramp, level, ms_en=True):
    """Crossings in clocks of every sample of a column: the reset samples, then the signal samples."""
    resets = RESET_RELEASES if ms_en else RESET_RELEASES[:1]
    reset = [first_rise(waves, node, cycle, 28, level) for cycle in resets]
    signal = [first_rise(waves, node, cycle, predict.DURATION[ramp] - 4, level) for cycle in releases(ramp)]
    return reset, signal


def input_difference(waves, instance, when):
    """Comparator input difference in mV, positive on the untripped side."""
    plus, minus = ("v(%s.%s)" % (instance, node) for node in COMPARATOR_INPUTS)
    return 1e3 * (waves.at(plus, when) - waves.at(minus, when))


def trip_level(waves, instance, clocks, cycle):
    """Comparator input difference in mV at a crossing."""
    return input_difference(waves, instance, edge(cycle) + clocks * CLOCK)


def col_drift(waves, instance):
    """Fall of a column's COL in volts from the reset read to the signal read."""
    col = "v(%s.col)" % instance
    return waves.at(col, edge(RESET_CONVERSION) - 0.5e-9) - waves.at(col, edge(SIGNAL) - 0.5e-9)


def ramp_falls(waves, ms_en=True):
    falls = fall_table(fall_values(waves))
    reset_ramp = 4 if ms_en else 1
    reset_falls = [falls["r%d_%d" % (reset_ramp, n)] for n in range(predict.RESET_SAMPLES)]
    signal_falls = {ramp: [falls["s%d_%d" % (ramp, n)] for n in range(len(releases(ramp)))] for ramp in (1, 2, 3, 4)}
    return reset_falls, signal_falls


def convert(waves, falls, word, probe, step, vdd, ms_en=True):
    """One column's samples against the ideal channel.

    falls: the run's reset and signal falls as ramp_falls gives them. step: COL's fall from the reset read to the signal read that an isolated column would show,
    in volts. The ideal channel takes its reset input from the column's own first reset crossing
    and its signal input that far below, so whatever else moves COL counts as error.
    """
    code, ramp, overflow = word
    node, instance = probe
    reset_falls, signal_falls = falls
    reset, signal = sample_crossings(waves, node, ramp, vdd / 2, ms_en)
    if reset[0] is None or signal[0] is None:
        raise TrimError("%s has no first reset or first signal crossing" % instance)
    start, slope = reset_falls[0]
    reset_threshold = start - slope * reset[0]
    expected = predict.ideal_code(reset_threshold, reset_threshold - step, reset_falls, signal_falls, ms_en)

    crossings = [c for c in reset + signal if c is not None]
    reset_trips = [trip_level(waves, instance, c, cycle) for c, cycle in zip(reset, RESET_RELEASES) if c is not None]
    signal_trips = [trip_level(waves, instance, c, cycle) for c, cycle in zip(signal, releases(ramp)) if c is not None]
    return dict(code=code, ramp=ramp, overflow=overflow, predicted=expected[0], predicted_ramp=expected[1],
                predicted_overflow=expected[2], c0=reset[0], crossing=signal[0], resets=reset, signals=signal,
                fractions=[rawfile.fraction(c) for c in crossings],
                count_margin=min(rawfile.edge_distance(c) for c in crossings),
                trip_reset=sum(reset_trips) / len(reset_trips), trip_signal=signal_trips[0],
                reset_spread=max(reset_trips) - min(reset_trips),
                margins=release_margins(waves, instance, reset, signal, ramp, reset_trips + signal_trips),
                col_step_mv=1e3 * col_drift(waves, instance), isolated_step_mv=1e3 * step)


def release_margins(waves, instance, reset, signal, ramp, trips):
    """Comparator input above its trip level just before each release of the column's ramp, mV.

    Each sample's own trip level is taken where it crossed, and the mean of the others where it
    did not.
    """
    if not trips:
        raise TrimError("%s never crossed, so it has no trip level" % instance)
    mean = sum(trips) / len(trips)
    margins = []
    for crossed, cycle in zip(reset + signal, RESET_RELEASES[:len(reset)] + releases(ramp)):
        trip = trip_level(waves, instance, crossed, cycle) if crossed is not None else mean
        margins.append(input_difference(waves, instance, edge(cycle) - 0.5e-9) - trip)
    return margins


def evaluate(waves, words, placed_columns, table, vdd, ms_en=True):
    rows = []
    falls = ramp_falls(waves, ms_en)
    for i, (word, place) in enumerate(zip(words, placed_columns)):
        step = isolated_step(place["reset_charge"], place["signal_charge"], table)
        row = convert(waves, falls, word, probes(len(words))[i], step, vdd, ms_en)
        col = "v(xcolumn%d.col)" % i
        row.update(target=place["target"], placed_ramp=place["ramp"],
                   settle_reset=1e3 * waves.span(col, edge(INJECTION[1] + 1), edge(RESET_CONVERSION) - 0.5e-9),
                   settle_signal=1e3 * waves.span(col, edge(SIGNAL - 20), edge(SIGNAL) - 0.5e-9))
        rows.append(row)
    return rows


def dark_error(row):
    """Code error of a dark column in LSB."""
    return abs(row["code"] - row["predicted"]) / predict.LSB_COUNTS


def wrong_ramp(row):
    return row["ramp"] != row["placed_ramp"] or row["ramp"] != row["predicted_ramp"] or row["overflow"]


def overflowed(row):
    return row["overflow"] and not row["predicted_overflow"]


# RUNS

def vdd_value():
    return float(os.environ.get("SIGNOFF_VDD", "1.8"))


def run_channel(header, netlist, workdir, iref, columns, bright_charge, ports, bias, name, others=False):
    inputs = run_inputs(header, netlist, workdir, iref, columns, bright_charge, ports, bias, others=others)
    (workdir / "inputs.spice").write_text(inputs)
    (workdir / (name + "_inputs.spice")).write_text(inputs)
    log = run_ngspice((DARK_DECK if others else LINE_DECK).read_text(), workdir, name)
    raw = workdir / "channel.raw"
    target = workdir / (name + ".raw")
    if not raw.exists():
        raise TrimError("the %s run wrote no raw file" % name)
    raw.replace(target)
    return log, rawfile.read(target)


COSIM_MODEL = ROOT / "build/cosim/channel_cosim.so"
COSIM_OUTPUTS = ROOT / "build/cosim/channel_cosim.d/channel_cosim_obj_dir/outputs.h"


def setup(name, folder, needed):
    """Header, netlist and work folder of a line bench, with the logic model copied in, or None once
    a missing input has been reported."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    workdir = Path(os.environ.get("SIGNOFF_DIR", folder)).resolve()
    if not header or not netlist:
        print("%s bench: SIGNOFF_HEADER and SIGNOFF_NETLIST are needed" % name, file=sys.stderr)
        return None
    missing = [str(path) for path in [COSIM_MODEL, COSIM_OUTPUTS] + needed if not path.exists()]
    if missing:
        print("%s bench: %s missing (make build)" % (name, ", ".join(missing)), file=sys.stderr)
        return None
    workdir.mkdir(parents=True, exist_ok=True)
    shutil.copy(COSIM_MODEL, workdir / "channel_cosim.so")
    return str(Path(header).resolve()), str(Path(netlist).resolve()), workdir


def main(argv=None):
    dark_only = "--dark" in (sys.argv[1:] if argv is None else argv)
    found = setup("channel", "build/channel", lumped_files())
    if found is None:
        return 1
    header, netlist, workdir = found
    vdd = vdd_value()

    try:
        ports = output_ports(COSIM_OUTPUTS.read_text())
        table = gain_table(header, netlist, workdir)
        bright = charge_for((BRIGHT_TARGET - 7) * 1e-3, table)
        iref, slopes = trim_iref(header, netlist, workdir, load=trim_load(bright), includes=trim_files(),
                                 release=TRIM_RELEASE)
        bias = bias_point(header, workdir)

        # DARK LINE
        # One dark column, the other nine dark and lumped, and the bright lumped column: the reset
        # crossings, the ramps' falls and the drift of COL as the line will see them, and the dark
        # code itself.
        log, waves = run_channel(header, netlist, workdir, iref, [(0.0, 0.0)], bright, ports, bias, "dark",
                                 others=True)
        dark = [convert(waves, ramp_falls(waves), word, probe, isolated_step(0.0, 0.0, table), vdd)
                for word, probe in zip(logic_words(log, 2), probes(1, others=True))]
        falls = traced_falls(waves)
        drift = col_drift(waves, "xcolumn0")
        print_dark(iref, slopes, dark, drift)
        if dark_only:
            print_cpu()
            return 0
        placed, columns = placement(TARGETS, dark[0]["resets"], falls, table, drift)

        # LINE
        log, waves = run_channel(header, netlist, workdir, iref,
                                 [(c["signal_charge"], c["reset_charge"]) for c in columns], bright, ports,
                                 bias, "channel")
        rows = evaluate(waves, logic_words(log, len(TARGETS)), columns, table, vdd)
    except (TrimError, rawfile.RawError, ValueError) as error:
        print("channel bench failed: %s" % error, file=sys.stderr)
        print_cpu()
        return 1

    print("reset_placed = %.3f" % placed)
    print("reset_shift_mv = %.4f" % columns[0]["reset_mv"])
    print("gain_drift_mv = %.4f" % (table[0][1] * 1e3))
    print_line(rows)
    print_cpu()
    return 0


def print_dark(iref, slopes, dark, drift):
    print("iref_ua = %.4f" % (iref * 1e6))
    for ramp, slope in enumerate(slopes, 1):
        print("trim_slope%d_mv_per_clk = %.5f" % (ramp, slope))
    print("dark_drift_mv = %.4f" % (drift * 1e3))
    for name, row in zip(("dark", "others"), dark):
        print("c0_%s = %.3f" % (name, row["c0"]))
        print("%s_code = %d" % (name, row["code"]))
        print("%s_predicted = %d" % (name, row["predicted"]))
        print("%s_ramp = %d" % (name, row["ramp"]))
        print("%s_overflow = %d" % (name, row["overflow"]))
        for k, margin in enumerate(row["margins"]):
            print("%s_release_margin_%d_mv = %.4f" % (name, k, margin))
    print("c0 = %.3f" % dark[0]["c0"])
    print("release_margin_mv = %.4f" % min(min(row["margins"]) for row in dark))
    print("dark_code_error_lsb = %.4f" % max(dark_error(row) for row in dark))
    print("dark_overflows = %d" % sum(overflowed(row) for row in dark))


def print_line(rows):
    for i, row in enumerate(rows):
        print("target_%d = %d" % (i, row["target"]))
        print("placed_ramp_%d = %d" % (i, row["placed_ramp"]))
        print("ramp_%d = %d" % (i, row["ramp"]))
        print("predicted_ramp_%d = %d" % (i, row["predicted_ramp"]))
        print("code_%d = %d" % (i, row["code"]))
        print("predicted_%d = %d" % (i, row["predicted"]))
        print("c0_%d = %.3f" % (i, row["c0"]))
        print("crossing_%d = %.3f" % (i, row["crossing"]))
        for k, part in enumerate(row["fractions"]):
            print("fraction_%d_%d = %.3f" % (i, k, part))
        print("trip_reset_%d_mv = %.4f" % (i, row["trip_reset"]))
        print("trip_signal_%d_mv = %.4f" % (i, row["trip_signal"]))
        print("reset_trip_spread_%d_mv = %.4f" % (i, row["reset_spread"]))
        print("col_step_%d_mv = %.4f" % (i, row["col_step_mv"]))
        print("col_crosstalk_%d_mv = %.4f" % (i, row["col_step_mv"] - row["isolated_step_mv"]))
        print("col_settle_reset_%d_mv = %.4f" % (i, row["settle_reset"]))
        print("col_settle_signal_%d_mv = %.4f" % (i, row["settle_signal"]))

    print("wrong_ramps = %d" % sum(1 for row in rows if wrong_ramp(row)))
    print("code_error_lsb = %.4f" % predict.worst_error_lsb([r["code"] for r in rows], [r["predicted"] for r in rows]))
    print("trip_difference_mv = %.4f" % max(abs(r["trip_signal"] - r["trip_reset"]) for r in rows))
    print("reset_trip_spread_mv = %.4f" % max(r["reset_spread"] for r in rows))
    print("col_settle_mv = %.4f" % max(max(r["settle_reset"], r["settle_signal"]) for r in rows))
    print("count_margin_clocks = %.3f" % min(row["count_margin"] for row in rows))


def print_cpu():
    for name, seconds in CPU_SECONDS.items():
        print("cpu_%s_s = %.1f" % (name, seconds))
    print("cpu_total_min = %.2f" % (sum(CPU_SECONDS.values()) / 60))


if __name__ == "__main__":
    sys.exit(main())
