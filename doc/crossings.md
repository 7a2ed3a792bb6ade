# Crossings

Each block's shortest bench was run once outside CI at the crossings that the supply and temperature ranges allow, beyond the three corners that CI runs. A crossing that breaks a block or misses a row is mended and kept as a row, or listed in `signoff/pending`.

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| slow and cold | ss | 1.62 V | -20 C | typical |
| fast and hot on a low supply | ff | 1.62 V | 85 C | typical |
| passives fast against slow transistors | ss | 1.62 V | -20 C | low |
| passives slow against fast transistors | ff | 1.98 V | 85 C | high |

The configuration is `build/scratch_lead/crossings.toml` (kind models, the four crossings as corners, the cells of `signoff/channel.toml` with the drawn generator). It is made by hand for these runs and is not committed.

## Ramp generator (extracted layout)

Command: `signoff sim build/scratch_lead/crossings.toml ramps --corner CROSSING --samples 0`, with the ramps bench trimming IREF first.

| Crossing | IREF (uA) | Slopes 1 / 2 / 3 / 4 (mV per clock) | Worst pair (%) | Restarts 1 / 2 / 3 / 4 (LSB) |
|---|---|---|---|---|
| slow and cold | 2.995 | 1.00045 / 1.00029 / 1.00008 / 0.99991 | 0.054 | -0.086 / -0.006 / 0.021 / 0.024 |
| fast and hot, low supply | 2.993 | 1.00003 / 0.99992 / 0.99970 / 0.99947 | 0.056 | -0.083 / -0.006 / 0.022 / 0.026 |
| ss, passives low | 2.665 | 1.00049 / 1.00032 / 1.00008 / 0.99989 | 0.060 | -0.073 / -0.004 / 0.020 / 0.021 |
| ff, passives high | 3.311 | 1.00017 / 1.00016 / 0.99993 / 0.99963 | 0.054 | -0.092 / -0.006 / 0.025 / 0.028 |

The generator works at every crossing. The slopes differ by at most 0.06% without mismatch, and every restart is within 0.1 LSB.
