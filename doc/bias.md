# Loop bias (kielo_bias)

## Design

The bias sets the current of every cell of the line so that the line's delay at fixed codes holds
over temperature and supply. An amplifier forces VR across the ideal resistor RREF, and VR is a
fixed share (0.907, from RA and RB) of the VGS of an rvt diode, NQ1. The diode runs at about
0.2 uA a fin, mostly on a quarter of the reference current, where its VGS falls with temperature
about as fast as the coupled cell's delay at a fixed current does. VGS hardly follows VDD, and
neither must the current, because the cell's delay at a fixed current falls with the supply only
a little. RS feeds the diode from the switched top of the ladder, so VR never sits at VSS and the
zero-current state cannot hold. A replica of the VMID follower sits between the reference's pass
pair and RREF, so the pass pair and the two tails of the VC transconductor see the same drain
voltage at any temperature. Every pmos mirror is a
series pair with an rvt device above an slvt device, which keeps its ratio within a fraction of
a percent over the drain swings it sees.

The transconductor adds (VC - VMID) / RG to the reference ahead of the DAC, so the cell current is

I_D = I_u (384 + code) (1 + g (VC - VMID)), with g about RREF / (RG VR) = 0.6 per volt.

g rises hot as VR falls, so g I_D, and with it the loop gain, holds. CFF carries a VC step
straight onto VBN.

The transconductor's 200-unit branch flows into RN and sets VN, 0.15 V at tt. A hold loop keeps
SUMN on VN, and the DAC current is VN over a switched conductance of ideal resistors, so the code
sets the current by resistor ratios alone (DAC below). The pass device NK also serves as the DAC's
cascode, so the current does not follow VDD. The DAC current is copied into the footer diode on
VBN, a series pair of nmos_lvt of 512 fins a device. An nmos_lvt series pair of the same size mirrors it into the header diode on VBP, a pmos_lvt series pair of
512 fins a device, so the header and footer currents are equal. At code 128, VC = VMID, tt, 25 C
and 0.7 V each diode carries 1.54 mA, 3 uA a fin a device as in the cells' starve pairs. The copy
pair NP2 and NP6 against the DAC diode pair NP1 and NP5 (1984 to 64 fins) sets that density, and
you change it there. The diodes are this large because the line's starve pairs draw about 18 fC
from VBP and 13 fC from VBN as the line starts, and the delay error that this leaves adds up to
that charge over the diodes' conductance (doc/failures/line-first-edge.md). A half
copy feeds the pump mirror, whose band legs scale ICP with the DAC current. The window ladder
gives VMID = VDD / 2 and VMID +- 40 mV.

The amplifier's tail is a resistor, so it runs whether or not the reference does. With EN low,
VBN is parked at VSS, VBP at VDD, and the reference, the DAC, the ladders and the mirrors carry no
current.

## DAC

The DAC is a conductance from SUMN to VSS, and SUMN is held on VN, so I_DAC = VN G(code). The base
RD8 and every leg are ideal resistors of 1.5 Mohm over the leg's units, so
I_DAC = I_u (384 + code) with I_u = VN / 1.5 Mohm, 100 nA at tt. The low six bits switch binary legs
of 1 to 32 units. D7 and D6 switch three equal segments of 64 units through networks of switches,
so the logic keeps its binary code and no decoder gates are needed.

| Segment | On from code | Network |
|---|---|---|
| A (RSA) | 64 | NSA6 on D6 in parallel with NSA7 on D7, 64 fins each |
| B (RSB) | 128 | NSB on D7, 64 fins |
| C (RSC) | 192 | NSC6 on D6 over NSC7 on D7, 128 fins each, with RSCP (100 Mohm) holding the node between them |

Every switch is an rvt device below its resistor, at one fin a unit. Each path through a network
has the on-resistance of one 64-fin switch, which takes 0.4 to 0.6 % of VN in every leg, so no leg
moves against another with the switch drop. When both of segment A's switches are on (code 192 and
up), A gains about 0.1 LSB, which is the largest step error of the clean DAC. At 125 C an off
switch leaks about 0.6 % of its leg's current, and that moves the step at 191 to 192 by about
-0.2 LSB at ff.

