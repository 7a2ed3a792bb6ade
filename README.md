# Column ADC channel for an indirect time-of-flight sensor (SKY130)

The channel converts one column of an indirect time-of-flight pixel array. It is a single-slope converter with a 1 mV step and a 100 MHz counter, and it averages dark pixels over up to eight samples inside the normal 256-clock signal conversion. Four shared downward ramps have one start and one slope, and durations of 256, 128, 64 and 32 clocks. A column stays on the shortest ramp that it crosses within three quarters of that ramp, so a dark column takes eight signal samples and four reset samples, and a bright one takes one. The up/down counter weights reset samples by 2 and signal samples by 8/N, so the 13-bit code is eight times the averaged difference (eighths of an LSB).

Everything runs from one 1.8 V supply (1.62 to 1.98 V) over -20 to 85 C. The technique follows "A Low Noise Single-Slope ADC with Signal-Dependent Multiple Sampling Technique" (S. Lee, S. Lee, B. Kim, S.-J. Kim), Section II.

## Block diagram

```
 FD (bench pixel) -> pixel_follower -COL-> comparator -CMP-> column_logic -> CODE[12:0] RAMP_ID OVF
                                              ^ RIN  ^ EQ        | SEL[3:0] DUM[3:0] EQ
                                              |                  v
 ramp_generator -RAMP[3:0], bus to 320 columns-> ramp_selector <-+
   ^ IREF VSTART[3:0] RST[3:0] RUN[3:0]
 sequencer: RST RUN AZ1 AZ2 PIXRST TX and the sampling strobes of every column
```

| Block | Kind | Source |
|---|---|---|
| pixel_follower | xschem | `cells/pixel_follower.sch` |
| comparator | xschem | `cells/comparator.sch` |
| ramp_selector | xschem | `cells/ramp_selector.sch` |
| ramp_generator | xschem, and a layout drawn by script | `cells/ramp_generator.sch`, `layout/ramp_generator.py` |
| column (follower, comparator, selector, kit buffers) | SPICE | `spice/column.spice` |
| sequencer, column_logic | SystemVerilog | `rtl/` |
| bench-side models (pixel, biases, VSTART, IREF, ramp bus) | SPICE | `spice/` |
| the other 310 columns, one column lumped 310-fold | generated SPICE | `adc/lump.py` writes `build/lumped/` |
| IREF trim, placement, ideal channel, noise weighting | Python | `adc/` |

The follower's sink is cascoded and sits on its own bias line VBL, and a clamp holds COL up when a pixel is overexposed. The cascode and the clamp share a second line VCL, so neither the sink nor the comparator tails see the image. The comparator is two auto-zeroed differential stages with poly resistor loads and an output inverter, and only the preamp tail is gated by VBN. Its input pair is small (W=1 L=0.5), because the pair's channel charge loads the ramp and follows the comparator's state. It auto-zeroes in two steps. AZ1 opens on the preamp while RST holds every ramp at VSTART, and AZ2 opens on the second stage and the output after the ramps have fallen six clocks, so the trip level that a column stores is set by that fall and not by where its gates or the bias lines sit. Its EQ input clears the trip history before each release of the column's ramp. The selector switches every path and dummy through break-before-make drivers inside the cell, and its W=1.5 gates keep the path from a ramp to the comparator under 30 kohm over the span.

| Cell | Ports |
|---|---|
| pixel_follower | VDD VSS FD RS VBL COL VCL |
| comparator | VDD VSS COL RIN AZ1 AZ2 VBP VBN CMP EQ |
| ramp_selector | VDD VSS RAMP1..4 SEL1..4 DUM1..4 RIN |
| ramp_generator | VDD VSS IREF VSTART1..4 RST1..4 RUN1..4 RAMP1..4 |

## Line timing

The line takes 484 clocks, and `doc/datasheet.md` (Line timing) lists its phases. Where the sequencer differs from the first plan (the two-step auto-zero, the early EQ before the first signal release, the transfer pulse), `doc/design_review.rst` records why. A released dummy returns on the edge on which RST closes on its ramp. The comparator stores its trip level after six clocks of fall below VSTART, so a dark column starts every sample 2.4 to 6.1 mV on its untripped side.

## Results

