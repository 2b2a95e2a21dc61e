# Reference buffer: its bias kicks lengthen every other output cycle

## What failed

In the clean-clone loop run at tt and 1 GHz the four output cycles read 52.8, 50.6, 53.6 and 50.9% (wake error -50 ps). The loop bench counts its cycles from the first spine rise 1.6 periods before the end of the run, which at 1 GHz is the rise at TAP2N, so its cycles 0 and 2 are the high times of cells 3 and 7. benches/line_spacing.py with the line locked on the PFD path (tt, 1 GHz, band 1, code 39, build/before) showed the same pattern of four cells:

| Cell | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| Half-cycle (ps) | 126.1 | 128.2 | 128.1 | 121.3 | 120.7 | 125.4 | 128.8 | 121.4 |

## Cause

With the line locked to T, every eighth of the period holds one rising and one falling cell edge (cell k and cell k + 4), and each edge kicks VBN and VBP through the starve devices. The starved stage of kielo_refbuf shares VBN and VBP and switches at both edges of REF, in the eighths of cells 4 and 8, so those two eighths carry an extra kick and the cells that switch next run slow or fast. Runs at the same point without the lock (build/diag):

| Run | Half-cycles, cells 1 to 8 (ps) | Line duty of the four cycles (%) |
|---|---|---|
| as built (base) | 126.3 128.0 127.7 121.7 120.9 125.5 128.6 121.4 | 49.66 51.21 49.07 51.44 |
| refbuf starve gates on ideal copies of VBN and VBP (refiso) | 128.3 126.1 124.8 124.4 123.2 123.5 125.9 123.7 | 50.43 50.09 49.94 50.43 |
| line and refbuf both on ideal copies (ideal) | 127.9 126.0 124.9 124.7 124.0 123.3 125.5 123.7 | 50.36 50.03 50.13 50.36 |
| NCN and NCP restored to 60000 fins (ncap60k) | 128.0 126.3 125.3 124.1 123.7 123.4 125.8 123.3 | 50.35 50.24 50.06 50.49 |
| line on ideal copies, refbuf alone on VBN and VBP (lineiso) | 135.4 126.0 123.8 118.6 131.4 123.3 125.7 115.7 | 51.80 51.08 51.59 52.07 |

Isolating the refbuf stage alone removes the pattern as completely as isolating everything. The 60000-fin capacitors also remove it, but VBP then settles about 7 ns after the supply ramp instead of 2 ns.

## Fix

The starve gates of the refbuf stage are fed through 3 kohm with 200 fF to their own rail (RBN, CBN, RBP, CBP), about 0.7 ns with the gate capacitance. The stage's kicks are then spread over several eighths of the period. No device was added. At the same point, locked (build/t2): 126.5 126.4 125.6 124.5 122.9 123.6 126.3 124.2 ps, line duty 50.00, 50.22, 49.86 and 50.41%.

Two other filters failed first. 10 kohm with 200 fF settled in about 3 ns, so at the third reference edge after the supply ramp the stage's gates were still 23 mV off and cell 1 ran 26% long (build/rc1). 50 kohm with only the gate capacitance let the stage's own kicks move its gates, and cell 1 ran 18% short (build/diag2/r50k). Tap 0 must see a stage biased like the cells, so keep the filter under about 1 ns.

At ff the rises of cells 3 and 7 still run 3 to 4% long and the fall of cell 8 4% short. The line on ideal bias copies gives the same (build/diag5/ideal), so that is the cell's own rise and fall balance and the lighter tap 8 load, not a kick. In band 4 at 600 MHz the rises of cells 5 and 7 differ by 8 ps at tt with the filter, as with the refbuf stage on ideal copies (build/diag6/refiso), while the whole line on ideal copies brings them within 1 ps (build/diag6/ideal). That residue comes from the cells' own kicks, and it is left in the duty figures of doc/sizing.md.

## Runs

`python3 benches/line_spacing.py --corners tt --freqs 1000 --point tt:1000:1:39 --no-lock` with `--variant` or `--swap` and `--extra` for the isolated cases, folders build/diag, build/diag2, build/diag3, build/diag5 and build/diag6. The locked runs are build/before (as built) and build/t2 (with the filter).
