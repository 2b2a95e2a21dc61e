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

The binary DAC sums legs of one fin for each unit on NG, at 100 nA a unit. A cascode holds the
legs' drains at NG's level, so the DAC current does not follow VDD through DIBL. The DAC current is
copied into the footer diode on VBN, a series pair of nmos_lvt of 512 fins a device. An nmos_lvt
series pair of the same size mirrors it into the header diode on VBP, a pmos_lvt series pair of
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

The DC figures were made with `python3 benches/bias_drift.py` on f0833c9 over the same nine
conditions, with `python3 benches/bias_sweep.py --corner C` on 3e02850 at each corner's own
condition, and with `python3 benches/bias_settle.py --startup` on f0833c9.

| Figure | Aim | tt | ss | ff | Command |
|---|---|---|---|---|---|
| Current into VBN at code 128, 25 C, 0.70 V (uA) | | 1540 | 1328 | 1884 | bias_drift.py |
| Same at -40 C and at 125 C over 25 C, code 128 | 1.10, 0.82 | 1.104, 0.838 | 1.097, 0.842 | 1.106, 0.839 | bias_drift.py |
| Supply exponent of the current at 25 C, codes 0, 128, 255 | | 0.089, 0.095, 0.102 | 0.079, 0.087, 0.096 | 0.099, 0.103, 0.110 | bias_drift.py |
| g over the grid, every code (1/V) | 0.45 to 0.75 | 0.552 to 0.693 | 0.538 to 0.676 | 0.559 to 0.697 | bias_drift.py |
| Header over footer current, code 128 | 1 | 0.975 to 1.016 | 0.972 to 1.010 | 0.976 to 1.018 | bias_drift.py |
| Stand-in line delay at code 128, spread (%) | | 7.1 | 7.4 | 6.9 | bias_drift.py |
| DAC current at code 128 (uA) | | 48.09 | 34.63 | 65.39 | bias_sweep.py |
| DAC span, code 255 over code 0 | 1.664 | 1.650 | 1.626 | 1.654 | bias_sweep.py |
| ICP over I_D at code 128, band 0 | | 1.75 | 2.84 | 1.06 | bias_sweep.py |
| Bias supply current, codes 0 and 255 (uA) | | 2485, 4018 | 1808, 2881 | 3367, 5464 | bias_sweep.py |
| Parked supply current (nA) | | 143 | 2612 | 77 | bias_sweep.py |
| VBN, VBP and VMID settled after start-up (ns) | 7 | 4.6 to 6.3 | 6.0 to 8.4 | 3.2 to 4.3 | bias_settle.py --startup |

The current now falls by about 0.16 %/K, and g rises with it, so g reads highest hot and at the
lowest supply. At the crossings the start-up settles in 6.8 to 9.0 ns at ss, -40 C and in 2.8 to
4.4 ns at ff, 125 C, and in 3.4 to 8.2 ns with the passives against the transistors. Every start
reaches its own current, including the EN start at ss, -40 C and 0.665 V, and with EN low VBN
stays within 1.6 mV of VSS and VBP within 1.0 mV of VDD. Eight of the 27 starts still miss the
7 ns aim at ss and at ff with passives of 1.2 (doc/failures/bias-startup-settling.md).

The VC step figures (VBN and VBP t63, the share of the delay change seen by the first edge) were
made on 6b81257 with the VDD-proportional reference and were not run again. At 25 C the new
reference gives the same current, but the sign-off corners run it about 16 % lower (ss, 125 C)
and 10 % higher (ff, -40 C) than before.
