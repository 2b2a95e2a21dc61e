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

The table gives the twelve loop runs of the clean-clone `signoff run signoff/kielo.toml` of commit
b896bca, whose netlists are those of this revision (`python3 benches/kielo_bench.py loop --corner C
--fref F --wake-error E` runs one of them). CPU is one core of the session's ngspice build on a
machine shared with other runs.

| Figure | Limit | tt 600 MHz +50 / -50 ps | tt 1 GHz +50 / -50 ps | ss 600 MHz +50 / -50 ps | ss 1 GHz +50 / -50 ps | ff 600 MHz +50 / -50 ps | ff 1 GHz +50 / -50 ps |
|---|---|---|---|---|---|---|---|
| Lock (reference cycles) | 30 | 9 / 8 | 8 / 7 | 9 / 9 | 10 / 9 | 10 / 9 | 9 / 8 |
| Relock from the fall of STBY (cycles) | 30 | 12 / 11 | 11 / 10 | 12 / 12 | 13 / 12 | 13 / 12 | 12 / 11 |
| Settled phase (ps) | 10 (5 design) | +0.38 / -0.86 | -1.33 / +0.30 | -1.20 / -1.28 | -2.63 / -0.44 | +0.88 / -0.86 | +0.07 / +0.68 |
| Settled phases of the two signs apart (ps) | 1 (design) | 1.24 | 1.63 | 0.07 | 2.19 | 1.74 | 0.61 |
| Bandwidth over f_ref | 1/60 to 1/10 | 0.044 / 0.046 | 0.050 / 0.056 | 0.045 / 0.044 | 0.043 / 0.047 | 0.039 / 0.041 | 0.046 / 0.049 |
| Model against transistors on the step (%) | 20 | 9.1 / 6.3 | 12.9 / 11.3 | 13.2 / 8.7 | 19.3 / 15.8 | 6.4 / 4.7 | 8.3 / 9.5 |
| Worst output duty error (%) | 3 at 1 GHz | 1.08 / 1.09 | 1.22 / 1.63 | 1.87 / 1.87 | 0.76 / 0.76 | 2.22 / 2.18 | 2.06 / 2.08 |
| Supply power, locked (mW) | 13 at 1 GHz, tt | 7.91 / 7.91 | 9.40 / 8.05 | 6.14 / 6.14 | 7.11 / 7.10 | 9.92 / 9.93 | 12.16 / 12.16 |
| One core (s) | | 1185 / 1162 | 761 / 755 | 1170 / 1147 | 1011 / 780 | 1435 / 1438 | 1071 / 1054 |

The duty error is judged at 1 GHz only and power at tt only. Standby draws 28 to 33 % of active
power, over the 10 % stretch goal (pending `standby_power`). The two wake signs settle up to 2.19 ps
apart, over the 1 ps aimed at, because the pump's calibration answers the wake pulses' charge in its
dummy node over more cycles than the loop takes to settle. Taken to 90 cycles, the ss, 1 GHz, +50 ps
run settles at -3.47 ps, so the bench reads it 0.84 ps short (pending `wake_sign_spread`). The model's
step error at ss, 1 GHz and +50 ps is 19.3 % against 20 %. The loop deck has 1017 devices. The first
edge after standby sits off the steady delay, which the model carries (pending `line_first_edge`).

The PFD and pump bench (`signoff sim signoff/kielo.toml pfd_cp`) holds VC at VMID and VMID +- 100 mV,
drives the PFD with matched edges and takes the net charge per cycle at zero phase error over I_cp
(signed figures of the same run, in ps):

| Corner | VMID - 100 mV | VMID | VMID + 100 mV | Limit |
|---|---|---|---|---|
| tt | -0.37 | +0.31 | -0.57 | 1.5 ps |
| ss | +0.38 | +0.64 | +0.56 | 1.5 ps |
| ff | -0.91 | +0.08 | -0.81 | 1.5 ps |

An 18 mV offset planted in the pump's calibration amplifier reads +2.8 to +8.9 ps there and is caught
by its row.

The static phase error holds under the specification's mismatch. The PFD and pump mismatch bench
(`signoff sim signoff/kielo.toml pfd_cp_mismatch`) puts 25 mV over the root of nfin on every device
of kielo_pfd and kielo_cp in 20 seeded samples, holds VC at VMID and finds the phase error at which
each sample delivers no net charge per cycle. The pump trims its UP source on its own output branch
(doc/pfd_cp.md), so what is left is mostly the PFD's own timing.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| Static phase, rms (ps) | 10 | 2.89 | 4.16 | 2.29 |
| Worst sample (ps) | | +6.55 | +8.56 | +5.17 |
| One core (s) | | 163 | 204 | 176 |

The segmented DAC steps the right way in every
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
