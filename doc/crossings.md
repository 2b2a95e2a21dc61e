# Corners and crossings of the blocks

The three sign-off corners pair the slow process with heat and the fast process with cold, which
are the worst pairs for full-swing ASAP7 gates. The crossings below test the other pairings once,
outside CI, on each block's shortest bench. Run them with:

```
make crossings
```

which calls `python3 benches/crossings.py`. It runs two ngspice processes at a time, writes every
run folder under `build/crossings/`, prints one table a block and ends with the list of failures.
The script writes its tables to `summary.md` in that folder.

| Condition | Process | Supply (V) | Temperature (C) | R and C spread |
|---|---|---|---|---|
| tt | TT | 0.70 | 25 | 1.0 |
| ss | SS | 0.665 | 125 | 1.2 |
| ff | FF | 0.735 | -40 | 0.8 |
| ss_cold | SS | 0.665 | -40 | 1.2 |
| ff_hot_lowv | FF | 0.665 | 125 | 0.8 |
| ff_rc_high | FF | 0.735 | -40 | 1.2 |
| ss_rc_low | SS | 0.665 | 125 | 0.8 |

The criteria are the blocks' own budgets from the architecture and from doc/pfd_cp.md. They are
not rows of the specification, which the loop bench judges at the three corners.

## Results

Every block ran again on the present netlists. The reference buffer ran on commit ef61c94 with its
bench on the loop bias and the product's loads (`python3 benches/crossings.py --blocks refbuf`).
The line, the PFD, the window comparator, the sign flops, the divider and the combiner with the
output buffer ran on commit d474053 (`--blocks refbuf,line,pfd,wcomp,rtflop,div4,combiner`), whose
netlists of those blocks are those of this revision. The pump and the PFD with the pump ran on
commit 1133f76 and the PFD and the sign flops again on commit a4d2d67, after the replica-biased pump
and the PFD's new output inverters (doc/crossings_pump_tables.md). The bias with the segmented DAC
ran on commit f1634bf (`--blocks bias`). Each table is in the `summary.md` that the script writes.

| Block | tt | ss | ff | ss_cold | ff_hot_lowv | ff_rc_high | ss_rc_low |
|---|---|---|---|---|---|---|---|
| refbuf | pass | pass | pass | pass | pass | pass | pass |
| line | pass | pass | pass | pass | pass | pass | pass |
| pfd | pass | pass | pass | pass | pass | pass | pass |
| cp | pass | pass | pass | pass | pass | pass | pass |
| pfd and cp | pass | pass | pass | pass | pass | pass | pass |
| bias | pass | pass | pass | pass | pass | pass | pass |
| wcomp | pass | pass | pass | pass | pass | pass | pass |
| rtflop | pass | sign pair from 8 ps | pass | pass | pass | pass | pass |
| div4 | pass | pass | pass | pass | pass | pass | pass |
| combiner and obuf | pass | pass | pass | pass | pass | pass | pass |

The first gated edge of the reference buffer, timed at BUF0N as the PFD sees it, sits -1.13 to
+0.58 ps from a steady edge at 1 GHz. g of the bias stays within 0.528 to 0.639 /V at every
condition and code. The sign flops at ss still need 8 ps of phase error for a reliable pair
(pending `sign_flops_ss`).

## What failed and what was done

- **Line bench, ss_cold.** On the first run the bench found no operating point, because its tap
  load stand-ins drained into floating nodes and the deck hid that elsewhere with a 1 Tohm node
  shunt. The stand-in drains now reach their sources through 200 ohm and the shunt is gone
  (doc/failures/bench-line-floating-loads.md).
- **Line bench, ff and ff_rc_high.** With the rail restore stacks and the stronger band parts of
  the first-edge work, the line alone finds no operating point at -40 C, as the tuning decks do
  (doc/failures/line-ff-operating-point.md). The blocks bench starts its tuning runs from a quiet
  transient there and the loop bench from a supply ramp. On the coupled line of commit d474053
  the line bench finds its operating point and passes at every condition.
- **Line bench, ss and ff_hot_lowv.** The single edge that this bench launches from a DC start
  now runs alternately fast and slow through the cells (87 and 63 ps at ss, where the criterion is
  10 % of the mean of cells 2 to 7). The loop at ss, where the line runs at its reference, gives
  duty errors of 1.2 to 1.7 %, so the alternation belongs to the first edge from a DC state with
  the restore stacks. The coupled line of commit d474053 runs every cell within 10 % at every
  condition.
