# Crossings

Each block's shortest bench was run once outside CI at the crossings that the supply and temperature ranges allow, beyond the three corners that CI runs. A crossing that breaks a block or misses a row is mended and kept as a row, or listed in `signoff/pending`.

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| slow and cold | ss | 1.62 V | -20 C | typical |
| fast and hot on a low supply | ff | 1.62 V | 85 C | typical |
| passives fast against slow transistors | ss | 1.62 V | -20 C | low |
| passives slow against fast transistors | ff | 1.98 V | 85 C | high |

The configuration is `benches/crossings.toml` (kind models, the four crossings as corners, the cells of `signoff/channel.toml` with the drawn generator), and `make crossings` runs the five benches below at each crossing. It is not part of CI.

## Ramp generator (extracted layout)

Command: `signoff sim benches/crossings.toml ramps --corner CROSSING --samples 0`, with the ramps bench trimming IREF first. These runs carry the column load of the W=1.5 selector (38 fF a column) and the 20 pF VSTART decoupling at the generator.

| Crossing | IREF (uA) | Slopes 1 / 2 / 3 / 4 (mV per clock) | Worst pair (%) | Restarts 1 / 2 / 3 / 4 (LSB) |
|---|---|---|---|---|
| slow and cold | 3.439 | 1.00039 / 1.00026 / 1.00007 / 0.99992 | 0.047 | -0.121 / -0.016 / 0.021 / 0.025 |
| fast and hot, low supply | 3.437 | 1.00004 / 0.99994 / 0.99974 / 0.99955 | 0.049 | -0.099 / -0.008 / 0.025 / 0.029 |
| ss, passives low | 3.059 | 1.00043 / 1.00028 / 1.00007 / 0.99991 | 0.053 | -0.088 / -0.007 / 0.022 / 0.024 |
| ff, passives high | 3.809 | 1.00009 / 1.00009 / 0.99989 / 0.99962 | 0.047 | -0.117 / -0.012 / 0.026 / 0.031 |

The generator works at every crossing, and the slopes differ by at most 0.053% without mismatch. Ramp 2, which the reset budget names, restarts within 0.02 LSB everywhere. Ramp 1 restarts 0.12 LSB low at slow and cold and at ff with passives high, after its 252 mV fall, because the board reference recovers through 10 ohm and 100 nF. No row covers ramp 1's restart, and the ideal channel takes each fall's own start.

- At ff with passives high the ramps bench first gave no figure. Its first trim fall at 2.85 uA had not reached 0.965 V within its 700 ns, because the W=1.5 selector loads each ramp with 36 to 39 fF a column. The bench now starts its trim at 3.4 uA (`make crossings` then `signoff sim ... --out build/crossings/ff_rc_high_ramps`).

## Comparator and follower (schematic)

Command: `make crossings` (`signoff sim benches/crossings.toml ramps column swap rin_path overexposed --corner CROSSING --samples 0 -j 3`), with the follower on its own bias line, the W=1.5 selector and the two-step auto-zero.

| Crossing | c0, column bench (clocks) | Offset (mV) | Column power (uW) | RIN path (kohm) |
|---|---|---|---|---|
| slow and cold | 8.16 | 0.024 | 17.9 | 23.8 |
| fast and hot, low supply | 7.09 | 0.061 | 21.2 | 12.0 |
| ss, passives low | 7.89 | 0.027 | 18.1 | 23.8 |
| ff, passives high | 7.09 | 0.052 | 34.3 | 5.5 |

The comparator works at every crossing, and the RIN path stays under 30 kohm. The power row is judged at typical only. The 34 uW at ff with 1.98 V and 85 C is above the 30 uW of that row and is recorded here.

| Crossing | Overexposed row (mV) | Own movement, dark neighbours (mV) | Image share (mV) |
|---|---|---|---|
| slow and cold | 0.048 | 0.002 | 0.046 |
| fast and hot, low supply | 0.091 | 0.053 | 0.039 |
| ss, passives low | 0.051 | 0.002 | 0.050 |
| ff, passives high | 0.080 | 0.047 | 0.032 |

The overexposed row holds at every crossing. At the fast corner, at 1.98 V, it misses 0.1 mV by the dark column's own movement as its FD leaks at 85 C, and stays listed in `signoff/pending`.

## Ramp selector (schematic, extracted generator)

Same command and run as above.

| Crossing | Step, ramp 3 / 2 / 1 (mV) | Worst step (mV) | Dummy match (%) |
|---|---|---|---|
| slow and cold | 0.023 / 0.027 / 0.035 | 0.035 | 2.64 |
| fast and hot, low supply | 0.026 / 0.028 / 0.031 | 0.031 | 1.51 |
| ss, passives low | 0.023 / 0.025 / 0.033 | 0.033 | 1.99 |
| ff, passives high | 0.008 / 0.001 / 0.001 | 0.008 | 2.13 |

The swap step is within its 0.1 mV at every crossing. The dummy match misses its 0.3% at every crossing, as it does at slow and fast, and stays listed in `signoff/pending`.