The hold loop is a pmos rvt pair of 64 fins a device on a 32-fin tail from PREF (21 to 26 uA), with
an nmos rvt mirror load, driving NK (nmos_slvt, 256 fins). The pair's VSG exceeds NK's VGS by 0.1 to
0.12 V at every corner, so the output side of the pair stays saturated. NK's drain-source voltage
is at least 0.124 V at ss, -40 C and 0.665 V, where the old cascode had 60 mV. The loop's
systematic offset stays within 3 mV at the corners and crossings, and its random offset is about
6 mV (1 sigma, by hand from the fin counts). Either is a gain error of the whole DAC and no step
error. RVK (2 Mohm) parks NK off while EN is low and holds VK at every moment of a start
(doc/failures/bias-dac-hold-park.md). The nodes under the resistors carry 0.05 fF a unit, so every
leg switches with the same 75 ps time constant (doc/failures/bias-dac-switch-nodes.md).

### Why resistor units

A unit at 100 nA a fin runs in weak inversion, where a threshold offset moves its current by
25 mV / (n kT/q) over the root of its fin count. At -40 C the nmos_lvt slope is 48 mV a decade
(n kT/q = 21 mV), so a one-fin unit spreads by 1.2 units. The worst step of a segmented DAC turns
one segment of S units on and the S - 1 units of the binary legs off, and it spreads by
1.2 sqrt((2 S - 1) / A) LSB when every unit is A fins, or A fin-lengths of series devices. Three
sigma within one LSB needs A of about 13 (2 S - 1).

| Unary bits | Segment S | A needed | Switch devices of the decode |
|---|---|---|---|
| 2 | 64 | 1650 | 5 |
| 3 | 32 | 820 | 17 |
| 4 | 16 | 400 | 49 |

The density cannot fall much below 100 nA a fin, because the unit's VGS is only 0.12 V at ff,
125 C and the leakage of a fin grows against the unit there. A fins a unit then cost A times the
current, and a stack of k devices gives k squared for k instances a leg. Three bits need, for
example, stacks of eight on each of 12 legs at 1.3 uA a unit (118 devices with the decode, 13 times
the DAC current), and four bits stacks of eight on 19 legs at 0.63 uA a unit (205 devices, 6 times
the current). An ideal resistor has no threshold, and the threshold spread of a
switch moves its on-resistance by about 6 % over the root of its fins, which is 0.03 % of a leg's
current over the root of its fins. The carry spread is then negligible at any split, and the split
is chosen for the fewest devices, two unary bits. A layout would need unit resistors matched to
3 % (1 sigma), so that a 64-unit carry stays within one LSB at three sigma.

### Devices

The DAC has 17 transistors (NDT, NDA, NDB, NDL, NDO, NK, NS0 to NS5, NSA6, NSA7, NSB, NSC6,
NSC7) against 23 in the binary DAC it replaced (ND0 to ND8, NS0 to NS7, NG, NK, NKB, NKR, NT5,
NT6). kielo_bias has 72 transistors instead of 78, and the DLL's loop deck 1007 instead of 1013.
The resistors and capacitors cost next to nothing in the deck.

### Mismatch

`make dac-mismatch` sweeps all 256 codes with VC at VMID, band 0, in one DC sweep, with every
transistor of kielo_bias offset by 25 mV over the root of nfin from the first 30 seeds of
benches/mismatch.py, and senses NP2's current into VBN. On commit e934c44 it gave these figures
(`python3 benches/dac_mismatch.py --corner tt --temp -40 --samples 30` and `--corner ss`).

| Figure at -40 C | tt | ss |
|---|---|---|
| Clean LSB into VBN | 3336.6 nA | 2851.3 nA |
| Clean worst step | +0.093 LSB, 191 to 192 | +0.098 LSB, 191 to 192 |
| Worst step of each sample | +0.083 to +0.100 LSB, all at 191 to 192 | +0.087 to +0.105 LSB, all at 191 to 192 |
| Worst step of all samples | +0.100 LSB | +0.105 LSB |
| Samples with a step of the wrong sign | 0 of 30 | 0 of 30 |
| Step error, mean plus 3 sigma, worst code (191 to 192) | 0.105 LSB | 0.111 LSB |
| Largest step, share of I, clean and worst sample | 0.263 % and 0.274 % | 0.263 % and 0.274 % |
| Sample LSB, spread (1 sigma) | 2183 to 4783 nA, 19 % | 1893 to 3981 nA, 18 % |

The worst step of every sample, in sample order, was

| tt | ss |
|---|---|
| +0.096 +0.093 +0.094 +0.091 +0.100 +0.084 +0.092 +0.095 +0.089 +0.094 | +0.101 +0.098 +0.099 +0.096 +0.105 +0.090 +0.097 +0.100 +0.093 +0.099 |
| +0.089 +0.090 +0.096 +0.087 +0.088 +0.083 +0.086 +0.095 +0.095 +0.095 | +0.091 +0.095 +0.101 +0.091 +0.092 +0.087 +0.091 +0.100 +0.100 +0.099 |
| +0.097 +0.094 +0.094 +0.090 +0.095 +0.097 +0.088 +0.085 +0.093 +0.092 | +0.102 +0.099 +0.100 +0.096 +0.099 +0.103 +0.093 +0.087 +0.097 +0.097 |

