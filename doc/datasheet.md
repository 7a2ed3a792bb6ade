# Column ADC channel for an indirect time-of-flight sensor (SKY130)

The channel converts one column of an indirect time-of-flight pixel array in SKY130. It is an 8-bit single-slope converter with a 1 mV step and a 100 MHz counter. Four shared downward ramps have one start and one slope, and durations of 256, 128, 64 and 32 clocks. A column stays on the shortest ramp that it crosses within three quarters of that ramp, so a dark pixel is converted eight times and its reset four times inside the normal 256-clock signal conversion, while a bright pixel is converted once. The up/down counter weights reset samples by 2 and signal samples by 8/N, and its 13-bit code is eight times the averaged difference, in eighths of an LSB.

One channel holds, for every column, a pixel follower with its current sink, an auto-zeroed comparator, a ramp selector with matched dummies and the column logic. The ramp generator, the sequencer and the bias lines are shared by the 320 columns of a row.

## Block diagram

```
 FD (pixel) -> pixel_follower -COL-> comparator -CMP-> column_logic -> CODE[12:0] RAMP_ID[1:0] OVF
                                        ^ RIN  ^ EQ        | SEL[3:0] DUM[3:0] EQ
                                        |                  v
 ramp_generator -RAMP[3:0], bus to 320 columns-> ramp_selector <-+
   ^ IREF VSTART[3:0] RST[3:0] RUN[3:0]
 sequencer: RST RUN AZ1 AZ2 PIXRST TX RS and the sampling strobes of every column
```

| Block | Contents |
|---|---|
| pixel_follower | lvt source follower, row switch, cascoded current sink on VBL, clamp on VCL for an overexposed pixel |
| comparator | two differential stages with poly resistor loads and an inverter, auto-zeroed in two steps (AZ1 on the preamp, AZ2 on the second stage and output), EQ to clear the trip history before each release |
| ramp_selector | four transmission-gate paths to the comparator's ramp input and four matched dummies, break-before-make drivers inside |
| ramp_generator | cascoded mirror from IREF, four steered output sinks, four 20 pF MIM ramp capacitors, reset switches to four VSTART straps |
| column_logic | CMP synchroniser, ramp choice, sample arming, weighted up/down counter, overflow |
| sequencer | 484-clock line: ramp reset and run, auto-zero, pixel reset and transfer, the columns' sampling windows |

## Pins

| Pin | Direction | Per | Description |
|---|---|---|---|
| VDD, VSS | supply | channel | 1.8 V analog and logic supply, ground |
| FD | input | column | pixel floating diffusion, the follower's gate |
| IREF | input | row | generator reference current, about 3.4 uA at tt after trim |
| VSTART1..4 | input | row | ramp start, 1.00 V off-chip reference, one strap per ramp |
| VBL, VCL, VBN, VBP | input | row | follower sink, follower cascode and clamp, comparator tail and second-stage biases |
| CLK | input | row | 100 MHz counter clock |
| RST_N | input | row | asynchronous reset of the logic, low active |
| MS_EN | input | row | multiple sampling on (high) or one CDS pair on ramp 1 (low) |
| CODE[12:0] | output | column | signed code, eight times the averaged difference |
| RAMP_ID[1:0] | output | column | ramp of the signal samples, 0 for ramp 1 to 3 for ramp 4 |
| OVF | output | column | the signal did not cross ramp 1 |
| PIXRST, TX, RS | output | row | pixel reset, transfer and row select |
| LINE_END | output | row | last clock of the line |

| Cell | Ports |
|---|---|
| pixel_follower | VDD VSS FD RS VBL COL VCL |
| comparator | VDD VSS COL RIN AZ1 AZ2 VBP VBN CMP EQ |
| ramp_selector | VDD VSS RAMP1..4 SEL1..4 DUM1..4 RIN |
| ramp_generator | VDD VSS IREF VSTART1..4 RST1..4 RUN1..4 RAMP1..4 |

