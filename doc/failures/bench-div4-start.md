# Divider testbench: no operating point at ss and -40 C

## What failed

`benches/tb_div4.sp` found no operating point at ss and -40 C. Gmin stepping, source stepping and the transient operating point all failed, and ngspice named node CK.

## Cause

The bench started with CK and RN both low. The clock gate of kielo_div4 is a NAND stack (N1 on CK above N2 on RN), so its middle node NX was held only by the leakage of two off devices, which at ss and -40 C is too small for the solver. With a 1 Gohm diagnostic resistor on NX the same deck converged and divided by exactly 4 at 50.0 % duty. The divider itself is sound, and the loop deck starts from a supply ramp, where the node charges through the stack on the first clock.

## Fix

The bench now starts with CK high, so N1 conducts at the operating point, and its first rising edge comes at 1.5 T instead of 0.5 T. That edge fell inside the clear before, so every measured edge is unchanged, and the clock-to-Q measure counts one rise fewer to stay on the same edge (33.5 ps at tt and 45.3 ps at ss, as before).

## Runs

`python3 benches/crossings.py --blocks div4` failed at ss_cold in build/crossings/div4/ss_cold. The diagnostic deck was a copy of that folder with the resistor added. After the fix, `python3 benches/crossings.py --blocks div4 --conditions tt,ss_cold,ss --out build/cross_div4` passed.
