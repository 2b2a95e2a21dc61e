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

Every figure below is from transistors (the schematic, no layout), from the clean-clone
`signoff run signoff/kielo.toml` of commit 616a383, whose netlists and benches are those of this
revision. Every binding row that has a bench is met at every corner, reference and wake sign.
The loop bench (`python3 benches/kielo_bench.py loop`) starts in standby with its stored codes, waits
until VC has settled on VMID, wakes with the line's delay set E away from the reference period, and
runs with every analog block as transistors and the logic in Icarus through ngspice's d_cosim. It
checks its own settling every two reference cycles from the sixteenth after wake. The phase is
timed at the buffered TAP0N and TAP8N, which the PFD compares.

| Figure | Limit | tt 600 MHz +50 / -50 ps | tt 1 GHz +50 / -50 ps | ss 600 MHz +50 / -50 ps | ss 1 GHz +50 / -50 ps | ff 600 MHz +50 / -50 ps | ff 1 GHz +50 / -50 ps |
|---|---|---|---|---|---|---|---|
| First phase error (ps) | within a fifth of E | +47.4 / -52.6 | +51.9 / -52.5 | +47.1 / -54.0 | +49.4 / -59.1 | +41.2 / -54.2 | +48.4 / -54.7 |
| Lock (reference cycles) | 30 | 10 / 7 | 8 / 6 | 8 / 7 | 6 / 6 | 10 / 9 | 9 / 6 |
| Relock from the fall of STBY (cycles) | 30 | 13 / 10 | 11 / 9 | 11 / 10 | 9 / 9 | 13 / 12 | 12 / 9 |
| Settled phase (ps) | 10 | -0.7 / -4.9 | +2.1 / -3.9 | +1.8 / -3.0 | +5.1 / -5.5 | -1.5 / -5.6 | +1.6 / -5.2 |
| Loop bandwidth over f_ref | 1/60 to 1/10 | 0.040 / 0.049 | 0.055 / 0.068 | 0.053 / 0.059 | 0.071 / 0.080 | 0.034 / 0.042 | 0.040 / 0.067 |
| Model against transistors on the step (%) | 20 | 8.8 / 4.6 | 11.2 / 9.2 | 13.2 / 8.2 | 18.8 / 14.4 | 6.0 / 3.7 | 8.4 / 6.5 |
| Worst output duty error (%) | 3 at 1 GHz | 1.1 / 1.0 | 1.2 / 1.7 | 2.1 / 1.9 | 1.8 / 0.7 | 2.2 / 2.2 | 2.1 / 2.3 |
| Supply power, locked (mW) | 13 at 1 GHz, tt | 7.9 / 7.9 | 9.4 / 8.1 | 6.1 / 6.1 | 7.1 / 7.1 | 9.9 / 9.9 | 12.2 / 10.6 |
| Standby power over active (%) | 10 (stretch) | 28.7 / 30.6 | 28.1 / 30.5 | 28.5 / 30.6 | 29.2 / 32.9 | 28.7 / 30.5 | 27.8 / 30.2 |
| a from block runs / from the phase decay | 0.15 to 0.40 (design) | 0.23 / 0.22, 0.25 / 0.26 | 0.25 / 0.29, 0.31 / 0.35 | 0.25 / 0.28, 0.27 / 0.31 | 0.26 / 0.36, 0.31 / 0.39 | 0.21 / 0.19, 0.23 / 0.23 | 0.24 / 0.22, 0.31 / 0.34 |
| Reference cycles run after wake | | 32 / 28 | 24 / 22 | 24 / 22 | 20 / 20 | 36 / 36 | 32 / 24 |
| One core (s) | | 116 / 106 | 71 / 73 | 102 / 103 | 76 / 67 | 149 / 182 | 123 / 114 |

The duty error is judged at 1 GHz only and power at tt only. In these runs the two wake signs
settle 4 to 11 ps apart, because UP and DN parted at the ends of the VC span, and the settled phase
at ff, 600 MHz and -50 ps is 5.6 ps against the 5 ps design target. The replica-biased pump that
followed keeps UP and DN within 1.6 % over the span, and its loop runs settle 0.02 to 1.38 ps apart
with the worst settled phase at -4.85 ps (doc/pfd_cp.md, pending `wake_sign_spread` and
`static_phase_margin`); this table has not been run on it. The loop deck had 1013 devices and has
1030 with that pump. The first edge after standby sits 0.4 to 4.1 ps off the steady delay in these runs,
which the model carries (pending `line_first_edge`).

The blocks bench (`python3 benches/kielo_bench.py blocks`) measures every band end at its own
delay, K_line and a at both DAC ends of every band, g, the first edge where a band reaches the
reference, and the drift of the locked line's delay at that band and code to the other end of the
temperature range and of the supply. The range bench (`python3 benches/kielo_bench.py range`) times
the band ends alone at the two crossings where the line is slowest and fastest, at both supplies.
Both find their band and code from a probe edge at their own condition.

| Condition | Lowest output (GHz) | Highest output (GHz) | Least band overlap (%) | Spans | a over the band ends | g (/V) | Drift to the other temperature, supply (%) | One core (s) |
|---|---|---|---|---|---|---|---|---|
| tt | 1.59 | 5.23 | 25.7 | 1.530 to 1.531 | 0.21 to 0.28 | 0.567 | -1.51 at 125 C, +0.30 at 0.665 V | 139 |
| ss | 1.26 | 4.28 | 18.2 | 1.456 to 1.462 | 0.22 to 0.32 | 0.625 | -1.13 at -40 C, -1.36 at 0.735 V | 166 |
| ff | 2.14 | 6.53 | 30.8 | 1.559 to 1.560 | 0.23 to 0.31 | 0.530 | -3.18 at 125 C, -0.14 at 0.665 V | 200 |
| ss, -40 C, 0.665 V | 1.22 | 4.53 | 24.4 | 1.548 to 1.550 | | | | 100 |
| ss, -40 C, 0.735 V | 1.23 | 4.54 | 26.0 | 1.563 to 1.564 | | | | 119 |
| ff, 125 C, 0.665 V | 2.22 | 6.22 | 22.0 | 1.447 to 1.453 | | | | 122 |
| ff, 125 C, 0.735 V | 2.25 | 6.27 | 22.8 | 1.451 to 1.458 | | | | 119 |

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

The whole run took 9.5 minutes on 8 cores in this session's ngspice build and 2735 s of one core
in its benches (46 core-minutes). CI's stock ngspice is 6 to 10 times slower, so CI takes about
270 core-minutes, over its aim of 200, and the blocks bench and the ff loop runs are over their
per-run aims (pending `loop_cpu_time`).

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
