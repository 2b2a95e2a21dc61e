# Combiner: pulses 5 ps too long

## What failed
With 4-fin pmos devices in the pulse gates, CKI was high for 52 % of each cycle at tt and 4 GHz (130 ps instead of 125 ps).

## Cause
The pulse starts when TAPkN falls and the pmos pair pulls up, and it ends when TAPk+1P rises and one 2-fin nmos pulls down. With the pmos pair stronger, the gate switched above mid-rail, which moves the start earlier and the end later on the 80 ps tap ramps. The pulse gate rose 14.4 ps after TAP0N and fell 19.2 ps after TAP1P.

## Fix
The pulse and dummy gates use 3-fin pmos devices. CKI duty is 50.1 % at tt, 50.7 % at ss and 49.6 % at ff (4 GHz, 80 ps ramps). Note that the switching point still sits slightly above mid-rail, so slower tap edges lengthen the pulse (CKI duty 51.6 % at ss with 125 ps ramps).

## Runs
benches/combiner_run.py at tt, run folder build/combiner/tt_1000ps, and a debug copy of the deck (dbg.sp) in that folder that wrote the internal nodes.
