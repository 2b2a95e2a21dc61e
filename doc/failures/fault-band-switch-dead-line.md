# Planted band-switch fault: the line stops instead of losing its overlap

## What failed

The planted fault of tests/faults/band_switch_wrong_bit.patch gates the band 4 switches of the delay cell by the band 1 bits. It is meant to make the band overlap row fail with a value. With the fault in a copy, the blocks bench at tt stopped at band 1, code 0 with "6 tap 0 and 0 tap 8 falls for 6 reference edges", and a retry of that band end at 1.5, 2.25 and 3.4 times its planned period gave no tap 8 edge either. signoff counts a bench that stops as an error, not as a failing row, so the fault is not caught.

## Cause

Since the plates were parked, every plate has a 16-fin parking device gated by the complement of its own band bit (NR4P on BAND4B for plate 4). With the fault, band 1 turns the band 4 switch on while BAND4 is still low, so the parking device holds the plate, and through the 192-fin switch the cell output, at the rail. The starved inverter cannot pull the output away from it, so bands 1 to 3 pass no edge at all.

## Fix

None yet. The fault stays in kielo.toml and is listed in signoff/pending. It needs either a planted slip that keeps the line running (the wrong bit on the switch and on its parking device together makes bands 3 and 4 equal, which the band order check also stops on) or a blocks bench that reports a band that passes no edge as a failing figure rather than stopping. A retry of band ends at longer periods was tried and withdrawn, because it cannot reach a dead band and only lengthens the faulty runs.

## Runs

The blocks bench at tt on a copy of the tracked files with the patch applied (`patch -p1 < tests/faults/band_switch_wrong_bit.patch`, then `python3 benches/kielo_bench.py blocks --corner tt --fref 6e8`), with and without the retry, in /tmp/fault/build/blk_tt.
