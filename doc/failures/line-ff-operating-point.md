# Delay line: no operating point at ff and -40 C

## What failed
With the band plates parked, the tap 8 dummies joined into inverters, VBN and VBP held by plain capacitors and the spare pump loaded by VC, the tuning deck of benches/kielo_bench.py still had no operating point at ff. An `.op` of the deck converged at 3 of the 10 band ends (band 0 at code 0, band 1 at both codes, each after dynamic gmin stepping). At the other 7, dynamic gmin stepping, true gmin stepping, source stepping and the transient operating point all failed, every node came out as NaN, and ngspice named no node.

The tuning runs then restarted from a supply ramp, and the block bench still did not complete. The ramp run stopped with "timestep too small" at the 5 ps ceiling, and the earlier bench then counted "8 tap 0 and 7 tap 8 falls for 7 reference edges" at 2 ps, because the taps crossed while the bias started (that run was not kept). With the reference started at 4 ns and the early crossings removed, band 2 at code 0 failed the quiet check instead, because tap 8 last rose 1.1 ns before its first reference edge.

With the ramp start of the first fix, every ff tuning run also needed a 2 ps step ceiling, because at 5 ps the first reference edge stopped the transient on its time step. The blocks bench then took 2109 s of CPU at ff against 757 s at tt and 670 s at ss, and each of its 15 tuning runs simulated 4 to 7 ns of start before its first edge.

## Cause
The operating point fails in the line itself, and no node without a DC path or latch with two states was found there. All the results below are for band 4, code 0 at ff.

| Tuning deck, changed | Operating point |
|---|---|
| as drawn | fails |
| combiner, PFD or spare pump removed, or all three | fails |
| bias replaced by sources at its VBN and VBP, refbuf by sources at the tap 0 levels | fails |
| as above, with the tap 8 dummies, the PFD-matching inverters or the tap 0 band loads removed | fails |
| as above, the band complement inverters replaced by 0 V sources | converges by source stepping |
| as above, the inverters replaced by 1 kohm to VSS | fails |
| line with ideal bias and tap 0, at -20 C and at 0 C | converges by source stepping |
| line with ideal bias and tap 0, node sets at the solution | converges without stepping |

Every tap is set by the level of tap 0 through inverters ten times wider than the keepers, every band plate reaches an output through an on switch or a rail through its parking device, and in the converged point of band 0 at code 0 no node of the line sits away from its rail. Only nodes of the bias and the pump do, and the stack nodes of the PFD, whose enable is low in this deck. Each tap 0 level therefore gives the line one state, and Newton reaches it from a guess near it. The failure lies in the continuation of ngspice (gmin and source stepping) on the -40 C models, which the same line passes at -20 C. The exact step that fails was not isolated. No node set or solver option was added, because none is needed to hold a node of the circuit.

