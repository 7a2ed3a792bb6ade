import argparse
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

CLOCK = 10e-9
LEVEL_HIGH = 0.990
LEVEL_LOW = 0.965
TARGET = 1.000                  # mV per clock
TOLERANCE = 1e-3
MAX_RUNS = 6
ROOT = Path(__file__).resolve().parent.parent

# Written only where the work folder has no start-up file of its own. The kit's
# models need ngbehavior=hsa.
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

DECK = """Ramp slope trim at IREF = {iref_ua:.6f} uA

.include {header}
.include {netlist}
.include {root}/spice/vstart.spice
.include {root}/spice/iref.spice
.include {root}/spice/ramp_bus.spice
.include {root}/spice/ramp_load.spice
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
* The four ramps are released together, as in every line.
vrst rst_in 0 pwl(0 {{vdd}} {release_a} {{vdd}} {release_b} 0)
vrun run_in 0 pwl(0 0 {release_a} 0 {release_b} {{vdd}})
rrst rst_in rst_src 100
rrun run_in run_src 100
xbuf_rst1 rst_src 0 0 vdd vdd rst1 sky130_fd_sc_hd__buf_4
xbuf_rst2 rst_src 0 0 vdd vdd rst2 sky130_fd_sc_hd__buf_4
xbuf_rst3 rst_src 0 0 vdd vdd rst3 sky130_fd_sc_hd__buf_4
xbuf_rst4 rst_src 0 0 vdd vdd rst4 sky130_fd_sc_hd__buf_4
xbuf_run1 run_src 0 0 vdd vdd run1 sky130_fd_sc_hd__buf_4
xbuf_run2 run_src 0 0 vdd vdd run2 sky130_fd_sc_hd__buf_4
xbuf_run3 run_src 0 0 vdd vdd run3 sky130_fd_sc_hd__buf_4
xbuf_run4 run_src 0 0 vdd vdd run4 sky130_fd_sc_hd__buf_4

.control
save far1 far2 far3 far4
tran 0.5n {end}
meas tran cross_high1 when v(far1)={high} fall=1 td={release}
meas tran cross_low1 when v(far1)={low} fall=1 td={release}
meas tran cross_high2 when v(far2)={high} fall=1 td={release}
meas tran cross_low2 when v(far2)={low} fall=1 td={release}
meas tran cross_high3 when v(far3)={high} fall=1 td={release}
meas tran cross_low3 when v(far3)={low} fall=1 td={release}
meas tran cross_high4 when v(far4)={high} fall=1 td={release}
meas tran cross_low4 when v(far4)={low} fall=1 td={release}
.endc
.end
"""


class TrimError(RuntimeError):
    pass


CPU_SECONDS = {}    # CPU time of each ngspice run, by run name


def parse_measures(log, names):
    """Last value printed under each name; a missing, garbled or non-finite one fails."""
    values = {}
    for name in names:
        found = re.findall(r"^\s*%s\s*=\s*(\S+)" % re.escape(name), log, re.MULTILINE)
        if not found:
            raise TrimError("measure %s missing from the log" % name)
        try:
            value = float(found[-1])
        except ValueError:
            raise TrimError("measure %s is not a number: %r" % (name, found[-1]))
        if not math.isfinite(value):
            raise TrimError("measure %s is not finite: %r" % (name, found[-1]))
        values[name] = value
    return values


def slope_mv_per_clock(cross_high, cross_low, high=LEVEL_HIGH, low=LEVEL_LOW, clock=CLOCK):
    if not cross_low > cross_high:
        raise TrimError("ramp crossed %g V at %g s, not after %g V at %g s" % (low, cross_low, high, cross_high))
    return 1000 * (high - low) / ((cross_low - cross_high) / clock)


def secant_search(slope_of, guess, target=TARGET, tolerance=TOLERANCE, max_runs=MAX_RUNS):
    # The first step assumes slope proportional to IREF, which it nearly is.
    currents = [guess]
    slopes = [slope_of(guess)]
    while abs(slopes[-1] / target - 1) > tolerance:
        if len(currents) == max_runs:
            raise TrimError("no slope within %g of %g after %d runs: %s"
                            % (tolerance, target, max_runs, list(zip(currents, slopes))))
        if len(currents) == 1:
            current = currents[-1] * target / slopes[-1]
        else:
            gain = (slopes[-1] - slopes[-2]) / (currents[-1] - currents[-2])
            if not gain > 0:
                raise TrimError("slope does not rise with IREF: %s" % list(zip(currents, slopes)))
            current = currents[-1] + (target - slopes[-1]) / gain
        if not current > 0:
            raise TrimError("search left the positive currents: %g" % current)
        currents.append(current)
        slopes.append(slope_of(current))
    return currents[-1]


def run_ngspice(deck, workdir, name):
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    spiceinit = workdir / ".spiceinit"
    if not spiceinit.exists():
        spiceinit.write_text(SPICEINIT)
    path = workdir / (name + ".sp")
    path.write_text(deck)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=workdir, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    CPU_SECONDS[name] = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    log = result.stdout + result.stderr
    (workdir / (name + ".log")).write_text(log)
    if result.returncode != 0:
        raise TrimError("ngspice exited with %d on %s" % (result.returncode, path))
    if re.search(r"^\s*Error", log, re.MULTILINE | re.IGNORECASE):
        raise TrimError("ngspice reported an error in %s" % path)
    return log


LUMPED_LOAD = "xload far1 far2 far3 far4 0 ramp_load"


def trim_iref(header, netlist, workdir, iref_guess=2.85e-6, load=LUMPED_LOAD, includes=(), release=100e-9):
    """IREF that sets ramp 1 to the target slope, and the four slopes in mV per clock there."""
    runs = []

    def slope_of(current):
        deck = DECK.format(header=Path(header).resolve(), netlist=Path(netlist).resolve(), root=ROOT, load=load,
                           includes="\n".join(".include %s" % path for path in includes),
                           iref=current, iref_ua=current * 1e6, high=LEVEL_HIGH, low=LEVEL_LOW,
                           release="%.6e" % release, release_a="%.6e" % (release - 50e-12),
                           release_b="%.6e" % (release + 50e-12), end="%.6e" % (release + 600e-9))
        log = run_ngspice(deck, workdir, "trim%d" % (len(runs) + 1))
        names = ["cross_%s%d" % (level, ramp) for ramp in (1, 2, 3, 4) for level in ("high", "low")]
        values = parse_measures(log, names)
        slopes = [slope_mv_per_clock(values["cross_high%d" % ramp], values["cross_low%d" % ramp]) for ramp in (1, 2, 3, 4)]
        runs.append((current, slopes))
        return slopes[0]

    current = secant_search(slope_of, iref_guess)
    return current, runs[-1][1]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Trim IREF for a 1 mV per clock ramp slope.")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR", "build/trim"))
    parser.add_argument("--guess", type=float, default=2.85e-6, help="first IREF in A")
    args = parser.parse_args(argv)
    if not args.header or not args.netlist:
        parser.error("header and netlist are needed (or SIGNOFF_HEADER and SIGNOFF_NETLIST)")

    try:
        current, _ = trim_iref(args.header, args.netlist, args.workdir, args.guess)
    except TrimError as error:
        print("trim failed: %s" % error, file=sys.stderr)
        return 1
    print("iref_ua = %.6f" % (current * 1e6))
    return 0


if __name__ == "__main__":
    sys.exit(main())
