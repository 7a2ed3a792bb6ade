import math
import os
import shutil
import sys
from pathlib import Path

from adc import channel_bench, model, noise, predict, rawfile
from adc.trim import CPU_SECONDS, ROOT, TrimError, run_ngspice

CLOCK = model.CLOCK
LEAD = channel_bench.FIRST_EDGE
LOGIC_RESET = 1.25e-9           # middle of the edge on which the logic's reset state reaches the controls
CONTROL_DELAY = 150e-12         # middle of a control edge after its clock edge, as d_cosim and its bridge drive it
CONTROL_EDGE = 100e-12
AZ1_OPEN = 26
AZ2_OPEN = 40
PIXRST_END = 16
PEDESTAL = (28, 34)
RAMP_RESET = 46
RESET_CONVERSION_END = 178
TRANSFER = (180, 190)
EQ_EARLY = 14                   # clocks before the first signal release
PRESET = (3, 7)                 # a column's paths and dummies all on
FALL_EARLY = 2                  # clocks after a release, past the reset switch's kick
FALL_LATE = 24                  # before the first selection instant, where the bright columns leave ramp 4
RETURN_TIME = 3e-9              # a ramp back at VSTART after RST closes
IREF_GUESS = 3.4e-6
IREF_LEAK = 10e6                # the IREF source's parallel resistance, spice/iref.spice
RAMP_SOURCE = 100               # ohm, replayed ramp into the bus
NOISE_DECK = ROOT / "benches/noise.sp"
CELLS = ("ramp_generator", "comparator", "pixel_follower", "ramp_selector",
         "sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__buf_4")


class BenchError(RuntimeError):
    pass


# INPUTS

def check_inputs(header, netlist, cells, process=None):
    """The corner's header and every block as kit transistors, or a BenchError.

    Kind models checks neither, so a bench that ran on a missing or behavioural cell would still
    print a figure.
    """
    header_text = Path(header).read_text().lower()
    if ".temp" not in header_text or ".param vdd" not in header_text:
        raise BenchError("%s sets no temperature or supply" % header)
    if process and "corners/%s" % process.lower() not in header_text:
        raise BenchError("%s does not load the %s corner" % (header, process))
    bodies = {}
    name = None
    for line in Path(netlist).read_text().lower().splitlines():
        words = line.split()
        if words[:1] == [".subckt"] and len(words) > 1:
            name = words[1]
            bodies[name] = []
        elif words[:1] == [".ends"]:
            name = None
        elif name:
            bodies[name].append(line)
    for cell in cells:
        body = bodies.get(cell.lower())
        if body is None:
            raise BenchError("%s defines no %s" % (netlist, cell))
        if not any("sky130_fd_pr__" in line for line in body):
            raise BenchError("%s in %s holds no kit device" % (cell, netlist))


# LINE PATTERN
# The sequencer's and column logic's outputs for a column that stays on ramp 4 with MS_EN high,
# clock by clock. Clock -1 stands for the logic's reset state before the line.

def falling(cycle, ramp):
    """Whether a ramp falls in a clock of the line's conversions."""
    if channel_bench.RESET_CONVERSION <= cycle < RESET_CONVERSION_END:
        return (cycle - channel_bench.RESET_CONVERSION) % 32 < 28
    if cycle >= channel_bench.SIGNAL:
        duration = predict.DURATION[ramp]
        return (cycle - channel_bench.SIGNAL) % duration < duration - predict.RESET_CLOCKS
    return False


def running(cycle, ramp):
    return PEDESTAL[0] <= cycle < PEDESTAL[1] or falling(cycle, ramp)


def holding(cycle, ramp):
    """RST of a ramp: closed before the pedestal, open through the hold, closed again from clock 46."""
    if cycle < PEDESTAL[0]:
        return True
    if PEDESTAL[1] <= cycle < channel_bench.RESET_CONVERSION:
        return cycle >= RAMP_RESET
    return not running(cycle, ramp)


def released(cycle, ramp):
    return RAMP_RESET <= cycle < channel_bench.LINE and falling(cycle, ramp) and not falling(cycle - 1, ramp)


