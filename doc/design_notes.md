# Design notes

Failures met while designing, each with its cause and fix. Figures come from the schematic at the corner named.

## Ramp generator

- A single nfet_01v8 sink of L=36 failed with "could not find a valid modelname", because the kit's models end at L=20.2 um. Each sink is now two W=7 L=18 devices in series.
- A pfet_01v8 reset switch of W=60 measured 2.6 kohm at 1.0 V at slow (ss, 1.62 V, -20 C). The switch is now pfet_01v8_lvt W=150 L=0.35 (about 94 ohm) with an nfet in parallel.
- A one-step proportional IREF trim was 0.3% off at slow, because the 10 MOhm of the IREF source carries a fixed current. The trim now searches by secant.
- With the MIM high at slow, ramp 1 had not reached the lower trim level by 600 ns. The trim run now lasts 700 ns.
- Ramp 1 restarts 0.10 LSB low at slow. About 0.085 mV of that is the board reference recovering through 10 ohm and 100 nF. Ramp 2, which the reset budget names, is within 0.015 LSB at every corner.

## Comparator

- pfet_01v8 preamp loads needed about 1.34 V of source-gate voltage at 2 uA, which put the tail in triode and cut the gain to 1.5. The input pair and loads are lvt devices now.
- The resistor to the mirror node halves the effective load, so 400 kohm gave a gain of only 6.4. It is 800 kohm now.
- The Miller capacitance of the CS input halved the coupling into its gate and slowed the crossing. An lvt cascode now isolates it.
- The long-L CS load entered triode after a trip and its channel charge held the output high, so CMP was never low again at tt. A two-diode clamp and a smaller load device fixed it.
- With -2 mV residual offset, CMP stayed high through every later sample even at tt (review case R1). The equaliser EQ and a pull-down on the CS output now clear the trip history before each release.
- In the noise bench, junction leakage moved the open-AZ gate 379 mV off its stored level, and a 100 Mohm hold made a 92 kHz high-pass through the Miller effect. The bench now holds each gate at its drain through a noiseless 1 TH inductor.
- The closed-form CDS integral lost its digits at low frequency (6% error). The weighting now integrates by Gauss-Legendre on short segments.

## Logic and co-simulation

- Two d_cosim instances in one ngspice run crash with a segmentation fault, whether they load one library, two copies of it or two different designs. The channel logic is therefore one wrapper, with the sequencer, the ten test columns and the bright column of the bank inside.
- ngspice's Verilator shim reads each port bit with a 32-bit shift, so a port can carry at most 32 bits. The wrapper's outputs are split into words of at most 27 bits, and vlnggen reorders them by width. The channel bench reads the order from the built header instead of assuming it.
- The first logic bench hung. Its reset was low from time zero, so the asynchronous reset saw no edge and the counter stayed unknown. The bench now drives the reset high, then low.
