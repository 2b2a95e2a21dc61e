# PFD: release races the first tap 0 edge

## What failed
With the input inverter on TAP0N, the PFD's enable came only 15 ps (tt) and 11 ps (ff) after the inverted tap 0 edge reached the core in the wake copy of the sweep bench, and 9 ps when the tap edge was slowed by a shared source. The P/N skew at tap 0 has been -27 to +45 ps in earlier line runs, so a TAP0P that rises before TAP0N falls would let the first tap 0 edge start an UP pulse and pair it with the first tap 8 edge.

## Cause
The retiming flop is clocked by TAP0P, while the core now sees the same edge one inverter later through TAP0N. The flop's clock-to-output delay was the whole margin.

## Fix
kielo_pfd slows the release of its enable (two inverters with a 1-fin pull-up into 2 fF), while the clear stays fast. The enable now reaches the block gates 53 ps (tt), 87 ps (ss) and 33 ps (ff) after the inverted tap 0 edge, and the first UP pulse after wake comes from the second tap 0 edge at every corner.

## Runs
`python3 benches/pfd_cp_sweep.py --corner tt|ss|ff` (wake copy, figures wake_margin_ps and wake_first_up_ns), build/pfd_cp_sweep.
