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
 sequencer: RST RUN AZ PIXRST TX and the sampling strobes of every column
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

The comparator is two auto-zeroed differential stages with poly resistor loads and an output inverter, and only the preamp tail is gated by the shared VBN. Its input pair is small (W=1 L=0.5), because the pair's channel charge loads the ramp and follows the comparator's state. Its EQ input clears the trip history before each release of the column's ramp. The selector switches every path and dummy through break-before-make drivers inside the cell.

## Line timing

The line takes 484 clocks. The sequencer differs from the first plan in three places, each recorded in `doc/design_review.rst`.

| Clocks | What happens |
|---|---|
| 0 to 15 | PIXRST resets FD. AZ is closed. RST holds every ramp at VSTART. Paths and dummies are all on from clock 2 to 16 to set the dummy gates. |
| 23 to 35 | pedestal: RST opens and every ramp falls for 13 clocks |
| 36 to 45 | hold. AZ opens at 40. |
| 46 to 49 | RST closes and the ramps return to VSTART |
| 50 to 177 | reset conversion: four samples on the 32-clock ramp |
| 180 to 189 | TX moves the charge to FD |
| 214, 215 | EQ before the first signal release |
| 228 to 483 | signal conversion |

A released dummy returns on the edge on which RST closes on its ramp.

## Results

Figures of `signoff sim` runs of this tree outside CI on 2026-12-23, one bench at one corner (`signoff sim signoff/channel.toml BENCH --corner CORNER`), except the slope mismatch and the generator's DRC and LVS, which come from `signoff run signoff/ramp_generator.toml` on a clean clone of the previous tree (the generator has not changed since). The generator is the extracted layout in every bench that holds it, and every other block is the schematic (xschem netlists with the kit's junction areas and estimated wire loads). Rows with samples ran 30 fixed seeds at tt. The noise figure is a `.noise` estimate, because ngspice has no periodic noise analysis and its devices are silent in transient.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| Columns on the wrong ramp, ten converting at once | 0 | no figure | 0 | 0 | not signed, the bench fails its edge check |
| Averaged-code error against the ideal channel | 1 LSB | no figure | 1.5 | 0 | missed |
| Slope mismatch, worst of six pairs (extracted generator) | 0.3% sigma | 0.200% | | | met |
| Residual column offset after auto-zero and CDS | 1.0 mV sigma (stretch 0.5) | 0.0052 mV | | | met, stretch met |
| Single-sample input-referred noise (.noise estimate, slow at 85 C) | 800 uV | | 291 uV | | met |
| Column analog power | 30 uW | 23.0 uW | | | met |
| Auto-zero loop phase margin | 60 deg | 107.6 | 84.4 | 104.8 | met |
| Recovery after a tripped sample, offset at -2 and +2 mV | 0.1 LSB | 0.032 | 0.026 | 0.018 | met |
| CMP low after each ramp release | 20 ns | 10.3 | 1.9 | 4.6 | met |
| Comparator delay over 0 to 240 mV | 0.1 clock | 0.033 | 0.22 | 0.022 | missed at slow |
| Trip level, reset against signal (kick bench) | 0.1 mV | 0.037 | 0.058 | 0.047 | met |
| Spread of the four reset trip levels (kick bench) | 0.05 mV | 0.028 | 0.030 | 0.042 | met |
| VBN and VBP kick, 310 columns crossing | 0.1 mV | 0.005 | 0.014 | 0.005 | met |
| Trip level, reset against signal (channel) | 0.1 mV | no figure | 0.074 | 0.061 | within the limit, not signed because the bench fails its edge check |
| Spread of the four reset trip levels (channel) | 0.05 mV | no figure | 0.013 | 0.018 | within the limit, not signed, as above |
| Swap step on the receiving ramp, 310 columns arriving | 0.1 mV | 0.058 | 0.026 | 0.081 | met |
| Dummy against a real comparator input | 0.3% | 6.1% | 3.6% | 6.4% | missed |
| Generator DRC, LVS (extracted layout) | clean, match | clean, match | | | met |
| Logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | met |
| Dark noise ratio, model agreement, boundary steps, flow | | | | | not built yet |

