# Bias: pump band legs starved by a low ICP

## What failed
The band legs of the pump mirror were first switched by pmos_slvt devices of the same fin count as each leg. With the 8-fin pump diode of the testbench, ICP sat at 0.22 V at tt in band 0 and the measured s(band) was 1, 0.843, 0.602, 0.422 and 0.298 instead of 1, 0.690, 0.476, 0.328 and 0.226. K_cp was 3.5 instead of 4.5 (benches/bias_sweep.py, tt).

## Cause
A pmos switch whose gate is at VSS and whose source is at ICP has only 0.22 V of gate drive, so it dropped most of the leg's drain voltage. The band 0 current was cut most, which inflated every ratio to it.

## Fix
Each switch now has four times the fins of its leg. The remaining error comes from the ICP level itself. An 8-fin diode carries up to 150 uA at band 0 and holds ICP at 0.14 to 0.24 V instead of VDD - 0.3 V, so the legs lose some current through DIBL in band 0. With a 32-fin diode (ICP at 0.31 to 0.36 V) s(band) is within 3% of the target at every corner.

## Runs
build/bias_wcomp/bias_sweep_tt (first version), then build/bias_wcomp/bias_sweep_{tt,ss,ff}_p8 and _p32.
