# Pump: replica amplifier holds the UP source off with VC at 0 V

## What failed
With VC held only through 1 Gohm, the operating point of a PFD and replica-biased pump copy at tt settled with VC at 0.5 mV, vbp at 0.66 V, the replica node and the dummy node at 0 V, and the UP source off. The transient from there pumped DN charge only.

## Cause
The amplifier's input pair is nmos. With VC and the replica node near VSS both inputs are off, nothing pulls vbp down, vbp floats up and the UP source stays off. The DN sink still pulls VC down through the leakage of its switch, so the state holds itself. A loop that ever let VC fall that far would have no UP current to pull it back.

## Fix
A 1-fin nmos_rvt device on dn_bias bleeds about 0.1 uA from vbp. It moves the amplifier's balance by about 1 mV in normal operation, and when both inputs are off it pulls vbp down, so the UP source turns on and VC can rise into the amplifier's range. The bench now holds the free VC copy through 10 Mohm, and its operating point sits at the offset.

## Runs
`python3 benches/pfd_cp.py --corner tt` on the netlists before and after the bleed device, and the node voltages of that deck's operating point with `op` and `print`.
