# KIELO

KIELO is an edge-combining DLL clock multiplier for the router spine of a network-on-chip. It
multiplies a 600 MHz to 1 GHz reference by four into a 2.4 to 4.0 GHz clock. A line of eight
current-starved pseudo-differential cells is locked to one reference period, and an edge combiner
turns the rising edges of taps 0 to 7 into the output clock. Because every reference edge restarts
the line, cell noise does not accumulate as it would in a ring oscillator. A standby state keeps the
band and DAC codes and presets the control node, so the clock relocks in tens of reference cycles
after the fabric wakes. The design is pre-layout, in hand-written SPICE on the ASAP7 predictive
FinFET models at 0.7 V, with its control logic in SystemVerilog.

Each cell's halves are held together by a cross-coupled pair on the cell's own starved rails, and
its starve devices are series pairs sized by impedance level scaling (doc/sizing.md). The bias takes
its reference from a share of a diode's VGS over an ideal resistor, so the line's delay at fixed
codes holds over temperature and supply (doc/bias.md). Every tap, P and N, reaches the combiner and
the PFD through a buffer of one size (doc/combiner.md).

```
          +--------+ TAP0..TAP7 (P,N)  +----------+  CKI  +------+ CKOUT (50 fF spine)
REF --+-->| refbuf |--->[cell 1]..[cell 8]--+---->| combiner |------>| obuf |------>
      |   +--------+   ^ VBN VBP   ^ BAND   |     +----------+       +------+
      |      TAP0 |    |           |        | TAP8
      |           v    |           |        v
      |         +-----------+ UP,DN +----+  VC  +---------+ ABOVE,BELOW
      |         |    pfd    |------>| cp |--+-->| wcomp   |-----------+
      |         +-----------+   |   +----+  |   +---------+           |
      |          ^ PFD enable   v          VMID,VHI,VLO                 v
      |    retiming flops: standby, line gate,   LATE, EARLY,   +-----------+
      |    PFD enable, sign and window flops  -> LATE_W, EARLY_W| kielo_ctrl| BAND, DAC, enables
      +--> div4 --> CLK_DIV (REF/4) --------------------------->|  (logic)  |---> bias, line, cp
                                    bias: DAC, VC gain, ICP      +-----------+
                                                                 APB, STBY, LOCK
```

The cells are sized by impedance level scaling from the middle-tap skew budget (doc/sizing.md).
The pump current is mirrored from the bias DAC current and scaled by band, so the loop's gain per
reference cycle, a = K_line I_cp / C_c, is set by ratios of mirrors and capacitors.

## Results

Every figure below is from transistors (the schematic, no layout). The loop bench
(`python3 benches/kielo_bench.py loop`) starts in standby with its stored codes, waits until VC has
settled on VMID, wakes with the line's delay set E away from the reference period, and runs with
every analog block as transistors and the logic in Icarus through ngspice's d_cosim. It checks its
own settling every two reference cycles from the sixteenth after wake. The phase is timed at the
buffered TAP0N and TAP8N, which the PFD compares.

The table gives the twelve loop runs on the replica-biased pump and the PFD's present output stage
(`python3 benches/kielo_bench.py loop --corner C --fref F --wake-error E` on the netlists of commit
13f9b30, CPU in the stock ngspice build). The segmented DAC and the bench's CPU cuts came after.
Six of the runs were made again in a clean-clone `signoff run signoff/kielo.toml` of commit f1634bf,
which has the netlists and benches of this revision, before that run was stopped for time: tt at
both references and signs, and ss at -50 ps at both references. They settle within 0.03 ps of the
table, lock in the same cycles or one more, and give the same power within 0.01 mW.

