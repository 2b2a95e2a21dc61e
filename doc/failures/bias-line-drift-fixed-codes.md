# Bias: the line drifts 16 % at fixed codes on a VDD-proportional reference

## What failed
With VR = 0.36 VDD forced across RREF, the cell current at fixed codes follows VDD and is flat
over temperature within 2 %. The real line at band 2 and code 128, VC at VMID, still moved by
+-16.2 % at tt, +-15.9 % at ss and +-16.0 % at ff over -40 to 125 C and 0.665 to 0.735 V, against
+-2.5 % aimed for and 5 % in all allowed. At tt it ran 1556 ps at -40 C, 1439 ps at 25 C and
1220 ps at 125 C, and 1501 ps at 0.665 V against 1384 ps at 0.735 V
(`python3 benches/line_drift.py`, 9c4e7e2 with the bias of 126bfc8).

## Cause
The coupled cell's delay at a fixed current falls with temperature, because the fight between
the cross-coupled pair and the input inverter depends on the devices' overdrive. It also rises
less than linearly with the supply. With delay going as I^-0.83 (band 2, codes 96 and 160 at
tt), holding the delay needs a current about 1.10 times the 25 C value at -40 C and 0.82 times at
125 C, at every corner. The supply term needs almost no change in current with VDD.

## Fix
VR is now a fixed share of the VGS of an rvt diode (NQ1), which runs mostly on a quarter of
the reference current. Its VGS falls with temperature at about the cell's rate and hardly follows
VDD. RS feeds the diode from the switched top of the ladder, so VR cannot sit at VSS.

| Attempt | tt | ss | ff | Runs |
|---|---|---|---|---|
| VR = 0.36 VDD | +-16.2 % | +-15.9 % | +-16.0 % | as above |
| NQ1 of 12 fins, RA 80k, RB 520k, RS 1 Mohm | +-1.7 % predicted at tt | | | DC operating points only (`python3 benches/bias_drift.py --no-line --corner tt`), never run on the line |
| NQ1 of 16 fins, RA 72k, RB 528k, RS 1 Mohm | +-1.57 % | +-1.62 % | +-1.56 % | `python3 benches/line_drift.py`, e058c99 |
| NQ1 of 24 fins, RA 56k, RB 544k, RS 500 kohm (kept) | +-1.11 % | +-1.16 % | +-1.05 % | the same command on 9da21a0 and again on f0833c9 |

At 16 fins the line ran 2.9 % fast at 125 C and 0.735 V. Fewer amperes a fin steepen the diode's
slope, and 24 fins centre the hot and cold ends. What remains is the bow of the cell's own law,
which is steeper hot than cold, so the line runs about 1.3 % slower at 25 C than at either end.

## Band ends
The law holds band 2 at code 128, but not the ends of the DAC. Over the same nine conditions
band 0 at code 255 spreads by +-2.67 % at tt, +-2.65 % at ss and +-2.55 % at ff, and band 4 at
code 0 by +-3.30 %, +-3.25 % and +-3.24 %, which is 6.8 % of range against the 5 % allowed
(`python3 benches/line_drift.py --point 0:255 --point 4:0`, 3e02850). At tt and 0.70 V the delay
at 125 C against 25 C is -2.7 % for band 0 and -4.8 % for band 4 at code 0, and +1.9 % and
-0.4 % at code 255, and band 4 at code 255 and band 0 at code 0 spread by only +-1.44 % and
+-1.67 % (`python3 benches/line_drift.py --corner tt --point 4:255 --point 0:0`, 3e02850). From
code 255 to code 0 the hot delay falls by about 4.5 % more in either band, and band 4 falls about
2 % more than band 0 at either code. The cell's delay at a fixed current thus falls faster with
temperature at low current, and somewhat faster with the band capacitors in, so one slope of VR
cannot follow both corners of the tuning plane. Moving the
hot current by the same share at every code trades one end against the other and leaves about
+-3 % at both, by an estimate from these figures that was not run.

This part is open after one attempt. A fix needs a DAC whose base of 384 units falls with
temperature faster than its coded legs, for example the base on this reference and the legs on a
flatter one. That changes the DAC, its mismatch and its code law, so it was not tried here.

## Operating point
With 24 fins and RS of 1 Mohm, one of the 81 operating points of the drift bench (ff, -40 C,
0.70 V, code 128) ended in NaN after gmin and source stepping, although the same point alone
converged. RS of 500 kohm and of 2 Mohm both converged at every point, and 500 kohm is kept
because it gives the start a larger share of the diode current.
