# KIELO

KIELO is an edge-combining DLL clock multiplier for the router spine of a network-on-chip. It
multiplies a 600 MHz to 1 GHz reference by four into a 2.4 to 4.0 GHz clock. A line of eight
current-starved pseudo-differential cells is locked to one reference period, and an edge combiner
turns the rising edges of taps 0 to 7 into the output clock. Because every reference edge restarts
the line, cell noise does not accumulate as it would in a ring oscillator. A standby state keeps the
band and DAC codes and presets the control node, so the clock relocks in tens of reference cycles
after the fabric wakes. The design is pre-layout, in hand-written SPICE on the ASAP7 predictive
FinFET models at 0.7 V, with its control logic in SystemVerilog.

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
`signoff run signoff/kielo.toml` of commit f5aef70, whose netlists and benches are those of this
revision. The loop bench (`python3 benches/kielo_bench.py loop`) runs at both references and both
wake errors. The loop starts in standby with its stored codes and enables in the registers from
reset, waits until VC has settled on VMID (the bench fails a run whose VC moves over 0.25 mV in
the four reference periods before wake), wakes with the line's delay set E away from the reference
period, and runs with every analog block as transistors and the logic in Icarus through ngspice's
d_cosim. Wake error E is the line's delay minus the reference period at wake. The run checks its
own settling every two reference cycles from the sixteenth after wake, and stops once the decay
that the fit predicts after the last comparison is under 0.3 ps on two checks in a row.

| Figure | Limit | tt 600 MHz +50 / -50 ps | tt 1 GHz +50 / -50 ps | ss 600 MHz +50 / -50 ps | ss 1 GHz +50 / -50 ps | ff 600 MHz +50 / -50 ps | ff 1 GHz +50 / -50 ps |
|---|---|---|---|---|---|---|---|
| First phase error (ps) | within a fifth of E | +46.7 / -50.1 | +51.3 / -48.8 | +54.4 / -50.6 | +52.2 / -45.2 | +49.4 / -46.3 | +56.9 / -47.8 |
| Lock (reference cycles) | 30 | 8 / 7 | 7 / 6 | 10 / 8 | 8 / 7 | 10 / 7 | 8 / 6 |
| Relock from the fall of STBY (cycles) | 30 | 11 / 10 | 10 / 9 | 13 / 11 | 11 / 10 | 13 / 10 | 11 / 9 |
| Static phase error (ps) | 10 | 1.1 / 4.6 | 1.7 / 2.4 | 2.9 / 3.7 | 7.0 / 5.0 | 7.9 / 9.2 | 0.4 / 5.3 |
| Loop bandwidth over f_ref | 1/60 to 1/10 | 0.049 / 0.055 | 0.060 / 0.078 | 0.042 / 0.049 | 0.053 / 0.058 | 0.042 / 0.053 | 0.054 / 0.069 |
| Model against transistors on the step (%) | 20 | 6.6 / 8.2 | 6.4 / 12.2 | 4.6 / 6.1 | 5.2 / 8.1 | 7.8 / 8.9 | 8.3 / 11.4 |
| Worst output duty error (%) | 3 at 1 GHz | 1.0 / 0.9 | 2.1 / 0.8 | 1.3 / 1.3 | 1.3 / 1.8 | 0.3 / 0.5 | 1.2 / 0.9 |
| Supply power, locked (mW) | 13 at 1 GHz, tt | 4.0 / 4.0 | 4.9 / 4.3 | 3.8 / 3.8 | 4.4 / 4.4 | 4.4 / 4.4 | 5.6 / 5.6 |
| Standby power over active (%) | 10 (stretch) | 11.8 / 12.4 | 12.4 / 13.9 | 11.9 / 12.6 | 12.9 / 14.3 | 11.6 / 12.2 | 11.7 / 12.8 |
| Reference cycles run after wake |  | 24 / 22 | 22 / 18 | 28 / 24 | 24 / 22 | 30 / 24 | 26 / 22 |
| One core (s) |  | 779 / 785 | 539 / 507 | 839 / 757 | 593 / 551 | 1154 / 1060 | 805 / 749 |
| a from block runs / from the phase decay | 0.15 to 0.40 (design) | 0.25 / 0.26, 0.28 / 0.29 | 0.27 / 0.31, 0.34 / 0.39 | 0.22 / 0.23, 0.24 / 0.26 | 0.22 / 0.28, 0.26 / 0.31 | 0.22 / 0.23, 0.26 / 0.28 | 0.26 / 0.29, 0.32 / 0.35 |

