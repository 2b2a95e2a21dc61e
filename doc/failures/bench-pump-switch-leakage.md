# PFD and pump bench: a source cut off by both switches still leaks

## What failed
The first currents deck measured each source with the other one cut off by opening both of its switches. At ss, VMID - 100 mV and 39.5 uA of ICP it read UP 41.0 uA and DN 40.3 uA (1.8 % apart), while a pump with both sources into VC passed only 0.03 uA.

## Cause
The open slvt switches of the cut-off source leak about 0.7 uA at 125 C with 0.4 V across them, which adds to or takes from the source that is measured.

## Fix
The deck reads UP with DN steered into the dummy node and the net current with both sources into VC, and DN is UP less that net current, as the blocks and loop benches do. UP and DN then agree within 0.13 % at tt, ss and ff and VMID +- 100 mV.

## Runs
`python3 benches/pfd_cp.py --corner ss --vc-offset -100` with the earlier currents deck and the present one, on commit 13f9b30's netlists.
