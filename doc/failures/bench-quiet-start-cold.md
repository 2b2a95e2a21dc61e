# Benches: the quiet start is shorter than the bias start-up at -40 C

## What failed
Where a tuning run finds no operating point, benches/kielo_bench.py starts it from a quiet transient of QUIET_TIME (4 ns) with every source at its value at time 0. With the real bias in the tuning deck that start failed at -40 C. At ff the range bench stopped because "the line still moves 121 ps before the first reference edge", and at ss, -40 C and 0.665 V band 0 at code 0 gave "5 tap 0 falls for 6 reference edges" (`python3 benches/kielo_bench.py range --corner ff` and `range --corner ss --temp -40 --vdd 0.665`, commit 9b34a73).

## Cause
The bias is still starting when the quiet time ends. The tuning deck was traced from 0 V with REF held low and 2 ps steps, which is what the quiet start does.

| Time (ns) | ff, band 2, code 0 | ss, -40 C, 0.665 V, band 0, code 0 |
|---|---|---|
| 1 | reference amplifier output OUT at 0.20 V, VBN at 0.08 V | OUT at 0.08 V, VBN at 0.04 V |
| 2 | VBN at 0.31 V, taps still near 0.17 V | OUT at 0.16 V |
| 3 | tap 0 settled, tap 8 still high | OUT at 0.23 V, the reference loop closes |
| 4 | tap 8 settled | VBN at 0.08 V |
| 5 | | VBN at 0.34 V, taps still moving |
| 6 | | tap 0 within 17 mV of VDD, tap 8 crossing |
| 8 | | every node settled |

The slow step lies in kielo_bias. From 0 V, its reference amplifier steers the whole tail current into OUT, and CC (150 fF) sets the slew. At ss, -40 C and 0.665 V the tail carries 14 uA, so OUT rises at 78 mV/ns and needs about 3.5 ns to reach its 0.27 V. Only then do PREF, Y and the DAC start, and the line starts about 1 ns after VBN. At ff the same takes about 2 ns. Because every cell starts at once, tap 8 settles about one line delay after tap 0, so the slow bands finish last. A start of 4 ns leaves the ss line still starting, and at ff it leaves tap 8 within a period of the first reference edge.

## Fix
The bench should quiet the deck for 12 ns (QUIET_TIME = 12e-9 in benches/kielo_bench.py). That covers the 8 ns that the slowest trace needed with 4 ns to spare. The quiet transient costs little once the deck has settled, because nothing then moves. A bench with QUIET_TIME set to 12 ns and nothing else changed was run on commit ae38017.

| Run | Result | One core (s) |
|---|---|---|
| range, ss, -40 C, 0.665 V, QUIET_TIME 4 ns as drawn | band 0, code 0 gives 5 tap 0 falls for 6 reference edges | |
| range, ss, -40 C, 0.665 V, QUIET_TIME 12 ns | completes, 0.84 to 4.26 GHz, least overlap 14.1 % | 155 |
| range, ss, -40 C, 0.735 V, QUIET_TIME 12 ns | completes, 0.92 to 4.61 GHz, least overlap 15.2 % | 138 |
| range, ff, QUIET_TIME 12 ns | completes, 1.73 to 6.62 GHz, least overlap 24.1 % | 236 |

The circuit fix would shorten the bias start-up itself, for example by starting OUT from a level nearer its settled 0.27 V or by a larger tail current while OUT is low. kielo_bias was not changed here.

## Runs
The traces are the tuning deck of `benches/kielo_bench.py` with REF held low, run as a transient from 0 V (`uic`) to 16 ns in 2 ps steps, on commit 101f2e0. The range runs set QUIET_TIME from a wrapper that imports the bench and calls its main, with `range --corner ss --temp -40 --vdd 0.665`, `--vdd 0.735` and `range --corner ff`.
