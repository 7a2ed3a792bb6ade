"""Channel bench: trims IREF, then ten columns, the generator and the logic convert one line."""
import math
import os
import re
import shutil
import sys
from pathlib import Path

from adc import predict
from adc.trim import ROOT, TrimError, parse_measures as measures, run_ngspice, trim_iref

CLOCK = 10e-9
FIRST_EDGE = 1.02e-6          # first clock edge after reset, cycle 0 of the line
LINE = 484
RESET_CONVERSION = 50
SIGNAL = 228
TARGETS = [12, 22, 26, 36, 46, 50, 72, 94, 98, 168]    # crossings in clocks from the ramp's release
C0_GUESS = 7.0                # pedestal, release step and comparator delay, clocks
FD_PROBE = 1e-15              # transfer charge of the follower-gain run, about 140 mV at FD
END = FIRST_EDGE + (LINE + 1) * CLOCK


def edge(cycle):
    return FIRST_EDGE + cycle * CLOCK


def releases(ramp):
    """Release cycles of a ramp's falls in the signal phase."""
    duration = predict.DURATION[ramp]
    return [SIGNAL + k * duration for k in range(256 // duration)]


RESET_RELEASES = [RESET_CONVERSION + 32 * k for k in range(predict.RESET_SAMPLES)]


# TRIM LOAD
# The channel's own ramp load: the lumped bank on ramp 4 with its other dummies connected, and a kit
# MIM a ramp for the ten test columns.
CHANNEL_LOAD = "\n".join(
    ["vbank_on bank_on 0 {vdd}", "vbank_off bank_off 0 0",
     "xbank vdd 0 far1 far2 far3 far4 bank_off bank_off bank_off bank_on bank_on bank_on bank_on bank_off"
     " column_bank"]
    + ["xcolumns%d far%d 0 sky130_fd_pr__cap_mim_m3_1 W=12 L=12 MF=1 m=1" % (k, k) for k in range(1, 5)])


# FOLLOWER GAIN

GAIN_DECK = """Follower gain from transferred charge

.include {header}
.include {netlist}
.include {root}/spice/pixel.spice
.include {root}/spice/bias.spice

vdd vdd 0 {{vdd}}
vboost vboost 0 {{vdd + 0.8}}
vpixrst pixrst 0 pwl(0 {{vdd}} 100n {{vdd}} 100.1n 0)
vtx tx 0 pwl(0 0 300n 0 300.1n {{vdd}} 500n {{vdd}} 500.1n 0)
vrs rs 0 {{vdd}}
xbias vdd 0 vbn vbp bias_gen
xpixel vdd 0 fd pixrst tx vboost pixel qsig={charge} ttx=200n
xfollower vdd 0 fd rs vbn col pixel_follower
ccol col 0 1.5p

.control
save col fd
tran 1n 800n
meas tran col_reset find v(col) at=280n
meas tran col_signal find v(col) at=780n
.endc
.end
"""


def follower_gain(header, netlist, workdir):
    """Column-line drop per coulomb transferred to FD."""
    deck = GAIN_DECK.format(header=header, netlist=netlist, root=ROOT, charge=FD_PROBE)
    values = measures(run_ngspice(deck, workdir, "gain"), ["col_reset", "col_signal"])
    drop = values["col_reset"] - values["col_signal"]
    if drop <= 0:
        raise TrimError("the column line did not fall with the transferred charge")
    return drop / FD_PROBE


# CHANNEL DECK

def channel_deck(header, netlist, workdir, iref, charges, ms_en, ports):
    lines = ["Channel, ten columns converting one line", ""]
    lines += [".include %s" % header, ".include %s" % netlist]
    for name in ("column", "pixel", "bias", "column_bank", "ramp_bus", "vstart", "iref"):
        lines.append(".include %s/spice/%s.spice" % (ROOT, name))

    lines += ["", "* SUPPLIES",
              "vdd vdd 0 {vdd}", "vdda vdda 0 {vdd}", "vddd vddd 0 {vdd}", "vboost vboost 0 {vdd + 0.8}",
              "xbias vdda 0 vbn vbp bias_bank"]

    lines += ["", "* CLOCK, RESET AND MODE",
              "vclk clk_source 0 pulse(0 {vdd} %.6e 100p 100p 4.9n 10n)" % (FIRST_EDGE - 6 * CLOCK),
              "rclk clk_source clk_pin 50",
              "cclk clk_pin 0 20f",
              "* The reset falls at 1 ns and holds for 1 us with the clock stopped, so the shared biases settle",
              "* cheaply in the logic's reset state before the line.",
              "vrst_n rst_n_pin 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 1.015u 0 1.0151u {vdd})",
              "vms_en ms_en_pin 0 %s" % ("{vdd}" if ms_en else "0"),
              "ainputs [clk_pin rst_n_pin ms_en_pin] [clk rst_n ms_en] to_logic",
              ".model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)",
              ".model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)"]

    lines += ["", "* LOGIC",
              "alogic [clk rst_n ms_en %s] [%s] channel_logic" % (
                  " ".join("cmpd%d" % i for i in range(len(charges))), " ".join(output_nodes(ports))),
              '.model channel_logic d_cosim(simulation="%s/channel_cosim.so" delay=100p)' % workdir,
              "acontrols [rst1 rst2 rst3 rst4 run1 run2 run3 run4 az pixrst tx rs"
              " bsel1 bsel2 bsel3 bsel4 bdum1 bdum2 bdum3 bdum4]"
              " [rst1_a rst2_a rst3_a rst4_a run1_a run2_a run3_a run4_a az_a pixrst_a tx_a rs_a"
              " bsel1_a bsel2_a bsel3_a bsel4_a bdum1_a bdum2_a bdum3_a bdum4_a] to_analog"]

    lines += ["", "* GENERATOR AND BUS"]
    for signal in ("rst1", "rst2", "rst3", "rst4", "run1", "run2", "run3", "run4"):
        lines.append("xbuf_%s %s_a 0 0 vdd vdd %s_g sky130_fd_sc_hd__buf_4" % (signal, signal, signal))
    lines += ["xiref vdd iref 0 iref_src current=%.9e" % iref,
              "xvstart vstart1 vstart2 vstart3 vstart4 0 vstart_ref",
              "xgenerator vdd 0 iref vstart1 vstart2 vstart3 vstart4 rst1_g rst2_g rst3_g rst4_g"
              " run1_g run2_g run3_g run4_g gen1 gen2 gen3 gen4 ramp_generator",
              "xbus gen1 gen2 gen3 gen4 ramp1 ramp2 ramp3 ramp4 0 ramp_bus"]

    lines += ["", "* LUMPED COLUMNS",
              "xbank vdd 0 ramp1 ramp2 ramp3 ramp4 bsel1_a bsel2_a bsel3_a bsel4_a"
              " bdum1_a bdum2_a bdum3_a bdum4_a column_bank"]

    lines += ["", "* TEN COLUMNS"]
    for i, charge in enumerate(charges):
        lines += [
            "xpixel%d vdd 0 fd%d pixrst_a tx_a vboost pixel qsig=%.6e ttx=200n" % (i, i, charge),
            "xcolumn%d vdda vddd 0 fd%d rs_a az_a sel1_%d_a sel2_%d_a sel3_%d_a sel4_%d_a"
            " dum1_%d_a dum2_%d_a dum3_%d_a dum4_%d_a ramp1 ramp2 ramp3 ramp4 vbn vbp cmp%d eq%d_a column"
            % ((i, i) + (i,) * 8 + (i, i)),
            "acmp%d [cmp%d] [cmpd%d] to_logic" % (i, i, i),
            "aselect%d [sel1_%d sel2_%d sel3_%d sel4_%d dum1_%d dum2_%d dum3_%d dum4_%d eq%d]"
            " [sel1_%d_a sel2_%d_a sel3_%d_a sel4_%d_a dum1_%d_a dum2_%d_a dum3_%d_a dum4_%d_a eq%d_a] to_analog"
            % ((i,) * 19),
        ]

    lines += ["", ".control", "save " + " ".join(
        ["v(ramp%d)" % k for k in range(1, 5)] + ["v(cmp%d)" % i for i in range(len(charges))]
        + ["v(xcolumn%d.col)" % i for i in range(len(charges))]),
        "tran 1n %.6e 0 2n" % END, "write channel.raw", "rusage all"]
    lines += measure_lines(len(charges))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


PORT_NODES = {
    "controls": ["rst4", "rst3", "rst2", "rst1", "run4", "run3", "run2", "run1", "az", "pixrst", "tx", "rs",
                 "bsel4", "bsel3", "bsel2", "bsel1", "bdum4", "bdum3", "bdum2", "bdum1"],
}
for _word, _columns in (("columns_a", (0, 1, 2)), ("columns_b", (3, 4, 5)), ("columns_c", (6, 7, 8)), ("columns_d", (9,))):
    PORT_NODES[_word] = [name % i for i in _columns for name in
                         ("sel4_%d", "sel3_%d", "sel2_%d", "sel1_%d", "dum4_%d", "dum3_%d", "dum2_%d", "dum1_%d", "eq%d")]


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


def measure_lines(columns):
    half = "{vdd/2}"
    out = []
    for i in range(columns):
        out.append("meas tran c0_time%d when v(cmp%d)=%s rise=1 from=%.6e" % (i, i, half, edge(RESET_CONVERSION)))
        out.append("meas tran cross_time%d when v(cmp%d)=%s rise=1 from=%.6e" % (i, i, half, edge(SIGNAL)))
        out.append("meas tran col_reset%d find v(xcolumn%d.col) at=%.6e" % (i, i, edge(RESET_CONVERSION + 10)))
        out.append("meas tran col_signal%d find v(xcolumn%d.col) at=%.6e" % (i, i, edge(SIGNAL)))
    for name, ramp, cycle, last in fall_list():
        out.append("meas tran start_%s find v(ramp%d) at=%.6e" % (name, ramp, edge(cycle)))
        out.append("meas tran early_%s find v(ramp%d) at=%.6e" % (name, ramp, edge(cycle + 2)))
        out.append("meas tran late_%s find v(ramp%d) at=%.6e" % (name, ramp, edge(cycle + last)))
    return [line.replace("{vdd/2}", "%.4f" % (vdd_value() / 2)) for line in out]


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


def vdd_value():
    return float(os.environ.get("SIGNOFF_VDD", "1.8"))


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


def fall_table(values):
    """(start, slope) of every fall, slope in volts per clock."""
    table = {}
    for name, ramp, cycle, last in fall_list():
        start = values["start_" + name]
        slope = (values["early_" + name] - values["late_" + name]) / (last - 2)
        table[name] = (start, slope)
    return table


def evaluate(values, words, ms_en=True):
    falls = fall_table(values)
    reset_ramp = 4 if ms_en else 1
    reset_falls = [falls["r%d_%d" % (reset_ramp, n)] for n in range(predict.RESET_SAMPLES)]
    signal_falls = {ramp: [falls["s%d_%d" % (ramp, n)] for n in range(len(releases(ramp)))] for ramp in (1, 2, 3, 4)}

    rows = []
    for i, (code, ramp, overflow) in enumerate(words):
        c0 = (values["c0_time%d" % i] - edge(RESET_CONVERSION)) / CLOCK
        crossing = (values["cross_time%d" % i] - edge(SIGNAL)) / CLOCK
        start, slope = reset_falls[0]
        reset_threshold = start - slope * c0
        signal_threshold = reset_threshold - (values["col_reset%d" % i] - values["col_signal%d" % i])
        expected = predict.ideal_code(reset_threshold, signal_threshold, reset_falls, signal_falls, ms_en)
        rows.append(dict(c0=c0, crossing=crossing, code=code, ramp=ramp, overflow=overflow,
                         predicted=expected[0], predicted_ramp=expected[1]))
    return rows


def target_ramp(target):
    counts = math.ceil(target)
    if counts <= 24:
        return 4
    if counts <= 48:
        return 3
    if counts <= 96:
        return 2
    return 1


def main():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    workdir = Path(os.environ.get("SIGNOFF_DIR", "build/channel")).resolve()
    if not header or not netlist:
        print("channel bench: SIGNOFF_HEADER and SIGNOFF_NETLIST are needed", file=sys.stderr)
        return 1
    header = str(Path(header).resolve())
    netlist = str(Path(netlist).resolve())
    workdir.mkdir(parents=True, exist_ok=True)

    model = ROOT / "build/cosim/channel_cosim.so"
    outputs = ROOT / "build/cosim/channel_cosim.d/channel_cosim_obj_dir/outputs.h"
    if not model.exists() or not outputs.exists():
        print("channel bench: build/cosim/channel_cosim.so is missing (make cosim)", file=sys.stderr)
        return 1
    shutil.copy(model, workdir / "channel_cosim.so")

    try:
        iref = trim_iref(header, netlist, workdir, load=CHANNEL_LOAD)
        gain = follower_gain(header, netlist, workdir)
        charges = [max(target - C0_GUESS, 0.0) * 1e-3 / gain for target in TARGETS]
        ports = output_ports(outputs.read_text())
        deck = channel_deck(header, netlist, workdir, iref, charges, ms_en=True, ports=ports)
        log = run_ngspice(deck, workdir, "channel")
        names = []
        for i in range(len(TARGETS)):
            names += ["c0_time%d" % i, "cross_time%d" % i, "col_reset%d" % i, "col_signal%d" % i]
        for name, *_ in fall_list():
            names += ["start_" + name, "early_" + name, "late_" + name]
        values = measures(log, names)
        words = logic_words(log, len(TARGETS))
        rows = evaluate(values, words)
    except (TrimError, ValueError) as error:
        print("channel bench failed: %s" % error, file=sys.stderr)
        return 1

    print("iref_ua = %.4f" % (iref * 1e6))
    wrong = 0
    for i, (target, row) in enumerate(zip(TARGETS, rows)):
        # The ideal channel's ramp is the reference. The target only places the column near a
        # boundary, because c0 of each corner is known only after the run.
        if row["ramp"] != row["predicted_ramp"] or row["overflow"]:
            wrong += 1
        print("target_ramp_%d = %d" % (i, target_ramp(target)))
        print("c0_%d = %.3f" % (i, row["c0"]))
        print("crossing_%d = %.3f" % (i, row["crossing"]))
        print("ramp_%d = %d" % (i, row["ramp"]))
        print("predicted_ramp_%d = %d" % (i, row["predicted_ramp"]))
        print("code_%d = %d" % (i, row["code"]))
        print("predicted_%d = %d" % (i, row["predicted"]))
    print("wrong_ramps = %d" % wrong)
    error = predict.worst_error_lsb([r["code"] for r in rows], [r["predicted"] for r in rows])
    print("code_error_lsb = %.4f" % error)
    return 0


if __name__ == "__main__":
    sys.exit(main())
