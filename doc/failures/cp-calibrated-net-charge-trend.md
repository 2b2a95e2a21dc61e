# Pump: net charge falls at low VC on the calibrated pump

## What failed
When the UP source was first calibrated on its own output branch, the PFD and pump bench read a net charge at zero error of -1.34, -0.05 and +0.52 ps of I_cp at tt and VC at VMID - 100, 0 and +100 mV, -1.87, -0.56 and -0.19 ps at ss and -1.07, +0.72 and +1.12 ps at ff. ss at VMID - 100 mV missed the row's 1.5 ps. This is fixed in the PFD's UP outputs.

## Cause
The charge fell by 1.3 to 1.8 ps from VMID to VMID - 100 mV at every corner. It comes from the timing of the switch gates against the switches' source voltages, which move with VC. On the replica-biased pump the dummy follower sat above VC by 3.7 to 5.5 mV at VMID - 100 mV and by 1.7 to 2.9 mV at VMID, and each switching shares the sources' drain charge with VC by that offset. That added positive charge at low VC and hid the trend, and the PFD's final stages had been tuned with it (see "PFD and pump: net charge at zero error off zero and growing with VC"). The calibrated pump holds the dummy node within 0.1 to 1.0 mV of VC everywhere, so the trend shows.

The attempts below show which stages set the trend. Stronger transmission gates lower the charge by 2 to 6 ps, and the UP gate lowers it most at high VC while the DN gate lowers it most at low VC. A weaker pull-up of UPB raises the charge most at ss and at low VC. Faster final inverters (all of them doubled) raise it by 2 to 8 ps, far more at ff than at ss.

## Attempts
Every row is `python3 benches/pfd_cp.py` at tt, ss and ff and VMID - 100, 0 and +100 mV on scratch copies of the netlists, with the fins changed from those of the first calibrated version (N25/N26 6/5, N27/N28 5/3, N29/N30 2/2, N31/N32 12/7 and their DN counterparts). Values are in ps of I_cp. A void run failed one of the bench's validity checks (here the free copy's VC extremes).

| Change | tt -100 | tt 0 | tt +100 | ss -100 | ss 0 | ss +100 | ff -100 | ff 0 | ff +100 | Worst |
|---|---|---|---|---|---|---|---|---|---|---|
| none | -1.34 | -0.05 | +0.52 | -1.87 | -0.56 | -0.19 | -1.07 | +0.72 | +1.12 | 1.87 |
| N26 6 | -0.39 | +1.30 | +2.11 | -0.68 | +1.15 | +1.64 | -0.31 | +1.71 | +2.45 | 2.45 |
| N49 6 | -0.14 | +1.05 | +1.37 | -0.65 | +0.62 | +0.57 | -0.01 | +1.59 | +2.01 | 2.01 |
| final inverters doubled (N27/N28 10/6, N31/N32 24/14, N52/N51 10/6, N56/N55 24/14) | +4.18 | +4.59 | +5.74 | +0.87 | +1.56 | +2.91 | +6.43 | +7.19 | +8.41 | 8.41 |
| N29, N30, N53, N54 3 | -5.87 | -4.43 | -4.37 | -5.11 | -4.30 | -3.45 | -6.59 | -5.07 | -4.99 | 6.59 |
| N28 2 | -0.09 | +1.32 | +1.01 | +0.42 | +1.50 | +1.77 | -0.24 | +1.52 | +0.92 | 1.77 |
| N32 6 | -1.69 | -0.47 | -0.02 | -2.44 | -1.29 | -0.99 | -1.38 | +0.44 | +0.72 | 2.44 |
| N29, N30 3 | -2.22 | -2.43 | -3.64 | -2.47 | -3.19 | -3.97 | -2.48 | -2.55 | -3.22 | 3.97 |
| N53, N54 3 | -4.94 | -2.05 | -0.22 | -4.49 | -1.67 | +0.34 | -5.19 | -2.23 | -0.84 | 5.19 |
| N27 6 | -0.98 | +0.58 | +1.33 | -1.30 | +0.29 | +0.77 | -0.75 | +1.14 | +1.78 | 1.78 |
| N31 14 | -1.53 | -0.13 | +0.57 | -2.30 | -0.88 | -0.46 | -1.08 | +0.73 | +1.34 | 2.30 |
| N28 2, N32 6 | -0.48 | +0.78 | +0.50 | -0.23 | +0.67 | +1.04 | -0.56 | +1.09 | +0.54 | 1.09 |
| N28 2, N29 3 | -0.37 | +0.31 | -0.57 | +0.38 | +0.64 | +0.56 | -0.91 | +0.08 | -0.81 | 0.91 |
| N28 2, N30 3 | -1.21 | -0.90 | -1.50 | -0.84 | -0.97 | -0.64 | -1.48 | -0.60 | -1.39 | 1.50 |
| N28 2, N32 6, N31 14 | -0.62 | +0.72 | +0.45 | -0.65 | +0.30 | +0.73 | -0.57 | +1.14 | +0.57 | 1.14 |
| N28 2, N26 4 | -1.19 | -0.35 | -1.05 | -0.95 | -0.58 | -0.61 | -1.33 | -0.25 | -0.87 | 1.33 |
| N28 2, N51 2 | -0.09 | void | +1.82 | +1.35 | +2.96 | void | -0.92 | +1.95 | +1.35 | 2.96 |

