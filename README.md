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

RESULTS_TABLE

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

BENCH_TABLE

## Documents

- `doc/design_review.rst`: faults found in the plan, their fixes and the runs that cover them.
- `doc/design_notes.md`: design failures met so far, with cause and fix.
