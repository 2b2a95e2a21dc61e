# Delay line: the tap 8 dummies remember the edges before standby

## What failed

With the other cells' first-edge errors removed, cell 8 still ran 2.4 to 3 ps slow on the first edge after standby at tt and 1 GHz, whatever was done to the cells. Removing the PFD or the combiner from the deck did not change it, and a ninth cell on tap 8 did not either.

## Cause

The dummies on tap 8 drained into their own floating nodes. While the line ran, charge from every gate edge pumped those drains beyond the rails (DPN at 816 mV and DNP at -123 mV at tt), and during the 20 idle cycles they leaked back towards the rails (722 mV and -30 mV). The gate capacitance that tap 8 sees depends on those drain levels, so the first edge saw a lighter load than the steady edges. The dummies were later joined into inverters through 10 kohm to fix the cold operating point. The joined drains still move with an RC of the order of the period, and cell 8 then ran 2.7 ps slow at tt and 5.4 ps slow at ss on the first edge.

## Fix

Each dummy drain now reaches its own source through 200 ohm times rspread. No drain is held only by an off device, no current flows, and the drains settle within a few ps of every edge. Cell 8's first edge is then within 0.3 ps of its steady delay at every point measured.

## Runs

`python3 benches/line_history.py --corners tt --freqs 1000` with `--probe xline.dnn --probe xline.dpn --probe xline.dnp --probe xline.dpp` (build/e_probe8), with `--swap` removing the PFD or the combiner (build/e_nopfd, build/e_nocomb), with `--extra` adding a ninth and tenth cell (build/e_cell9), and with the tied drains (build/r4_128d). The resistive inverters of main were measured in build/h_m0 and the fix in build/six_m5/history.
