# Delay cell: unit cell scaled up put band 0 far below the range

## What failed
The first product cell was the unit cell times 192 (576-fin starve devices, 768-fin inverter devices). In the line at tt its band 0 cell delay was 37 to 57 ps over the DAC range (build/line_s1, tb_line.sp), against about 90 ps planned from the unit chain. With band 0 that fast, five bands of about 1.5 to 1 could not reach 208 ps at ff with 15% of overlap at ss.

## Cause
In the unit cell the fixed wire capacitors (0.15 fF a net) are a large part of the load, so the unit delays are slower than those of the same cell scaled up, where the wire capacitance is negligible. The VBN and VBP kick of the large starve devices (doc/failures/dcell-bias-node-kick.md) speeds the product line further.

## Fix
The inverter devices were raised to 1920 fins, which makes their gate the main band 0 load, and m was lowered from 72 to 36. Band 0 then runs from 97 to 154 ps at tt (build/line_s5). Note that the off band switches also load band 0 through their capacitors, so band 0 moves by a few picoseconds when the band capacitors change.

## Runs
build/line_s1 (unit times 192), build/line_s2 (1920-fin inverters, m = 72), build/line_s5 (product cell), all with benches/line_sweep.py.
