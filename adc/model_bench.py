import math
import os
import shutil
import sys
from pathlib import Path

from adc import channel_bench, model, noise, predict, rawfile
from adc.trim import CPU_SECONDS, ROOT, TrimError, run_ngspice, trim_iref

CLOCK = model.CLOCK
AZ_OPEN = 40
RESET_CONVERSION_END = 178
FALL_EARLY = 2                  # clocks after a release, past the reset switch's kick
FALL_LATE = 27                  # last clock of ramp 4's fall but one
NOISE_DECK = ROOT / "benches/noise.sp"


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


# NOISE SPECTRUM

def noise_deck(header, netlist):
    """The noise bench's own circuit, with the corner's models and cells."""
    lines = NOISE_DECK.read_text().replace("$ROOT", str(ROOT)).splitlines()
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

GENERATOR_DECK = """Ramp generator through one line on the channel's load

.include {header}
.include {netlist}
.include {root}/spice/vstart.spice
.include {root}/spice/iref.spice
.include {root}/spice/ramp_bus.spice
{includes}
.option reltol=1e-5 gmin=1e-15

* SUPPLIES AND REFERENCES
vdd vdd 0 {{vdd}}
xvstart vstart1 vstart2 vstart3 vstart4 0 vstart_ref
xiref vdd iref 0 iref_src current={iref:.9e}

* GENERATOR, BUS AND COLUMN LOADS
xgen vdd 0 iref vstart1 vstart2 vstart3 vstart4 rst1 rst2 rst3 rst4 run1 run2 run3 run4 gen1 gen2 gen3 gen4 ramp_generator
xbus gen1 gen2 gen3 gen4 far1 far2 far3 far4 0 ramp_bus
{load}

* CONTROLS
* Clock {first} of the line falls at {start_ns:.1f} ns, once the load's columns have settled.
{controls}

.control
save far1 far2 far3 far4
tran 0.5n {end:.6e}
write generator.raw
.endc
.end
"""


def falling(cycle, ramp):
    """Whether a ramp falls in a clock of the line, as the sequencer drives it."""
    if channel_bench.RESET_CONVERSION <= cycle < RESET_CONVERSION_END:
        return (cycle - channel_bench.RESET_CONVERSION) % 32 < 28
    if cycle >= channel_bench.SIGNAL:
        duration = predict.DURATION[ramp]
        return (cycle - channel_bench.SIGNAL) % duration < duration - predict.RESET_CLOCKS
    return False


def line_time(cycle, start):
    return start + (cycle - model.RESET_RELEASES[0]) * CLOCK


def control_lines(start, last):
    """RST and RUN of each ramp from clock 46 to the end of the line, through the kit's buffers."""
    lines = []
    for ramp in (1, 2, 3, 4):
        run = [(0.0, 0)]
        state = 0
        for cycle in range(46, last + 1):
            now = 1 if falling(cycle, ramp) else 0
            if now != state:
                when = line_time(cycle, start)
                run += [(when - 50e-12, state), (when + 50e-12, now)]
                state = now
        for name, invert in (("run", False), ("rst", True)):
            points = " ".join("%.6e %s" % (t, "{vdd}" if (level ^ invert) else "0") for t, level in run)
            lines += ["v%s%d %s%d_in 0 pwl(%s)" % (name, ramp, name, ramp, points),
                      "r%s%d %s%d_in %s%d_src 100" % (name, ramp, name, ramp, name, ramp),
                      "xbuf_%s%d %s%d_src 0 0 vdd vdd %s%d sky130_fd_sc_hd__buf_4" % (name, ramp, name, ramp, name, ramp)]
    return "\n".join(lines)


def generator_falls(header, netlist, workdir, iref, bright):
    """Start and slope of ramp 4's twelve falls of a line, generator and lumped columns alone."""
    start = channel_bench.TRIM_RELEASE
    last = channel_bench.LINE
    deck = GENERATOR_DECK.format(
        header=header, netlist=netlist, root=ROOT, iref=iref, load=channel_bench.trim_load(bright),
        includes="\n".join(".include %s" % path for path in channel_bench.trim_files()),
        controls=control_lines(start, last), first=model.RESET_RELEASES[0], start_ns=start * 1e9,
        end=line_time(last + 1, start))
    run_ngspice(deck, workdir, "generator")
    waves = rawfile.read(workdir / "generator.raw")
    releases = list(model.RESET_RELEASES) + [channel_bench.SIGNAL + 32 * k for k in range(8)]
    falls = [straight_fall(waves, "v(far4)", line_time(cycle, start)) for cycle in releases]
    return falls[:4], falls[4:]


def straight_fall(waves, node, release):
    """A fall as the straight line through two of its points, carried back to the release edge."""
    early = waves.at(node, release + FALL_EARLY * CLOCK)
    late = waves.at(node, release + FALL_LATE * CLOCK)
    slope = (early - late) / (FALL_LATE - FALL_EARLY)
    if not slope > 0:
        raise BenchError("ramp %s does not fall after %.1f ns" % (node, release * 1e9))
    return model.Fall(early + FALL_EARLY * slope, slope)


# TRANSISTOR CONVERSION

def balance_crossing(waves, instance, stored, release, stop):
    """Time at which a comparator's input difference falls back through its auto-zero level."""
    plus, minus = ("v(%s.%s)" % (instance, node) for node in channel_bench.COMPARATOR_INPUTS)
    times = waves.time
    first = max(int(times.searchsorted(release)), 1)
    last = int(times.searchsorted(stop))
    difference = waves[plus] - waves[minus] - stored
    for k in range(first, last + 1):
        if difference[k - 1] > 0 >= difference[k]:
            share = difference[k - 1] / (difference[k - 1] - difference[k])
            return times[k - 1] + share * (times[k] - times[k - 1])
    raise BenchError("%s never came back to its auto-zero balance after %.1f ns" % (instance, release * 1e9))