def equalising(cycle, ramp=4):
    first_signal = channel_bench.SIGNAL
    if cycle in (first_signal - EQ_EARLY, first_signal - EQ_EARLY + 1):
        return True
    if cycle + 4 == first_signal or cycle + 3 == first_signal:
        return False
    return released(cycle + 4, ramp) or released(cycle + 3, ramp)


# A bright column leaves each ramp at its selection instant (phase counts 26, 50 and 98) and its dummy
# returns to the ramp that it left on the edge on which RST closes there.
MOVES = {3: (254, 278, 288), 2: (278, 326, 352), 1: (326, None, None)}  # arrival, departure, dummy's return
RAMP_4_DUMMY_RETURN = 256


def moving_ramp(cycle):
    """Ramp of a bright column in a clock."""
    for ramp in (1, 2, 3):
        if cycle >= MOVES[ramp][0]:
            return ramp
    return 4


def column_control(name, cycle, moves=False):
    """Level of one of a column's controls in a clock: a dark column that stays on ramp 4, or with
    moves, a bright one that moves up at every selection instant."""
    reset = cycle < 0
    preset = PRESET[0] <= cycle < PRESET[1]
    ramp = moving_ramp(cycle) if moves else 4
    if name == "az1":
        return reset or cycle < AZ1_OPEN
    if name == "az2":
        return reset or cycle < AZ2_OPEN
    if name == "pixrst":
        return reset or cycle < PIXRST_END
    if name == "tx":
        return TRANSFER[0] <= cycle < TRANSFER[1]
    if name == "rs":
        return True
    if name == "eq":
        return not reset and equalising(cycle, ramp)
    if name in ("sel1", "sel2", "sel3", "sel4"):
        if reset or preset:
            return True
        return int(name[-1]) == ramp
    if name in ("dum1", "dum2", "dum3"):
        arrival, _, back = MOVES[int(name[-1])]
        return not (moves and arrival <= cycle and (back is None or cycle < back))
    if name == "dum4":
        return reset or preset or (moves and cycle >= RAMP_4_DUMMY_RETURN)
    raise BenchError("no column control %s" % name)


COLUMN_CONTROLS = ("az1", "az2", "pixrst", "tx", "rs", "eq", "sel1", "sel2", "sel3", "sel4", "dum1", "dum2", "dum3", "dum4")


def clock_edge(cycle):
    return LEAD + cycle * CLOCK


def source(node, level, last):
    """PWL source of a control that follows level(cycle) from the reset state to clock last.

    Every control starts low and takes the logic's reset state at 1 ns, as in the conversion, whose
    ramps therefore start from the same operating point and pull the same charge from VSTART.
    """
    state = bool(level(-1))
    points = [(0.0, False), (LOGIC_RESET - CONTROL_EDGE / 2, False), (LOGIC_RESET + CONTROL_EDGE / 2, state)]
    for cycle in range(0, last + 1):
        now = bool(level(cycle))
        if now != state:
            middle = clock_edge(cycle) + CONTROL_DELAY
            points += [(middle - CONTROL_EDGE / 2, state), (middle + CONTROL_EDGE / 2, now)]
            state = now
    text = " ".join("%.6e %s" % (t, "{vdd}" if high else "0") for t, high in points)
    return "v%s %s 0 pwl(%s)" % (node, node, text)


def column_sources(last, prefix="", moves=False):
    return [source(prefix + name, lambda cycle, name=name: column_control(name, cycle, moves), last)
            for name in COLUMN_CONTROLS]


def generator_sources(last):
    lines = []
    for ramp in (1, 2, 3, 4):
        lines.append(source("rst%d_a" % ramp, lambda cycle, ramp=ramp: holding(cycle, ramp), last))
        lines.append(source("run%d_a" % ramp, lambda cycle, ramp=ramp: running(cycle, ramp), last))
        for name in ("rst", "run"):
            lines.append("xbuf_%s%d %s%d_a 0 0 vdd vdd %s%d sky130_fd_sc_hd__buf_4" % ((name, ramp) * 3))
    return lines


# NOISE SPECTRUM

