# Tap 0 P/N skew in the reference buffer

## What failed

In the first reference buffer, TAP0N crossed 9.4 ps after TAP0P on the rising edge and 13.7 ps after it on the falling edge (tb_refbuf.sp at tt, run folder build/flops/dbg/v_base_tt). The delay cell passed the skew on, so tap 1 showed 10.9 ps of skew with the opposite sign.

## Cause

The starved stage needs inputs of opposite polarity, so its N side was driven through one more inverter than its P side. That inverter ran at a fanout of about 5 (rvt, 192 fins into the 1536-fin stage of the delay cell at that time), and its delay appeared directly as skew. Moving it to slvt alone only brought the skew to 7.0 ps (build/flops/dbg/v_slvt_tt).

## Fix

The GATEN inverter is now slvt and sized for a fanout of 2 into the starved stage, and the NAND ahead of it was scaled up to drive the extra load. With the 1536-fin delay cell this gave 0.0 ps on the rising edge and 6.4 ps on the falling edge (build/flops/dbg/v_big_tt). An always-on transmission gate in the P path as a delay match, with the keeper removed to stay within 20 devices, was worse (3.3 and 8.0 ps, build/flops/dbg/v_tg_tt).