The binary DAC of commit 9276524 on the same bench had a step of the wrong sign in every sample,
up to -61 LSB (doc/failures/dac-binary-mismatch.md). Hot, where the switches leak, 10 samples
read a worst step of -0.27 LSB at ff, 125 C and -0.12 LSB at ss, 125 C, both at 191 to 192
(`--corner ff --temp 125 --samples 10` and `--corner ss --samples 10`, e934c44). The largest clean
step is 0.263 % of the current at code 0, as it was on the binary DAC, because one LSB is 1/384 of
the base. The spread of the LSB from sample to sample is a gain error of the whole bias (reference,
hold loop and output mirrors), and the binary DAC's samples spread by 23 % on 21 of the same seeds.

### Band plan and loop gain

`signoff sim signoff/kielo.toml blocks --corner tt` and `--corner ss` (600 MHz) gave these figures
on e934c44 and on d474053, the binary DAC.

| Figure | tt, binary DAC | tt, conductance DAC | ss, binary DAC | ss, conductance DAC |
|---|---|---|---|---|
| Lowest and highest output (GHz) | 1.589, 5.228 | 1.591, 5.234 | 1.265, 4.281 | 1.272, 4.299 |
| Least band overlap (%) | 25.70 | 25.63 | 18.20 | 17.97 |
| Span of band 0 and band 4 | 1.530, 1.531 | 1.529, 1.530 | 1.456, 1.462 | 1.453, 1.459 |
| Band and code at the probe | 3, 110 | 3, 110 | 2, 125 | 2, 121 |
| g (1/V) | 0.567 | 0.556 | 0.625 | 0.576 |
| a at the probe, least and most over the band ends | 0.240, 0.215, 0.280 | 0.235, 0.210, 0.276 | 0.259, 0.221, 0.320 | 0.239, 0.205, 0.301 |
| K_line at the probe (ps/mV) | 0.840 | 0.822 | 0.836 | 0.773 |
| Line drift to the other temperature, and to the other supply (%) | -1.51, +0.30 | -2.09, +0.28 | -1.13, -1.36 | -0.77, -1.32 |

The band plan is unchanged. g, a and K_line are 2 % lower at tt and 8 % lower at ss, because the
hold loop's gain is finite and lowest hot. Its output resistance is that of single 20 nm devices, and
series-pair loads would raise it if the loop gain needs the margin back. The line at fixed codes
runs 0.6 % faster at 125 C at tt for the same reason.

One loop run, `python3 benches/kielo_bench.py loop --corner tt --fref 6e8 --wake-error 50`, on
e934c44 and on d474053 gave the same lock (10 and 13 cycles from the wake and from the fall of
STBY), a settled phase of -0.72 against -0.69 ps, the model within 8.75 against 8.79 % of the
transistors on the step, a of 0.219 against 0.223 from the phase decay and 7.92 against 7.90 mW.
The deck has 1007 devices against 1013.

## Ports

| Port | Direction | Function |
|---|---|---|
| VC | in | control voltage, gate only |
| D0 to D7 | in | DAC code, D7 the most significant bit |
| BAND1 to BAND4 | in | band thermometer, scales ICP |
| EN | in | enable, low parks VBN, VBP and ICP |
| VBN | out | common gate of the footer diode pair and the cells' footers |
| VBP | out | common gate of the header diode pair and the cells' headers |
| ICP | out | pump reference current, sunk |
| VMID, VHI, VLO | out | window ladder, 0.5 VDD and +- 40 mV |
| VDD, VSS | supply | |

The line draws no DC current from VBN or VBP and holds each with 300 fF. Every cell and the
reference buffer's stage carry NKP and NKN, which give back the starve pairs' start-up charge, and
the reference buffer takes VBN and VBP through its own RC filter of 1 kohm and 200 fF.

## First edge after standby

You can time the first edge at one band and code, at the line's own delay, with

```
python3 benches/first_edge.py --corner tt --fref 1e9 --period 1.0921e-9 --gain 0:0 --edges 8
```

which prints every edge and each cell's first minus fourth delay. `--variant` takes a folder of
trial netlists, and `--extra` and `--probe` add deck lines and written nodes. On commit 9b5fe94 the
blocks bench (`python3 benches/kielo_bench.py blocks --corner C --fref 6e8`) read these first
edges against the steady delay.