def noise_deck(header, netlist):
    """The noise bench's circuit on the channel's own bias bank, with the corner's models and cells.

    The noise bench biases its column from single diodes, whose flicker the 20-diode bank of every
    channel run does not have.
    """
    text = NOISE_DECK.read_text().replace("$ROOT", str(ROOT))
    bias = "xbias vdd 0 vbl vcl vbn vbp bias_gen"
    if text.count(bias) != 1:
        raise BenchError("%s does not hold its bias line %r exactly once" % (NOISE_DECK, bias))
    lines = text.replace(bias, "xbias vdd 0 vbl vcl vbn vbp bias_bank").splitlines()
    return "\n".join([lines[0], "", ".include %s" % header, ".include %s" % netlist] + lines[1:]) + "\n"


def measured_spectrum(header, netlist, workdir, crossing):
    run_ngspice(noise_deck(header, netlist), workdir, "noise")
    rows = noise.read_spectrum(workdir / noise.SPECTRUM_FILE)
    pair = noise.cds_noise(rows)
    frequencies = [row[0] for row in rows]
    densities = [(output / gain) ** 2 for _, output, gain, _ in rows]
    band = [(gain / pair["gain"]) ** 2 for _, _, gain, _ in rows]
    spectrum, residual = model.fit_spectrum(frequencies, densities, band)
    shaped = [density * weight for density, weight in zip(densities, band)]
    dark = model.tabulated_variance(frequencies, shaped, model.plan(4, True), crossing)
    single = model.tabulated_variance(frequencies, shaped, model.plan(1, False), crossing)
    return spectrum, residual, pair, math.sqrt(dark / single)


# GENERATOR ALONE

GENERATOR_DECK = """Ramp generator through the start of a line on the conversion's column load

.include {header}
.include {netlist}
.include {root}/build/lumped/column_x310.spice
.include {root}/spice/column.spice
.include {root}/spice/pixel.spice
.include {root}/spice/bias.spice
.include {root}/spice/vstart.spice
.include {root}/spice/iref.spice
.include {root}/spice/ramp_bus.spice
.option reltol=1e-3 gmin=1e-14 klu

* SUPPLIES AND REFERENCES
vdd vdd 0 {{vdd}}
vboost vboost 0 {{vdd + 0.8}}
xbias vdd 0 vbl vcl vbn vbp bias_bank
xvstart vstart1 vstart2 vstart3 vstart4 0 vstart_ref
xiref vdd iref 0 iref_src current={iref:.9e}

* BIAS START
{bias_start}

* GENERATOR AND BUS
xgen vdd 0 iref vstart1 vstart2 vstart3 vstart4 rst1 rst2 rst3 rst4 run1 run2 run3 run4 gen1 gen2 gen3 gen4 ramp_generator
xbus gen1 gen2 gen3 gen4 ramp1 ramp2 ramp3 ramp4 0 ramp_bus

* COLUMN LOAD
* The conversion's 311 columns with the line's controls, dark through the reset conversion and bright
* from the transfer on, so that none crosses in the signal phase. The lumped 310 move up at every
* selection instant as the bright bank does, and the one column stays on ramp 4 as the converting one.
xload_pixel vdd 0 load_fd pixrst tx vboost pixel_line_x310 qsig={bright:.6e} ttx={ttx:.6e}
xload vdd vdd 0 load_fd rs az1 az2 bright_sel1 bright_sel2 bright_sel3 bright_sel4 bright_dum1 bright_dum2 bright_dum3
+ bright_dum4 ramp1 ramp2 ramp3 ramp4 vbl vcl vbn vbp load_cmp bright_eq column_x310
xone_pixel vdd 0 one_fd pixrst tx vboost pixel_line qsig={bright:.6e} ttx={ttx:.6e}
xone vdd vdd 0 one_fd rs az1 az2 sel1 sel2 sel3 sel4 dum1 dum2 dum3 dum4 ramp1 ramp2 ramp3 ramp4 vbl vcl vbn vbp one_cmp eq column

* CONTROLS
{controls}

.control
save ramp1 ramp2 ramp3 ramp4 iref
tran 1n {end:.6e} 0 {max_step}
write {name}.raw
.endc
.end
"""
GENERATOR_MAX_STEP = "5n"