More continuation does not help. On the tuning deck at band 1 and code 0, 100 gmin steps, 100 source steps, 1000 iterations and a gmin factor of 2 all failed, and so did the deck without the NQP and NQN devices of the cells and refbuf. A 1e-12 or 1e-14 S shunt on every node (tried only as a diagnosis) did not make it converge either, so no node is floating. What does work is a transient from 0 V with every source at its value at time 0 (ngspice's optran). Steps of 20 ps find the point at band 0, but at band 1 steps of 10 and 20 ps stop on their time step, with or without a 1 or 2 ns supply ramp. Steps of 5 ps find it at every band.

The 2 ps ceiling has a separate cause, the combiner's output stage. The tuning deck left CKI open, where kielo_dll drives kielo_obuf with it. When PAIR01 rises at the end of a pulse, CKI is pushed over VDD through the gate-drain capacitance of the stage (0.779 V against 0.735 V at the last accepted point), and Newton then fails at every shorter retry down to 6e-24 s. The runs below are band 0, code 0, from a supply ramp unless a quiet start is named, at ff.

| Tuning deck, changed | Ceiling | Result |
|---|---|---|
| as drawn | 3, 4, 5 ps | stops at 6.27, 5.59 and 5.11 ns |
| as drawn | 2 ps | runs |
| combiner without N49 to N54 (CKI stage) | 5 ps | runs |
| combiner without N49, N50 or without N51 to N54 | 5 ps | runs |
| CKI driving kielo_obuf and a 50 fF spine | 5 ps | stops at 5.84 ns |
| CKI driving kielo_obuf and a 50 fF spine | 3 ps | runs |
| as above, quiet start | 3, 4 ps | run |
| as above, quiet start | 5 ps | stops at 1.20 ns |

Gear, KLU, `itl4=200`, `pivrel=0.1`, `chgtol` of 1e-15 and 1e-16 and a `rshunt` of 1e9 or 1e12 ohm (the last two as a diagnosis) all stopped on the same step or a later one. At tt the deck stops at 10 and 20 ps with the same combiner nodes moving at the last accepted point.

A coarser step also reads the delay wrong at ff. From quiet starts, with the spine buffer on CKI:

| Ceiling | Band 0, code 0, fourth edge | Band 2, code 0, eighth edge |
|---|---|---|
| 2 ps | 967.49 ps | 1314.23 ps |
| 3 ps | 967.17 ps | 1313.83 ps |
| 4 ps | 967.80 ps | 1315.9 ps on the fifth edge, still rising |

The loaded CKI has no effect on the line delay: band 1 at code 255 at tt read 738.14 ps with the buffer and 738.13 ps without it, both at 5 ps.

The supply-ramp start of the first fix also cost more than it had to. After the ramp the taps are at their levels within 0.8 ns, and VBN, VBP and the refbuf's filtered VBPF within 0.5 mV of where they settle after 4 ns and within 0.03 mV after 6 ns, but every run then waited 3 ns plus two periods at a 2 ps ceiling. A gated run's first edge moved by only 0.09 ps between a quiet start of 4 ns and one of 10 ns (band 1, code 0, 600 MHz), and after 2 ns the bias had not yet started the line at code 0, so tap 8 missed the first edges.

The supply-ramp start was unreliable for a different reason. From 0 V, the bias takes 2 to 3 ns to start the line at ff and code 0, and every cell starts at once, so tap 8 settles about one line delay after tap 0. A fixed reference start of 3 or 4 ns left the slowest bands still moving when the first reference edge came.

## Fix
The tuning deck now loads CKI with kielo_obuf and the 50 fF spine, as kielo_dll does. Where the operating point does not converge, a tuning run starts from a quiet transient of 4 ns in 5 ps steps (optran with the plain Newton, gmin and source stepping skipped), with REF held low and the line gate as at time 0, and REF then starts at 0.2 ns as it does at tt and ss. No node set or shunt is added, and the quiet transient only replaces the continuation: nodes held by leakage alone (the stacks of the idle pump and of the PFD, whose enable is low in this deck) are still moving after it, by 25 to 90 mV between 3 and 10 ns, as they would be 4 ns after power-up. A run that stops on its time step is made again at 3 ps and then at 2 ps. Crossings before the first reference edge are still dropped, and the run still fails if any tap crossed less than one period before that edge. A bench run carries the start and the ceiling that last completed on to its later tuning runs. At ff every tuning run of the blocks and loop benches begins with the start known to work there (a quiet start of 2 ps steps and a 3 ps ceiling, see the later failure below), so no run pays for the failing operating point, the 5 ps stop or a quiet start that stops.

## Runs
- `.op` of the tuning deck at all 10 band ends, and the variants of the table: build/ff/op_b*, build/ff/nocomb, nopfd, nocp, core, core_ideal, ideal_noref, l_*, t-20, t0 and ns_*.
- `python3 benches/kielo_bench.py blocks --corner ff` with the 4 ns start: build/ff/blocks1 (band 2 at code 0 fails the quiet check). With the fix: build/ff/blocks2.
- The continuation options, the shunt diagnosis and the optran steps on the tuning deck at band 1, code 0, ff: /work/runs/blockscpu_exp/ffop_b1_*, ffop_gs12, ffop_gs14, ffop_noq and ffq_b1_*; the quiet transient traced over 40 ns: ff_quiet.
- The step stops and the variants of the ceiling table: /work/runs/blockscpu_exp/ff_c3, ff_c4, ff_c5, ff_c5_* (nocomb, nocki, nopmos, nonmos, obuf, gear, klu, itl, piv, q15, q16, rs9, rshunt), ff_c3_obuf, ff_opob_c3, ff_opob_c4, ff_opob_c5; at tt tt_c10, tt_c20, tt_ob_c5 and tt_ob_c7.
- The ceilings' readings: ff_opob_c3, ff_opob_c4 and ff_opob10_c2, and single band 2, code 0 tuning runs with eight edges in /work/runs/blockscpu_exp/py/ff_b2c0_2ps and ff_b2c0_3ps. The 4 ps figure comes from a blocks bench run at 4 ps that was stopped and not kept. The quiet-start lengths: the band 1 gain run of the blocks bench in py/gain_ff_b1_q4e-09 and py/gain_ff_b1_q1e-08.
- The blocks bench with the ramp start and 2 ps: `signoff sim signoff/kielo.toml blocks --corner ff -j 1 --out /work/runs/blocks_ff`, and at tt and ss /work/runs/blockscpu_base_tt and blockscpu_base_ss. With this fix: the same command with `--out /work/runs/blockscpu_ff` (1098 s).

## Later failure: the quiet start at band 4
With the window ladder lowered to a quarter of its resistance (doc/failures/loop-first-comparison-shift.md), the quiet start itself stopped on its time step at ff in band 4 and code 0, in the blocks bench and in the loop bench's wake search at 600 MHz ("Transient op failed, timestep too small"). The bench read that message as a stop of the tuning transient and retried at 3 and 2 ps ceilings, which did not touch the quiet start's 5 ps step, so both benches stopped. A quiet start of 2 ps steps found the point where 5 ps did not (and 5 ps with a 1 ns supply ramp did not). The tuning run now tells the two failures apart: a failed quiet start is made again with 2 ps steps, and a failed tuning transient with the next finer ceiling. The benches now start every ff tuning run from a quiet start of 2 ps steps at a 3 ps ceiling (KNOWN_STARTS of benches/kielo_bench.py), which costs about 10 s of one core more than one of 5 ps steps but never stops, and keep the fallbacks for any run that still fails. Steps of 5 ps gave the same edges within 0.01 ps wherever they ran (the code 255 band ends and the band 4, code 40 gain run in /work/runs/blockscpu2_exp/ff_q5_c255 and ff_q5_g4), but in band 4 they ran at code 15 and code 40 and stopped at codes 0 and 43 (the clean-clone CI of commit e654d38), so no rule by band and code picks them without paying for a stop. Reusing one quiet start for later runs did not work (doc/failures/bench-ff-start-from-guess.md). Runs: the failing bench runs in the clean-clone `signoff run` of commit 66be996 (blocks and loop at ff, 600 MHz, -50 ps), the optran steps on that deck in /work/runs/optran_*, and the blocks and loop benches at ff with the fix in `signoff sim signoff/kielo.toml blocks loop --corner ff` on commit bd64572 (/work/runs/fig2_ff).

## Coupled cell with the stand-in bias

The coupled cell (series-pair starve devices, cross-coupled pair at half the inverter, transmission-gate band switches, no restore stacks and no NQP or NQN) was run with benches/line_sweep.py, which biases the line through ideal currents into series-pair diodes, drives tap 0 from kielo_refbuf and loads every tap with a stand-in of the tap buffer's 72-fin first stage. At ff (-40 C) the operating point failed in every band at both DAC ends, and at ss, -40 C and 0.735 V in bands 2 and 3, while tt, ss, ss at -40 C and 0.665 V and ff at 125 C converged.

| Attempt | Result |
|---|---|
| Every node of the converged tt point checked for a path to a supply or source through devices with at least 150 mV of gate drive or through resistors | all 189 nodes reached, none is held only by leakage or by off devices |
| Tap buffer stand-ins removed (ff, band 0, code 0) | converges |
| Stand-ins kept on tap 0, tap 1 or tap 8 only | converges |
| Stand-ins on every P tap, every N tap or every odd tap | fails |
| Cross-coupled pair cut to 1 fin, with every stand-in | fails |
| KLU, 100 gmin and source steps with 500 iterations, noopiter (diagnosis only) | fail |

The failure grows with the number of identical inverter stages hung on the line and does not depend on the pair, so it is the continuation of ngspice on the -40 C models again, as in the first cut. The sweep therefore runs a point whose operating point fails from a 6 ns quiet transient of 2 ps steps and marks it (`q` in the ends table), so the failure stays visible. Not fixed.

Runs: `python3 benches/line_sweep.py ends` on commit e7e913c (build/ends2, build/ends3) and the diagnosis decks of the table, made from the same sweep deck.

## Real bias and tap buffers
With kielo_bias and the slvt series-pair tap buffers in the tuning deck of benches/kielo_bench.py, the operating point fails at ss, -40 C as well as at ff, -40 C, and the range bench stops at both. At ss, -40 C, 0.665 V its quiet start of 5 ps steps gave no tap 0 edge at all in the probe run. At ff the band 2, code 0 end still moved 179 ps before its first reference edge after the 2 ps quiet start (`python3 benches/kielo_bench.py range --corner ss --temp -40 --vdd 0.665` and `--corner ff`, commit 4deb1a4, build/base_sscl and build/base_ff).

The deck's `.op` was cut down part by part (band 2, code 255, build/opdiag, about 30 s of one core a run).

| Deck | ss, -40 C, 0.665 V | ff, -40 C |
|---|---|---|
| as the bench writes it | fails | fails |
| refbuf, line and bias | converges (dynamic gmin) | converges (source stepping only) |
| with the combiner's tap buffers, first stages only | | converges (source stepping only) |
| with the whole tap buffers | | fails |
| with the combiner and spine buffer, no PFD, no pump | converges | fails |
| with the pump, no PFD | converges | fails |
| with the PFD, no pump | fails | |
| as above, 1 Gohm from the PFD's up_pull and dn_pull to VSS (diagnosis only) | converges | converges |
| as above, 1 Gohm on the PFD's block stack nodes instead | fails | |
| whole deck, 1 Gohm on up_pull, dn_pull and the idle pump's inner nodes (diagnosis only) | | fails |
| 1 Gohm or 10 Mohm from every tap buffer stack node to its rail (diagnosis only) | | fails |

At ss, -40 C the node at fault is in kielo_pfd. With EN low and both detector inputs resting high, ref_in and up_q are low, so N9 and N10 are off and up_pull (dn_pull on the DN side) is reached only through N11 and N15, whose sources it is, at the threshold below up_arm and up_n. That node is held by leakage alone, and a 1 Gohm path is enough for the operating point. The fix belongs to the PFD (a path to VSS for up_pull and dn_pull while the detector is idle), not to the line.

At ff, -40 C no single node was found. The line alone with its bias needs source stepping there, and each added group of stages (the 36 tap buffer second stages, the idle pump) tips it over. The pump's inner nodes (up_source, dn_source, dummy and the stacks) are also held by leakage while EN is low, but shunting them did not help. A variant of the cell with inverters and pair 1.5 times wider lost its operating point at ss, -40 C with the stand-in loads as well (build/ls_big2), so the margin of the continuation falls with the device width. Not fixed. The line's own files were not changed for it.

## Tracing the nodes at -40 C
benches/op_check.py writes the tuning deck of one band end, finds its operating point (or runs a quiet transient in its place), and traces every node to a rail or a source through resistors and conducting channels. A channel conducts where its gate is no more than 150 mV below threshold or it carries over 1 nA a fin (a diode from 0.2 nA a fin). Every node that it cannot reach is printed with the gate drive of each channel on it. With the tuning deck at ff, band 2, code 0, after a 12 ns quiet start, the nodes held by leakage alone were these.

| Block | Nodes | State in the tuning deck |
|---|---|---|
| kielo_pfd | up_pull, dn_pull | both pull-downs off while EN is low, reached only through the sources of N11, N15 and N35, N39 |
| kielo_pfd | up_block_n1, up_block_n2 and the DN copies, reset_stack | stack nodes between off devices, charged to a threshold below VDD or resting near VSS |
| kielo_cp | diode_stack, dn_stack, follower_tail (at ss also dn_source, follower_mirror and preset_mid) | the idle pump, whose mirrors are off while EN is low |
| kielo_combiner | NS0P to NS8P, PS0N to PS8N | the midpoints of the first stages' series pairs on the side that is off |

No node of the line, the refbuf or the bias is among them. The PFD's pull-down nodes now rise to VDD through a 1-fin pmos on each while EN is low (N65, N66). Both are off while the detector runs, and while the line is gated in standby both inputs rest high, so N9 and N33 are off and the pull-ups draw no current. This adds 2 devices. The loop bench at tt ran to its end with them, locking in 6 reference cycles and relocking in 9 with a static phase error of 0.46 ps (`python3 benches/kielo_bench.py loop --corner tt` on commit ae38017, 107 s of one core). The range bench at tt and ss completed on the same commit from the operating point (`python3 benches/kielo_bench.py range --corner tt` and `--corner ss`, 52 and 80 s of one core).

## Bisecting the deck at ff
Each row is one `.op` of the tuning deck at ff, band 2, code 0, on commit ae38017, with blocks left out. The decks were written by hand from the tuning deck of benches/kielo_bench.py and were not kept.

| Deck | Operating point |
|---|---|
| refbuf, line and bias | converges at once |
| as above, without the NKP and NKN devices of every cell and the refbuf | converges at once |
| with the combiner's tap buffers, first stages only | converges by dynamic gmin stepping |
| with the whole tap buffers, nothing after them | fails |
| as above, without NKP and NKN | fails |
| whole deck, without NKP and NKN | fails |
| whole tap buffers, node sets at the first-stage solution with the second-stage outputs at their logic levels | converges at once (0.3 s) |

The second stages are 36 plain 3-fin inverters on nodes that the first stages drive hard, and they feed nothing back, so no node they add is held by leakage. From a guess near the answer, Newton converges at once on the same deck, so its DC point exists and is well conditioned, and the failure is in the path that gmin and source stepping take from 0 V. The singular-matrix warnings that ngspice prints during gmin stepping name the internal nodes of NKP and NKN (their drain and source are one node), but the deck fails in the same way without them.

A quiet start is not a DC point either. After 12 ns the idle pump's nodes still move, because its mirrors run at a few tens of nA into the 150 fF of the dummy node, so node sets from a quiet start (the whole deck, 12 ns of 2 ps steps) did not converge. No circuit change was found that gives the deck an operating point at ff. The tuning runs at ff and at -40 C keep their quiet start (doc/failures/bench-quiet-start-cold.md).

Runs: `python3 benches/op_check.py --corner ff --bands 2 --codes 0 --quiet 2e-12 --length 12e-9` on commit 101f2e0 (before N65 and N66) for the node table, and the hand-written `.op` decks of the bisection on commit ae38017.
