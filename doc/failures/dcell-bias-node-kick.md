# Delay line: the cell delay depends on the bias node impedance

## What failed
With the product cell, the line at tt in band 0 at 19.2 uA gave 57 ps a cell with VBN and VBP held only by the 8-fin diodes of the testbench, and 77 ps with 20 pF added on each bias node (build/line_try, tb_line.sp, drivers of 1920 fins).

## Cause
Every transition moves the drains of the starve devices (VPS, VNS) by several hundred millivolts, and their gate-drain capacitance kicks VBN and VBP. The 8-fin diode that sets VBN is far smaller than the eight starve devices it biases, so it cannot hold the node during an edge and the cell draws more than m I_B.

## Fix
None in the cell. The band plan and every figure of the line sweep are taken with VBN and VBP held only by the 8-fin diodes and an ideal current, as the bias contract states. A decoupling capacitor on VBN or VBP in kielo_bias would slow the line by up to 35% and move every band, so the bias and the line must be characterised together before such a capacitor is added.

## Runs
build/line_try/tt_b0_19200n (no decoupling) and build/line_try/a (20 pF on each bias node), both tt.
