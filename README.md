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
| ramp_generator | xschem | `cells/ramp_generator.sch` |
| column (follower, comparator, selector, kit buffers) | SPICE | `spice/column.spice` |
| sequencer, column_logic | SystemVerilog | `rtl/` |
| bench-side models (pixel, biases, VSTART, IREF, ramp bus, lumped columns) | SPICE | `spice/` |
| Python: IREF trim, predicted code, noise weighting | Python | `adc/` |

The comparator has one port more than the first plan: EQ equalises the preamp in the fourth and third clocks before each release of the column's ramp, so a comparator that tripped in one sample is low again before the next one starts.

## Results

Figures of `signoff run signoff/channel.toml` on 2026-12-22 (schematic, three corners, 30 fixed seeds where a row has samples). The channel row names each corner.

| Row | Limit | Result | Where | Status |
|---|---|---|---|---|
| Columns on the wrong ramp, ten columns converting at once | 0 | 0 / 0 / 1 | tt / slow / fast | met at tt, missed at fast |
| Averaged-code error against the ideal channel | 1 LSB | 2 / 2 / 2 LSB | tt / slow / fast | missed |
| Slope mismatch, worst pair | 0.3% sigma | 0.208% | tt, 30 seeds | met |
| Residual column offset after auto-zero and CDS | 1.0 mV sigma (stretch 0.5) | 0.0085 mV | tt, 30 seeds | met, stretch met |
| Single-sample input-referred noise (.noise estimate) | 800 uV | 377 uV | slow, 85 C | met |
| Column analog power | 30 uW | 18.7 uW | tt | met |
| Auto-zero loop phase margin | 60 deg | 69.7 deg | slow (94.5 at tt) | met |
| Recovery after a tripped sample, offset at -2 and +2 mV | 0.1 LSB | 0.093 LSB | slow, -2 mV | met |
| CMP low after each ramp release | 20 ns | 0 ns | every corner | met |
| Logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | RTL in Icarus | met |
| Dark noise ratio, model agreement, boundary steps, flow | | not built yet | | pending |

The channel's dark crossing c0 is 6.2, 6.8 and 5.1 clocks at tt, slow and fast, inside the 3 to 10 clock window. The open items and their reasons are listed in `signoff/pending`, which CI prints.

Every figure comes from the schematic (xschem netlists with the kit's junction areas and estimated wire loads). Nothing is drawn or extracted yet. The noise figure is a `.noise` estimate, because ngspice has no periodic noise analysis and its devices are silent in transient.

## Use

`signoff` is the sign-off tool that this project needs (it is on the machine image, not in this repository). Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | builds the netlists and the d_cosim model, then runs the channel bench at typical and prints its figures |
| `make test` | what CI runs: the Python tests, then `signoff run signoff/channel.toml` |
| `make logic` | the self-checking logic bench in Icarus |
| `signoff sim signoff/channel.toml BENCH --corner tt` | one bench at one corner |

The tools come with the machine image: ngspice 45 with d_cosim, xschem, Verilator, Icarus Verilog and the sky130A PDK under `$PDK_ROOT`. `.ci/run` installs the Debian and PyPI packages that the project uses.

## Benches

Each bench prints its figures as `name = number`. CPU times are for one corner and one sample on this machine (ngspice on one thread), measured with `signoff sim ... --samples 0`.

| Bench | Kind | What it measures | CPU time |
|---|---|---|---|
| channel | command (`adc/channel_bench.py`) | trims IREF on the channel's ramp load, then ten columns, the generator, the lumped bank and the logic (d_cosim) convert one line in MS mode: each column's c0, crossing, ramp and code, `wrong_ramps`, `code_error_lsb` | about 20 min |
| ramps | deck | slope and start of each ramp over a full fall, restart error after each reset, the six pairwise slope mismatches | 24 s |
| column | deck | one column, MS_EN low, dark: residual offset from interpolated CMP edges, analog power from the supply current | 23 s |
| noise | deck and `adc/noise.py` | `.noise` of follower and comparator at the trip point, CDS-weighted and referred to FD | 2 s |
| az_loop | deck | phase margin of the auto-zero loop, from the return ratio of the gate-to-drain transconductance | 1.5 s |
| recovery | deck | a sample after a tripped one against one after a settled one, with the residual offset at -2 and +2 mV | 10 s |
| logic | Icarus | self-checking bench of the sequencer and column logic against an ideal channel, with a comparator held high across each reset gap | 2 s |
| logic_reset | Icarus | outputs still unknown after reset | 1.5 s |

`.ci/run` on a clean clone took 17 minutes on 8 cores (73 CPU minutes), most of it the channel bench at three corners.

## Documents

- `doc/design_review.rst`: faults found in the plan, their fixes and the runs that cover them.
- `doc/design_notes.md`: design failures met so far, with cause and fix.
