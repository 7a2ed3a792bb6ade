# Crossings

Each block's shortest bench was run once outside CI at the crossings that the supply and temperature ranges allow, beyond the three corners that CI runs. A crossing that breaks a block or misses a row is mended and kept as a row, or listed in `signoff/pending`.

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| slow and cold | ss | 1.62 V | -20 C | typical |
| fast and hot on a low supply | ff | 1.62 V | 85 C | typical |
| passives fast against slow transistors | ss | 1.62 V | -20 C | low |
| passives slow against fast transistors | ff | 1.98 V | 85 C | high |

The configuration is `benches/crossings.toml` (kind models, the four crossings as corners, the cells of `signoff/channel.toml` with the drawn generator), and `make crossings` runs the three benches below at each crossing. It is not part of CI.

## Ramp generator (extracted layout)

Command: `signoff sim benches/crossings.toml ramps --corner CROSSING --samples 0`, with the ramps bench trimming IREF first.

| Crossing | IREF (uA) | Slopes 1 / 2 / 3 / 4 (mV per clock) | Worst pair (%) | Restarts 1 / 2 / 3 / 4 (LSB) |
|---|---|---|---|---|
| slow and cold | 2.995 | 1.00045 / 1.00029 / 1.00008 / 0.99991 | 0.054 | -0.086 / -0.006 / 0.021 / 0.024 |
| fast and hot, low supply | 2.993 | 1.00003 / 0.99992 / 0.99970 / 0.99947 | 0.056 | -0.083 / -0.006 / 0.022 / 0.026 |
| ss, passives low | 2.665 | 1.00049 / 1.00032 / 1.00008 / 0.99989 | 0.060 | -0.073 / -0.004 / 0.020 / 0.021 |
| ff, passives high | 3.311 | 1.00017 / 1.00016 / 0.99993 / 0.99963 | 0.054 | -0.092 / -0.006 / 0.025 / 0.028 |

The generator works at every crossing. The slopes differ by at most 0.06% without mismatch, and every restart is within 0.1 LSB.

## Comparator and follower (schematic)

Command: `signoff sim benches/crossings.toml swap column --corner CROSSING --samples 0 -j 1`, with the comparator's input pair at W=1 L=0.5 and the pfet dummy device (see the design notes, "Ramp-side load of a column").

| Crossing | c0 (clocks) | Offset (mV) | Column power (uW) |
|---|---|---|---|
| slow and cold | 5.00 | 0.009 | 17.4 |
| fast and hot, low supply | 4.69 | 0.071 | 21.2 |
| ss, passives low | 4.82 | 0.009 | 17.6 |
| ff, passives high | 5.03 | 0.063 | 34.2 |

The comparator works at every crossing. The power row is judged at typical only. The 34 uW at ff with 1.98 V and 85 C is above the 30 uW of that row and is recorded here.

## Ramp selector (schematic, extracted generator)

Same command and run as above. The swap bench's trim run now lasts 600 ns after the release, because at ff with passives high the first 300 ns ended before ramp 1 reached 0.975 V.

| Crossing | Step, ramp 3 / 2 / 1 (mV) | Worst step (mV) | Dummy match (%) |
|---|---|---|---|
| slow and cold | -0.015 / -0.020 / -0.041 | 0.041 | 5.08 |
| fast and hot, low supply | -0.021 / -0.029 / -0.061 | 0.061 | 5.18 |
| ss, passives low | -0.019 / -0.025 / -0.053 | 0.053 | 6.08 |
| ff, passives high | -0.004 / -0.008 / -0.033 | 0.033 | 5.16 |

The swap step is within its 0.1 mV at every crossing. The dummy match misses its 0.3% at every crossing as it does at the three corners, and stays listed in `signoff/pending`.

With the previous comparator (input pair W=4 L=1) and the nfet dummy, the same bench gave 0.105 mV at slow and cold and 0.171 mV at ss with passives low, and no figure at ff with passives high.
