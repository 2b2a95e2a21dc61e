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

Every figure below is from transistors (the schematic, no layout). The tt and ss figures come from
`signoff run signoff/kielo.toml` on commit 66be996, and the ff figures from
`signoff sim signoff/kielo.toml blocks loop --corner ff` on commit bd64572, whose only change to
the benches since is the retry of a tuning run's quiet start that the ff corner needs. The loop
bench (`python3 benches/kielo_bench.py loop`) runs at both references and both wake errors. The
loop starts in standby with its stored codes loaded in the registers at reset, wakes with VC
preset to VMID and the line's delay set E away from the reference period, and runs with every
analog block as transistors and the logic in Icarus through ngspice's d_cosim. Wake error E is the
line's delay minus the reference period at wake.

| Figure | Limit | tt 600 MHz +50 / -50 ps | tt 1 GHz +50 / -50 ps | ss 600 MHz +50 / -50 ps | ss 1 GHz +50 / -50 ps | ff 600 MHz +50 / -50 ps | ff 1 GHz +50 / -50 ps |
|---|---|---|---|---|---|---|---|
| First phase error (ps) | within a fifth of E | +47.7 / -49.3 | +52.2 / -47.8 | +54.9 / -50.1 | +52.8 / -44.7 | +51.4 / -44.7 | +56.3 / -46.6 |
| Lock (reference cycles) | 30 | 8 / 7 | 7 / 6 | 10 / 8 | 8 / 7 | 10 / 7 | 8 / 6 |
| Relock from the fall of STBY (cycles) | 30 | 11 / 10 | 10 / 9 | 13 / 11 | 11 / 10 | 13 / 10 | 11 / 9 |
| Static phase error (ps) | 10 | 0.9 / 4.7 | 1.8 / 2.4 | 2.8 / 3.8 | 7.0 / 5.1 | 8.0 / 9.1 | 0.3 / 4.9 |
| Loop bandwidth over f_ref | 1/60 to 1/10 | 0.049 / 0.053 | 0.060 / 0.080 | 0.042 / 0.049 | 0.052 / 0.058 | 0.043 / 0.054 | 0.050 / 0.069 |
| Model against transistors on the step (%) | 20 | 5.7 / 8.7 | 6.9 / 12.6 | 4.8 / 5.9 | 5.3 / 8.0 | 8.3 / 7.4 | 8.1 / 12.9 |
| Worst output duty error (%) | 3 at 1 GHz | 1.1 / 0.9 | 2.1 / 0.7 | 1.3 / 1.3 | 1.2 / 1.7 | 0.3 / 0.5 | 1.2 / 0.9 |
| Supply power, locked (mW) | 13 at 1 GHz, tt | 4.0 / 4.0 | 4.9 / 4.3 | 3.8 / 3.8 | 4.4 / 4.4 | 4.4 / 4.4 | 5.6 / 5.6 |
| Standby power over active (%) | 10 (stretch) | 11.8 / 12.4 | 12.3 / 13.9 | 11.8 / 12.6 | 12.8 / 14.2 | 11.6 / 12.2 | 11.7 / 12.7 |
| One core (s) |  | 978 / 936 | 644 / 637 | 1045 / 957 | 679 / 627 | 1224 / 1134 | 740 / 734 |
| a from block runs / from the phase decay | 0.15 to 0.40 (design) | 0.25 / 0.26, 0.28 / 0.29 | 0.27 / 0.31, 0.34 / 0.40 | 0.22 / 0.23, 0.24 / 0.26 | 0.22 / 0.28, 0.25 / 0.31 | 0.23 / 0.24, 0.26 / 0.29 | 0.26 / 0.27, 0.32 / 0.35 |

Every loop row is met at every corner, reference and wake sign. The duty error is judged at 1 GHz
only. The one-core times were taken on a machine running 14 to 17 simulations on 8 cores, so they
read higher than on a quiet one.