Figures of a `.ci/run` on a clean clone of this tree on 2026-12-25, with `../shared` beside it and an empty HOME. It took 59 minutes on 8 cores (3,534 s), past the 30 minutes that CI aims at. A clean-clone run of the same benches an hour before took 57 minutes and gave the same figures, and the run before the powerup bench grew from three lines to eight took 40 minutes. It ended SIGNOFF OPEN for `signoff/channel.toml`, with exactly the three rows of `signoff/pending` failing and its three faults caught, and SIGNOFF PASS for `signoff/ramp_generator.toml` (DRC clean, LVS match, slope mismatch 0.121 to 0.190% sigma on 30 seeds, its layout fault caught). The generator is the extracted layout in every bench that holds it, and every other block is the schematic (xschem netlists with the kit's junction areas and estimated wire loads). Rows with samples ran 30 fixed seeds at tt. The noise figures are `.noise` estimates, because ngspice has no periodic noise analysis and its devices are silent in transient, and the dark noise ratio and the boundary steps are model figures. The flow times its own slow and fast library corners. In that run, with every core busy, the channel bench took 23.1 to 24.6 CPU-minutes a corner (19.7 to 20.4 in the run an hour before), over the 20 that the plan budgets, the lines bench 14.9, the powerup bench 29.0 to 33.3 against its 40-minute time-out, and the model bench 3.5 to 3.8. `doc/datasheet.md` gives the same figures as min, typical and max.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| Columns on the wrong ramp, ten converting at once | 0 | 0 | 0 | 0 | met |
| Averaged-code error against the ideal channel | 1 LSB | 0 | 0 | 0 | met |
| Every crossing a quarter clock from an edge | 0.25 clock | 0.302 | 0.202 | 0.347 | missed at slow |
| Dark column above its trip level at every release (dark line) | 2 mV | 4.21 | 6.13 | 2.39 | met |
| Dark-line code error, dark columns | 1 LSB | 0 | 0 | 0 | met |
| Dark columns with OVF | 0 | 0 | 0 | 0 | met |
| Dark crossing c0 (plan budget 3 to 10 clocks) | | 7.09 | 8.17 | 6.43 | |
| Trip level, reset against signal (channel) | 0.1 mV | 0.025 | 0.041 | 0.017 | met |
| Spread of the four reset trip levels (channel) | 0.05 mV | 0.008 | 0.007 | 0.009 | met |
| Three lines in succession, dark, bright, dark: columns on the wrong ramp or with a wrong OVF | 0 | | 0 | | met |
| Three lines in succession: code error of every column in every line | 1 LSB | | 1 | | met |
| Three lines in succession: spread of the stored pedestal | 1 mV | | 0.055 | | met |
| After power-up, from the seventh line: columns on the wrong ramp or with a wrong OVF | 0 | 0 | 0 | 0 | met |
| After power-up, from the seventh line: code error | 1 LSB | 1 | 1 | 1 | met |
| Slope mismatch, worst of six pairs (extracted generator) | 0.3% sigma | 0.190% | | | met |
| Code step at the 24, 48 and 96 clock boundaries (model, extracted generator) | 0.7 LSB sigma | 0.084, 0.108, 0.172 | | | met |
| Residual column offset after auto-zero and CDS | 1.0 mV sigma (stretch 0.5) | 0.0013 mV | | | met, stretch met |
| Single-sample input-referred noise (.noise estimate, slow at 85 C) | 800 uV | | 310 uV | | met |
| Dark noise ratio, eight signal and four reset samples (model) | 0.50 (stretch 0.45) | 0.448 | 0.460 | 0.441 | met, stretch missed at slow |
| Model against transistors, dark-input code | 1 LSB | 0.25 | 0.25 | 0 | met |
| Column analog power, bias share included (column bench: a dark column on ramp 1 alone, its selector held on it, no logic; a dark column converting with multiple sampling draws more) | 30 uW | 23.1 uW | | | met |
| Auto-zero loop phase margin, both stages and the second stage alone | 60 deg | 93.6 | 78.0 | 96.4 | met |
| Recovery after a tripped sample, offset at -2 and +2 mV | 0.1 LSB | 0.029 | 0.040 | 0.019 | met |
| CMP low after each ramp release | 20 ns | 0 | 0 | 0 | met |
| Comparator delay over 0 to 240 mV | 0.1 clock | 0.002 | 0.094 | 0.002 | met |
| RIN path, any ramp to the coupling capacitor | 30 kohm | 9.3 | 23.8 | 5.5 | met |
| Trip level, reset against signal (kick bench) | 0.1 mV | 0.028 | 0.017 | 0.034 | met |
| Spread of the four reset trip levels (kick bench) | 0.05 mV | 0.015 | 0.008 | 0.024 | met |
| VBN kick, 310 columns crossing (VBP moves 0) | 0.1 mV | 0.010 | 0.024 | 0.010 | met |
| Swap step on the receiving ramp, 310 columns arriving | 0.1 mV | 0.016 | 0.045 | 0.052 | met |
| Dummy against a real comparator input (swap bench: an overexposed column, far from its trip) | 0.3% | 0.23% | 3.69% | 0.49% | missed at every corner |
| Dark COL movement beside 310 overexposed columns, two lines | 0.1 mV | 0.062 | 0.043 | 0.105 | missed at fast |
| Generator DRC, LVS (extracted layout) | clean, match | clean, match | | | met |
| Logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | met |
| Routed logic, two placed columns: violations (flow) | 0 | 0 | | | met |
| Routed logic: worst setup and hold slack, 5% derate (flow) | 0 ns, 0 ns | | 0.2744, 0.1893 | 0.8161, 0.1086 | met |

A code error of 1 LSB in the line benches is one count of a single-sample column on ramp 1, whose crossing is not placed in the middle of a clock there. At fast, 0.070 mV of the overexposed figure is the dark column's own movement with every neighbour dark, as the bench pixel's FD leaks at 85 C, and the image adds 0.035 mV. The generator core measures 133,486 um^2 with 8.46 pF of extracted wiring. Each VSTART strap ends in a 20 pF MIM beside it.

## Use

`signoff` is the sign-off tool that this project needs (it is on the machine image, not in this repository). Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on `signoff/pending`, which CI prints.

| Command | What it does |
|---|---|
| `make` | builds the netlists, the layout, the lumped columns and the d_cosim model, runs the channel bench at typical (about 15 to 22 CPU-minutes, depending on what else runs), and prints the ten columns and the rows' table |
| `make test` | what CI runs: the Python tests, then `signoff run` on `signoff/channel.toml` and `signoff/ramp_generator.toml` side by side |
| `make logic` | the self-checking logic bench in Icarus |
| `make logic-equivalence REFERENCE=FILE` | Yosys proof that `rtl/column_logic.sv` is cycle-equal to another copy of it, such as one taken from an earlier revision |
| `make crossings` | the shortest benches of the generator, comparator, selector and follower at the four crossings of `benches/crossings.toml`, outside CI |
| `make plots` | the datasheet's plots from one channel run folder (`RUN=`, by default the one that `signoff run signoff/channel.toml` leaves) and the drawn generator |
| `make schematics` | the four cells as figures, through xschem's own PNG export under `xvfb-run` |
| `make netlist-compare` | the cell netlists of this tree against those of another revision (`REF=`, default main), device by device |
| `signoff sim signoff/channel.toml BENCH --corner tt` | one bench at one corner |

The tools come with the machine image: ngspice 45 with d_cosim, xschem, Verilator, Icarus Verilog, KLayout's Python module (`$PYTHON_EXE`), Magic, netgen and the sky130A PDK under `$PDK_ROOT`. `.ci/run` installs the Debian and PyPI packages that the project uses.

## Benches

Each bench prints its figures as `name = number`. CPU times are of one corner and one sample (ngspice on one thread, other runs sharing the 8 cores). Those of the command benches come from the run of the results above, which prints them, and those of the deck benches from the clean-clone runs of the tree before the two-step auto-zero, whose decks differed only in their auto-zero controls.

| Bench | Kind | What it measures | CPU time |
|---|---|---|---|
| channel | command (`adc/channel_bench.py`, which fills the plain decks `benches/channel_dark.sp` and `benches/channel_line.sp` through their `inputs.spice`) | tabulates COL's step against charge, trims IREF on the channel's own load, runs a whole dark line (one dark column, the other nine as one ninefold dark column, the bright lumped column): the dark codes, the release margins, c0, every fall of every ramp and COL's drift. It then places the ten inputs on the traced falls, and ten columns, the generator, the lumped 310 and the logic (d_cosim, with a digital clock) convert one line in MS mode: each column's placement, ramp, code, ideal code, crossing fractions, trip levels and COL crosstalk, `wrong_ramps`, `code_error_lsb`, `count_margin_clocks`. It prints the CPU time of every ngspice run (`cpu_*_s`, `cpu_total_min`) | 23.1 to 24.6 min in the clean-clone CI run, with every core busy |
| lines | command (`adc/lines_bench.py`, which fills the plain deck `benches/lines.sp`) | two schematic columns, the lumped 310, the generator and the logic over three lines in succession from a settled start: every column dark, then the 310 at a COL step of 200 mV and test column B at 150 mV, then dark again. Every column's ramp, OVF and code in every line against the ideal channel (`wrong_ramps`, `code_error_lsb`), and the pedestal stored in each line (`pedestal_shift_mv`) | 14.9 min at slow in the clean-clone CI run |
| powerup | command (`adc/lines_bench.py --powerup`) | eight lines after VDD rises from 0 V in 10 ns: the first dark, then seven in which the 310 sit at a COL step of 200 mV and test column B at 165 mV, the middle of ramp 1's range. Every column's ramp, OVF and code against the ideal channel from the seventh line, the first that the datasheet names as right (`wrong_ramps`, `code_error_lsb`), each line's worst error (`error_line*_lsb`) and the first line from which every line of the run is right (`first_right_line`) | 29.0 to 33.3 min in the clean-clone CI run, with every core busy; 16.6 to 17.2 min in `signoff sim`, three corners at a time |
| ramps | deck | slope and start of each ramp over a full fall, restart error after each reset, the six pairwise slope mismatches | 52 s (extracted) |
| column | deck | one column, MS_EN low, dark: residual offset from interpolated CMP edges, analog power from the supply currents with the bias share | 31 s |
| transfer | deck | five single-sample columns at 0 to 240 mV: crossing error against COL's step | 5.5 to 6.5 min |
| kick | deck | one column and the lumped 310, reset and signal samples: trip levels, bias movement | 73 s |
| swap | deck and `adc/swap.py` | generator, bus, lumped bright column and one column: step on each receiving ramp, dummy match over the span | 4 min |
| rin_path | deck | one selector and comparator, each ramp stepped over the span: resistance from the ramp pin to the coupling capacitor, from 10 nA pushed in and pulled out | 2 s |
| overexposed | deck | one dark column beside the lumped 310 overexposed, then dark, over two lines: COL's movement between the reads, VBL, VCL and VBN | 50 s |
| noise | deck and `adc/noise.py` | `.noise` of follower and comparator at the trip point, CDS-weighted and referred to FD | under 1 s |
| az_loop | deck | phase margin of the auto-zero loop | under 1 s |
| recovery | deck | a sample after a tripped one against one after a settled one, at -2 and +2 mV of offset | 4 s |
| logic | Icarus | self-checking bench of the sequencer and column logic against an ideal channel, with CMP held high across each reset gap and every returning dummy checked against RST | 2 s |
| logic_reset | Icarus | outputs still unknown after reset | 1.5 s |
| model | command (`adc/model_bench.py`, `adc/model.py`) | `.noise` of follower and comparator at the trip point on the channel's bias bank, fitted as white plus flicker; the IREF trim on its own load; one dark column with the generator, the bright lumped column and the logic (d_cosim, `benches/model_dark.sp`), MS_EN high; a comparator block run on ramp 4's falls for the trips and delay. It prints `dark_noise_ratio` (eight signal and four reset samples against one CDS pair, model) with the ratios for 1, 2 and 4 samples, and `dark_code_error_lsb` (model against transistors) | 2.8 to 3.3 min in the clean-clone CI run |
| steps | command (`adc/steps_bench.py`) | one signal phase of the extracted generator per mismatch sample: the code step at the 24, 48 and 96 clock boundaries from that sample's slopes and starts, in LSB | 7 to 9 s a sample |
| flow | command (`flow/run.py`) | the sequencer and two of a block's eight columns through the stock OpenROAD flow on sky130hd, the platform's KLayout DRC, then each corner's Liberty alone on the final database: violations, worst setup and hold slack | 8.3 min on one core |

## Planted faults

Each fault is a patch that `signoff run` applies to a copy of the project, and each must turn a passing item into a failing one.

| Fault | Configuration | Slip | Caught by |
|---|---|---|---|
| `unarmed_stop` | channel | a sample stops on CMP high without first seeing it low after the release | the logic bench |
| `narrow_path_switch` | channel | the selector's path switches at W=0.42 instead of 1.5 | the RIN path row |
| `standard_vt_pair` | channel | the comparator's input pair placed as nfet_01v8 instead of the lvt device | the dark noise ratio row (model bench) |
| `ramp_unit_swapped` | ramp_generator | one unit capacitor of ramp 1 wired to the track of ramp 2 in the layout (19 and 21 units) | LVS |

## Documents

- `doc/design_review.rst`: faults found in the plan and in the first channel, their fixes and the runs that cover them.
- `doc/datasheet.md`: the channel's pins, timing and electrical characteristics over the corners.
- `doc/design_notes.md`: design failures met so far, with cause and fix.
- `doc/crossings.md`: the blocks' shortest benches at the crossings of the ranges.
- `doc/img/`: the datasheet's plots, made by `make plots` from one run folder (`line_ramps.png`, `code_error.png`, `dark_noise_ratio.png`, `generator_layout.png`), and the four cells' schematics (`make schematics`).