Every loop row is met at every corner, reference and wake sign. The duty error is judged at 1 GHz
only. The static phase at ff, 600 MHz and -50 ps reads 9.2 ps at the loop deck's 3 ps step
ceiling, but about 9.8 ps at 2 and 1 ps (doc/failures/bench-step-ceiling.md), so its margin is
thin (pending `static_phase_margin`). The one-core times were taken with 8 simulations on 8 cores.

The blocks bench (`python3 benches/kielo_bench.py blocks`, same run) gives the range, the band
overlap, the gain a of every band and the line's first edge after standby, judged where a band
reaches the reference (band 4 at 600 MHz). A band that reaches the reference is measured at its
code for it, and one that does not at its nearest DAC end, always at the reference period. A line
locked at a band end runs at that end's own delay, where the first edge of bands 0 to 3 is still
off by up to 4.7 ps at ff (pending `line_first_edge`).

| Corner | Lowest output (GHz) | Highest output (GHz) | Least band overlap (%) | a, bands 0 to 4 | First edge off steady, judged (ps) | First edge, bands 0 to 4 (ps) | One core (s) |
|---|---|---|---|---|---|---|---|
| tt | 1.98 | 6.44 | 26.7 | 0.29, 0.27, 0.25, 0.26, 0.26 | -0.4 | +0.4, -0.2, -0.6, -0.8, -0.4 | 652 |
| ss | 2.23 | 7.47 | 15.3 | 0.20, 0.22, 0.21, 0.21, 0.23 | -0.3 | -1.5, -1.0, -0.6, -1.0, -0.3 | 544 |
| ff | 2.19 | 6.38 | 33.5 | 0.28, 0.27, 0.24, 0.23, 0.24 | -1.5 | -1.2, +1.4, -0.6, +1.6, -1.5 | 1158 |

The blocks bench times the five bands of each DAC end in one run at tt and ss, and at ff the code
255 ends only. At ff each code 0 end runs alone, and every tuning run starts from a quiet transient
of 2 ps steps at a 3 ps step ceiling, the start known to work there
(doc/failures/line-ff-operating-point.md). Standby draws 12 to 14 % of active power against the
10 % stretch goal. The crossings of doc/crossings.md are run outside CI.

The mismatch bench (`python3 benches/mismatch.py`, same run) runs 30 seeded samples of the
reference buffer, the line and the combiner at ss and 600 MHz, with 25 mV over the root of nfin on
each of their 372 devices, and corrects each sample onto its own line delay as the loop would
(doc/sizing.md, Line mismatch):

| Figure | Limit | ss, -40 C | ss, 125 C |
|---|---|---|---|
| Middle-tap skew, rms (ps) | 5 | **9.59** | 4.43 |
| 90% upper bound (ps) | | 11.57 | 5.34 |
| sigma_e per cell (%) and the law's tap 4 (ps) | | 2.98, 8.78 | 1.57, 4.62 |
| Output duty sigma, cycles 0 to 3 (points) | | 2.2 to 2.6 | 2.7 to 3.8 |
| One core (s) | | 507 | 400 |

The skew misses the limit cold (doc/failures/line-mismatch-skew-cold.md), and the combiner's pulse
gates spread the output duty under mismatch (doc/failures/combiner-duty-mismatch.md).

The whole run took 2066 s on 8 cores, and its benches 12379 s of one core (206 core-minutes):
the twelve loop runs 9118 s, the blocks bench 2354 s and the mismatch bench 906 s. The fault
rerun took 128 s more. CI is still over its aim of 30 minutes on 8 cores, the blocks bench over
8 core-minutes at every corner and the ff loop runs at 600 MHz over 15 (pending `loop_cpu_time`).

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

A whole run takes about 35 minutes on 8 cores. While you work, run one bench at one corner with
`signoff sim signoff/kielo.toml loop --corner tt`.

Four runs stay outside CI. `make crossings` runs each block's shortest bench at the corners and at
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