| Corner | Band 0 | Band 1 | Band 2 | Band 3 | Band 4 |
|---|---|---|---|---|---|
| tt, code 0 | +0.3 ps | -2.1 ps | -3.2 ps (code 46, judged) | | -4.7 ps |
| tt, code 255 | +0.6 ps | -1.4 ps | | -3.3 ps | -3.6 ps |
| ss, code 0 | +2.6 ps | -0.3 ps | -2.0 ps | | -3.2 ps |

The limit is 2 ps, so bands 1 to 4 still miss at tt. The ss bench stopped on the steady check of
its gain run, and ff was not run. `python3 benches/bias_settle.py --startup --corner tt` on the same
commit settled every start within 9.4 ns, with the parked supply current at ss, 125 C and 0.665 V
at 2.6 uA.

## Running the benches

Time the line on the real bias over -40, 25 and 125 C and 0.665, 0.70 and 0.735 V at tt, ss and
ff with

```
python3 benches/line_drift.py
```

Each run is the tuning deck of the blocks bench at one band and code, VC at VMID, at a period
within 5 % of the line's own delay. Band 2 at code 128 is timed unless you give `--point band:code`
(repeatable), and `--corner` limits the corners. The spread is half the range of the nine delays
over its middle, and the plan allows 5 % of range, so it must stay within +-2.5 %.

Run the DC figures and the stand-in line over temperature and supply at tt, ss and ff:

```
python3 benches/bias_drift.py
```

Add `--corner tt` for one corner and `--no-line` to skip the stand-in line. The current into VBN
and VBP comes from the operating points of the two diodes, with VC tied to VMID as the loop bench
ties it. The stand-in line exists only in this bench and follows its own law, not the coupled
cell's.

Run the start-up from a supply ramp, from EN and from the zero-current state at the corners, at
ss, -40 C and ff, 125 C at both supplies, and with the passives against the transistors:

```
python3 benches/bias_settle.py --startup
```

`python3 benches/bias_settle.py --corner tt` runs the enable and code steps of benches/tb_bias.sp,
`python3 benches/bias_sweep.py --corner tt` the DAC, g, the pump scaling and the parked state,
and `python3 benches/bias_step.py --corner tt --fref 1e9 --levels 0,30,0,-30,0 --jobs 1` the
line's response to a VC step with the present delay cell.

Sweep every code of the DAC under seeded mismatch, 30 samples at tt and ss, -40 C, with

```
make dac-mismatch
```

Set DAC_SAMPLES for another count, or run `python3 benches/dac_mismatch.py` with `--corner`,
`--temp` and `--samples` for one condition. Each sample prints its LSB, its worst step and the
steps of the wrong sign, and the summary gives the mean plus three sigma of the step error at the
worst code.

## Results

The line's delay at fixed codes, VC at VMID, over the nine conditions of temperature and supply
(`python3 benches/line_drift.py`, with `--point 0:255 --point 4:0` for two band ends and
`--corner tt --point 4:255 --point 0:0` for the other two):

| Band and code | Aim | tt | ss | ff | Commit |
|---|---|---|---|---|---|
| Band 2, code 128, at 25 C and 0.70 V (ps) | | 1439.7 | 1801.4 | 1113.0 | f0833c9 |
| Band 2, code 128, spread (%) | +-2.5 | +-1.11 | +-1.16 | +-1.05 | f0833c9 |
| Band 0, code 255, spread (%) | +-2.5 | +-2.67 | +-2.65 | +-2.55 | 3e02850 |
| Band 4, code 0, spread (%) | +-2.5 | +-3.30 | +-3.25 | +-3.24 | 3e02850 |
| Band 4, code 255 and band 0, code 0, spread (%) | +-2.5 | +-1.44, +-1.67 | not run | not run | 3e02850 |
| Same with VDD-proportional VR, band 2, code 128 (%) | | +-16.2 | +-15.9 | +-16.0 | 9c4e7e2 |

Band 2 at code 128 runs about 1 % slower at 25 C than at either end of the temperature range,
because the cell's own law bends more hot than cold. Band 0 at code 255 and band 4 at code 0
miss, because the cell's delay at a fixed current falls faster with temperature at low current,
and somewhat faster with the band capacitors in. At tt and 0.70 V the line at code 0 runs 2.7 %
(band 0) and 4.8 % (band 4) fast at 125 C, and at code 255 1.9 % slow (band 0) and 0.4 % fast
(band 4). One law of VR cannot follow both corners of the tuning plane, so the DAC's base and its
coded legs would need currents of their own slopes (doc/failures/bias-line-drift-fixed-codes.md).

