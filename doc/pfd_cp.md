# Phase detector and charge pump

The phase detector (kielo_pfd) compares the fall of TAP8N with the next fall of TAP0N. Each tap passes an inverter of one 4-fin nmos_rvt and one 4-fin pmos_rvt device inside kielo_pfd, and kielo_line must carry the same inverter as a dummy on TAP0P and TAP8P. The inverted edges drive a tri-state NAND core whose reset passes an explicit delay element of two inverters (1 fin, then 2 fins), which adds 7 ps at ff and 16 ps at ss to the core's own reset loop. Each side delivers a complementary pair: UPB and DNB pass two inverters, UP and DN a transmission gate and one inverter, and the two sides have the same sizes, so UP and DN load the sign flops equally. The release of EN is slowed inside kielo_pfd, so the retiming flop clocked by TAP0P enables the core only after the inverted first tap 0 edge has reached it, and the first tap 8 edge is paired with the second tap 0 edge.

The pump (kielo_cp) steers its UP source and DN sink between VC and a dummy node that a follower holds at VC. A 150 fF capacitor (times cspread) holds the dummy node as well, because the follower cannot supply a whole pump current at once while only one of UP and DN is on (doc/failures/cp-dummy-node-swing.md).

| Cell | Devices | Change in this version |
|---|---|---|
| kielo_pfd | 64 (was 40) | input inverters 4, enable release 4, complementary outputs 12, reset delay 4 |
| kielo_cp | 30 (unchanged) | dummy node capacitor Cd |

## Running the sweep

You run the PFD and pump at one corner with:

```
python3 benches/pfd_cp_sweep.py --corner tt
```

The corner is tt, ss or ff, and `--reference 1GHz` limits the run to one reference period. The run folder is build/pfd_cp_sweep/CORNER. For each reference period the script first finds the pump reference current that kielo_bias sinks at a locking band and DAC code with VC at VMID, then measures the UP and DN currents and the capacitance of VC with an ideal sink of that current at ICP. The sweep runs eleven PFD and pump pairs with that ideal sink, each with VC free on C_c, and a wake copy whose EN comes from kielo_rtflop clocked by a TAP0P edge. Every tap input is a 30 ps linear fall and rise behind 1 kohm. UP and DN carry the input load of the sign flops and the window inverter. The charge is the step of VC over the second cycle times the capacitance of VC. The script exits non-zero when the fitted slope is not within 20% of I_cp, when the charge is not monotonic, when the slope within 4 ps of zero differs from the whole fit by more than 20%, when a pump switch gate misses 95% of the supply, or when the first tap 0 edge after wake starts an UP pulse.

The phase error is the fall of TAP8N minus the fall of TAP0N, so a positive error (the line too slow) gives positive charge. The static error is the charge at zero error over the mean of the UP and DN currents. The loop settles at minus this value.

## Results

The table below is from the pump with 24-fin mirrors and switches. With the 48-fin pump and the cut pump legs, `python3 benches/pfd_cp_sweep.py --corner C --reference 1GHz` on the netlists of commit d262701 gives a slope of 0.959, 0.938 and 0.932 of I_cp at tt, ss and ff (65.4, 93.0 and 42.2 uA) and a static error of -0.24, -0.45 and +0.98 ps. The wider pump gives more charge at zero error where I_cp is lowest, at the crossings of doc/crossings.md.

Every figure is from `python3 benches/pfd_cp_sweep.py --corner C` (build/pfd_cp_sweep/C). I_cp is the mean of the UP and DN currents into VC at VMID, with the ideal sink at ICP set to the bias output at the band and code given (51.8, 82.9, 48.8, 70.7, 53.6 and 95.5 uA in the order of the rows). A corner takes 56 to 69 s of one core.

