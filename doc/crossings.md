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

Command: the column bench (one column, MS_EN low, dark) through `signoff sim` at each crossing, on a scratch configuration with the same four corners as `benches/crossings.toml`.

| Crossing | c0 (clocks) | Offset (mV) | Column power (uW) |
|---|---|---|---|
| slow and cold | 5.32 | 0.017 | 17.4 |
| fast and hot, low supply | 4.84 | 0.076 | 21.2 |
| ss, passives low | 5.12 | 0.015 | 17.6 |
| ff, passives high | 5.15 | 0.066 | 34.2 |

The comparator works at every crossing. The power row is judged at typical only. The 34 uW at ff with 1.98 V and 85 C is above the 30 uW of that row and is recorded here.

## Ramp selector (schematic, extracted generator)

Command: `signoff sim benches/crossings.toml swap --corner CROSSING --samples 0 -j 1`, with the swap bench as committed (EQ 14 clocks before the first signal release).

| Crossing | Step, ramp 3 / 2 / 1 (mV) | Worst step (mV) | Dummy match (%) |
|---|---|---|---|
| slow and cold | -0.058 / -0.065 / -0.105 | 0.105 | 4.84 |
| fast and hot, low supply | 0.020 / -0.012 / -0.043 | 0.043 | 5.71 |
| ss, passives low | -0.086 / -0.102 / -0.171 | 0.171 | 7.24 |
| ff, passives high | no figure | | |

The swap step misses its 0.1 mV at the two slow crossings, and the dummy match misses its 0.3% at every crossing as it does at the three corners. At ff with passives high the swap bench's first trim run ends before ramp 1 reaches 0.975 V, so the bench gives no figure. These three cases are listed in `signoff/pending`.
