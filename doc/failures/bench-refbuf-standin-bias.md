# Reference buffer testbench: stand-in bias and edges counted from zero

## What failed

`python3 benches/crossings.py --blocks refbuf --jobs 2 --out build/crossings_refbuf` on commit d474053 failed at all seven conditions. The first gated edge sat 3 to 17 ps off the steady edge against +-2 ps, TAP0P read 72 to 108 mV while gated after the run against about 70 mV, and the 20 to 80 % rise of TAP1P read -494 ps at ff and ff_rc_high. The deck of that commit, run again at ff on the same netlists (`python3 benches/spicerun.py` on `git show d474053:benches/tb_refbuf.sp`, `--corner ff`), gave a first edge 14.3 ps late, 107.7 mV on TAP0P and -494.2 ps for the TAP1P rise.

## Cause

Three faults of the bench, none of the buffer.

1. The starved stage and the two delay cells were biased by 25 uA into single 8-fin diodes. The product's cells have 512 and 480-fin series-pair starve devices on the 512-fin diodes of kielo_bias at about 1.5 mA (code 128, tt), so the stage ran at neither the product's current nor its bias impedance. Tap 0 also lacked the band loads that kielo_line puts on it and the combiner's tap buffers, and the line beyond cell 2 was missing, so no cell kicked the bias as a running line does.
2. The gated-after window opened 0.3 T after the REF fall that shut the gate. At that time the last gated fall of TAP0P is still in its tail, and the 107.7 mV was read at the window's first point.
3. Every measure counted crossings from time zero. A crossing of TAP1P before the first gated edge paired the 20 % crossing of one edge with the 80 % crossing of an earlier one.

## Fix

`benches/tb_refbuf.sp` now biases the buffer from kielo_bias with VC held at VMID and loads it as kielo_dll does: the whole line, the combiner with its tap buffers, the spine buffer into 50 fF, the PFD held reset, the PFD enable flop on TAP0P, and the divider and the standby flops on REFO. The gate flop is cleared at the start, so the operating point has the line at rest, as after standby. `benches/refbuf_run.py` runs the deck at the condition, places the line within 2 % of the 1 GHz period by band and code (at most four runs), and times every edge from its own REF edge. The first gated edge is judged at BUF0N on the PFD path against gated edge 7, once edges 5 to 7 agree within 0.5 ps, as the blocks bench judges the line. The gate is checked from the start of each REF rise that it must block.

## Runs

After the fix, `python3 benches/crossings.py --blocks refbuf --jobs 2 --out build/crossings_refbuf` on commit ef61c94 passed at all seven conditions. The first gated edge at BUF0N reads -1.13 to +0.58 ps from the steady edge, TAP0P stays under 23 mV and TAP0N over 648 mV while gated, and every tap 0 and tap 1 rail comes within 5 mV of each supply rail or beyond it in the steady cycle.