def bias_start(bias):
    """The conversion's bias start: kit switches hold each line at its operating point until 1 us
    before the line."""
    release = channel_bench.SETTLE - 1e-6
    lines = ["vbias_hold bias_hold 0 pwl(0 {vdd + 0.8} %.6e {vdd + 0.8} %.6e 0)" % (release, release + 1e-9)]
    for line in channel_bench.BIAS_LINES:
        model.number("bias line %s" % line, bias.get(line), positive=True)
        lines += ["v%s_start %s_start 0 %.6f" % (line, line, bias[line]),
                  "x%s_start %s_start bias_hold %s 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1" % (line, line, line)]
    return "\n".join(lines)


def generator_deck(header, netlist, iref, bright, bias, last, name):
    controls = generator_sources(last) + column_sources(last) + column_sources(last, "bright_", moves=True)
    return GENERATOR_DECK.format(header=header, netlist=netlist, root=ROOT, iref=iref, bright=bright,
                                 bias_start=bias_start(bias),
                                 ttx=(TRANSFER[1] - TRANSFER[0]) * CLOCK, controls="\n".join(controls),
                                 end=clock_edge(last + 1), max_step=GENERATOR_MAX_STEP, name=name)


def straight_fall(waves, node, release):
    """A fall as the straight line through two of its points, carried back to its clock edge."""
    early = waves.at(node, release + FALL_EARLY * CLOCK)
    late = waves.at(node, release + FALL_LATE * CLOCK)
    slope = (early - late) / (FALL_LATE - FALL_EARLY)
    if not slope > 0:
        raise BenchError("ramp %s does not fall after %.1f ns" % (node, release * 1e9))
    return model.Fall(early + FALL_EARLY * slope, slope)


def trimmed_iref(slope, guess, iref_node, target=1e-3):
    """IREF for the target slope, from one run at the guess.

    The mirror takes the source's current less what its parallel resistance draws, and the slope
    follows the mirror's current.
    """
    for name, value in (("slope", slope), ("guess", guess), ("iref node", iref_node)):
        model.number(name, value, positive=True)
    leak = iref_node / IREF_LEAK
    if not guess > leak:
        raise BenchError("IREF of %.3g A is all drawn by the source's own resistance" % guess)
    return leak + (guess - leak) * target / slope


def trim(header, netlist, workdir, bright, bias):
    """IREF from ramp 1's first reset fall, one run of the line's start at a fixed guess.

    The run reads one slope, which reltol 1e-3 gives as 1e-4 does to five digits.
    """
    first = model.RESET_RELEASES[0]
    last = first + FALL_LATE + 1
    run_ngspice(generator_deck(header, netlist, IREF_GUESS, bright, bias, last, "trim"), workdir, "trim")
    waves = rawfile.read(workdir / "trim.raw")
    fall = straight_fall(waves, "v(ramp1)", clock_edge(first))
    return trimmed_iref(fall.slope, IREF_GUESS, waves.at("v(iref)", clock_edge(first))), fall.slope


def line_releases():
    return list(model.RESET_RELEASES) + [channel_bench.SIGNAL + 32 * k for k in range(8)]


def line_falls(waves, edge):
    """Ramp 4 of one line: its level at the auto-zero instant, each fall's straight line and the
    level that it leaves from, and the first reset slope of ramps 1 to 3.

    edge(cycle) is a clock edge's time in the run.
    """
    stored = waves.at("v(ramp4)", edge(AZ2_OPEN) - 1e-9)
    falls = [straight_fall(waves, "v(ramp4)", edge(cycle)) for cycle in line_releases()]
    holds = [waves.at("v(ramp4)", edge(cycle) - 0.5e-9) for cycle in line_releases()]
    others = [straight_fall(waves, "v(ramp%d)" % ramp, edge(model.RESET_RELEASES[0])).slope for ramp in (1, 2, 3)]
    return stored, falls, holds, others


# COMPARATOR BLOCK

