# Pump: calibration amplifier offset

## What failed
With an input pair of two 32-fin slvt devices in series a side and a mirror of two 2-fin devices in series a side, the dummy node sat 8.2 mV rms off VC over 20 seeded pumps at tt (offsets on every pump device), against the few mV aimed at.

## Cause
Offsets on the mirror alone gave 7.2 mV and on the pair alone 3.2 mV. The mirror's thresholds reach the input multiplied by gm_p/gm_n, about 0.29 for the small stacked mirror in moderate inversion, and each of its devices has 12.5 mV sigma.

## Attempts
Operating points of 60 seeded pumps at tt, VMID, 44 uA, offsets on the named devices only (lvt pair):

| Pair (series x fins) | Mirror (series x fins) | Offsets on | Dummy - VC sigma (mV) |
|---|---|---|---|
| 2 x 32 | 4 x 4 | pair | 4.50 |
| 4 x 32 | 4 x 4 | pair | 3.39 |
| 2 x 64 | 4 x 4 | pair | 3.18 |
| 2 x 32 | 4 x 4 | mirror | 3.72 |
| 2 x 32 | 6 x 6 | mirror | 2.36 |
| 2 x 32 | 4 x 4 | every other device | 0.33 |

A longer mirror needs more voltage, which the VC input lacks at VMID + 150 mV hot; the 4 x 4 mirror kept the dummy offset of the clean pump within +2.5 mV at ss, VMID + 150 mV.

## Fix
Pair 2 x 64 fins (lvt, so the tail sits low enough for the VC input's drain at high VC), mirror 4 x 4 fins: about 4.5 mV sigma in all, and 0.88 ps rms of static phase from the pump's offsets at ss. The PFD and pump bench puts the sensitivity at about 0.15 ps of I_cp per mV at tt (an 18 mV amplifier offset gave +2.67 ps).

## Runs
Scratch operating-point decks with seeded delvtrand (the seeds and draw of benches/device_offsets.py) on the netlist of commit e7cc5d7 and its predecessors; `python3 benches/pfd_cp_mismatch.py --corner ss` with the cell list cut to kielo_cp and to kielo_pfd in a scratch copy, on commit e7cc5d7.
