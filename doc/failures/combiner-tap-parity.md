# Combiner: even and odd taps loaded differently

## What failed
The spare rails were first loaded with mirror gates NOR(TAP2jP, TAP2j+1N). Every rail then drove one NOR input, but over the rising edge of its tap an even tap drew 0.103 fC on P and 0.191 fC on N, and an odd tap 0.183 fC on P and 0.166 fC on N (tt, 80 ps ramps). Odd taps took 19 % more charge, which would make the odd cells of the line slower than the even ones and move the output duty in the loop.

## Cause
A gate input whose output switches at that edge draws Miller charge. In the mirror gates the output stayed low at the rising tap edge, while the used inputs saw their pulse start or end.

## Fix
The spare rails now form the pulses from each odd tap to the next even tap, NOR(TAP2j+1N, TAP2j+2P), with inverters on TAP0P and TAP8N. Every P rail of taps 1 to 8 draws 0.1832 fC and every N rail 0.1908 fC at tt, and the spread is below 0.08 % at every corner.

## Runs
tb_combiner.sp with the qp and qn measures, run folder build/combiner/try_tt, then benches/combiner_run.py at tt, ss and ff.