On the blocks bench at tt (`signoff sim signoff/kielo.toml blocks --corner tt`, 826dd85) the
line at band 2 and code 46 moves by -2.9 % from 25 to 125 C and by +0.1 % from 0.70 to 0.665 V,
against -16.8 % and +4.2 % with the VDD-proportional reference. The bench at ss stops in its drift
run at -40 C with either reference (doc/failures/bias-startup-settling.md).

The DC figures were made with `python3 benches/bias_drift.py --no-line` over the same nine
conditions, with `python3 benches/bias_sweep.py --corner C` at each corner's own condition, and
with `python3 benches/bias_settle.py --startup`, all on e934c44 with the conductance DAC. The
stand-in line row is from `python3 benches/bias_drift.py` on f0833c9 and was not run again.

| Figure | Aim | tt | ss | ff | Command |
|---|---|---|---|---|---|
| Current into VBN at code 128, 25 C, 0.70 V (uA) | | 1542 | 1328 | 1887 | bias_drift.py |
| Same at -40 C and at 125 C over 25 C, code 128 | 1.10, 0.82 | 1.104, 0.844 | 1.098, 0.847 | 1.105, 0.846 | bias_drift.py |
| Supply exponent of the current at 25 C, codes 0, 128, 255 | | 0.085, 0.091, 0.098 | 0.075, 0.083, 0.093 | 0.095, 0.100, 0.107 | bias_drift.py |
| g over the grid, every code (1/V) | 0.45 to 0.75 | 0.547 to 0.643 | 0.534 to 0.620 | 0.552 to 0.653 | bias_drift.py |
| Header over footer current, code 128 | 1 | 0.975 to 1.015 | 0.972 to 1.010 | 0.976 to 1.018 | bias_drift.py |
| Stand-in line delay at code 128, spread (%), f0833c9 | | 7.1 | 7.4 | 6.9 | bias_drift.py |
| DAC current at code 128 (uA) | | 48.14 | 34.84 | 65.43 | bias_sweep.py |
| DAC span, code 255 over code 0 | 1.664 | 1.649 | 1.623 | 1.654 | bias_sweep.py |
| ICP over I_D at code 128, band 0 | | 1.75 | 2.84 | 1.06 | bias_sweep.py |
| Bias supply current, codes 0 and 255 (uA) | | 2510, 4044 | 1837, 2911 | 3399, 5498 | bias_sweep.py |
| Parked supply current (nA) | | 907 | 7229 | 226 | bias_sweep.py |
| VBN, VBP and VMID settled after start-up (ns) | 7 | 2.8 to 5.0 | 3.7 to 7.0 | 2.1 to 3.4 | bias_settle.py --startup |

The current now falls by about 0.16 %/K, and g rises with it, so g reads highest hot and at the
lowest supply. At the crossings the start-up settles in 3.8 to 7.9 ns at ss, -40 C and in 1.6 to
3.2 ns at ff, 125 C, and in 2.0 to 6.7 ns with the passives against the transistors. Every start
reaches its own current, including the EN start at ss, -40 C and 0.665 V, and with EN low VBN
stays within 2.7 mV of VSS and VBP within 1.0 mV of VDD. Four of the 27 starts still miss the
7 ns aim, all at ss, -40 C (doc/failures/bias-startup-settling.md).

Against the binary DAC (commit 3e02850 for bias_sweep.py, f0833c9 for bias_drift.py), the
conductance DAC keeps the current at every corner within 0.6 % at code 128 and the span within
0.003, and its current falls by 0.6 % less from 25 to 125 C. g is lower by up to 8 % hot (0.609
against 0.660 per volt at ss, code 128, from bias_sweep.py on e934c44 and d474053), because the
hold loop's gain falls there. The parked supply current is three to six times higher, 0.9 uA at tt
and 7.2 uA at ss. Part of it is the leakage of NK, an slvt device with VDD across it while EN is
low.

A 30 mV VC step at tt and 1 GHz (`python3 benches/bias_step.py --corner tt --fref 1e9 --levels
0,30,0,-30,0 --jobs 1`) now reaches the first edge with 0.85 to 0.94 of the final delay change,
against 0.81 to 0.89 with the binary DAC on d474053. VBN and VBP settle with t63 of 320 and 359 ps
(352 and 382 ps before), and the delay change is 0.57 to 0.62 ps/mV (0.58 to 0.63 before).

The VC step figures (VBN and VBP t63, the share of the delay change seen by the first edge) were
made on 6b81257 with the VDD-proportional reference and were not run again. At 25 C the new
reference gives the same current, but the sign-off corners run it about 16 % lower (ss, 125 C)
and 10 % higher (ff, -40 C) than before.