BLOCK_DECK = """Comparator and follower at the dark level on ramp 4 as the generator drives it

.include {header}
.include {netlist}
.include {root}/spice/column.spice
.include {root}/spice/pixel.spice
.include {root}/spice/bias.spice
.include {root}/spice/ramp_bus.spice
.option reltol=1e-4 gmin=1e-14

* SUPPLIES AND BIASES
vdd vdd 0 {{vdd}}
vboost vboost 0 {{vdd + 0.8}}
xbias vdd 0 vbl vcl vbn vbp bias_bank
{bias_start}

* RAMPS
* Ramp 4 rests at the generator's held level through AZ1, falls over the pedestal to its level of
* the AZ2 instant and rests there until RST closes, then follows the generator's straight falls
* from the level that each leaves. Ramps 1 to 3 carry the dummies alone and rest at ramp 4's first
* level.
vramp4 ramp4_src 0 pwl({ramp})
rramp4 ramp4_src gen4 {resistance}
vrest rest 0 {rest:.6f}
rrest1 rest gen1 {resistance}
rrest2 rest gen2 {resistance}
rrest3 rest gen3 {resistance}
xbus gen1 gen2 gen3 gen4 ramp1 ramp2 ramp3 ramp4 0 ramp_bus

* COLUMN
xpixel vdd 0 fd pixrst tx vboost pixel_line qsig=0 ttx={ttx:.6e}
xcolumn vdd vdd 0 fd rs az1 az2 sel1 sel2 sel3 sel4 dum1 dum2 dum3 dum4 ramp1 ramp2 ramp3 ramp4 vbl vcl vbn vbp cmp eq column

* CONTROLS
{controls}

.control
save ramp4 cmp xcolumn.xcomparator.gr xcolumn.xcomparator.gc
tran 1n {end:.6e} 0 2n
write block.raw
.endc
.end
"""


def held_level(waves, edge):
    """Ramp 4 while RST holds it, just before AZ1 opens."""
    return waves.at("v(ramp4)", edge(AZ1_OPEN) - 1e-9)


def ramp_points(held, stored, falls, holds):
    """PWL of ramp 4: the held level through AZ1, a straight pedestal fall to the stored level, then
    each straight fall and the level before it."""
    points = [(0.0, held), (clock_edge(PEDESTAL[0]) + CONTROL_DELAY, held),
              (clock_edge(PEDESTAL[1]) + CONTROL_DELAY, stored), (clock_edge(RAMP_RESET) + CONTROL_DELAY, stored),
              (clock_edge(RAMP_RESET) + CONTROL_DELAY + RETURN_TIME, holds[0])]
    following = holds[1:] + holds[-1:]
    for cycle, fall, hold, after in zip(line_releases(), falls, holds, following):
        begin = clock_edge(cycle) + CONTROL_DELAY
        end = clock_edge(cycle + 28) + CONTROL_DELAY
        points += [(begin, hold),
                   (begin + CONTROL_EDGE, fall.start - fall.slope * (CONTROL_DELAY + CONTROL_EDGE) / CLOCK),
                   (end, fall.start - fall.slope * (end - clock_edge(cycle)) / CLOCK),
                   (end + RETURN_TIME, after)]
    for (t0, _), (t1, _) in zip(points, points[1:]):
        if not t1 > t0:
            raise BenchError("the replayed ramp does not move forward in time at %.3f ns" % (t1 * 1e9))
    return " ".join("%.9e %.9f" % point for point in points)


def block_deck(header, netlist, held, stored, falls, holds, bias):
    last = line_releases()[-1] + 28
    return BLOCK_DECK.format(header=header, netlist=netlist, root=ROOT, ramp=ramp_points(held, stored, falls, holds),
                             resistance=RAMP_SOURCE, rest=holds[0], ttx=(TRANSFER[1] - TRANSFER[0]) * CLOCK,
                             bias_start=bias_start(bias),
                             controls="\n".join(column_sources(last)), end=clock_edge(last + 1))


