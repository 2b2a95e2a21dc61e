# Loop bench: first comparison later than the tuning runs predict

## What failed

At ff and 1 GHz both loop runs stopped on the bench's own check that the first phase error lies within a fifth of the wake error: -39.8 ps for a wake error of -50 ps and +62.6 ps for +50 ps. The codes had been chosen for line errors of -47.8 and +53.0 ps, and the tuning runs gave first-edge offsets of +0.5 and -0.3 ps, so the first comparison of the loop came 8 to 10 ps later than the tuning runs predict. The same shift was smaller at the other corners: +4 to +7 ps at tt and +3 to +4 ps at ss.

## Cause

Two things in the loop deck were not as the tuning runs have them when the line gate opens.

1. The preset switch kicked VMID when it opened. The nmos halves of the T switch turned off on the slow fall of LINE_SHUT while the pmos halves were still on, and the pmos halves then turned off alone within about 30 ps. Their channel charge went to both sides, and on the VMID side it met only wire and the gate of NF2 behind the 35 kohm of the ladder. VMID rose 56 mV at tt and 62 mV at ff, and took 300 to 500 ps to come back. NF2 passed that to NG and SUM, VBN fell 0.9 mV (tt) and 1.5 mV (ff) just before the first tap 0 edge left, and it was still 0.3 to 0.7 mV low while that edge crossed the line. VC itself moved by -3.1 mV at tt and -4.9 mV at ff. The tuning runs hold VC and VMID with ideal sources, so they see none of this. Over the first edge VBN averaged 0.23 mV low and VBP 0.40 mV high at tt, which alone makes the edge about 5 ps slow.
2. VMID had not settled at wake. The ladder that makes VMID also charges C_c through the preset during standby, with a time constant of 35 kohm times about 150 fF, 5 ns at tt and 7 ns at ss. The loop deck starts from a supply ramp, the logic enables the bias about 16 ns before STBY falls at 1 GHz, and VMID starts near VDD because the ladder is open while the bias is off. At the release VMID was still 4 mV (tt), 7.6 mV (ss) and 0.7 mV (ff) above its settled value. The preset left VC there, VMID went on falling, so VC woke 4 to 8 mV above VMID (line fast) while the raised common level of VC and VMID had weakened the bias a little (line slow). The two nearly cancel on the first comparison, but the loop's phase step then starts from a VC that a long standby never leaves.

With the preset ramped and the ladder stiffer (Fix), VC, VMID, VBN and VBP at wake agree with the tuning run to 0.05 mV. The first comparison still comes 1.6 ps (tt, -50 ps) to 3.0 ps (ff, +50 ps) later than the tuning run's first edge. That remainder is not a wake effect. Once locked, the loop's line runs 2.8 ps (tt) and 3.2 to 3.5 ps (ff) slower than the tuning deck at the same VC, and only 0.6 ps slower at ss. Tuning decks at ff with the loop's other blocks added show that it appears only when the pump pulses a real VC node (band 2, code 107, VC at VMID + 90 mV, steady delay):

| Tuning deck at ff | Steady delay (ps) |
|---|---|
| as the bench has it (PFD and pump off, ideal VC) | 996.61 |
| PFD and pump enabled into the ideal VC | 996.61 |
| and the buffer, spine, divider, standby and PFD flops and window comparator | 995.60 |
| the same with VC a real node held through 20 kohm, pump not pulsing | 995.7 (still settling) |
| loop deck in lock at the same VC | 999.74 |

The pump's switches move VC by about +-2 mV around each tap 0 edge, and that reaches the line through the fast VC path of the bias. The first edge after wake meets the first pump pulse as it reaches tap 8 at ff, +50 ps (cells 5 to 8 run 2.3 ps slower than in the tuning run, with VBN and VBP within 0.1 mV of it). This is left open.

## Fix

1. kielo_cp drives the preset switch gates through 60 kohm (RPG, RPGN), so both halves of the T switch turn off over about 100 ps. VC, the middle node and VMID stay joined until the channels are nearly gone, and the charge spreads over C_c. The 24-fin switches are kept, because the pump bench times the preset from VMID +-150 mV to 1 mV against a limit of 1 ns with an ideal VMID. This now takes 735 and 690 ps at ss, against 516 and 498 ps before.
2. kielo_bias divides VDD with a quarter of the resistance (RL1 to RL4 15.5, 2, 2 and 15.25 kohm, NL1 16 fins). VMID then has 8.8 kohm behind it, VC comes within 0.1 mV of VMID about 16 ns after a preset from 100 mV at ss, and the ladder draws 20 uA, 10 uW more than before at tt.

