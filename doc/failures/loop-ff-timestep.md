# Loop deck stops at the fast corner

## What failed
In the whole sign-off run on a clean clone, all four loop runs at ff (600 MHz and 1 GHz, both wake signs) stopped with ngspice's "timestep too small" between 28 and 46 ns, during or just after the wake, so the fast corner gave no loop figure. The same decks at tt and ss ran to the end. At ff the line's operating point also fails to converge, so every tuning point of the block bench at ff is run a second time from a supply ramp.

Both were reproduced on the netlist with the plates left to leakage. Every tuning point at ff fails its operating point when it is run without the ramp fallback. The loop bench at ff and 600 MHz chose band 4, code 16 and a reference period of 1600.1 ps, and stopped at 46.497 ns with "timestep = 6.25e-24: cause unrecorded". ngspice names no node there, and the singular-matrix warnings before the stop name an internal node of NCP in kielo_line.

## Cause
The stop and the failed operating point have different causes, and the band plates cause neither alone.

The loop deck stops because its transient takes steps of up to 5 ps across the internal edges of the retiming flops and the combiner. At ff and -40 C those nodes swing in about 10 ps. The run above stopped on the first TAP0P rise after the line gate opened. There, the PFD enable flop (xpfden) moved its CKI node from 0.05 to 0.68 V and its S node from 0.71 to 0.22 V in two 5 ps steps, and its M and PFD_ONB nodes stood 30 to 40 mV above VDD. Once the Newton iteration of such a step fails, every shorter retry fails at the same instant, down to 6e-24 s. The plates play no part in this stop, because band 4 sets every band bit, so no plate is behind an off switch. Changing the deck only moves the stop to another fast edge, except for the step ceiling:

| Change to the loop deck (ff, band 4, code 16, 1600.1 ps) | Result |
|---|---|
| none | stops at 46.50 ns, PFD enable flop |
| `itl4=100` | stops at 46.50 ns, the same instant |
| `method=gear` | stops at 33.70 ns |
| NCN and NCP removed | stops at 48.16 ns, LATE and LATE_W flops |
| band plates parked (the fix below) | stops at 22.44 ns, combiner pulses and pairs |
| step ceiling 2 ps, previous netlist | runs to 97.51 ns |
| step ceiling 1 ps, previous netlist | runs to 97.51 ns |

In the combiner stop, NSTACKA stood 93 mV below VSS and PSTACK01B 92 mV above VDD before the edge, because both devices on each side of those stack nodes were off.

The operating point fails because of the temperature, not the process. At band 0 and code 0, the tt models at -40 C fail in the same way, and the ff models at 25 C converge by source stepping. At -40 C the tuning deck has several kinds of node held only by off devices: the 72 band plates in band 0, the drains of the tap 8 dummies in kielo_line (two of the four float in any state), the output CPVC of the idle second pump of the tuning deck, and the reset stack of kielo_pfd, whose enable is low there. No single change makes every point converge. At ff, bands 0 to 4 and DAC codes 0 and 255 (10 points, operating point without the ramp) gave:

| Netlist of the tuning deck | Points that converge |
|---|---|
| previous | 0 of 10 |
| band plates parked | 0 of 10 |
| tap 8 dummy drains joined into two inverters | 7 of 10 |
| plates parked, dummy drains joined | 8 of 10 (code 255 fails in bands 0 and 1) |
| dummy drains joined, CPVC held by 1 Mohm to VMID | 8 of 10 (code 0 fails in bands 1 and 2) |
| plates parked, dummy drains joined, CPVC held | 10 of 10 |

Keeping the PFD's reset stack by 1 Mohm instead of CPVC also rescued the last two points. The dummy and CPVC changes were only tried in copies of the decks.

## Fix
Every band plate of kielo_dcell, and of its copy on tap 0 in kielo_line, now has a 1-fin rvt device to the rail it rests at, gated by the complement of its switch's gate. The P plates are parked at VSS by an nmos gated by BANDkB, and the N plates at VDD by a pmos gated by BANDk. These are the levels of the outputs in standby, so the off switch then has no voltage across it and does not leak. This adds 72 devices (8 in each of the 9 copies), so the DLL now has 704 devices instead of 632. One device a plate is the least that holds each plate with a switch. A held plate moves by at most 14 mV (P) and 34 mV (N) at ss and 125 C, where an off switch leaks 2.5 and 6.5 uA.

The line delay at tt moved by less than 0.05% at every band and both DAC ends (benches/line_op_check.py, 588.7 to 588.9 ps in band 0 at code 255 and 1921.0 to 1921.2 ps in band 4 at code 0). At ss and 125 C the off switches now leak against a fixed plate, which slows band 0 by 1.1% and band 3 by 0.2%. benches/line_history.py at tt shows the same first-edge and period effects as before (doc/sizing.md, Band switches). The operating point now converges without the ramp at tt and ss at all 10 points. At ff it still fails at all 10, so the rest of the fix lies in other files:

- kielo_line, tap 8 dummies: each nmos and pmos pair should share one drain node, so that they form an inverter whose output is always driven. This adds no device.
- benches/kielo_bench.py, tuning deck: CPVC, the output of the spare pump, should not be left open. Connect it to a node that the deck drives, for example VC.
- benches/kielo_bench.py, loop deck: the step ceiling should be 2 ps instead of 5 ps, at least at ff, as the kit notes warn for ASAP7. At ff and 600 MHz the whole loop deck then took 934 s of CPU with the parked plates (51103 time points), against 763 s for the previous netlist (51105 time points). The 1 ps ceiling took 1252 s. At ff and 1 GHz (band 2, code 113, an uncalibrated 950 ps period, plates parked) the 5 ps ceiling stopped at 16.97 ns and the 2 ps ceiling ran to the end in 477 s. The runs with a -50 ps wake error were not repeated.
- kielo_pfd: with EN low, its reset stack and block stacks are held only by leakage. This was not needed for the 10 points above.

## Runs
- `python3 benches/kielo_bench.py loop --corner ff --fref 6e8 --wake-error 50`, previous netlist: build/orig_loop_ff.
- `python3 benches/line_op_check.py --corner ff|tt|ss`: build/orig_op_ff (previous netlist, bands 0 and 1 at code 0), build/opcheck/fixed_ff, fixed_tt and fixed_ss. The variants of the table are build/opcheck/orig_dinv_ff, dinv_ff, orig_dinv_cphold_ff and dinv_cphold_ff_all, and the .op variants (including all 10 points of the previous netlist, m_ff_orig_*) and the single-change loop decks are in build/exp.
- `python3 benches/ff_loop_probe.py --band 4 --code 16 --period 1.6001e-9 --step 5p|2p|1p`: build/probe/fixed_5p, fixed_2p and fixed_1p, and build/probe/orig_2p for the previous netlist. At 1 GHz, `--band 2 --code 113 --period 0.95e-9 --step 5p|2p`: build/probe/fixed_1g_5p and fixed_1g_2p.
- `python3 benches/kielo_bench.py blocks --corner tt|ss|ff --fref 6e8`, parked plates: build/blocks/tt, ss and ff.