The blocks bench (`python3 benches/kielo_bench.py blocks`) gives the range, the band overlap, the
gain a of every band and the line's first edge after standby, judged where a band reaches the
reference (band 4 at 600 MHz). A band that reaches the reference is measured at its code for it.
A band that does not is measured at its nearest DAC end, at tt and ss at the period at which that
end would lock, and at ff at the reference period, because the line settles too slowly at its own
period there (doc/failures/line-ff-gain-period.md). The figures are from
`signoff sim signoff/kielo.toml blocks --corner tt|ss|ff -j 1` on commits 627e6a9 (ss) and
f909edd (tt and ff), whose benches are the same (/work/runs/blockscpu2_ss, blockscpu2_ab_new_tt and
blockscpu2_ab_new_ff), on a machine running 6 to 8 simulations on 8 cores:

| Corner | Lowest output (GHz) | Highest output (GHz) | Least band overlap (%) | a, bands 0 to 4 | First edge off steady (ps) | One core (s) |
|---|---|---|---|---|---|---|
| tt | 1.98 | 6.44 | 26.7 | 0.25, 0.29, 0.27, 0.26, 0.26 | +0.3 | 654 |
| ss | 2.23 | 7.47 | 15.3 | 0.24, 0.24, 0.23, 0.22, 0.23 | +0.4 | 586 |
| ff | 2.19 | 6.38 | 33.6 | 0.28, 0.27, 0.24, 0.23, 0.24 | -0.1 | 1255 |

The blocks bench times the five bands of each DAC end in one run at tt and ss, and at ff the code
255 ends only. At ff each code 0 end runs alone, and every tuning run starts from a quiet transient
of 2 ps steps at a 3 ps step ceiling, the start known to work there
(doc/failures/line-ff-operating-point.md). It is still over its aim of 8 core-minutes at every
corner, and each loop run at 600 MHz over 15 (pending `loop_cpu_time`). Standby draws 11 to 14 %
of active power against the 10 % stretch goal. The crossings of doc/crossings.md are run outside CI.

The mismatch bench (`python3 benches/mismatch.py`) runs 30 seeded samples of the reference buffer,
the line and the combiner at ss and 600 MHz, with 25 mV over the root of nfin on each of their 372
devices, and corrects each sample onto its own line delay as the loop would (doc/sizing.md, Line
mismatch). The 125 C figures are from the `signoff run` on commit 66be996, and the -40 C figures
from `signoff sim signoff/kielo.toml mismatch --at temp=-40` on commit 9007bb7, which starts the
cold runs from a quiet transient:

| Figure | Limit | ss, -40 C | ss, 125 C |
|---|---|---|---|
| Middle-tap skew, rms (ps) | 5 | **9.56** | 4.42 |
| 90% upper bound (ps) | | 11.53 | 5.34 |
| sigma_e per cell (%) and the law's tap 4 (ps) | | 2.98, 8.77 | 1.57, 4.62 |
| Output duty sigma, cycles 0 to 3 (points) | | 2.2 to 2.6 | 2.7 to 3.8 |
| One core (s) | | 641 | 338 |

The skew misses the limit cold (doc/failures/line-mismatch-skew-cold.md), and the combiner's pulse
gates spread the output duty under mismatch (doc/failures/combiner-duty-mismatch.md).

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

A whole run takes about half an hour on 8 cores. While you work, run one bench at one corner with
`signoff sim signoff/kielo.toml loop --corner tt`.

Three runs stay outside CI. `make crossings` runs each block's shortest bench at the corners and at
the crossings of process, temperature, supply and passives (doc/crossings.md),
`make pump-mismatch` plants a pump mismatch in a copy of the project and compares its loop run
with the clean one (design review R6), and `make mismatch-lock` locks one mismatch sample by VC at
ss hot and cold and compares its taps with the mismatch bench's correction.

## Repository

| Folder | Contents |
|---|---|
| spice/ | one block a file, the line (kielo_line) and the top (kielo_dll) |
| rtl/ | kielo_ctrl, the control logic |
| model/ | measurement functions and the loop model |
| benches/ | the block and loop bench script, the mismatch bench, block testbenches, the co-simulation top |
| tables/ | the gm/ID and delay table generator and its generated tables |
| tests/ | pytest, the logic's Icarus bench, fault patches |
| signoff/ | kielo.toml, the locked kielo.limits.toml and pending |
| doc/ | sizing, design review, failure notes and plots |
