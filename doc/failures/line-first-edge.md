# Delay line: the first edge after standby is off its steady delay

## What failed

benches/line_history.py runs the line with its real loads and the bias, lets it run for four reference cycles, shuts the line gate (LINE_EN of kielo_refbuf, 100 ps after a fall of REF) for 20 cycles and opens it again. It compares the delay of the first edge through the line with the fifth, on the PFD path (TAP0N fall to TAP8N fall) and on the other path (TAP0P rise to TAP8P rise), and also the refbuf delay from REF to TAP0N. The first edge must be within 2 ps of the fifth. No point meets it.

| Point (band, code) | Before: N path, P path, REF to TAP0N (ps) | This revision (ps) |
|---|---|---|
| tt, 600 MHz (4, 69) | -3.1, -2.8, +0.6 | -0.8, -3.1, -2.0 |
| tt, 1 GHz (1, 39) | -4.3, -4.3, +2.3 | -1.3, -3.2, +0.1 |
| ss, 600 MHz (4, 17) | +20.9, +21.4, +2.8 | +28.0, +23.0, +0.5 |
| ss, 1 GHz (2, 59) | +22.1, +23.6, +4.4 | +28.7, +26.7, +3.0 |
| ff, 600 MHz (4, 22) | -10.4, -9.8, +0.2 | -10.1, -11.3, -2.6 |
| ff, 1 GHz (1, 27) | -8.4, -9.5, +2.1 | -7.3, -9.6, -0.9 |

## Cause

Three effects add up, with opposite signs.

1. The cells never settle within half a period. Just before each edge of steady running at tt and 1 GHz, the high output of cell 1 and its VPS sit 30 mV under VDD and its VNS 30 mV over VSS, because the header leaves saturation in the tail and the next cell's Miller load is still switching (build/history_probe). After 20 idle cycles the outputs are at the rails, so the first edge has further to go and runs slow. With VBN and VBP replaced by ideal copies of themselves, the first edge was 27 ps slow at tt and 20 ps slow at ff, and the second edge was steady within 0.4 ps (build/history_ideal).
2. When the line starts, the average of every VPS falls from 0.70 V to 0.58 V and every VNS rises from 0 to 0.12 V. The gate-drain capacitance of the starve devices (3.6 to 4.3 fF each, build/cgd) carries this step into VBN and VBP. Over the first period VBP fell 2.6 mV and VBN rose 1.2 mV, and both settled in about two periods, so the first edges run fast. At tt this nearly cancels effect 1, at ff it outweighs it and at ss it is weaker.
3. At ss the band capacitors of the unselected bands, held only by the leakage of their off switches, drift while the line is idle. The same ss run without those capacitors gave +22 ps instead of +27 ps and settled within three edges (build/history_noplate). The band switches are being reworked for review item R19.

The changes of this revision (the refbuf filter, the combiner gates and the header) moved the figures by up to 7 ps, within the spread that these three effects set.

## Attempts

| Change | Result | Runs |
|---|---|---|
| Capacitors from VNS to VBP (3.9 fF) and from VPS to VBN (3.7 fF) in every cell, which cancel the coupling of effect 2 | first edge +21.8 ps at tt and +54 ps at ss, second edge within 0.3 ps of the fifth at tt | build/history_neut |
| Full-rail cross-coupled keepers, 8 and 24 fins | line 6 and 18% slower, first edge -9.3 and -4.9 ps at ff | build/history_fk8, build/history_fk24 |
| Pull-ups from VDD to VPS and pull-downs from VNS to VSS, gated by the cell's input and output (8 devices a cell) | effect 1 halved (+14.8 ps with ideal bias at tt), 72 devices | build/history_acc48i |
| Line parked high while idle and started by a fall of REF, so that the first compared edge follows a half period of running | first compared edge -33, -59 and -23 ps at tt, ss and ff, -23 ps at tt even with ideal bias | build/parkhigh |

## Fix

None in this revision. The neutralizing capacitors remove effect 2 at its cause and cost no device, but they leave effect 1 in full on the first edge. Together they would meet the limit at tt if the PFD were released on the second tap 0 edge after the gate opens instead of the first (a second retiming flop in kielo_dll), since the second edge is then steady. Effect 1 itself needs cells that settle within half a period, which the pull-up and pull-down devices above only halve.

## Runs

`python3 benches/line_history.py` (build/final/history), the same with `--variant build/var/orig` for the netlists before this revision (build/before/history), and the diagnosis runs named above, made with its `--variant`, `--probe`, `--swap` and `--extra` options at tt and 1 GHz unless stated.
