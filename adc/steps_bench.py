import os
import sys
from pathlib import Path

from adc import model, predict, rawfile
from adc.model_bench import BenchError, check_inputs, falling, print_cpu
from adc.trim import ROOT, TrimError, run_ngspice

CLOCK = model.CLOCK
SIGNAL = model.SIGNAL
RELEASE = 200e-9                # clock 228 of the line in the run
IREF_GUESS = 3.4e-6
MAX_STEP = "5n"                 # the falls are straight, so a longer step changes no figure
FALL_EARLY = 2

DECK = """Ramp falls of one signal phase for the boundary steps

.include {header}
.include {netlist}
.include {root}/spice/vstart.spice
.include {root}/spice/iref.spice
.include {root}/spice/ramp_bus.spice
.include {root}/spice/ramp_load.spice

.param iref={iref:.6e}
.option reltol=1e-5

* SUPPLIES AND REFERENCES
vdd vdd 0 {{vdd}}
xvstart vstart1 vstart2 vstart3 vstart4 0 vstart_ref
xiref vdd iref 0 iref_src current={{iref}}

* GENERATOR, BUS AND COLUMN LOADS
xgen vdd 0 iref vstart1 vstart2 vstart3 vstart4 rst1 rst2 rst3 rst4 run1 run2 run3 run4 gen1 gen2 gen3 gen4 ramp_generator
xbus gen1 gen2 gen3 gen4 far1 far2 far3 far4 0 ramp_bus
xload far1 far2 far3 far4 0 ramp_load

* CONTROLS
{controls}

.control
save far1 far2 far3 far4

* TRIM
* One proportional step on ramp 1's first fall. The steps are ratios of slopes and differences of
* starts, so the 0.3% that the source's 10 MOhm leaves does not matter.
tran 0.5n {trim_end:.6e} 0 {max_step}
meas tran trim_a when v(far1)=0.99 fall=1
meas tran trim_b when v(far1)=0.965 fall=1
let slope_first = 25 / ((trim_b - trim_a) / 10n)
let iref_trimmed = {iref:.6e} / slope_first
let iref_ua = iref_trimmed * 1e6
echo "iref_ua = $&iref_ua"
alterparam iref = $&iref_trimmed
reset

* SIGNAL PHASE
tran 0.5n {end:.6e} 0 {max_step}
write steps.raw
.endc
.end
"""


def phase_time(cycle):
    return RELEASE + (cycle - SIGNAL) * CLOCK


def control_lines(last):
    lines = []
    for ramp in (1, 2, 3, 4):
        points = [(0.0, 0)]
        state = 0
        for cycle in range(SIGNAL - 1, last + 1):
            now = 1 if falling(cycle, ramp) else 0
            if now != state:
                when = phase_time(cycle)
                points += [(when - 50e-12, state), (when + 50e-12, now)]
                state = now
        for name, invert in (("run", False), ("rst", True)):
            text = " ".join("%.6e %s" % (t, "{vdd}" if (level ^ invert) else "0") for t, level in points)
            lines += ["v%s%d %s%d_in 0 pwl(%s)" % (name, ramp, name, ramp, text),
                      "r%s%d %s%d_in %s%d_src 100" % (name, ramp, name, ramp, name, ramp),
                      "xbuf_%s%d %s%d_src 0 0 vdd vdd %s%d sky130_fd_sc_hd__buf_4" % (name, ramp, name, ramp, name, ramp)]
    return "\n".join(lines)


def fall_between(waves, ramp, release, late):
    """A fall as the straight line through clocks 2 and late after its release."""
    node = "v(far%d)" % ramp
    early = waves.at(node, release + FALL_EARLY * CLOCK)
    end = waves.at(node, release + late * CLOCK)
    slope = (early - end) / (late - FALL_EARLY)
    if not slope > 0:
        raise BenchError("ramp %d does not fall after %.1f ns" % (ramp, release * 1e9))
    return model.Fall(early + FALL_EARLY * slope, slope)


def boundary_falls(waves, boundary):
    """Falls of the two ramps that meet at a boundary, each taken over the clocks that its samples use."""
    falls = {}
    for ramp in model.BOUNDARIES[boundary]:
        duration = predict.DURATION[ramp]
        late = boundary + FALL_EARLY
        if late > duration - predict.RESET_CLOCKS - 1:
            raise BenchError("ramp %d has no clock %d in its fall" % (ramp, late))
        falls[ramp] = [fall_between(waves, ramp, phase_time(SIGNAL + k * duration), late)
                       for k in range(256 // duration)]
    return falls


def main():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        print("steps bench: SIGNOFF_HEADER and SIGNOFF_NETLIST are needed", file=sys.stderr)
        return 1
    workdir = Path(os.environ.get("SIGNOFF_DIR", "build/steps")).resolve()
    workdir.mkdir(parents=True, exist_ok=True)

    last = SIGNAL + 255
    deck = DECK.format(header=Path(header).resolve(), netlist=Path(netlist).resolve(), root=ROOT,
                       iref=IREF_GUESS, controls=control_lines(last),
                       trim_end=RELEASE + 50 * CLOCK, end=phase_time(last + 1), max_step=MAX_STEP)
    try:
        check_inputs(header, netlist, ("ramp_generator", "sky130_fd_sc_hd__buf_4"), os.environ.get("SIGNOFF_PROCESS"))
        run_ngspice(deck, workdir, "steps")
        waves = rawfile.read(workdir / "steps.raw")
        steps = {}
        for boundary in sorted(model.BOUNDARIES):
            falls = boundary_falls(waves, boundary)
            steps[boundary] = (model.boundary_step(falls, boundary), falls)
    except (BenchError, TrimError, model.ModelError, rawfile.RawError) as error:
        print("steps bench failed: %s" % error, file=sys.stderr)
        print_cpu()
        return 1

    for boundary, (step, falls) in steps.items():
        below, above = model.BOUNDARIES[boundary]
        for ramp in (below, above):
            first = falls[ramp][0]
            print("ramp%d_start_at_%d_mv = %.4f" % (ramp, boundary, first.start * 1e3))
            print("ramp%d_slope_at_%d_mv_per_clk = %.5f" % (ramp, boundary, first.slope * 1e3))
        print("step_%d_lsb = %.4f" % (boundary, step))
    print_cpu()
    return 0


if __name__ == "__main__":
    sys.exit(main())
