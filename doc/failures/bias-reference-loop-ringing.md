# Bias: the reference loop rang at start-up

## What failed
The first start-up run of the amplified reference (`python3 benches/bias_settle.py --startup
--corner tt --corner-only`, working tree on 1f21c83) ended unsettled. VMID, PREF and the supply
current swung by hundreds of millivolts and microamps to the end of the 40 ns run, and the EN
step stopped on "timestep too small".

## Cause
The loop runs through OUT, PREF, X and Y. OUT is the only high-impedance node, but with the wire
load alone its pole sits near 0.3 GHz while the loop gain is about 140, so the crossover lands
above the Y pole (RREF against NF3's drain, about 2 GHz) and the PREF pole.

## Fix
CC (150 fF) on OUT makes it the dominant pole. 100 and 300 fF also settle. 150 fF keeps the
reference up about 2.5 ns after the supply ramp at tt.
