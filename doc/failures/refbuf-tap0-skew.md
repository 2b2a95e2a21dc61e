# Tap 0 P/N skew in the reference buffer

## What failed

The refbuf drives TAP0P and TAP0N through a copy of the delay cell stage. Its inputs were GATEP, the NAND of REFO and LINE_EN, and GATEN, an slvt inverter of GATEP. With the line, combiner, PFD and bias as loads (benches/line_spacing.py), TAP0N crossed 10 to 27 ps after TAP0P on the used edge at every corner, and the first spacings were off by up to 20% at 1 GHz (build/refbuf_skew/run_orig and build/taps_eq/final).

| Point | Band, code | Skew, P rise vs N fall | Skew, N rise vs P fall | Spacings 0-1 and 1-2 |
|---|---|---|---|---|
| tt, 600 MHz | 3, 103 | -15.1 ps | +3.3 ps | 219.5 ps, 203.4 ps |
| ss, 600 MHz | 3, 85 | -10.9 ps | +1.5 ps | 214.0 ps, 203.9 ps |
| ff, 600 MHz | 4, 131 | -15.0 ps | +3.8 ps | 222.4 ps, 203.8 ps |
| tt, 1 GHz | 1, 72 | -21.8 ps | +7.1 ps | 144.4 ps, 113.1 ps |
| ss, 1 GHz | 1, 11 | -16.7 ps | -4.2 ps | 136.3 ps, 114.6 ps |
| ff, 1 GHz | 1, 45 | -26.8 ps | +7.5 ps | 150.1 ps, 109.7 ps |

Earlier attempts on the same structure (slvt GATEN inverter, a transmission gate as a delay match, resizing single devices of the stage) are in build/flops/dbg and build/taps_eq. They moved the two edges in opposite directions and never brought both under 5 ps.

## Cause

The starved stage does not follow its inputs one for one. A sharp input switches its inverter at once, and the output then takes charge from VPS or VNS before the starved current takes over. The half whose input moves first gets ahead by two to five times the input offset, about 2.2 ps per picosecond at tt in band 3 and 4.5 ps per picosecond at ff in band 1. GATEN trailed GATEP by 3.6 to 5.6 ps, one inverter, so the N side came out 6 to 17 ps late. GATEP was also formed by a stacked NAND with a slow fall and GATEN by a fast slvt inverter, so the turn-on points of the two halves were further apart than the 50% crossings suggest. Removing the keeper of the stage (build/refbuf_skew/run_nk) and slowing both drivers by four (run_slow) did not lower this gain. An inverter from GATEN back to GATEP, which makes the pair a latch, raised the offset to 6.4 ps with 240 fins and stopped the ff operating point from converging (run_xc240). With 960 fins the NAND could no longer flip it (run_xc960).

## Fix

GATEN is now generated in parallel with GATEP instead of behind it. It is the NOR of REFOB and ENB, where ENB is a 16-fin inverter of LINE_EN, so it has the same gating as GATEP. It starts from REFOB, one inverter ahead of REFO, and the NOR is sized slower to make up that inverter. The NAND and NOR devices were sized so that both inputs of the stage cross together on both edges:

| Edge | Drivers | Measured offset |
|---|---|---|
| GATEP fall, GATEN rise | N5 960 and N6 480 fins against NG4 690 and NG3 460 fins | 0.2 to 0.7 ps |
| GATEP rise, GATEN fall | N7 480 fins against NG1 250 fins | 2.7 to 5.0 ps |

The second edge needs GATEN about 3 ps late to give zero skew at tap 0. Note that the tap 0 skew moves by 2 to 5 ps for every picosecond either offset changes, so if you resize N5 to N7 you must resize NG1, NG3 and NG4 with them and rerun every corner. The starved stage, its keeper and NH (288 fins, not the 296 of the cell) are unchanged, because the driver sizes were matched with them. The refbuf now has 24 devices.

## Results

These runs used benches/line_spacing.py with the refbuf above and the kielo_dcell and kielo_line netlists of build/taps_eq/final, copied to build/refbuf_skew/frozen because both files were being changed at the time (build/refbuf_skew/run_nor10).

| Point | Skew, P rise vs N fall | Skew, N rise vs P fall | Spacings 0-1 and 1-2 | Worst half-cycle |
|---|---|---|---|---|
| tt, 600 MHz | -0.8 ps | -1.0 ps | 212.2 ps, 211.3 ps | 0.92% |
| ss, 600 MHz | -0.9 ps | -1.5 ps | 208.5 ps, 209.1 ps | 0.82% |
| ff, 600 MHz | -0.7 ps | +0.5 ps | 215.4 ps, 212.1 ps | 2.86% |
| tt, 1 GHz | +2.5 ps | +1.6 ps | 124.1 ps, 127.2 ps | 1.74% |
| ss, 1 GHz | +4.1 ps | -6.4 ps | 118.6 ps, 125.4 ps | 6.22% |
| ff, 1 GHz | +1.8 ps | +1.3 ps | 125.9 ps, 126.4 ps | 4.03% |

Tap 0 is within 3 ps at five of the six points. Because tap 0 is now as late as a cell output, the line delay at the built-in codes rose by 1.2 to 2.0% of T, so the codes of benches/line_spacing.py must be tuned again.

In tb_refbuf.sp at tt (build/refbuf_skew/tb_refbuf_tt against build/refbuf_skew/tb_refbuf_old_tt) the gate still holds TAP0P at 44 mV and TAP0N at 0.68 V while LINE_EN is low. REFO moved from 15.8 to 18.3 ps after REF and REFOB from 9.4 to 12.2 ps, because REFOB now also drives NG1 and NG4. LINE_EN settles 180 ps after the falling edge of REF instead of 166 ps.

## Still open

At ss and 1 GHz the N side of tap 0 is still 4 to 6 ps early on both edges. Adding the lag it needs there would push tt and ff at 1 GHz past 3 ps, because the required offset differs between the corners. The line itself fails at that point (6.2% half-cycle, tap 8 skew of 88 ps).

The band switches of kielo_dcell and kielo_line were being moved into series with the band capacitors when these runs were made. With those netlists (build/refbuf_skew/live, tt, 600 MHz) every tap carried 13 to 20 ps of skew and tap 0 carried +35 ps on both edges, so the driver sizes must be checked again once the band loads are final.
