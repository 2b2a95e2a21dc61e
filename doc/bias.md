# Loop bias (kielo_bias)

## Design

The bias turns a fixed share of the supply into the current that sets every cell of the line.
A resistor ladder takes VR = 0.36 VDD, and an amplifier forces VR across the ideal resistor RREF,
so the reference current VR / RREF follows VDD and is flat over temperature. A replica of the VMID
follower sits between the reference's pass pair and RREF, so the pass pair and the two tails of
the VC transconductor see the same drain voltage at any temperature. Every pmos mirror is a
series pair with an rvt device above an slvt device, which keeps its ratio within a fraction of
a percent over the drain swings it sees.

The transconductor adds (VC - VMID) / RG to the reference ahead of the DAC, so the cell current is

I_D = I_u (384 + code) (1 + g (VC - VMID)), with g about RREF / (RG VR) = 0.6 per volt.

g is a ratio of resistors over VDD. CFF carries a VC step straight onto VBN.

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

The amplifier's tail is a resistor, so it runs whether or not the reference does, and the
zero-current state cannot hold. With EN low,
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

Run the DC figures and the stand-in line over temperature and supply at tt, ss and ff:

```
python3 benches/bias_drift.py
```

Add `--corner tt` for one corner and `--no-line` to skip the stand-in line. The current into VBN
and VBP comes from the operating points of the two diodes, with VC tied to VMID as the loop bench
ties it. The stand-in line exists only in this bench.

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

Every figure below was made on commit 6b81257 with the command named in its row. The spread is
the largest deviation of I/VDD from the middle of its range over -40, 25 and 125 C and 0.665,
0.70 and 0.735 V.

| Figure | Aim | tt | ss | ff | Command |
|---|---|---|---|---|---|
| Current into VBN at code 128, 25 C, 0.70 V (uA) | 48 / rspread | 48.15 | 40.07 | 60.22 | bias_drift.py |
| I/VDD spread, codes 0, 128, 255 (%) | 2 | 1.78, 1.40, 1.05 | 1.58, 1.24, 0.93 | 1.96, 1.54, 1.15 | bias_drift.py |
| g over the grid, every code (1/V) | 0.45 to 0.75 | 0.543 to 0.649 | 0.551 to 0.653 | 0.535 to 0.644 | bias_drift.py |
| Header over footer current, code 128 | 1 | 0.980 to 1.009 | 0.978 to 1.004 | 0.981 to 1.010 | bias_drift.py |
| Stand-in line delay at code 128, spread (%) | 5 | 10.1 | 9.6 | 10.1 | bias_drift.py |
| DAC span, code 255 over code 0 | 1.664 | 1.650 | 1.629 | 1.654 | bias_sweep.py |
| ICP over I_D at code 128, band 0 | | 1.75 | 2.87 | 1.05 | bias_sweep.py |
| Bias supply current, codes 0 and 255 (uA) | | 244, 328 | 197, 263 | 319, 429 | bias_sweep.py |
| Parked supply current (nA) | | 36 | 874 | 1.3 | bias_sweep.py |
| VBN t63 after a 30 mV VC step (ps) | 150 to 200 | 24 | 54 | 10 | bias_step.py |
| VBP t63 after a 30 mV VC step (ps) | | 447 | 1010 | 216 | bias_step.py |
| Share of the delay change seen by edge 0 | 1 | 1.03 to 1.15 | 0.90 to 1.08 | 1.13 to 1.16 | bias_step.py |
| VBN, VBP and VMID settled after start-up (ns) | 7 | 15.4 to 19.1 | 24.0 to 26.9 | 9.8 to 12.9 | bias_settle.py --startup |

At the crossings the start-up settles in 19.8 to 28.7 ns at ss, -40 C and in 11.1 to 13.7 ns at
ff, 125 C, and in 14.5 to 21.2 ns with the passives against the transistors. Every start reaches
its own current, and with EN low VBN stays within 0.2 mV of VSS and VBP within 0.1 mV of VDD.
The EN start at ss, -40 C and 0.665 V stops on "timestep too small" at the EN edge and gives no
figure.

The start-up settling, VBP's lag behind a VC step and the stand-in line's drift miss their aims.
Their causes and attempts are in doc/failures/bias-startup-settling.md,
doc/failures/bias-vbp-lag.md and doc/failures/bias-standin-line-drift.md. The pump legs are still
rvt on an lvt diode, so ICP over I_D still carries the temperature slope that once offset g.
