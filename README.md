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

Every figure below is from transistors (the schematic, no layout), made by
`python3 benches/kielo_bench.py loop --corner tt --fref F --wake-error E`, which is the command
that `signoff run` calls as the loop bench. The loop starts in standby with its codes written
through the register port, wakes with VC at VMID and the reference period set so that the line
starts E late, and runs with every analog block as transistors and the logic in Icarus through
ngspice's d_cosim.

Figures from the whole `signoff run signoff/kielo.toml` of this version on a clean clone, loop bench at the typical
corner (tt, 0.70 V, 25 C). Wake error E is the line's delay minus the reference period at wake.

| Figure | Limit | 600 MHz, +50 ps | 600 MHz, -50 ps | 1 GHz, +50 ps | 1 GHz, -50 ps |
|---|---|---|---|---|---|
| Phase error at the first comparison (ps) | | +48.9 | -49.9 | +53.9 | -45.8 |
| Lock from the loop's start (reference cycles) | 30 | 10 | 9 | 10 | 9 |
| Relock from the fall of STBY (reference cycles) | 30 | 14 | 13 | 14 | 13 |
| Static phase error (ps) | 10 | 3.6 | 2.2 | 4.2 | 1.8 |
| Loop bandwidth over f_ref | 1/60 to 1/10 | 0.035 | 0.044 | 0.038 | 0.047 |
| Model against transistors on the step (%) | 20 | 3.7 | 4.0 | 9.8 | 10.4 |
| Worst output duty error (%) | 3 at 1 GHz | 4.0 | 2.9 | 5.3 | 3.6 |
| Supply power, locked (mW) | 13 at 1 GHz | 4.0 | 3.7 | 5.0 | 4.5 |
| Standby power over active (%) | 10 (stretch) | 13.3 | 14.0 | 13.4 | 14.7 |

The blocks bench at 600 MHz gives the range and band overlap at each corner:

| Corner | Lowest output (GHz) | Highest output (GHz) | Least band overlap (%) | a from block runs |
|---|---|---|---|---|
| tt | 2.08 | 6.79 | 28.0 | 0.21 |
| ss | 2.31 | 7.82 | 17.1 | 0.10 |
| ff | 2.32 | 6.79 | 33.6 | 0.33 |

The duty cycle at 4 GHz misses its limit at tt (5.3 % worst), because the line's tap spacing is
not yet even enough. Standby draws 13 to 15 % of active power against the 10 % stretch goal.

At the slow corner (ss, 0.665 V, 125 C) the same run gives lock in 14 to 19 cycles, relock in 18
to 23, static phase error of 4.5 to 8.9 ps, a bandwidth ratio of 0.0150 to 0.0189 (under the limit
at 600 MHz, +50 ps), a duty error of up to 8.8 % at 1 GHz, and a model error of 52 to 69 % of the
step, because the line's first edge after standby is off its steady delay there. At the fast
corner (ff, 0.735 V, -40 C) every loop run stops with ngspice's "timestep too small" before it
settles, so ff has no loop figure yet (doc/failures/loop-ff-timestep.md). The slow and fast corners of the loop are in the same run, and every
row that the run does not meet is listed in `signoff/pending`.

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

A whole run takes about an hour on 8 cores. While you work, run one bench at one corner with
`signoff sim signoff/kielo.toml loop --corner tt`.

## Repository

| Folder | Contents |
|---|---|
| spice/ | one block a file, the line (kielo_line) and the top (kielo_dll) |
| rtl/ | kielo_ctrl, the control logic |
| model/ | measurement functions and the loop model |
| benches/ | the block and loop bench script, block testbenches, the co-simulation top |
| tables/ | the gm/ID and delay table generator and its generated tables |
| tests/ | pytest, the logic's Icarus bench, fault patches |
| signoff/ | kielo.toml, the locked kielo.limits.toml and pending |
| doc/ | sizing, design review, failure notes and plots |
