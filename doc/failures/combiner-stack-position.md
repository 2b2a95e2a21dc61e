# Combiner: output cycles unequal with plain two-input gates

## What failed
The first combiner merged the four pulses with two plain NOR2 gates and a plain NAND2. At tt and 4 GHz the four output cycles at Y had high times of 130.33, 130.80, 129.65 and 130.17 ps and periods of 247.8, 253.9, 247.8 and 250.6 ps, so the duty ranged from 51.5 to 52.6 %.

## Cause
In a series pair the internal stack node is charged or discharged together with the output only when the outer device switches. Each pulse drove a different stack position in the pair gate and in the final NAND2, so both the rising and the falling edge of each output cycle had its own delay.

## Fix
Every series pair is now two half stacks in opposite order (N39 to N42, N45 to N48, N51 to N54), which costs six devices. All four cycles then matched to 0.01 ps at every corner.

## Runs
benches/combiner_run.py (deck tb_combiner.sp) at tt, run folder build/combiner/tt_1000ps with the first netlist. The folder has since been reused by the fixed netlist.