## Line timing

| Clocks | What happens |
|---|---|
| 0 to 15 | PIXRST resets FD. AZ1 and AZ2 are closed. RST holds every ramp at VSTART. Paths and dummies are all on from clock 2 to 5 to set the dummy gates. |
| 26 | AZ1 opens, with every ramp held at VSTART, so the preamp stores its balance against a driven node |
| 28 to 33 | pedestal: RST opens and every ramp falls for six clocks, ramp 4 with every column's path on it |
| 34 to 45 | the ramps hold. AZ2 opens at 40 and stores the preamp's output at the level that the fall left. |
| 46 to 49 | RST closes and the ramps return to VSTART |
| 50 to 177 | reset conversion: four samples on the 32-clock ramp |
| 180 to 189 | TX moves the charge to FD |
| 214, 215 | EQ before the first signal release |
| 228 to 483 | signal conversion, with the selection instants 24, 48 and 96 clocks into it |

A line takes 484 clocks (4.84 us).

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.62 | 1.80 | 1.98 | V |
| Temperature | -20 | 27 | 85 | C |
| Clock | | 100 | | MHz |
| VSTART | | 1.00 | | V |
| Ramp span | 0.74 | | 1.00 | V |
| Input range, COL step | 0 | | 240 | mV |

The corners are tt at 1.80 V and 27 C, slow (ss, 1.62 V, -20 C, resistors and capacitors high) and fast (ff, 1.98 V, 85 C, resistors and capacitors low).

## Power-up

The powerup bench runs this order at every corner. VSTART (1.00 V) and the reference currents of the bias lines are applied first. VDD then rises from 0 V to its corner value in 10 ns, and the bias lines VBL, VCL, VBN and VBP come up with it. At slow VBN and the preamp's input level settle with the lines over several tens of microseconds. RST_N rises 50 ns after VDD is up, and the first line starts on the next clock.

The bench then converts eight lines: the first dark, then seven with 310 columns at a COL step of 200 mV and a test column at 165 mV, the middle of ramp 1's range. Every line from the seventh on, which starts 29.1 us after VDD, is right at every corner. The system must discard the first six lines.

- Line 1 stores a pedestal of 9.8 to 12.4 mV over the corners, against 2.2 to 4.7 mV in the lines after it, so a dark column crosses 14 to 20 clocks into each sample and sets OVF.
- Lines 2 to 6 take the right ramps without OVF. At slow a column in them reads up to 2.75 LSB off, because the preamp's input level and VBN are still settling. At tt and fast they are within 1 LSB.
- Lines 7 and 8 are right at every corner. A sixteen-line run at slow, outside CI, found lines 7 to 16 right.

Figures: powerup bench, schematic columns and extracted generator, in the clean-clone CI run and the same in `signoff sim` at the three corners.

## Electrical characteristics

Min and max are over the three corners, and typical is tt. Every figure comes from the clean-clone CI run of this tree on 2026-12-25 (`.ci/run`, which runs `signoff run` on `signoff/channel.toml` and `signoff/ramp_generator.toml`), read from its run folders. An earlier clean-clone run of the same tree gave the same figures. The source column says what was simulated:

- S+E: schematic follower, comparator and selector (xschem netlists with junction areas and estimated wire loads) with the extracted generator layout.
- S: schematic blocks alone.
- E: extracted generator layout.
- M: the Python model, with parameters from that bench's own block runs at the same corner.
- R: the routed logic (OpenROAD, sky130hd).

### Conversion

