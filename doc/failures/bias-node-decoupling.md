# Bias start-up too slow with large decoupling on VBN and VBP

## What failed
To damp the switching kicks that the line's 296-fin starve devices put on VBN and VBP, 60000-fin gate capacitors (about 2.4 pF) were placed on both nodes, held only by the 8-fin diodes of kielo_bias at I_B of about 25 uA. In the closed-loop runs at tt, 600 MHz (both wake signs), the first tap 0 edge came about 20 ns after the wake instead of three reference cycles, the next tap 0 intervals were 1.38 to 1.57 ns against a 1.58 ns period, and VC ran to a rail (0.68 V at +50 ps, 0 V at -50 ps).

## Cause
The diodes slewed the 2.4 pF at about 10 mV/ns, so VBN and VBP were still rising when the loop woke, 20 ns after the bias was enabled. The same capacitance with the diode's 1/gm of about 2.7 kohm also put a pole of about 6 ns in the path from VC to the line delay, near the loop's bandwidth.

## Fix
The bias diodes now carry 8 I_B in 64 fins, the same current density as before, so the cells' starve devices see the same VBN and VBP. The decoupling is 6000 fins (about 0.25 pF) on each node. The pole is then about 0.1 ns and the start-up a few nanoseconds, and the kicks are damped by the lower node impedance instead of the capacitance.