`python3 benches/preset_release.py` (VC and VMID around the opening of the preset, and VC after the preset shuts on VC 100 mV high, with the bias, the stopped line and the gate flop, band 1, code 87):

| | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| VC step at release (mV) | -3.08 | +0.12 | -1.81 | +0.22 | -4.86 | -0.07 |
| VMID peak (mV) | +56.3 | +1.9 | +52.0 | +3.4 | +61.6 | +0.7 |
| VMID area (mV ns) | 6.06 | 0.17 | 6.90 | 0.39 | 5.22 | 0.03 |
| VBN over the first edge (mV) | -0.23 | +0.00 | -0.31 | -0.01 | -0.20 | -0.00 |
| VBP over the first edge (mV) | +0.40 | +0.00 | +0.49 | +0.02 | +0.30 | +0.00 |

The loop bench at 1 GHz, before and after:

| Run | Prediction (ps) | First comparison before (ps) | First comparison after (ps) |
|---|---|---|---|
| tt, -50 ps | -49.5 | -43.9 | -47.8 |
| ff, -50 ps | -47.3 / -48.7 | -39.8 | -46.6 |
| ff, +50 ps | +52.7 / +53.0 | +62.6 | +56.3 |

## Attempts

Scratch copies of the loop bench (the same decks, with probes on every bias and pump node, and the stored codes of the first run reused) at 1 GHz, -50 ps unless stated:

| Change | Result |
|---|---|
| VMID held by an ideal source, tt | first comparison -48.2 ps (from -43.9) |
| Standby of 16 logic cycles instead of 8, tt | -43.2 ps, because VC then woke only 1 mV above VMID but the release kick was unchanged; each logic cycle of standby costs about 37 s of one core at 1 GHz |
| Preset switches of 4 fins, tt, ss, ff | release bench: VC -0.31, -0.18 and -0.49 mV; loop: -48.7 ps at tt, -45.9 at ss, -45.2 at ff and +56.1 at ff, +50 ps. Not kept: 4 fins set a preset time of several ns from an ideal VMID, over the pump bench's 1 ns |
| Preset switches of 2 fins, tt | VC -0.12 mV, VMID area -0.16 mV ns. Not kept, as 4 fins |
| Preset inverter N29, N30 of 1 fin, tt | VC -3.27 mV, VMID +52 mV, no better |
| Gate resistors of 20 kohm, tt | VC -0.75 mV, VMID +13.8 mV, area 2.0 mV ns |
| Gate resistors of 40 kohm | preset at ss 663 and 626 ps |
| Gate resistors of 60 kohm, no ladder change | VMID area 0.71 (tt), 1.50 (ss) and 0.13 (ff) mV ns, VBN over the first edge -0.06 mV at ss |
| 4-fin switches and the quarter ladder, ss | VMID settled at wake, first comparison -45.1 ps (prediction -45.5), model error 7.2 % |

## Runs

Before: `python3 benches/kielo_bench.py loop --corner C --fref 1e9 --wake-error E` through a probing wrapper (/work/runs/wake_base_tt, wake_base_ff), and `signoff sim signoff/kielo.toml loop --corner ff` on the earlier netlists for the ff figures above. Release bench before and after: `python3 benches/preset_release.py` on the earlier netlists (/work/runs/wake_release_before) and on these (/work/runs/wake_release_after). After: `signoff sim signoff/kielo.toml loop --corner ff -j 3 --out /work/runs/wake_ff` and `--corner tt ... --out /work/runs/wake_tt`; in the product the tt figure is from the clean-clone `signoff run` of commit 66be996 and the ff figures from `signoff sim signoff/kielo.toml blocks loop --corner ff` on commit bd64572 (README, Results). Attempts: /work/runs/wake_vmidideal_tt, wake_w16_tt, wake_f4_*, wake_preset_*_{f2,f4,inv1,gR20,gR60}, wake_tbcp_ss_{base,gR40,gR60}, wake_f4l4_ss_-50, wake_g6l4_*; deck comparison /work/runs/wake_dd_ff and wake_dd0_ff.
