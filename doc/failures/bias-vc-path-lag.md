# Bias: the cell current lagged a VC step by several hundred picoseconds

## What failed
The loop bench at tt, 1 GHz and -50 ps wake error read a bandwidth ratio of 0.1018, over the specification's limit of 0.10, and a gain of 0.47 fitted to the transistors' phase decay against 0.33 from the block runs, so the model missed the phase step by about 30%. The loop acted as a second-order loop, because the edge that leaves tap 0 with a pump pulse saw only part of the new delay.

benches/bias_step.py shows the cause directly. It steps VC by 30 mV as an edge leaves tap 0 and prints the share of the final delay change that this edge (edge 0) and the next seven see, with the time that each bias node takes to reach 50, 63 and 90% of its change. With the first-cut bias, edge 0 saw 0.56 of the change at tt and 1 GHz (band 1, code 36) and 0.71 at 600 MHz (band 4, code 71).

| Node | NG | SUM | VBN | VBP |
|---|---|---|---|---|
| t63 after a 30 mV VC step, first cut, tt (ps) | 276 | 322 | 458 | 628 |

## Cause
Every node of the path VC, XVC, NG, SUM, VBN, VBP is a pole. The transconductor branch ran at about 2.3 uA, so the 50-fin diode NG, which carries the gates of the DAC legs, was slow, and the gate-drain capacitance of NT1 kicked the 4-fin reference diode and held back NT2. SUM carries the 144-fin gates of the copies on a 16-fin diode, and VBN and VBP carry the line's decoupling and starve gates on their 8 I_B diodes.

## Fix
The transconductor branch and its reference run at eight times the current, with every device eight times as wide and RREF and RG divided by eight, so g is unchanged (0.612 per volt at tt and code 128, before and after). CFF (40 fF) from XVC onto VBN carries the VC step straight onto VBN, a little past VBN's final change, and the DC path through NG and SUM takes over as CFF discharges. The overshoot on VBN makes up for VBP, which still follows VBN through its own pole.

| 1 GHz, both step signs | tt | ss | ff |
|---|---|---|---|
| Share seen by edge 0 | 1.00 to 1.05 | 1.02 to 1.07 | 0.99 to 1.03 |
| VBP t63 (ps) | 121 | 246 | 59 |

The loop bench at tt, 1 GHz and -50 ps now reads a bandwidth ratio of 0.069, a fitted gain of 0.354 against 0.334 from the block runs, and a model error of 18.2%.

## Attempts
| Change | Result | Runs |
|---|---|---|
| CFF at 30 fF | edge 0 share 0.94 to 0.98 at tt and 0.99 to 1.04 at ss, but 0.93 at ff and 0.82 at tt, band 3, code 255. The loop bench at tt, 1 GHz and -50 ps read a model error of 20.1%, over the limit of 20%. | build/step2/tt_A, build/step/ss_m8rf30, build/step/ff_m8rf30, build/step/tt_codes_after, build/loop3/tt_1000_m50 |
| CFF at 30 fF and the VBP branch (NB2, NB3) at 16 I_B in 128 fins | VBP t63 78 ps at tt, edge 0 share 0.99 to 1.04 at every corner, model error 16.2% at tt, 1 GHz and -50 ps. The first edge after standby at tt, 600 MHz (band 4, code 65) moved from +6.2 to +11.0 ps, because VBP recovers faster from the line's start-up kick, which had partly cancelled the slow first edge. The loop bench at 600 MHz and +50 ps then stopped with an initial error of +61.7 ps, off the wake error by more than a fifth. Withdrawn. | build/step2/{tt,ss,ff}_B, build/loop2/tt_1000_m50, build/loop2/tt_600_p50, build/first/tt_600_{orig,A,B} |

## Open
The loop's own delays still show a smaller first-edge share than the step bench. From the tap 0 and tap 8 falls and VC of the loop run at tt, 1 GHz and -50 ps, the edge launched with the first pump pulse saw about 0.6 to 0.7 of the change (K_line taken as 0.45 ps/mV), against 1.00 to 1.05 on the step bench. The pump acts 40 to 110 ps after the tap 0 fall in the loop, while the step bench moves VC at the fall, which accounts for a few percent only. The rest is not explained yet. The overshoot also depends on the corner and the DAC code, because CFF passes a fixed share of the XVC step while VBN's final change does not.

## Runs
- `python3 benches/bias_step.py --corner {tt,ss,ff} --fref 1e9 --levels 0,30,0,-30,0 --jobs 1` with the first-cut bias (build/step/tt_before) and the fix (build/step4/{tt,ss,ff}).
- `python3 benches/bias_sweep.py --corner {tt,ss,ff}` before (build/bias/sweep_{tt,ss,ff}_before) and after (build/bias/final_{tt,ss,ff}).
- `python3 benches/kielo_bench.py loop --corner tt --fref 1e9 --wake-error -50` with the fix (build/loop4/tt_1000_m50), `--wake-error 50` (build/loop4/tt_1000_p50) and `--fref 6e8 --wake-error 50` (build/loop4/tt_600_p50). The first-cut loop figures above came from the same loop command before this change, and that run folder is not in this worktree.