| Figure | Limit | tt 600 MHz +50 / -50 ps | tt 1 GHz +50 / -50 ps | ss 600 MHz +50 / -50 ps | ss 1 GHz +50 / -50 ps | ff 600 MHz +50 / -50 ps | ff 1 GHz +50 / -50 ps |
|---|---|---|---|---|---|---|---|
| Lock (reference cycles) | 30 | 9 / 8 | 7 / 6 | 8 / 7 | 6 / 6 | 10 / 9 | 8 / 7 |
| Relock from the fall of STBY (cycles) | 30 | 12 / 11 | 10 / 9 | 11 / 10 | 9 / 9 | 13 / 12 | 11 / 10 |
| Settled phase (ps) | 10 (5 design) | -1.88 / -1.20 | +0.04 / +0.76 | -0.10 / -0.12 | +1.63 / +1.65 | -4.85 / -4.00 | -1.45 / -0.07 |
| Settled phases of the two signs apart (ps) | 1 (design) | 0.68 | 0.72 | 0.02 | 0.02 | 0.85 | 1.38 |
| Model against transistors on the step (%) | 20 | 9.6 / 5.4 | 12.0 / 9.2 | 14.0 / 8.6 | 19.97 / 14.4 | 7.2 / 4.6 | 8.6 / 7.3 |
| Worst output duty error (%) | 3 at 1 GHz | 1.09 / 1.09 | 1.21 / 1.62 | 1.87 / 1.87 | 1.11 / 1.10 | 2.20 / 2.19 | 2.02 / 2.33 |
| Supply power, locked (mW) | 13 at 1 GHz, tt | 7.92 / 7.91 | 9.42 / 8.07 | 6.15 / 6.14 | 7.13 / 7.11 | 9.93 / 9.93 | 12.18 / 10.63 |
| Locked line against a tuning run at the same VC (ps) | 1 (design) | -0.24 / -0.10 | -0.18 / -0.17 | -0.64 / -0.42 | -0.59 / -0.67 | -0.37 / -0.17 | -0.31 / -0.20 |
| One core, stock ngspice (s) | | 746 / 710 | 427 / 382 | 584 / 724 | 498 / 456 | 1271 / 1436 | 627 / 926 |

The loop bandwidth is 0.038 to 0.087 of the reference in every run, inside 1/60 to 1/10. The duty
error is judged at 1 GHz only and power at tt only. Standby draws 28 to 33 % of active power, over
the 10 % stretch goal (pending `standby_power`). The two wake signs settle within 1 ps of each other
except at ff and 1 GHz, 1.38 ps (pending `wake_sign_spread`). The model's step error at ss, 1 GHz and
+50 ps is 19.97 % against 20 %. The pump still moves VC by 1 to 5.5 mV around each pulse, but the
locked line follows it by under 1 ps. The loop deck has 1024 devices. The first edge after standby
sits off the steady delay, which the model carries (pending `line_first_edge`).

The PFD and pump bench (`signoff sim signoff/kielo.toml pfd_cp`) holds VC at VMID and VMID +- 100 mV,
drives the PFD with matched edges and takes the net charge per cycle at zero phase error over I_cp.
A planted UP source that no longer matches the replica reads 11.7 ps at tt and is caught by its row.

| Corner | VMID - 100 mV | VMID | VMID + 100 mV | Limit |
|---|---|---|---|---|
| tt | +0.25 | +0.53 | +0.45 | 1.5 ps |
| ss | +0.17 | -0.00 | -0.74 | 1.5 ps |
| ff | +0.67 | +1.39 | +1.09 | 1.5 ps |

UP and DN agree within 1.55 % over VMID +- 150 mV at tt, ss, ff, ss at -40 C and ff at 125 C
(`python3 benches/pump_span.py`, commit 1235bc1). The segmented DAC steps the right way in every
one of 30 seeded samples at tt and at ss, -40 C, with a worst step of +0.105 LSB (`make
dac-mismatch`, commit e934c44). Its units are ideal resistors, whose matching the kit cannot model
(doc/bias.md, pending `dac_unit_matching`).

