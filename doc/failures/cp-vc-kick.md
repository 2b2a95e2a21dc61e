# Pump: VC moves by more than 0.5 mV around each pulse

## What failed
The pump's switching should move VC by under 0.5 mV around each tap 0 edge. With VC on C_c alone, the PFD and pump bench reads a kick of 0.9 to 1.1 mV at VMID and 1.7 to 4.2 mV at VMID +- 100 mV at tt, ss and ff. In the loop runs VC moves by 1.5 to 4.8 mV around the fall of BUF0N once locked.

## Cause
At VC = VMID + 100 mV an nmos switch with its source near VC conducts only with its gate above about 0.65 V, and the DN pair crosses near 0.4 V. The DN sink is nearly cut off while the pair changes over, its drain node dips by up to 140 mV, and VC refills it at the start of the pulse and gets the charge back at its end. The pmos pair does the same at VMID - 100 mV. Near VMID what remains is the difference between the pmos and nmos switches' channel charge and edge timing.

## Attempts
1. Crossing the UP pair low and the DN pair high (the kept PFD output stage) took the kick at VMID from 1.5 to 1.9 mV down to 0.9 to 1.1 mV and left it at 1.7 to 4.2 mV at VMID +- 100 mV.
2. Channel-charge dummies (24-fin devices with source and drain on VC, driven by UP and DNB, and their copies on the dummy node) cut the kick by about a third (2.7, 0.9 and 3.6 mV to 1.7, 0.6 and 2.5 mV at tt).
3. Ideal switch drives in a scratch deck, with the second switch of each pair 3 to 10 ps behind the first so that both conduct while they change over, still gave 1.1 to 6.0 mV at VMID +- 100 mV at tt, ss and ff.

## Result
The line does not follow the kick. A tuning run at the band, code and VC where each loop run settled (PFD and pump disabled, VC an ideal source) gives a steady delay within 0.1 to 0.24 ps of the locked line at tt, so the bias no longer passes the kick to the line as it did on the first-cut line (doc/failures/loop-first-comparison-shift.md). The kick itself is left as it is, and doc/pfd_cp.md gives the comparison for every loop run.

## Runs
`python3 benches/pfd_cp.py --corner C --vc-offset O` on commit 13f9b30 and its scratch variants; the loop runs of doc/pfd_cp.md and scratch tuning runs at their settled VC (kielo_bench's tuning_run with one segment at that VC).
