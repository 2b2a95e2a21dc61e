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

At ff the blocks bench still reads +1.2, +2.2, -0.8 and +4.6 ps in bands 0 to 3 at code 0, which cannot reach 600 MHz and run at its 1.667 ns period, and -0.1 ps in band 4 at code 40 (the CI run of the revision before, build/signoff/kielo/spec/blocks/ff_fref_600000000.0). Run at 1.120 ns, the delay that its band end gives, band 1 at code 0 reads +7.3 ps and settles over four edges (1139.7, 1134.4, 1133.0, 1132.5 ps, /work/runs/firstedge_base_own1).

## Cause

Three effects add up, with opposite signs.

1. The cells never settle within half a period. Just before each edge of steady running at tt and 1 GHz, the high output of cell 1 and its VPS sit 30 mV under VDD and its VNS 30 mV over VSS, because the header leaves saturation in the tail and the next cell's Miller load is still switching (build/history_probe). After 20 idle cycles the outputs are at the rails, so the first edge has further to go and runs slow. With VBN and VBP replaced by ideal copies of themselves, the first edge was 27 ps slow at tt and 20 ps slow at ff, and the second edge was steady within 0.4 ps (build/history_ideal).
2. When the line starts, the average of every VPS falls from 0.70 V to 0.58 V and every VNS rises from 0 to 0.12 V. The gate-drain capacitance of the starve devices (3.6 to 4.3 fF each, build/cgd) carries this step into VBN and VBP. Over the first period VBP fell 2.6 mV and VBN rose 1.2 mV, and both settled in about two periods, so the first edges run fast. At tt this nearly cancels effect 1, at ff it outweighs it and at ss it is weaker.
3. At ss the band capacitors of the unselected bands, held only by the leakage of their off switches, drift while the line is idle. The same ss run without those capacitors gave +22 ps instead of +27 ps and settled within three edges (build/history_noplate). The band switches are being reworked for review item R19.

The changes of this revision (the refbuf filter, the combiner gates and the header) moved the figures by up to 7 ps, within the spread that these three effects set.

Once effects 1 and 2 were removed, two more appeared at the level of a few picoseconds. You see both only on the first edge that follows a long standby, which is what the blocks bench times (its gain run opens the line gate one REF edge after the operating point).

4. In a locked line cells k and k+4 switch at the same time in opposite directions, so the kicks that their edges give a shared gate node cancel. On the first half period after standby cells 1 to 4 switch alone. The band complements BAND1B to BAND4B sag under the gates of the selected pmos band switches, which then load the N outputs harder. Even from 64-fin inverters the complement sagged 5 to 6 mV on the first edge against 2 mV on steady edges (ss, 1 GHz, build/fe/probe_ss1000), and from the 8-fin inverters the first edge ran 1.6 to 1.9 ps slower than from 64-fin ones at 600 MHz (build/fe/blk_A_tt600 and blk_A_ss600 against build/fe/nib64_tt600 and nib64_ss600). An ideal complement gained only 0.3 ps more than a 64-fin inverter (build/fe/idealbb_ss600, idealbb_ss1000).
5. At ss the off band switches leak from the output into their parked plates. A 1-fin parking device let a running N plate sit 20 mV under VDD and a P plate 9 mV over VSS, while after standby both plates are at the rails. The off switches then leak more on the first edge than on steady edges, which made the first edge 0.7 to 1 ps a cell slow wherever a band is unselected (ss, 1 GHz, band 2, build/fe/probe_ss1000).

With those removed, the restore stacks of 128 fins still left VNS 6 mV over VSS and VPS 9 mV under VDD 200 ps before the used edge at ss and 600 MHz (build/fe/probe_ss600), a residue of effect 1 that made the rising edges of cells 1, 3 and 5 0.7 to 0.9 ps slow on the first edge.

