# Line delay depended on its own edge history

## What failed
At tt, band 0, DAC code 255, the line's first rising edge after the operating point took 767 ps from tap 0 to tap 8, and the second and later edges 567 ps, with a reference period of 3 ns. At a period of 0.9 ns the same setting gave 727, 638, 622 and 614 ps on four successive edges. The tuning curve therefore depended on how it was measured, and a first version of the tuning bench that timed only the first edge chose the wrong DAC code. In the first closed-loop run (tt, 600 MHz, +50 ps, band 3) the first comparison after wake read -115 ps where +50 ps was set, because the first line delay after standby was 1523 ps against 1684 to 1696 ps for the next ones.

## Cause
An unselected band capacitor hangs from the output with its bottom plate on the drain of an off nmos switch to VSS. When the output falls, the bottom plate is pushed below VSS, the off switch conducts in reverse and clamps it, so the capacitor loads that edge. Over a few edges the bottom plate is pumped up until it no longer clamps, and between edges it leaks back, at a rate that sets the dependence on the period. With every band selected (no floating plate) the first-edge and period effects fell to 4 % and 1.5 %. A residual first-edge effect of 5 to 10 % remains with the floating plates removed, which points at the charge held on the shared starved rails during a long pause.

## Fix

Every band switch of kielo_dcell, and the copy on tap 0 in kielo_line, now sits between the output and its capacitor, and the capacitor goes to VSS. Both switch terminals stay at or above VSS, so an unselected capacitor is never reached through a reverse-conducting switch. The switch is nmos_slvt with 192 fins, and the band capacitors were resized to 43, 58, 72 and 93 fF times cspread (doc/sizing.md).

benches/line_history.py (tt, code 255, build/band_series/history) times five edges at a 3.2 ns period and five at a period equal to the steady line delay. Band 0 gave 590.4 ps on the first edge and 588.5 ps from the second on, and 579.7 ps at the matched period. Band 4 gave 1335.6 ps and then 1287.4 ps, and 1259.2 ps at the matched period. The pumping of the floating plates is gone. The first edge in band 4 is still about 4% slow and the delay at the matched period 1.5 to 2.2% short, which is the residue seen before with every band selected.

The tuning bench still times the second edge, and the loop bench still calibrates the chosen code at 1/fref and leaves the first two comparisons after wake out of the decay fit.

## Still open

With the series switches the operating point of LINE_DECK (benches/kielo_bench.py) no longer converges at ff. The line decks of benches/ add the KLU solver and a nodeset on VBN and VBP at ff, which was enough for band 0 but not for band 1 at code 0.

The series switch also made the rising edge of every cell slower than the falling one. benches/line_spacing.py at tt gave half-cycle errors of up to 13.4% and a P/N skew of +14 to +45 ps at 600 MHz in band 4, and 6.9% and up to +15.9 ps at 1 GHz in band 1, against 1.6% and 2.4 ps with the shunt switches (doc/failures/dcell-series-switch-skew.md). The shunt netlists are kept in build/band_series/shunt.