## Fix
The UP side no longer mirrors the DN side in two devices. The pull-up of UPB (N28) has 2 fins where the pull-down of DNB (N51) keeps 3, so UPB rises later at the end of a pulse and the VC switch N11 stays on longer, which lifts the charge most at ss and low VC. The nmos of the UP transmission gate (N29) has 3 fins where the others keep 2, so UP rises earlier at the start of a pulse, which lowers the charge most at high VC. The net charge is -0.91 to +0.64 ps over the nine points, and the worst is at ff and VMID - 100 mV with 0.59 ps to spare.

With the specification's mismatch at ss the static phase is 4.16 ps rms (worst +8.56 ps, mean -1.03 ps, 20 of 20 samples), against 3.92 ps rms before. The charge against phase error at tt and 1 GHz is monotonic with a slope of 1.012 of I_cp (1.041 within 4 ps of zero) and a worst swing of 1.018 of the supply. That run still fails the sweep's cycle-to-cycle check, with 0.282 ps at +-20 ps against 0.1 ps, as the first calibrated version does (0.268 ps), because the trim moves while the long pulses load the dummy node.

With the planted 18 mV amplifier offset the bench completes five of the nine runs, with +3.13 ps at tt and VMID, +8.45, +5.07 and +8.89 ps at ss and VMID - 100, 0 and +100 mV, and +2.76 ps at ff and VMID. Three runs are voided because the charge at +4 ps moves by more than 0.1 ps from the second cycle to the third (0.103 ps at tt and VMID - 100 mV, 0.110 ps at tt and VMID + 100 mV, 0.124 ps at ff and VMID - 100 mV), and ff at VMID + 100 mV is voided because the free copy's VC extremes lie inside its end values. The first calibrated version voids ff at VMID - 100 mV in the same way (0.124 ps), and none of the three other sizes tried with the fault (N28 2 with N32 6, with N32 6 and N31 14, or with N26 4) completes all nine.

## Runs
The attempts ran on scratch copies of the netlists of commit a5e24a3. These ran on commit bc87794, which holds the kept sizes:

- `python3 benches/pfd_cp.py --corner C --vc-offset X --dir build/pc_C_X` for C in tt, ss, ff and X in -100, 0, 100;
- `python3 benches/pfd_cp_mismatch.py --corner ss --dir build/pcm_ss`;
- `python3 benches/pfd_cp_sweep.py --corner tt --reference 1GHz`, and the same on the first calibrated version;
- `python3 benches/pfd_cp.py` at the nine points on a copy with tests/faults/pump_mismatch.patch applied, and the same on the first calibrated version.

The mismatch runs at tt and ff, the sweep at ss, ff and 600 MHz, the crossings and the loop bench were not run on the new sizes.
