# Design notes

Failures met while designing, each with its cause and fix. Figures come from the schematic at the corner named. Unless a line names `signoff run` or a signoff bench, a figure comes from a direct ngspice run outside CI.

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

## Follower, selector and column

- A sink of W=8 L=8 copied from the W=2 L=8 reference gave 4.6 uA, because the narrow reference shifts its threshold. The sink is W=7 now (4.0 uA).
- Standard-Vt selector switches of W=0.42 reached 1.6 Mohm at 0.85 V at slow, where both halves are nearly off. The switches are lvt devices of W=1 now.
- Resetting a dummy gate while the dummy was disconnected did nothing, because the MIM keeps its charge and the gate returns on reconnection. The dummy gate is reset while the dummy is connected and the ramps are held at VSTART (SELk and DUMk both high, in the preset at the start of each line).
- Off copies of the path switches tied to VSS and VDD leaked about 5 nA per dummy from the ramp. Each copy is tied to another ramp, as the real off switches are.
- With source and drain on VSS, the dummy device was 12% above the path once the comparator took an lvt input. Source and drain are on VDD now, with the gate near 0.59 V.
- The dummy matches the selected path to -0.2% on average over the ramp span at tt, but to -11% at slow and -12% to +8% point by point, because the path's capacitance follows the preamp's state. The 0.6% budget is not met and stays listed.
- The kit's pfet W=0.42 L=20 stops with a model error (negative Pclm) at ss and -20 C. The dummy-gate reference uses W=1 L=20.

## Channel

- In the first channel run VBN fell by 40 mV during the line. The single 1 uA reference diode could not hold the gates of ten columns after the logic left its power-up state, with a time constant near 1 us. The channel bench now uses a bias bank of ten reference diodes at the column's current density with kit MIM decoupling, and it holds the logic in reset for 1 us with the clock stopped so that the biases settle before the line.
- Every ramp stepped up by 2 to 3 mV when the 310 lumped columns arrived on it at a selection instant, after a 20 mV spike that settled in about 2 ns. The uncrossed test columns then crossed 2 to 5.5 clocks late, and the code error was 5.5 LSB at tt.
  - First we suspected the dummy-gate reset, which is decoded from SELk and DUMk both high and could conduct while one rises and the other falls. Moving SEL half a clock after DUM did not remove the step. It also moved the end of the line preset to a falling edge half a clock before the pedestal, where the switching of 320 selectors stepped ramp 4 by 24 mV that RST could not absorb in time, so c0 rose from 7.2 to 11.1 clocks. Both changes were reverted, and the preset now ends 7 clocks before the pedestal.
  - A bench of the lumped bank alone, with current-source ramps of 22 pF, showed the cause. A transmission gate that turns off returns most of its channel charge to the ramp, and the pfet (W=1 L=0.35) holds about 2.3 times the channel charge of the nfet (W=1 L=0.15), so every dummy leaving a ramp adds holes to it (+1.8 mV for 310 columns). The swap step was +2.1 mV at 0.99 V.
  - The nfet of every selector switch is now W=2.4, which balances the two channel charges near 0.95 V. The same bench gives +0.35, -0.04 and -0.52 mV at 0.99, 0.95 and 0.90 V, the ramp levels of the three selection instants.
  - In the whole signoff run after this change the code error is 2 LSB at tt, slow and fast, and one column of ten is on the wrong ramp at fast. The first signal sample still crosses 0.6 to 2.6 clocks later than the ideal channel predicts. The constant part is close to the systematic +0.6 mV offset of the column bench, which points at charge lost from FD or from the comparator's stored nodes between the reset and signal samples. A copy of the column deck run outside CI at tt, with the signal sample 1.5 us later, gave +0.774 mV instead of +0.578 mV. So the offset drifts by about 0.13 mV/us between the samples, on top of about 0.35 mV that does not depend on the interval. This is not resolved yet.
- The wider selector switches made the trimmed ramps fall at 0.93 mV per clock in the channel, because the trim ran on the lumped 320-column load, which has no switch junctions. The channel bench now trims IREF on its own load (the lumped bank and a MIM for the ten test columns).
- The follower-gain run first transferred 100 fC, which pulls a 5 fF FD far below ground, so the column signals came out wrong. It now transfers 1 fC (about 140 mV at FD).
- The channel measures first gave times as `5.2000e+02n`, which ngspice reads as 520 s, so every measure fell outside the run. Times are written in seconds now.
- The channel bench measured ramp 4's slope over its whole first signal fall, which includes the part after 310 columns leave at the first selection instant and the ramp speeds up by 30%. The first fall of ramps 4, 3 and 2 is now measured only up to its selection instant.

## Logic and co-simulation

- Two d_cosim instances in one ngspice run crash with a segmentation fault, whether they load one library, two copies of it or two different designs. The channel logic is therefore one wrapper, with the sequencer, the ten test columns and the bright column of the bank inside.
- ngspice's Verilator shim reads each port bit with a 32-bit shift, so a port can carry at most 32 bits. The wrapper's outputs are split into words of at most 27 bits, and vlnggen reorders them by width. The channel bench reads the order from the built header instead of assuming it.
- The first logic bench hung. Its reset was low from time zero, so the asynchronous reset saw no edge and the counter stayed unknown. The bench now drives the reset high, then low.
