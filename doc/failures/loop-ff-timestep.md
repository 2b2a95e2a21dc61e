# Loop deck stops at the fast corner

## What failed
In the whole sign-off run on a clean clone, all four loop runs at ff (600 MHz and 1 GHz, both wake signs) stopped with ngspice's "timestep too small" between 28 and 46 ns, during or just after the wake, so the fast corner gave no loop figure. The same decks at tt and ss ran to the end. At ff the line's operating point also fails to converge with the series band switches, so every tuning point of the block bench at ff is run a second time from a supply ramp.

## Cause
Not found yet. An earlier tt run at 1 GHz with the shunt band switches had stopped the same way at 63 ns with a 5 ps step ceiling; a copy with `rshunt=1e12` was stopped for time before it reached that point, so the option is untested. The series switches of the band capacitors leave nodes that are held only by off devices, which fits both the failed operating point and the step failures.

## Fix
Open. The next step is to run the ff deck with `rshunt`, with a 2 ps step ceiling, and with `method=gear`, and to give every capacitor plate behind an off switch a weak defined path.