At ff the residue is the bias, and it is the kick of each cell's partner. With VBN and VBP held by ideal sources at their settled levels, band 3 at code 0 at 1.667 ns reads +0.02 ps instead of +4.59 ps (/work/runs/firstedge_ideal against firstedge_base), and band 1 at code 0 at 1.120 ns reads -0.38 ps and settles from its first edge (1138.8, 1139.1, 1139.2 ps, firstedge_ideal_own1). With VBP alone held, band 3 reads -1.30 ps, so VBP carries about 6 ps and VBN about -1 ps of it (firstedge_idealp). VPS and VNS of a switching cell swing about 380 mV from their rails at ff, and the two swings differ by up to 28 mV in the course of an edge, so NQP and NQN cancel the coupling of NH and NF only on average. What is left kicks VBP by up to 0.9 mV and VBN by up to 0.3 mV within each edge (firstedge_probe). On steady edges cell k switches together with cell k+4 of the edge before and takes its kicks as part of its steady delay. On the first edge after standby cells 1 to 4 switch without them, and VBP sits up to 0.75 mV higher than on steady edges over the first half period. The first-period averages of VBN and VBP move by less than 0.1 mV. Where the line is near one period long, each edge's error shifts it against its partners of the next edge, so the error decays over several edges. This is also the settling from standby in the note Delay line: slow settling at ff.

## Attempts

| Change | Result | Runs |
|---|---|---|
| Capacitors from VNS to VBP (3.9 fF) and from VPS to VBN (3.7 fF) in every cell, which cancel the coupling of effect 2 | first edge +21.8 ps at tt and +54 ps at ss, second edge within 0.3 ps of the fifth at tt | build/history_neut |
| Full-rail cross-coupled keepers, 8 and 24 fins | line 6 and 18% slower, first edge -9.3 and -4.9 ps at ff | build/history_fk8, build/history_fk24 |
| Pull-ups from VDD to VPS and pull-downs from VNS to VSS, gated by the cell's input and output (8 devices a cell) | effect 1 halved (+14.8 ps with ideal bias at tt), 72 devices | build/history_acc48i |
| Line parked high while idle and started by a fall of REF, so that the first compared edge follows a half period of running | first compared edge -33, -59 and -23 ps at tt, ss and ff, -23 ps at tt even with ideal bias | build/parkhigh |

The attempts below are timed as the blocks bench times them (`python3 benches/first_edge.py --corner C --fref F --gain BAND:CODE`, with `--variant` for the trial netlists, the runs before blk_F with a working copy of the same code), at the band and code that the blocks bench picks for each reference. Each starts from the state before it (first row: rail restore stacks of 128 rvt fins, off devices in place of the cancelling capacitors, tap 8 dummies tied to their rails through 200 ohm).

| Change | tt, 600 MHz | ss, 600 MHz | ss, 1 GHz | Runs (build/fe/) |
|---|---|---|---|---|
| Start | +2.81 ps | +4.30 ps | | blk_A_tt600, blk_A_ss600 |
| Band complement inverters from 8 to 64 fins | +0.87 ps | +2.68 ps | +5.44 ps | nib64_tt600, nib64_ss600, nib64_ss1000 |
| The same with 256 fins | | +2.48 ps | | nib256_ss600 |
| 100 pF on VBN and VBP, for diagnosis | | +3.50 ps | +6.55 ps | nib64big_ss600, nib64big_ss1000 |
| Parking devices from 1 to 16 fins | | | +2.55 ps | park16_ss1000 |
| Restore stacks of 128 lvt fins | | -0.10 ps | | l128_ss600 |
| Restore stacks of 192 rvt fins (kept) | +0.31 ps | +0.42 ps | +0.39 ps | blk_F_tt600, blk_F_ss600, F_ss1000 |

At ff, from the supply ramp, with REF starting 15 ns after it unless stated:

| Change | ff, 600 MHz | ff, 1 GHz | Runs (build/fe/) |
|---|---|---|---|
| Kept netlists, REF 3 ns after the ramp | -2.89 ps | +3.27 ps | F_ff600, F_ff1000 |
| Kept netlists | -2.50 ps | +4.41 ps | F_ff600_late, F_ff1000_late |
| Ideal band complements | -3.31 ps (REF 3 ns after the ramp) | | idealbb2_ff600 |
| VBN and VBP held by ideal sources, for diagnosis | +0.13 ps | | F_ff600_ideal |
| CBVN and CBVP from 300 to 900 fF, not kept | -0.47 ps | +1.98 ps | cbv900_ff600, cbv900_ff1000 |