| Parameter | Conditions | Min | Typ | Max | Limit | Unit | Bench | Source |
|---|---|---|---|---|---|---|---|---|
| Resolution | 1 mV LSB, 13-bit code in eighths of an LSB | | 8 | | | bit | | design |
| Code error against the ideal channel | ten columns converting at once, MS_EN high | 0 | 0 | 0 | 1 | LSB | channel | S+E |
| Columns on the wrong ramp | ten columns | 0 | 0 | 0 | 0 | | channel | S+E |
| Distance of every crossing from a clock edge | ten columns | 0.202 | 0.302 | 0.347 | at least 0.25 | clock | channel | S+E |
| Dark-line code error | dark columns, eight signal and four reset samples | 0 | 0 | 0 | 1 | LSB | channel | S+E |
| Dark crossing c0 | dark line | 6.43 | 7.09 | 8.17 | | clock | channel | S+E |
| Dark column above its trip at each release | dark line | 2.39 | 4.21 | 6.13 | at least 2 | mV | channel | S+E |
| Dark columns with OVF | dark line | 0 | 0 | 0 | 0 | | channel | S+E |
| Trip level, reset against signal | ten-column line | 0.017 | 0.025 | 0.041 | 0.1 | mV | channel | S+E |
| Spread of the four reset trip levels | ten-column line | 0.007 | 0.008 | 0.009 | 0.05 | mV | channel | S+E |
| Three lines in succession, dark, bright, dark: columns on the wrong ramp or with a wrong OVF | slow, settled start | | | 0 | 0 | | lines | S+E |
| Three lines in succession: code error of every column in every line | slow, settled start | | | 1 | 1 | LSB | lines | S+E |
| Three lines in succession: spread of the stored pedestal | slow, settled start | | | 0.055 | 1 | mV | lines | S+E |
| After power-up: columns on the wrong ramp or with a wrong OVF | from the seventh line | 0 | 0 | 0 | 0 | | powerup | S+E |
| After power-up: code error | from the seventh line | 1 | 1 | 1 | 1 | LSB | powerup | S+E |
| Residual column offset after auto-zero and CDS | 30 seeds | | 0.0013 | | 1.0 sigma | mV | column | S |
| IREF after trim | ramp slope 1 mV a clock | 3.17 | 3.44 | 3.63 | | uA | channel | S+E |

The count margin is missed at slow. Three recorded attempts are in the design notes (Count margin). A code error of 1 LSB in the line benches is one count of a single-sample column on ramp 1, whose crossing those benches do not place in the middle of a clock.

### Noise

| Parameter | Conditions | Min | Typ | Max | Limit | Unit | Bench | Source |
|---|---|---|---|---|---|---|---|---|
| Input-referred noise, one CDS pair | slow process and supply at 85 C, referred to FD | | 310 | | 800 | uV | noise | S, `.noise` |
| One CDS pair, MS_EN low | at the trip point, referred to FD | 217 | 278 | 370 | | uV | model | M |
| Dark noise ratio, eight signal and four reset samples against one CDS pair | | 0.441 | 0.448 | 0.460 | 0.50 (stretch 0.45) | | model | M |
| Dark noise ratio, 1, 2 and 4 signal samples | typical | | 0.792, 0.618, 0.511 | | | | model | M |
| White density at FD | | 60.8 | 67.8 | 77.3 | | nV/rtHz | model | M |
| Flicker density at 1 kHz, at FD | | 752 | 752 | 767 | | nV/rtHz | model | M |
| Model against transistors, dark-input code | one dark column, MS_EN high | 0 | 0.25 | 0.25 | 1 | LSB | model | M, S+E |

The white-noise limit of the dark noise ratio is sqrt(0.375/2) = 0.433. The noise figures are `.noise` estimates, since ngspice has no periodic noise analysis.

### Comparator

| Parameter | Conditions | Min | Typ | Max | Limit | Unit | Bench | Source |
|---|---|---|---|---|---|---|---|---|
| Delay change over a 0 to 240 mV signal | five single-sample columns | 0.002 | 0.002 | 0.094 | 0.1 | clock | transfer | S |
| Recovery after a tripped sample | offset at -2 and +2 mV | 0.015 | 0.029 | 0.040 | 0.1 | LSB | recovery | S |
| CMP low after each ramp release | | 0 | 0 | 0 | at most 20 | ns | recovery | S |
| Auto-zero loop phase margin | both stages, and the second stage alone while AZ1 is open | 78.0 | 93.6 | 96.4 | at least 60 | deg | az_loop | S |
| RIN path, any ramp to the coupling capacitor | over the ramp span | 5.5 | 9.3 | 23.8 | 30 | kohm | rin_path | S |

