# Bias: g leaves its window at the temperature crossings

## What failed
g = d ln I_B / dVC is 0.611 at tt, 0.508 at ss and 0.649 at ff, inside 0.45 to 0.75. At the crossings it is 0.821 at ss and -40 C and 0.403 at ff and 125 C, so a 50 ps error at 1 GHz would not fit in VC's linear range at ff and 125 C (design review R2).

## Cause
g is about RREF / (RG (VDD - VSG)) times 0.9 for the followers and 0.8 to 0.84 for the compression of the DAC and the VBN mirror. The diode NR1 runs in weak inversion, so VSG falls by about 1.3 mV/K and the reference current rises 1.6 times from -40 to 125 C (design review R25). g falls by the same factor.

## Fix
The reference is now VR / RREF with VR a fixed share of VDD, so g is RREF / (RG VR) times the
followers' gain. Over -40 to 125 C and 0.665 to 0.735 V it reads 0.535 to 0.653 per volt at tt, ss
and ff and every code (`python3 benches/bias_drift.py`, 6b81257). The pump legs are still rvt on
an lvt diode, so ICP over I_D is now 1.75 at tt, 2.87 at ss and 1.05 at ff at code 128
(`python3 benches/bias_sweep.py`, 6b81257), and a follows that ratio.

With VR taken from an rvt diode's VGS, so that the line's delay at fixed codes holds over
temperature, g rises hot as VR falls and reads 0.538 to 0.697 per volt at tt, ss and ff, every
code and the whole grid (`python3 benches/bias_drift.py`, f0833c9).

## First version
Not fixed in the first version. A reference current that is flat over temperature, which R25 already requires, makes g flat with it. The pump legs' temperature slope was sized with the present reference, so it must be reduced (for example with lvt legs on an slvt diode) once the reference is compensated, or a rises by about 1.6 times from hot to cold.

## Runs
build/gain/cross_ss_m40 and build/gain/cross_ff_125 (`SIGNOFF_TEMP=-40 python3 benches/loop_gain_sweep.py --corner ss --bands 3`, `SIGNOFF_TEMP=125 ... --corner ff --bands 3`), before the pump change. g does not depend on the pump legs.