The larger bias capacitors bring ff within the limit, but they were not timed at tt and ss, and they would slow the bias's settling after the supply ramp and after wake by about the ratio of the capacitors (doc/failures/bias-node-decoupling.md), so they are not in this revision. They, or a cancellation of each starve device's kick within its own cell, are the next step at ff.

The stiff bias made the first edge slower at ss, so the kicks that the bias still takes help a little and are not a cause to remove. The lvt stacks met the limit too, but made the line 3% faster and K_line 7% lower in band 4 at ss, where the 192-fin rvt stacks kept both within 0.3% of the 128-fin stacks.

At ff after standby, with `python3 benches/first_edge.py --corner ff --fref 6e8 --gain B:0 --variant V`, at the reference period (1.667 ns) for band 3 and with `--period 1.1196e-9` for band 1. The quiet start lasts 4 ns as in the blocks bench, or 12 ns where marked, because with more capacitance the bias had not settled after 4 ns and the first edge read up to 2.4 ps lower. Each row starts from the revision before, not from the row above.

| Change | Band 3, 1.667 ns | Band 1, 1.120 ns | Runs (/work/runs/) |
|---|---|---|---|
| None | +4.59 ps (+4.65 ps at 12 ns) | +7.26 ps (+7.47 ps at 12 ns) | firstedge_base, firstedge_base_q12, firstedge_base_own1, firstedge_base_own1p |
| CBVP from 300 to 900 fF | +2.40 ps | | firstedge_p900 |
| CBVN and CBVP from 300 to 900 fF | +1.67 ps (+2.68 ps at 12 ns) | +1.54 ps (+3.89 ps at 12 ns) | firstedge_pn900, firstedge_pn900_q12, firstedge_pn900_own1, firstedge_pn900_own1q |
| CBVP 900 fF and the VBP branch of kielo_bias at 16 I_B (NB2, NB3 128 fins) | +2.09 ps | | firstedge_vA |
| CBVN and CBVP 900 fF, VBP branch at 16 I_B | +1.90 ps | | firstedge_vB |
| CBVN and CBVP 1.8 pF | +1.75 ps (12 ns) | | firstedge_c1800 |
| Cells 1 to 4 and cells 5 to 8 on their own bias nodes, each behind 300 ohm from VBN or VBP and held by 300 fF | -0.65 ps (12 ns) | -2.26 ps (12 ns) | firstedge_split300, firstedge_split300_own1 |
| The same with 450 fF | | -1.41 ps (12 ns) | firstedge_split450_own1 |
| The same with 150 fF | -0.09 ps (12 ns) | -3.68 ps (12 ns) | firstedge_split300h, firstedge_split300h_own1 |
| NQP of the delay cell from 430 to 400 fins | +2.34 ps | | firstedge_nqp400 |
| NQP of the delay cell 370 fins | +0.08 ps | +3.49 ps | firstedge_nqp370, firstedge_nqp370_own1 |
| NQP of the delay cell 390 fins (kept) | +1.58 ps (blocks bench) | +4.71 ps | firstedge_blk_ff, firstedge_nqp390_own1 |

At 1.540 ns, its own delay, band 3 reads -1.03 ps with no change and -1.39 ps with CBVN and CBVP at 900 fF (firstedge_base_own, firstedge_pn900_own).

The larger capacitors leave the bias settling after 4 ns, as the note Bias start-up too slow with large decoupling on VBN and VBP found, and at 1.8 pF they still leave +1.75 ps. With the halves on their own nodes a cell no longer takes its partner's kicks, which meets the limit at 1.667 ns, but the first edge then runs fast where the line is near one period long. Two of them went through the blocks bench:

- 450 fF a node: the tt run stopped at band 0, code 0, where the second edge after the VC step was still 0.9 ps from the third (942.1 and 941.2 ps), and at ff the end run of band 0, code 0 started in a state where falls took 972 ps and rises 648 ps through the line. The runs were not kept.
- 150 fF a node, the shared node's 300 fF split in two: at tt the first edges were +0.5, +0.1, -0.1 and -0.6 ps in bands 0 to 3 at code 0 and -0.2 ps in band 4 at code 94, with a from 0.248 to 0.290 and overlap 26.8%. At ss they were -0.9, -0.6, -0.9 and -0.9 ps at code 0 and -0.2 ps in band 4 at code 37, with a from 0.203 to 0.229 and overlap 15.4%. At ff bands 0 to 3 at code 0 gave +2.1, -0.3, +0.2 and -0.1 ps, and band 4 at code 42, which reaches the reference, read 1674.0, 1676.1 and 1676.6 ps, -2.6 ps on its first edge and not steady, so the bench stopped. These blocks runs were not kept. From a 12 ns quiet start the same point read 1674.0, 1676.1, 1676.6 and 1676.7 ps, -2.69 ps (firstedge_split300h_b4). The split also made the band ends at code 0 at ff 10 to 13 ps longer.

So neither the capacitors nor the split are in this revision.

NQP sets how much of the VNS swing reaches VBP against the VPS swing that NH carries, and at ff the first edge moves by about 75 fs a fin of it. At 370 fins every cell of band 3 was within 0.12 ps of its steady delay, but tt, band 2, code 0 read -1.33 ps (+0.82 ps before) and ss, band 0, code 0 -1.78 ps (-0.99 ps before) (firstedge_nqp370_tt, firstedge_nqp370_ss). The balance that ff needs is not the one that tt needs, because the shapes of the VPS and VNS swings move with the corner. NQP is set to 390 fins, between them.

## Fix

Effect 1 is removed by the rail restore stacks (NUP1, NUP2, NDN1 and NDN2 in kielo_dcell and kielo_refbuf, 192 rvt fins each), which pull VPS and VNS to the rails once a cell holds the state that precedes a rising REF edge. Effect 2 is cancelled by the off devices NQP and NQN, whose overlap couples the opposite rail into VBP and VBN. They replaced the capacitors in the step before the attempts above and were not timed against them again. Effect 3 was removed by the parked plates. Effect 4 is removed by band complement inverters of 64 fins (NIB1N to NIB4P in kielo_line), and effect 5 by parking devices of 16 fins (NR1P to NR4N in kielo_dcell, NRT1P to NRT4N in kielo_line), which hold an unselected plate within 2 mV of VSS or 5 mV of VDD while the line runs at ss.

The first-edge offset of the blocks bench is then, at the band and code that each reference uses:

| Corner | 600 MHz | 1 GHz |
|---|---|---|
| tt | +0.31 ps (band 4, code 94); bands 0 to 3 at code 0 within +0.8 ps | +1.29 ps (band 1, code 62), -0.22 ps (band 2, code 169) |
| ss | +0.42 ps (band 4, code 37); bands 0 to 3 at code 0 within -1.0 ps | +0.39 ps (band 2, code 82), +0.69 ps (band 3, code 238) |
| ff, from a supply ramp | -2.89 ps (band 4, code 30) | +3.27 ps (band 1, code 47) |

At ss and 600 MHz, band 4 at code 0 (its slow end) gives +1.15 ps. The ff blocks bench finds no operating point, and on its supply ramp tap 8 falls once before tap 0 does, so it stops at the first band end (build/fe/blk_F_ff600). This is the fast-corner start-up failure of doc/failures/loop-ff-timestep.md. The ff row therefore comes from `benches/first_edge.py`, whose gain run falls back to the same ramp with REF starting 3 ns later (build/fe/F_ff600, F_ff1000, at codes near those of benches/line_spacing.py, because no ff band ends were measured). It is not a first edge after standby, and it misses the limit. With REF starting 15 ns after the ramp it gives -2.50 ps and +4.41 ps (build/fe/F_ff600_late, F_ff1000_late). benches/line_history.py, which runs the line for four cycles before the 20 idle ones, gives -1.71 ps at 600 MHz (band 4, code 30) and +1.22 ps at 1 GHz (band 1, code 47) on the PFD path (build/fe/hist_F_ff). At ff the delay still moves by 1 to 4 ps over the first four edges, the falling edges of cells 6 and 8 run 1 to 1.7 ps fast at 600 MHz, and the first cell runs 1 to 1.6 ps slow at 1 GHz. With VBN and VBP held by ideal sources at their settled levels, the same ff run at 600 MHz gives +0.13 ps and every edge within 0.2 ps of the next (build/fe/F_ff600_ideal), so the ff residue is the bias. Its half-period averages move by less than 0.1 mV after the gate opens (build/fe/F_ff1000_probe), so it is the kicks within each edge, not a step, which in a locked line cancel between cells k and k+4 as in effect 4.