The channel figures at slow and fast come from runs of this tree in which the placement takes each ramp's first fall and COL's drift from a whole dark line. Both runs failed the bench's quarter-clock edge check, because the samples of one phase drift later one after another, and the tt run did not finish within the bench's 90 minutes. At slow the bright columns pull VBN down over the signal conversion and every column reads 1 to 1.5 LSB low. The causes, and what was tried, are in `doc/design_notes.md` and `signoff/pending`.

The generator core measures 133,490 um^2 with 8.46 pF of extracted wiring. The last `.ci/run` on a clean clone that finished (previous tree) took 90 minutes on 8 cores, most of it the channel bench at three corners (48 and 59 minutes at fast and slow, and tt stopped at the bench's 90-minute limit). That is three times the 30 minutes that CI aims at.

## Use

`signoff` is the sign-off tool that this project needs (it is on the machine image, not in this repository). Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on `signoff/pending`, which CI prints.

| Command | What it does |
|---|---|
| `make` | builds the netlists, the layout, the lumped columns and the d_cosim model, runs the channel bench at typical (more than an hour), and prints the ten columns and the rows' table |
| `make test` | what CI runs: the Python tests, then `signoff run` on `signoff/channel.toml` and `signoff/ramp_generator.toml` side by side |
| `make logic` | the self-checking logic bench in Icarus |
| `make crossings` | the generator's, comparator's and selector's shortest benches at the four crossings of `benches/crossings.toml`, outside CI |
| `make layout-png` | redraws `doc/ramp_generator_layout.png` from the layout |
| `signoff sim signoff/channel.toml BENCH --corner tt` | one bench at one corner |

The tools come with the machine image: ngspice 45 with d_cosim, xschem, Verilator, Icarus Verilog, KLayout's Python module (`$PYTHON_EXE`), Magic, netgen and the sky130A PDK under `$PDK_ROOT`. `.ci/run` installs the Debian and PyPI packages that the project uses.

## Benches

Each bench prints its figures as `name = number`. Times are the wall time of one corner and one sample in the clean-clone CI run above, with every core busy (ngspice on one thread).

| Bench | Kind | What it measures | CPU time |
|---|---|---|---|
| channel | command (`adc/channel_bench.py`) | trims IREF on the channel's own load, tabulates COL's step against charge, runs a whole dark line (one dark column, the other nine as one ninefold dark column) for c0, each ramp's first fall and COL's drift, places the ten inputs, then ten columns, the generator, the lumped 310 and the logic (d_cosim) convert one line in MS mode: each column's placement, ramp, code, ideal code, crossing fractions and trip levels, `wrong_ramps`, `code_error_lsb` | 69 and 81 min at fast and slow, over 90 at tt (other runs sharing the 8 cores) |
| ramps | deck | slope and start of each ramp over a full fall, restart error after each reset, the six pairwise slope mismatches | 52 s (extracted) |
| column | deck | one column, MS_EN low, dark: residual offset from interpolated CMP edges, analog power from the supply current | 31 s |
| transfer | deck | five single-sample columns at 0 to 240 mV: crossing error against COL's step | 10.5 min |
| kick | deck | one column and the lumped 310, reset and signal samples: trip levels, bias movement | 73 s |
| swap | deck and `adc/swap.py` | generator, bus, lumped bright column and one column: step on each receiving ramp, dummy match over the span | 4 min |
| noise | deck and `adc/noise.py` | `.noise` of follower and comparator at the trip point, CDS-weighted and referred to FD | under 1 s |
| az_loop | deck | phase margin of the auto-zero loop | under 1 s |
| recovery | deck | a sample after a tripped one against one after a settled one, at -2 and +2 mV of offset | 4 s |
| logic | Icarus | self-checking bench of the sequencer and column logic against an ideal channel, with CMP held high across each reset gap and every returning dummy checked against RST | 2 s (outside CI) |
| logic_reset | Icarus | outputs still unknown after reset | 1.5 s (outside CI) |

## Documents

- `doc/design_review.rst`: faults found in the plan and in the first channel, their fixes and the runs that cover them.
- `doc/design_notes.md`: design failures met so far, with cause and fix.
- `doc/crossings.md`: the blocks' shortest benches at the crossings of the ranges.
- `doc/ramp_generator_layout.png`: the generator core as drawn.