def balance_crossing(waves, instance, stored, release, stop):
    """Time at which a comparator's input difference falls back through its auto-zero level."""
    plus, minus = ("v(%s.%s)" % (instance, node) for node in channel_bench.COMPARATOR_INPUTS)
    times = waves.time
    first = max(int(times.searchsorted(release)), 1)
    last = int(times.searchsorted(stop))
    difference = waves[plus] - waves[minus] - stored
    for k in range(first, min(last + 1, len(times))):
        if difference[k - 1] > 0 >= difference[k]:
            share = difference[k - 1] / (difference[k - 1] - difference[k])
            return times[k - 1] + share * (times[k] - times[k - 1])
    raise BenchError("%s never came back to its auto-zero balance after %.1f ns" % (instance, release * 1e9))


def sample_figures(waves, instance, cmp, ramp, edge, vdd):
    """Crossing, trip level and delay of each of the twelve samples of a dark column on ramp 4.

    edge(cycle) is a clock edge's time in the run. The trip is the ramp at the instant that the
    preamp's input difference comes back to the level that auto-zero stored, and the delay runs
    from there to the CMP edge. The balance is sought through the whole fall, because the delay is
    under 0.1 clock at fast and CMP can lead the balance.
    """
    plus, minus = ("v(%s.%s)" % (instance, node) for node in channel_bench.COMPARATOR_INPUTS)
    az_end = edge(AZ2_OPEN) - 1e-9
    stored = waves.at(plus, az_end) - waves.at(minus, az_end)
    rows = []
    for cycle in line_releases():
        release = edge(cycle)
        found = waves.rises(cmp, vdd / 2, release, edge(cycle + 28))
        if not found:
            raise BenchError("%s did not cross in the sample released at clock %d" % (instance, cycle))
        balance = balance_crossing(waves, instance, stored, release, edge(cycle + 28))
        rows.append(dict(crossing=(found[0] - release) / CLOCK, trip=waves.at(ramp, balance),
                         edge_level=waves.at(ramp, found[0]), delay=(found[0] - balance) / CLOCK))
    return rows, waves.at(ramp, az_end)


def block_column(rows, block_stored, line_stored):
    """The model's column: trips relative to the level stored at auto-zero, carried onto the
    level that the conversion stored, and the mean delay."""
    if len(rows) != len(line_releases()):
        raise BenchError("the block gave %d samples, not %d" % (len(rows), len(line_releases())))
    resets, signals = rows[:4], rows[4:]
    reset = sum(r["trip"] for r in resets) / len(resets) - block_stored
    signal = sum(r["trip"] for r in signals) / len(signals) - block_stored
    return model.Column(reset_trip=line_stored + reset, signal_trip=line_stored + signal,
                        delay=sum(r["delay"] for r in rows) / len(rows))


def comparator_block(header, netlist, workdir, held, stored, falls, holds, bias, vdd):
    run_ngspice(block_deck(header, netlist, held, stored, falls, holds, bias), workdir, "block")
    waves = rawfile.read(workdir / "block.raw")
    return sample_figures(waves, "xcolumn", "v(cmp)", "v(ramp4)", clock_edge, vdd)


# TRANSISTOR CONVERSION

CONVERSION_DECK = ROOT / "benches/model_dark.sp"


def conversion_inputs(header, netlist, workdir, iref, bright, ports, bias):
    """Inputs of the one-column dark conversion: the column in the logic's first slot, the other
    nine slots idle."""
    model.number("IREF", iref, positive=True)
    model.number("bright charge", bright, positive=True)
    files = [header, netlist, ROOT / "build/lumped/column_x310.spice"]
    files += [ROOT / ("spice/%s.spice" % name) for name in ("column", "pixel", "bias", "ramp_bus", "vstart", "iref")]
    lines = [".include %s" % path for path in files]
    lines += ["", ".param iref=%.9e bright_charge=%.6e" % (iref, bright)]
    for line in channel_bench.BIAS_LINES:
        model.number("bias line %s" % line, bias.get(line), positive=True)
        lines.append(".param %s_start=%.6f" % (line, bias[line]))
    comparators = ["cmpd0"] + ["idle"] * (channel_bench.SLOTS - 1) + ["bank_cmpd"]
    lines += ["", "alogic [clk rst_n ms_en %s] [%s] channel_logic"
              % (" ".join(comparators), " ".join(channel_bench.output_nodes(ports))),
              '.model channel_logic d_cosim(simulation="%s/channel_cosim.so" delay=100p)' % workdir]
    return "\n".join(lines) + "\n"