| Corner | Reference | Band, code | I_cp (uA) | UP - DN (%) | Charge at zero (fC) | Static error (ps) | Slope / I_cp | Slope within 4 ps / I_cp | Shortest UP, DN pulse (ps) | Reset (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 600 MHz | 3, 103 | 52.4 | -0.51 | +0.012 | +0.24 | 0.976 | 0.959 | 57.2, 57.1 | 52.1 |
| tt | 1 GHz | 1, 72 | 81.7 | +0.73 | +0.028 | +0.35 | 0.969 | 0.960 | 57.2, 57.0 | 52.1 |
| ss | 600 MHz | 3, 85 | 49.1 | -0.54 | -0.027 | -0.56 | 0.973 | 0.980 | 84.6, 84.7 | 76.1 |
| ss | 1 GHz | 1, 11 | 68.9 | -0.22 | -0.044 | -0.64 | 0.954 | 0.961 | 84.6, 84.6 | 76.0 |
| ff | 600 MHz | 4, 131 | 55.1 | -2.15 | +0.041 | +0.75 | 1.011 | 0.942 | 39.8, 40.1 | 37.0 |
| ff | 1 GHz | 1, 45 | 95.2 | -0.06 | +0.058 | +0.61 | 0.986 | 0.928 | 39.9, 40.1 | 37.0 |

Charge per cycle (fC) against phase error:

| Error (ps) | tt 600 MHz | tt 1 GHz | ss 600 MHz | ss 1 GHz | ff 600 MHz | ff 1 GHz |
|---|---|---|---|---|---|---|
| -20 | -1.020 | -1.552 | -0.986 | -1.362 | -1.072 | -1.797 |
| -12 | -0.610 | -0.924 | -0.603 | -0.837 | -0.650 | -1.085 |
| -6 | -0.306 | -0.455 | -0.316 | -0.441 | -0.335 | -0.549 |
| -4 | -0.193 | -0.290 | -0.221 | -0.310 | -0.203 | -0.336 |
| -2 | -0.090 | -0.131 | -0.124 | -0.178 | -0.106 | -0.162 |
| 0 | +0.012 | +0.028 | -0.027 | -0.044 | +0.041 | +0.058 |
| 2 | +0.103 | +0.174 | +0.069 | +0.087 | +0.113 | +0.193 |
| 4 | +0.213 | +0.342 | +0.164 | +0.220 | +0.207 | +0.370 |
| 6 | +0.312 | +0.500 | +0.260 | +0.352 | +0.315 | +0.556 |
| 12 | +0.611 | +0.969 | +0.545 | +0.745 | +0.726 | +1.220 |
| 20 | +1.030 | +1.616 | +0.925 | +1.267 | +1.148 | +1.944 |

The pump switch gates reach the rails in every pulse, and the shortest pulse stays within 5% of both rails for 42 ps at tt, 62 ps at ss and 29 ps at ff. At mid-rail UPB leads UP and DNB leads DN by 1.4 to 2.8 ps at the start of a pulse and 2.3 to 6.6 ps at its end, and UP rises 0.2 to 0.7 ps after DN at zero error. After wake, EN reaches the core 53 ps (tt), 87 ps (ss) and 33 ps (ff) after the inverted first tap 0 edge.

Note that the local slope between neighbouring points at ff spans 0.65 to 1.33 of I_cp, where tt and ss stay within 0.86 to 1.07. The charge of two successive cycles agrees within 0.015 fC, and two start timings of the same deck at ss differ by about 0.25 ps of static error. VC starts up to 18 mV from VMID in these runs. The static error depends on VC through the pump's current match, and a run at ff with VC 45 mV under VMID read +1.2 ps instead of +0.6 ps.

## Planted pump mismatch

A larger UP source sets a known static error without any other change. With N3 and N4 of kielo_cp (the UP source pair) at 27 fins instead of 24, the UP current at VMID is 12.3% above the DN current at tt, 1 GHz, the charge at zero error is 0.56 fC (6.5 ps over the mean current) and the charge curve crosses zero at -7.2 ps, where the loop would settle. At 28 fins the figures are 15.8%, 0.75 fC, 8.4 ps and -9.5 ps. These come from sweeps at -10, -2, 0 and +2 ps with the changed netlist.