The blocks bench (`python3 benches/kielo_bench.py blocks`) measures every band end at its own
delay, g, and the drift of the locked line's delay at the band and code of a 600 MHz lock to the
other end of the temperature range and of the supply. From the band ends it finds the worst DAC
headroom that the search leaves over the reference range (a period at the middle of each band
overlap and at the two reference ends) and compares it with the drift. K_line and a at both DAC
ends of every band and the first edge after standby are measured by `make gains`, outside CI, which
has not been run on this revision. The
range bench (`python3 benches/kielo_bench.py range`) times the band ends alone at the two crossings
where the line is slowest and fastest, at both supplies. Both find their band and code from a probe
edge at their own condition. The first three rows come from the clean-clone `signoff run
signoff/kielo.toml` of commit f1634bf (stock ngspice), the other four from that of commit 616a383,
whose line is that of this revision.

| Condition | Lowest output (GHz) | Highest output (GHz) | Least band overlap (%) | Spans | g (/V) | Drift to the other temperature, supply (%) | Worst headroom (%) | Drift over headroom | One core (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.59 | 5.23 | 25.6 | 1.528 to 1.530 | 0.556 | -2.09 at 125 C, +0.28 at 0.665 V | 10.9 | 0.22 | 475 |
| ss | 1.27 | 4.30 | 18.0 | 1.455 to 1.460 | 0.576 | -0.77 at -40 C, -1.32 at 0.735 V | 7.5 | 0.28 | 517 |
| ff | 2.14 | 6.54 | 30.7 | 1.556 to 1.559 | 0.522 | -3.78 at 125 C, -0.23 at 0.665 V | 10.6 | 0.38 | 733 |
| ss, -40 C, 0.665 V | 1.22 | 4.53 | 24.4 | 1.548 to 1.550 | | | | | 100 (session build) |
| ss, -40 C, 0.735 V | 1.23 | 4.54 | 26.0 | 1.563 to 1.564 | | | | | 119 (session build) |
| ff, 125 C, 0.665 V | 2.22 | 6.22 | 22.0 | 1.447 to 1.453 | | | | | 122 (session build) |
| ff, 125 C, 0.735 V | 2.25 | 6.27 | 22.8 | 1.451 to 1.458 | | | | | 119 (session build) |

The worst headroom covers the drift with more than a quarter to spare at every corner. At ss the
1 GHz end sits 7.5 % from band 0's fast end, under the search's 8 % move threshold, with no faster
band to move to. At ff the drift to 125 C reads -3.78 %, against -3.18 % in the run of commit
616a383, because the segmented DAC's current falls less hot than the mirror DAC's did (pending
`line_drift_band_ends`).

Every band passes an edge at both DAC ends at every condition above. The tuning decks have no DC
operating point at ff and at ss, -40 C, so their runs there start from a 12 ns quiet transient
(pending `line_operating_point_cold`). The band switch fault (a band 4 switch on the band 1 bits)
reads a least overlap of -9.9 % at ss, -40 C and is caught by the range row there.

The mismatch bench (`python3 benches/mismatch.py`) runs 30 seeded samples of the reference buffer,
the line and the combiner with its tap buffers at ss and 600 MHz, with 25 mV over the root of nfin
on each of their 566 devices, and corrects each sample onto its own line delay as the loop would.
The skew is taken at the tap buffers' outputs on the combiner's path.

| Figure | Limit | ss, -40 C | ss, 125 C |
|---|---|---|---|
| Middle-tap skew, rms (ps) | 5 | 2.98 | 2.79 |
| 90% upper bound, worst sample (ps) | | 3.60, 6.27 | 3.37, 5.91 |
| Line's and buffers' parts at tap 4 (ps) | | 2.91, 1.64 | 2.28, 2.25 |
| sigma_e per cell (%) and the law's tap 4 (ps) | | 0.89, 2.63 | 0.90, 2.66 |
| P/N skew at tap 8, rms and worst (ps) | | 3.25, 7.96 | 3.18, 6.95 |
| Output duty sigma, cycles 0 to 3 (points) | 1 | 0.53, 0.63, 0.91, 0.66 | 0.69, 0.78, 1.13, 0.80 |
| One core (s) | | 92 | 93 |

The duty of cycle 2 misses the project's 1 point row at 125 C (pending
`kielo:spec:duty_sigma_mismatch`).

