# Bench: the pump-current deck had no operating point at ff

## What failed
The blocks and loop benches read the pump's UP and DN currents from a DC operating point of
kielo_bias and kielo_cp with VC held at VMID plus an offset. At ff and -40 C that operating point
failed with "trouble with node xbias.vtop" in the blocks bench (band 4, code 127) and in the loop
bench's wake search (band 4, code 111, VC at VMID + 64 mV), so neither bench could run at ff
(`python3 benches/kielo_bench.py blocks --corner ff` and `loop --corner ff --fref 6e8`, commit
a999f5e).

## Cause
The deck drove one source into VC and steered the other into the pump's dummy node. The dummy
follower cannot carry a whole pump current in DC, which never happens in operation, where both
sources are steered together. With both copies in one deck, or with DN alone on, the operating
point failed from one code to the next. A bias alone with a diode on ICP converged, and so did a
larger follower tail or a different start resistor in the bias in some decks and not in others.

## Fix
Each current is now read in its own deck, from a 20 ns transient that starts from a supply ramp as
the loop deck does, averaged from 16 to 20 ns and checked against the average from 12 to 14 ns
(0.5 %). The second deck steers both sources into VC, as during the PFD's reset pulse, and DN is
its current less UP's. At ff, band 4, code 111 it reads 21.71 uA of UP, as the operating point did
where it converged, and at tt, band 2, code 54 38.59 and -40.16 uA against 38.61 and -40.18 uA
from the operating point (commit b788506).
