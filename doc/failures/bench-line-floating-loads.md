# Line testbench: floating stand-in drains

## What failed

The line testbench found no operating point at ss and -40 C. Gmin and source stepping both failed, and ngspice named the drain of a tap load stand-in and then VBN.

## Cause

Each tap was loaded with a 2-fin inverter stand-in whose drains went only to a wire capacitor, so at -40 C those drains were held by nothing but off-device leakage. The deck also shunted every node with 1 Tohm (rshunt), which had hidden the same fault at the other corners.

## Fix

Each stand-in drain now reaches its own source through 200 ohm times rspread, as the tap 8 dummies of the line do, and the shunt option is gone from `benches/tb_line.sp` and from the decks of `benches/line_sweep.py`.

## Runs

`python3 benches/crossings.py --blocks line --conditions ss_cold` failed in build/crossings/line/ss_cold, and passed after the fix with `--conditions ss_cold,tt,ff --out build/cross_line`.
