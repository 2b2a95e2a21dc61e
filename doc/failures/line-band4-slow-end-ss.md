# Delay line: band 4 could not hold a slow wake at 600 MHz and ss

## What failed
The loop bench at ss, 600 MHz and +50 ps needs stored codes that give a line delay of 1716.7 ps at the running period of 1666.7 ps. Band 4 gave 1527.7 ps at code 67 and 1651.8 ps at code 17, and the current law put the target below code 0, so the bench stopped with "no band reaches a line delay of 1716.7 ps".

## Cause
The slow end of band 4 at ss was about 1706 ps at the running period, only 2% above the period. The blocks bench showed 2.31 GHz as the lowest output, but it times the band ends at their own, longer period, and the line runs about 1.5% faster at the shorter period of the loop. A line that drifted slow during standby at the low end of the range then had no code to wake with.

## Fix
CB4P, CB4N and their tap 0 copies CT4P and CT4N went from 93 fF to 105 fF. At ss the slow end of band 4 is now 1773 ps at its own period (2.256 GHz), and the least band overlap at ss is 17.2% (bands 3 and 4). The band plan is re-spaced as a whole with the final cell later, when both ends of the range get at least 5% of margin at every corner.

## Runs
`python3 benches/kielo_bench.py loop --corner ss --fref 6e8 --wake-error 50` (build/int4/ss_6e8_50, before), `python3 benches/kielo_bench.py blocks --corner ss --fref 6e8` (build/int5/blocks_ss, after).