At ff the partner kick is reduced by NQP of the delay cell at 390 fins, between what ff and tt need (NQN and the refbuf's NQP keep their sizes). The blocks bench at 600 MHz then gives these first-edge offsets (`signoff sim signoff/kielo.toml blocks --corner C -j 1`), against the CI run of the revision before:

| Corner | Band 0, code 0 | Band 1, code 0 | Band 2, code 0 | Band 3, code 0 | Band 4 | Runs (/work/runs/) |
|---|---|---|---|---|---|---|
| tt | +0.41 ps | -0.24 ps | -0.61 ps | -0.75 ps | -0.40 ps (code 93) | firstedge_blk_tt |
| ss | -1.53 ps | -0.98 ps | -0.62 ps | -0.99 ps | -0.28 ps (code 38) | firstedge_blk_ss |
| ff | -1.19 ps | +1.37 ps | -0.57 ps | +1.58 ps | -1.48 ps (code 40) | firstedge_blk_ff |
| ff, before | +1.15 ps | +2.19 ps | -0.76 ps | +4.58 ps | -0.12 ps (code 40) | CI |

The band ends, a and the overlaps stay within 0.3 points of the CI runs (a from 0.248 to 0.290 at tt, 0.201 to 0.229 at ss, 0.234 to 0.280 at ff, overlap 26.7%, 15.3% and 33.5%). The residue is not removed. At 1.120 ns, band 1 at code 0 still read +3.49 ps with NQP at 370 fins (firstedge_nqp370_own1), so where the blocks bench runs a band that cannot reach the reference at that band end's own delay, ff misses the limit (+4.71 ps with 390 fins, still settling over four edges, firstedge_nqp390_own1). The 1 GHz points of the table above were not rerun with 390 fins. The closed loop at ff, 1 GHz and +50 ps still locks in 8 cycles, with its first edge at -1.01 ps (-0.35 ps in CI), static phase 0.36 ps and a on transistors 0.290 against 0.271 (firstedge_loop_ff).

## Runs

The ff runs after standby are listed in their table, under /work/runs/, made with `python3 benches/first_edge.py` and its `--period`, `--start`, `--quiet-time`, `--extra` (ideal sources) and `--probe` options. `python3 benches/kielo_bench.py blocks --corner C --fref 6e8` (build/fe/blk_F_tt600, blk_F_ss600, blk_F_ff600), `python3 benches/first_edge.py` at 1 GHz (build/fe/F_tt1000, F_ss1000) and at band 4, code 0 (build/fe/F_ss600_c0), and the attempts above. Before this revision: `python3 benches/line_history.py` (build/final/history), the same with `--variant build/var/orig` for the netlists before this revision (build/before/history), and the diagnosis runs named above, made with its `--variant`, `--probe`, `--swap` and `--extra` options at tt and 1 GHz unless stated.

## Coupled cell with the stand-in bias

Without NQP and NQN the start of the line again kicks VBN up and VBP down through the gate-drain capacitance of the starve pairs, and the stand-in diodes (16 fins a device at I_D) hold the bias nodes only weakly. With benches/line_sweep.py's deck and no extra capacitance, the first edge after rest ran 29.5 ps fast at tt in band 0 at code 255 and 1 GHz, 115 ps fast in band 4 at code 0 and 600 MHz, and 53 ps fast at ff in band 2 at code 128, and the delay settled over about 6 ns. A probe at tt, band 0, showed the mean of VBN 4.3 mV high and of VBP 6.2 mV low over the first period, halving about every nanosecond.

| Attempt | tt, band 0, code 255, 1 GHz | tt, band 4, code 0, 600 MHz | ff, band 2, code 128, 1.2 ns |
|---|---|---|---|
| As built | -29.54 ps | -115.28 ps | -53.08 ps |
| 1 pF more on VBN and VBP | -13.10 ps | -52.43 ps | -29.19 ps |
| 4 pF more on VBN and VBP | -3.15 ps | -1.23 ps | -9.46 ps |
| Diodes and I_D eight times larger | -9.88 ps | -15.81 ps | -11.86 ps |
| The same with 1 pF more | -8.25 ps | -14.40 ps | -11.93 ps |
| The same with 100 pF, close to an ideal bias | -0.40 ps | +12.60 ps | -0.96 ps |

With an ideal bias the first edge is within 1 ps of the steady delay where the line is shorter than its period. In band 4 at code 0 and 600 MHz the line is 1.19 periods long, and there the first edge runs 12.6 ps slow, because on steady edges each cell still carries the tail of the edge before. The larger capacitors only spread the kick over more edges (with 4 pF the delay still drifts by 0.5 ps an edge after ten edges), so the cause is the bias impedance against the coupling of the starve pairs, which the bias block sets. Not fixed in the line. The blocks bench's first edge has not been run with the coupled cell, because the replacement kielo_bias has not landed.

Runs: scratch decks built from benches/line_sweep.py's deck with the capacitors and diodes named, on commit 3049a12.

## Coupled cell on the integrated bias

### What failed

With the VDD-proportional bias and its diodes at 384 uA, the first edge after standby ran 3 to 4 % fast in every band, and the delay then settled over four to five edges. At tt, band 0, code 0, run at its own 1092 ps, the edges were 1050.9, 1083.5, 1089.4, 1091.4 and 1092.1 ps (-41.6 ps), and band 4 at code 0 and 3058 ps read -50.0 ps. The tt blocks bench stopped at its gain run (band 2, code 45 at 600 MHz), whose edges 1680.5, 1684.6 and 1685.4 ps were not steady.

### Cause

The starve pairs rest with no current and their drains at the rails, so their channels are fully inverted. While the line runs their drains move and the mean channel charge is lower. With ideal sources on VBN and VBP, the charge that those sources delivered after the gate opened was 18 fC from VBP and 13.5 fC into VBN, almost all of it within the first period and in steps as each cell switched for the first time. The mean of VBP fell 5.7 mV and VBN rose 2.3 mV over the first period, and both recovered with the diodes' time constant (0.75 and 0.45 ns). The error that this leaves on the delay adds up to the charge over the diode's conductance, so larger decoupling only spreads it over more edges.

With ideal VBN and VBP the same point reads +8.6 ps, and band 0 at code 255 +6.7 ps, while band 4 at code 0 reads -0.4 ps. That residue is the cell's own history. A line of one period starts each edge of a cell while the tail of that cell's edge before is still on its outputs (TAP3P at 25 mV and VPS 38 mV under VDD 300 ps before the edge, against -4 mV and VDD after standby), so the first edge has further to go.

### Attempts

Each row was run with `python3 benches/first_edge.py --corner tt --fref 1e9 --period P --gain B:C --edges 8` and `--variant` for the trial netlists, on commit 4deb1a4 with the change named.

| Change | Band 0, code 0 | Band 0, code 255 | Band 4, code 0 |
|---|---|---|---|
| None | -41.55 ps | -24.43 ps | -50.0 ps (blocks bench) |
| Ideal sources on VBN and VBP, for diagnosis | +8.60 ps | +6.68 ps | -0.44 ps |
| Ideal source on VBP alone, for diagnosis | -4.65 ps | | |
| Cascode above each starve pair, gates on ideal 0.15 and 0.55 V | -29.99 ps | | |
| The same with ideal VBN and VBP | +16.24 ps | | |
| Diodes and their copy at four times the current (1.54 mA) | -5.91 ps, second edge -1.41 ps | | -12.13 ps |
| The same with NKP and NKN of 120 fins in every cell and the refbuf stage | -0.46 ps, second edge -1.02 ps | +0.35 ps | -7.36 ps |
| The same with 240 fins | +5.36 ps | | |
| 120 fins, the refbuf's NKP and NKN at 240 fins | | | -6.62 ps |
| 120 fins, the refbuf's filter at 1 kohm (kept) | | | -4.61 ps, second edge -0.10 ps |

1. A cascode between each starve pair and its drain (attempt at the cause) keeps VPS and VNS off the pair's drain, but removed only 4 of the 50 ps, because the charge is in the channels of the current-setting pair, which still move from no current to saturation when the line starts.
2. A lower-impedance drive cuts the error by about the ratio of the conductances. Four times the diode current gave about a third of the bias part. Reaching 2 ps this way would take about 25 times the current, over 10 mA on each node, beyond the power budget. A follower or amplifier on the node meets the same limit, because at the timescale of the first period its impedance is about one over the output device's gm.
3. Holding the pairs at rest near their running state needs their running current in standby, which the standby budget does not allow, so it was not built.

Since no change at the cause held, the charge is given back in the same edges. NKP is an nmos_lvt with its gate on VBP and its source and drain on VNS, and NKN a pmos_lvt with its gate on VBN on VPS. When the line starts, VNS rises and NKP's channel empties, which lifts VBP as the header pair's channel pulls it down, and NKN does the same for VBN. Each cell cancels its own charge as it switches, so cells 1 to 4 no longer need their partners on the first edge. The balance is set by size, so it does not track the starve pairs exactly over the corners.

The refbuf stage takes VBN and VBP through its RC filter. At 3 kohm the filter recovered from the stage's own start-up charge in about 0.8 ns, and cell 1 ran 5 ps fast on the first edge in band 4. At 1 kohm it reads -2.2 ps. In the unlocked spacing run (`python3 benches/line_spacing.py --corners tt --freqs 1000 --point tt:1000:1:39 --no-lock`), the worst half-cycle was 5.83 % with 1 kohm against 7.14 % with 3 kohm, so the four-cell pattern did not return.

### Result

The blocks bench on commit 9b5fe94 (`python3 benches/kielo_bench.py blocks --corner C --fref 6e8`) gives these first edges against the steady delay. The end runs start from the operating point with the line at rest, as after standby.

| Corner | Band 0 | Band 1 | Band 2 | Band 3 | Band 4 | Gain run (judged) |
|---|---|---|---|---|---|---|
| tt, code 0 | +0.3 ps | -2.1 ps | | | -4.7 ps | -3.2 ps (band 2, code 46) |
| tt, code 255 | +0.6 ps | -1.4 ps | | -3.3 ps | -3.6 ps | |
| ss, code 0 | +2.6 ps | -0.3 ps | -2.0 ps | | -3.2 ps | |

Bands timed together in one transient are left out, because their first edge follows a band step. At tt the second edge is within 0.5 ps of the steady delay in every band, and the gain run passes its steady checks. At ss the gain run (band 2, code 120) stopped because the second and third edges at VMID - 20 mV differed by 0.51 ps (1683.5, 1683.9, 1684.5 ps) against the bench's 0.5 ps. At VMID the same point reads -1.27, -0.54 and -0.02 ps on its first three edges. Its cells show the corner balance of the cancellation. The even cells, whose falls the footer sets, run 1 ps slow and the odd cells run fast, so at ss NKN gives back more charge than VBN lost. The ff blocks bench was not run.

The first edge still misses the 2 ps limit in bands 1 to 4 at tt and in bands 0 and 4 at ss, by up to 2.7 ps. The history residue of band 0 (+8.6 ps with ideal bias) is now offset by the remaining bias kick, so a fix of either one alone moves the other's error into view.

### Runs

Under build/ of the worktree: fe_base, fe_e1, fe_e1p, fe_e1probe, fe_e1_b4, fe_e1_b0c255, fe_casc15, fe_casc15i, fe_d4, fe_d4_b4, fe_k120, fe_k240, fe_k120_b4, fe_k120_b0c255, fe_r240_b4, fe_r1k_b4 (first_edge.py), blk_base_tt600 (blocks bench on 4deb1a4), blk_fin_tt600 and blk_fin_ss600 (blocks bench on 9b5fe94), fe_ss_cur (`--corner ss --fref 6e8 --gain 2:120 --edges 6` on 9b5fe94), sp_3k and sp_1k (spacing).