- **Reference buffer, every condition.** On commit d474053 the bench still biased the buffer and
  two cells from a 25 uA stand-in into 8-fin diodes, far from the product's bias, and read first
  gated edges 3 to 17 ps off. It now runs on kielo_bias with VC at VMID, the whole line, the
  combiner, the PFD and the flops as loads, with the line placed within 2 % of the period, and
  passes at every condition (doc/failures/bench-refbuf-standin-bias.md).
- **Pump and PFD, low pump current.** The 48-fin pump without a replica gave 3.3 ps of I_cp of
  net charge at zero phase error at ff, 9.3 ps at ss_cold and 7.6 ps at ff_rc_high at 600 MHz,
  and -1.7 to -1.8 ps on matched 30 ps pulses at ff. The replica-biased pump and the PFD's new
  output stage were run on the netlists of commit 1133f76 (`python3 benches/crossings.py
  --blocks cp,pfdcp --jobs 1`, build/crossings_cp), whose tables are in
  doc/crossings_pump_tables.md. Both pass at every condition. UP and DN agree within 0.09 % at
  VMID, the net charge at zero error is -0.57 to +1.45 ps except 2.2 ps at ff_rc_high, where the
  bias gives only 30 uA at band 2, code 128, and matched 30 ps pulses give -0.35 to -1.44 ps.
- **Divider, ss_cold.** The operating point of `benches/tb_div4.sp` did not converge, because the
  stack node of the clock gate was held only by leakage while CK and RN were both low at the
  bench's start. With a 1 Gohm diagnostic resistor on that node the same deck divided by exactly 4
  at 50.0 % duty. The bench now starts with CK high (doc/failures/bench-div4-start.md).
- **Bias, ss_cold and ff_hot_lowv.** g is 0.82 /V at ss_cold against the 0.45 to 0.75 budget, the
  temperature coefficient of the reference current (design review R25, `bias_temperature`). At
  ff_hot_lowv the bias bench's transient stopped on its time step with the faster VC path. The
  diode-referenced bias with the segmented DAC (commit f1634bf) passes at every condition.
- **Sign flops, ss.** The sign pair is correct from 8 ps (budget 6 ps), as recorded in
  `sign_flops_ss`. The searches that use the pair are not built yet.

The sign flops at ss are listed as `sign_flops_ss` in signoff/pending.

## The loop at the crossings

The line is slowest at ss and -40 C and fastest at ff and 125 C. The loop bench is run there at
both supplies, both references and both wake signs, sixteen runs in all, with:

```
make loop-crossings
```

which calls `python3 benches/loop_crossings.py`. It runs `JOBS` loop benches at a time (2 unless
you set it), each in its own folder under `build/loop_crossings/`, keeps every run's figures, log
and exit status there, and prints a table of the stored band and code, lock, relock, settled
phase, duty error, power and CPU of every run. A run that exited with an error, printed a line
that is not a figure, lacks a figure of the table or left more than 1 ps of decay is marked
FAILED with its reason, and the script then exits with an error. `LOOP_ONLY` picks runs by the
words of their names (for example `LOOP_ONLY=ff,125C,735mV,1000MHz,-50ps`), and
`python3 benches/loop_crossings.py --collect` tabulates the folders without running them again.
The table is also written to `summary.md` in that folder.

Two of the sixteen runs were made on commit 6bea4d0:

| Run | Band, code | Lock, relock (cycles) | Settled phase (ps) | a, blocks and decay | Bandwidth over f_ref | Model against transistors (%) | Duty error (%) | Power (mW) | One core (s) |
|---|---|---|---|---|---|---|---|---|---|
| ss, -40 C, 0.665 V, 600 MHz, +50 ps | 2, 102 | 14, 17 | -0.28 | 0.153, 0.155 | 0.0268 | 5.3 | 1.33 | 6.22 | 1306 |
| ff, 125 C, 0.735 V, 1 GHz, -50 ps | 1, 73 | 4, 7 | -2.51 | 0.454, 0.564 | 0.132 | 21.0 | 1.44 | 10.52 | 525 |

Both settle. At ff and 125 C the loop gain is over the design's 0.40, and the bandwidth and the
model's step error are over the limits that the corners' rows apply
(doc/failures/loop-crossing-ff-hot-gain.md). Those two runs had the earlier pump and DAC. The
sixteen runs on the replica-biased pump and the segmented DAC were started and stopped unfinished,
because each takes 8 to 22 minutes of one core in the stock ngspice and they would not end before
the clean-clone CI run; they are listed under `crossings` in signoff/pending.
