# Delay line: gain runs at the band-end period settle slowly at ff

## What failed
At 600 MHz bands 0 to 3 cannot reach the reference, so the blocks bench measures their gain at code 0. Those gain runs ran at the reference period, with a line 0.6 to 0.9 of it long, a condition that no product line runs in. They were moved to the period at which the band end would lock, its delay from the band-end runs, which is also shorter and so cheaper. At tt and ss the line settled within the run's one settling edge. At ff band 1 failed the steady check at VC 20 mV under VMID (1134.41 and 1132.97 ps against 0.5 ps allowed).

With four settling edges on the low VC segment every band passed at ff, and the figures moved far from those at the reference period:

| Band | Period (ps) | Edges at VC low (ps) | K_line (ps/mV) | First edge off steady (ps) | One core (s) |
|---|---|---|---|---|---|
| 0 | 1666.7 | 974.5, 973.4, 973.4 | 0.538 | +1.15 | 72 |
| 0 | 966.3 | 984.1, 979.9, 979.0, 978.8, 978.8, 978.8 | 0.458 | +5.32 | 125 |
| 1 | 1666.7 | 1129.8, 1127.6, 1127.6 | 0.650 | +2.19 | |
| 1 | 1119.6 | 1139.7, 1134.4, 1133.0, 1132.5, 1132.3, 1132.2 | 0.611 | +7.52 | 141 |
| 2 | 1666.7 | 1320.4, 1321.3, 1321.2 | 0.756 | -0.76 | |
| 2 | 1314.0 | 1331.4, 1328.2, 1327.7, 1327.4, 1327.3, 1327.2 | 0.847 | +4.17 | 151 |
| 3 | 1666.7 | 1544.4, 1539.5, 1539.8 | 0.926 | +4.58 | |
| 3 | 1537.6 | 1550.6, 1550.4, 1551.4, 1551.9, 1552.2, 1552.3 | 1.078 | -1.72 | 167 |

The first edge of each row is the one after the gate opens. At the shorter period band 3 still drifts by 0.1 ps an edge after five edges.

## Cause
The same slow settling as in doc/failures/line-ff-slow-settling.md, which a line run at its own delay shows at ff and a line shorter than its period does not. It was not traced further.

## Fix
None yet, and every gain run is back at the reference period at every corner, so that the printed a and first edge of each band mean the same at tt, ss and ff. At tt and ss the band-end period saved only 7 and 11 % of the blocks bench's time points, and it moved the first edge of the bands that cannot reach 600 MHz well away from the figures at the reference period:

| Band at code 0 | tt, 1/fref | tt, band-end period | ss, 1/fref | ss, band-end period |
|---|---|---|---|---|
| 0 | +0.02 ps | -1.44 ps | -0.99 ps | +3.98 ps |
| 1 | +0.06 ps | +2.16 ps | -0.45 ps | +1.20 ps |
| 2 | +0.82 ps | +0.91 ps | -0.08 ps | +0.30 ps |
| 3 | +0.30 ps | +0.16 ps | -0.26 ps | +0.34 ps |

A line locked at a band end runs at that period, so the right-hand columns are the condition that matters wherever the band end is the locked point, and they miss the 2 ps limit at tt band 1, ss band 0 and ff bands 0 to 2. They stay open in signoff/pending (line_first_edge) for the first-edge work.

## Runs
The tt and ss columns are `signoff sim signoff/kielo.toml blocks --corner tt|ss -j 1` with the gain runs at the band-end period (/work/runs/blockscpu2_tt and blockscpu2_ss), against the clean-clone CI of commit e654d38. The ff rows at the reference period are the clean-clone CI of commit e654d38 (the 72 s of band 0 is its repeat in /work/runs/blockscpu2_exp/ff_g0_base). The failing band 1 run is /work/runs/blockscpu2_exp/ff_g1_p_quiet, and the runs with four settling edges are ffP_b0 to ffP_b3 in the same folder, each a tuning_run of benches/kielo_bench.py from the ff quiet start of 2 ps steps at a 3 ps ceiling.