### Ramps and column interaction

| Parameter | Conditions | Min | Typ | Max | Limit | Unit | Bench | Source |
|---|---|---|---|---|---|---|---|---|
| Slope mismatch, worst of six pairs | 30 seeds | | 0.190 | | 0.3 sigma | % | ramps | E |
| Code step at the 24, 48 and 96 clock boundaries | 30 seeds | | 0.084, 0.108, 0.172 | | 0.7 sigma | LSB | steps | M, E |
| Swap step on the receiving ramp | 310 columns arriving | 0.016 | 0.016 | 0.052 | 0.1 | mV | swap | S+E |
| Dummy against a real comparator input | overexposed column, over the span | 0.23 | 0.23 | 3.69 | 0.3 | % | swap | S+E |
| Trip level, reset against signal | kick bench, 310 columns crossing | 0.017 | 0.028 | 0.034 | 0.1 | mV | kick | S |
| Spread of the four reset trip levels | kick bench | 0.008 | 0.015 | 0.024 | 0.05 | mV | kick | S |
| VBN kick, 310 columns crossing | VBP moves 0 | 0.010 | 0.010 | 0.024 | 0.1 | mV | kick | S |
| Dark COL movement beside 310 overexposed columns | two lines | 0.043 | 0.062 | 0.105 | 0.1 | mV | overexposed | S |

The dummy match is missed at every corner. The swap bench takes it from an overexposed column, which stays far from its trip over the whole span, so 0.23% at tt holds for such a column only. A column near its trip differs from its dummy by several percent at tt as well, because its input moves with its comparator's state (design notes, Ramp-side load of a column). The overexposed shift is missed at fast. Both rows stay open with three recorded attempts (design notes, Ramp selector and Follower load on its own bias line).

### Power, logic and area

| Parameter | Conditions | Min | Typ | Max | Limit | Unit | Bench | Source |
|---|---|---|---|---|---|---|---|---|
| Column analog power, bias share included | dark column on ramp 1 alone (four reset falls and one signal fall), selector held on it, no logic | | 23.1 | | 30 | uW | column | S |
| Worst setup slack | ss_n40C_1v60 and ff_100C_1v95 libraries, 5% derate | 0.274 | | 0.816 | at least 0 | ns | flow | R |
| Worst hold slack | same | 0.109 | | 0.189 | at least 0 | ns | flow | R |
| Routing and DRC violations | | | 0 | | 0 | | flow | R |
| Generator core | common-centroid mirror and MIM array, 8.46 pF of extracted wiring | | 133,486 | | | um^2 | | E |

The column bench runs ramp 1 alone, four reset falls and one signal fall, with the selector held on it and no logic. A dark column converting with multiple sampling, as the sequencer runs the line (four reset and eight signal samples, the selector's preset and EQ before every release), draws more.

The flow times two libraries and no typical one. Setup is worst at the slow library (0.274 ns, 0.816 ns at fast), and hold at the fast library (0.109 ns, 0.189 ns at slow).

## Plots

![Ramps over one line](img/line_ramps.png)

The four ramps over one line at tt, with the selection instants and each column's first signal crossing.

![Code error and ramp choice](img/code_error.png)

Code error and ramp taken against input for the ten columns at the three corners.

![Dark noise ratio](img/dark_noise_ratio.png)

Dark noise ratio against the number of signal samples at tt, beside the white-noise limit (model).

![Generator layout](img/generator_layout.png)

The generator core as drawn.

The plots are made by `make plots RUN=<run folder>` from the CI run above.