`make mismatch-long` runs the same bench outside CI with 100 samples at each temperature (run
on commit 226c4c5, whose netlists are those of 616a383):

| Figure | ss, -40 C | ss, 125 C |
|---|---|---|
| Middle-tap skew, rms (ps) | 3.24 | 3.28 |
| 90% upper bound (ps) | 3.57 | 3.62 |
| Worst sample (ps) | 8.68 (sample 93) | 8.51 (sample 85) |
| sigma_e per cell (%) | 0.87 | 0.89 |
| P/N skew at tap 8, rms and worst (ps) | 3.37, -10.07 | 3.27, -10.29 |
| Output duty sigma, worst cycle (points) | 0.76 | 0.94 |

The clean-clone run of commit 616a383 took 2735 s of one core in its benches in a faster ngspice
build than CI's, and CI took 3099 s on 8 cores for it. The blocks bench now costs about half of
what it did and a loop run 9 to 22 % fewer time points (doc/failures/bench-blocks-cpu.md,
doc/failures/bench-loop-cpu.md), but CI stays over its aim of 30 minutes and 200 core-minutes
(pending `loop_cpu_time`).

Rows that are not met, and parts that are not built yet, are listed with their reasons in
`signoff/pending`, which CI prints at the end of every run.

## Using it

You need the tools that this machine provides: ngspice 45 with OSDI, the ASAP7 kit under
`$PDK_ROOT`, Icarus Verilog 13, Python 3 with numpy, scipy, pytest, cocotb and matplotlib, and the
`signoff` command. `signoff` is the project's sign-off tool. Only its last line `SIGNOFF PASS`
means signed off; `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

Run the typical lock transient from standby, which also writes `doc/lock_tt.png`:

```
make lock
```

Run the tests (pytest, the logic's Icarus bench, and the whole `signoff run signoff/kielo.toml`):

```
make test
```

A whole run took 52 minutes (3099 s) in CI at commit 5bafa0b. While you work, run one bench at one corner with
`signoff sim signoff/kielo.toml loop --corner tt`.

Five runs stay outside CI. `make mismatch-long` runs the mismatch bench with 100 seeded samples at
ss, -40 C and 125 C and prints the rms, the 90% bound and the worst sample (Results). `make crossings` runs each block's shortest bench at the corners and at
the crossings of process, temperature, supply and passives (doc/crossings.md),
`make pump-mismatch` plants a pump mismatch in a copy of the project and compares its loop run
with the clean one (design review R6), and `make mismatch-lock` locks one mismatch sample by VC at
ss hot and cold and compares its taps with the mismatch bench's correction.
`make dac-mismatch` sweeps all 256 codes of the bias DAC in 30 seeded samples at tt and ss, -40 C,
and prints every sample's worst step (design review R15, doc/failures/dac-binary-mismatch.md).

## Repository

| Folder | Contents |
|---|---|
| spice/ | one block a file, the line (kielo_line) and the top (kielo_dll) |
| rtl/ | kielo_ctrl, the control logic |
| model/ | measurement functions and the loop model |
| benches/ | the block and loop bench script, the mismatch benches of the line and the bias DAC, block testbenches, the co-simulation top |
| tables/ | the gm/ID and delay table generator and its generated tables |
| tests/ | pytest, the logic's Icarus bench, fault patches |
| signoff/ | kielo.toml, the locked kielo.limits.toml and pending |
| doc/ | sizing, design review, failure notes and plots |