def transistor_conversion(header, netlist, workdir, iref, bright, bias):
    """The logic's code word of the dark column and the run's waves."""
    outputs = ROOT / "build/cosim/channel_cosim.d/channel_cosim_obj_dir/outputs.h"
    ports = channel_bench.output_ports(outputs.read_text())
    (workdir / "inputs.spice").write_text(conversion_inputs(header, netlist, workdir, iref, bright, ports, bias))
    log = run_ngspice(CONVERSION_DECK.read_text(), workdir, "dark")
    raw = workdir / "channel.raw"
    if not raw.exists():
        raise BenchError("the dark conversion wrote no raw file")
    raw.replace(workdir / "dark.raw")
    return channel_bench.logic_words(log, 1)[0], rawfile.read(workdir / "dark.raw")


# RUN

def main():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        print("model bench: SIGNOFF_HEADER and SIGNOFF_NETLIST are needed", file=sys.stderr)
        return 1
    header = str(Path(header).resolve())
    netlist = str(Path(netlist).resolve())
    workdir = Path(os.environ.get("SIGNOFF_DIR", "build/model")).resolve()
    workdir.mkdir(parents=True, exist_ok=True)

    cosim = ROOT / "build/cosim/channel_cosim.so"
    needed = [cosim, NOISE_DECK, CONVERSION_DECK] + channel_bench.lumped_files()
    missing = [str(path) for path in needed if not path.exists()]
    if missing:
        print("model bench: %s missing (make build)" % ", ".join(missing), file=sys.stderr)
        return 1
    shutil.copy(cosim, workdir / "channel_cosim.so")
    vdd = channel_bench.vdd_value()

    try:
        check_inputs(header, netlist, CELLS, os.environ.get("SIGNOFF_PROCESS"))

        # TRANSISTOR CONVERSION
        # The generator, the bright lumped column and the dark column converting one line. Its ramp 4
        # gives the model its falls, and its logic the code that the model is compared with.
        table = channel_bench.gain_table(header, netlist, workdir)
        bright = channel_bench.charge_for((channel_bench.BRIGHT_TARGET - 7) * 1e-3, table)
        bias = channel_bench.bias_point(header, workdir)
        iref, trim_slope = trim(header, netlist, workdir, bright, bias)
        (code, ramp, overflow), waves = transistor_conversion(header, netlist, workdir, iref, bright, bias)
        stored, falls, holds, other_slopes = line_falls(waves, channel_bench.edge)
        rows, _ = sample_figures(waves, "xcolumn0", "v(cmp0)", "v(ramp4)", channel_bench.edge, vdd)

        # COLUMN AND NOISE
        held = held_level(waves, channel_bench.edge)
        block_rows, block_stored = comparator_block(header, netlist, workdir, held, stored, falls, holds, bias, vdd)
        column = block_column(block_rows, block_stored, stored)
        reset_falls, signal_falls = falls[:4], falls[4:]
        crossings = model.crossings(column, reset_falls, signal_falls)
        c0 = sum(crossings) / len(crossings)
        spectrum, residual, pair, tabulated_ratio = measured_spectrum(header, netlist, workdir, c0)
        dark, single = model.noise_figures(spectrum, c0)
        ratios = {n: model.sample_ratio(spectrum, c0, n) for n in model.SIGNAL_SAMPLES}
        predicted, predicted_overflow = model.code(column, reset_falls, signal_falls)
    except (BenchError, TrimError, model.ModelError, noise.NoiseError, rawfile.RawError, ValueError) as error:
        print("model bench failed: %s" % error, file=sys.stderr)
        print_cpu()
        return 1

    if ramp != 4 or overflow or predicted_overflow:
        print("model bench: the dark column ended on ramp %d with OVF %d (model OVF %d)"
              % (ramp, overflow, predicted_overflow), file=sys.stderr)
        print_cpu()
        return 1

    # NOISE
    print("white_density_nv = %.2f" % (1e9 * math.sqrt(spectrum.white)))
    print("flicker_density_1khz_nv = %.2f" % (1e9 * math.sqrt(spectrum.flicker_density(1e3))))
    print("flicker_exponent = %.4f" % spectrum.exponent)
    print("flicker_fit_rms_pct = %.2f" % (100 * residual))
    print("white_bandwidth_mhz = %.3f" % (spectrum.bandwidth * 1e-6))
    print("cds_noise_uv = %.2f" % (single * 1e6))
    print("cds_noise_spectrum_uv = %.2f" % (1e6 * math.sqrt(pair["white"] + pair["flicker"])))
    print("dark_noise_uv = %.2f" % (dark * 1e6))
    print("flicker_over_white_pair = %.4f" % model.flicker_share(spectrum, c0))
    for n in model.SIGNAL_SAMPLES:
        print("dark_noise_ratio_n%d = %.4f" % (n, ratios[n]))
        print("white_noise_ratio_n%d = %.4f" % (n, model.white_ratio(n)))
    print("dark_noise_ratio_spectrum = %.4f" % tabulated_ratio)
    print("dark_noise_ratio = %.4f" % (dark / single))

    # RAMPS
    print("iref_ua = %.4f" % (iref * 1e6))
    print("trim_guess_slope_mv_per_clk = %.5f" % (trim_slope * 1e3))
    for ramp_number, slope in zip((1, 2, 3), other_slopes):
        print("ramp%d_first_slope_mv_per_clk = %.5f" % (ramp_number, slope * 1e3))
    print("stored_ramp_mv = %.4f" % (stored * 1e3))
    for n, fall in enumerate(reset_falls):
        print("reset_fall_%d_start_mv = %.4f" % (n, fall.start * 1e3))
        print("reset_fall_%d_slope_mv_per_clk = %.5f" % (n, fall.slope * 1e3))
    for n, fall in enumerate(signal_falls):
        print("signal_fall_%d_start_mv = %.4f" % (n, fall.start * 1e3))
        print("signal_fall_%d_slope_mv_per_clk = %.5f" % (n, fall.slope * 1e3))

    # COLUMN
    print("reset_trip_depth_mv = %.4f" % (1e3 * (stored - column.reset_trip)))
    print("signal_trip_depth_mv = %.4f" % (1e3 * (stored - column.signal_trip)))
    print("edge_depth_mv = %.4f" % (1e3 * (block_stored - sum(r["edge_level"] for r in block_rows) / len(block_rows))))
    print("offset_mv = %.4f" % (1e3 * column.offset))
    print("delay_clocks = %.4f" % column.delay)
    print("delay_spread_clocks = %.4f" % (max(r["delay"] for r in block_rows) - min(r["delay"] for r in block_rows)))
    print("c0_model = %.4f" % c0)

    # CODE
    for n, (row, crossing) in enumerate(zip(rows, crossings)):
        print("crossing_%d = %.4f" % (n, row["crossing"]))
        print("model_crossing_%d = %.4f" % (n, crossing))
    print("crossing_error_clocks = %.4f" % max(abs(r["crossing"] - c) for r, c in zip(rows, crossings)))
    print("transistor_trip_depth_mv = %.4f" % (1e3 * (stored - sum(r["trip"] for r in rows[:4]) / 4)))
    print("transistor_delay_clocks = %.4f" % (sum(r["delay"] for r in rows) / len(rows)))
    print("transistor_dark_code = %d" % code)
    print("model_dark_code = %d" % predicted)
    print("dark_code_error_lsb = %.4f" % (abs(predicted - code) / predict.LSB_COUNTS))
    print_cpu()
    return 0


def print_cpu():
    for name, seconds in CPU_SECONDS.items():
        print("cpu_%s_s = %.1f" % (name, seconds))
    print("cpu_total_min = %.2f" % (sum(CPU_SECONDS.values()) / 60))


if __name__ == "__main__":
    sys.exit(main())
