# Window comparator: hysteresis lost at 0.45 V input and 0.665 V supply

## What failed
At ss with the window moved up so that VHI was 0.45 V, the ABOVE comparator showed 0.8 mV of hysteresis and a rising threshold 4.2 mV above VHI (benches/wcomp_common_mode.py, ss).

## Cause
The hysteresis switch was an nmos_lvt of one fin whose source sits on the tail node, about 0.35 V at that input level, so it had only 0.3 V of gate drive at 125 C and barely conducted. The rvt load diodes also left the input pair with less than 0.1 V of drain-source voltage.

## Fix
The switch became an nmos_slvt of two fins, and the loads became pmos_lvt. The output inverter was moved to pmos_slvt over nmos_rvt, so its trip point stays near the load diode voltage and the systematic offset stays small.

## Runs
build/bias_wcomp/wcomp_cm410_ss (before and after) and build/bias_wcomp/try/A and B (the two candidate fixes at ss).