def column_figures(waves, vdd):
    """Crossings, trip levels and delays of the one converting column.

    The trip of each sample is the ramp at the instant that the preamp's input difference comes back
    to the level that auto-zero stored, and its delay runs from there to the CMP edge.
    """
    instance, cmp = "xcolumn0", "v(cmp0)"
    plus, minus = ("v(%s.%s)" % (instance, node) for node in channel_bench.COMPARATOR_INPUTS)
    az_end = channel_bench.edge(AZ_OPEN) - 1e-9
    stored = waves.at(plus, az_end) - waves.at(minus, az_end)
    releases = list(channel_bench.RESET_RELEASES) + channel_bench.releases(4)
    rows = []
    for cycle in releases:
        crossing = channel_bench.first_rise(waves, cmp, cycle, 28, vdd / 2)
        if crossing is None:
            raise BenchError("the column did not cross in the sample released at clock %d" % cycle)
        release = channel_bench.edge(cycle)
        balance = balance_crossing(waves, instance, stored, release, release + crossing * CLOCK)
        rows.append(dict(crossing=crossing, trip=waves.at("v(ramp4)", balance),
                         delay=crossing - (balance - release) / CLOCK))
    return rows


def measured_column(rows):
    resets, signals = rows[:4], rows[4:]
    return model.Column(reset_trip=sum(r["trip"] for r in resets) / len(resets),
                        signal_trip=sum(r["trip"] for r in signals) / len(signals),
                        delay=sum(r["delay"] for r in rows) / len(rows))


def transistor_conversion(header, netlist, workdir, iref, bright, bias, vdd):
    outputs = ROOT / "build/cosim/channel_cosim.d/channel_cosim_obj_dir/outputs.h"
    ports = channel_bench.output_ports(outputs.read_text())
    log, waves = channel_bench.run_channel(header, netlist, workdir, iref, [(0.0, 0.0)], bright, ports,
                                           channel_bench.LINE + 1, bias, "dark")
    word = channel_bench.logic_words(log, 1)[0]
    return word, column_figures(waves, vdd)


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

    cells = ("ramp_generator", "comparator", "pixel_follower", "ramp_selector",
             "sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__buf_4")
    cosim = ROOT / "build/cosim/channel_cosim.so"
    needed = [cosim, NOISE_DECK] + channel_bench.lumped_files()
    missing = [str(path) for path in needed if not path.exists()]
    if missing:
        print("model bench: %s missing (make build)" % ", ".join(missing), file=sys.stderr)
        return 1
    shutil.copy(cosim, workdir / "channel_cosim.so")
    vdd = channel_bench.vdd_value()

    try:
        check_inputs(header, netlist, cells, os.environ.get("SIGNOFF_PROCESS"))
        table = channel_bench.gain_table(header, netlist, workdir)
        bright = channel_bench.charge_for((channel_bench.BRIGHT_TARGET - 7) * 1e-3, table)
        iref, slopes = trim_iref(header, netlist, workdir, load=channel_bench.trim_load(bright),
                                 includes=channel_bench.trim_files(), release=channel_bench.TRIM_RELEASE)
        bias = channel_bench.bias_point(header, workdir)
        reset_falls, signal_falls = generator_falls(header, netlist, workdir, iref, bright)

        (code, ramp, overflow), rows = transistor_conversion(header, netlist, workdir, iref, bright, bias, vdd)
        column = measured_column(rows)
        predicted, predicted_overflow = model.code(column, reset_falls, signal_falls)
        crossings = model.crossings(column, reset_falls, signal_falls)
        c0 = sum(crossings) / len(crossings)
        spectrum, residual, pair, tabulated_ratio = measured_spectrum(header, netlist, workdir, c0)
        dark, single = model.noise_figures(spectrum, c0)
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
    print("dark_noise_ratio_spectrum = %.4f" % tabulated_ratio)
    print("dark_noise_ratio = %.4f" % (dark / single))

    # RAMPS
    print("iref_ua = %.4f" % (iref * 1e6))
    for n, fall in enumerate(reset_falls):
        print("reset_fall_%d_start_mv = %.4f" % (n, fall.start * 1e3))
        print("reset_fall_%d_slope_mv_per_clk = %.5f" % (n, fall.slope * 1e3))
    for n, fall in enumerate(signal_falls):
        print("signal_fall_%d_start_mv = %.4f" % (n, fall.start * 1e3))
        print("signal_fall_%d_slope_mv_per_clk = %.5f" % (n, fall.slope * 1e3))

    # COLUMN
    print("reset_trip_depth_mv = %.4f" % (1e3 * (reset_falls[0].start - column.reset_trip)))
    print("offset_mv = %.4f" % (1e3 * column.offset))
    print("delay_clocks = %.4f" % column.delay)
    print("delay_spread_clocks = %.4f" % (max(r["delay"] for r in rows) - min(r["delay"] for r in rows)))
    for n, (row, crossing) in enumerate(zip(rows, crossings)):
        print("crossing_%d = %.4f" % (n, row["crossing"]))
        print("model_crossing_%d = %.4f" % (n, crossing))
    print("crossing_error_clocks = %.4f" % max(abs(r["crossing"] - c) for r, c in zip(rows, crossings)))

    # CODE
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
