# Charge pump: UP current falls at high VC

## What failed
In the first pump, the UP current into VC fell from 51.9 uA at VC = 0.2 V to 37.3 uA at VC = 0.5 V at ss, and the DN current at VMID was 10 % above the UP current. The same pump with 6-fin switches gave 32.4 uA at 0.5 V.

## Cause
The headroom at ss and VC = 0.5 V is 165 mV for the UP source and its switch together. The 12-fin steering switch dropped 39 mV, which left the source 126 mV. Single 20 nm mirror devices also lose current through the drain-induced threshold shift, so every mirror copy whose drain voltage differed from its diode drifted. The DN feed device sits about 0.13 V higher than the reference diode, and the DN sink sits above its own diode, so both errors raised the DN current.

## Fix
The switches have 24 fins. Every mirror device is a series pair of 24-fin devices, and the DN feed pair has 23 fins to cancel its higher drain voltage. The UP current at VC = 0.5 V is now 41.5 uA at ss (47.2 uA at tt), and the UP and DN currents at VMID agree within 0.6 % at tt and ss and 2.4 % at ff. The UP source is still short of headroom at ss above about 0.45 V, which only matters far from VMID.

## Runs
benches/tb_cp.py at ss and tt (build/pfd_cp/tb_cp_ss, build/pfd_cp/tb_cp_tt), and the two variants in build/pfd_cp/exp (a: single devices, b: series pairs).
