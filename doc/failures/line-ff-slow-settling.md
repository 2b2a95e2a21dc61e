# Delay line: slow settling at ff

## What failed
The blocks bench was to time both DAC ends of all five bands in two runs, one per DAC end, stepping the band and the period between segments while the line runs. At tt and ss two edges after each step were enough, and every band end agreed within 0.1 ps with a run started in that band. At ff the error after a step decayed by only 0.4 to 0.5 an edge, so two edges left band 1 at code 0 outside the steady check (1123.1 and 1120.7 ps, against 1.1 ps allowed).

| Corner | Edges after the step from band 0 to band 1, code 0, from the band's steady delay |
|---|---|
| tt | +9.1, +1.9, +0.4, +0.1 ps |
| ss | -1.7, 0.0, 0.0 ps |
| ff | +24.7, +9.8, +3.9, +1.5 ps |

Extrapolated from their decay, the band ends that these ff runs approach agree with runs started in the band within about 0.5 ps, so the step leaves no lasting trace. The line settles slowly at ff from a quiet start in its own band too. Run at its planned delay, band 1 at code 0 read 1125.5, 1121.2, 1119.9, 1119.5, 1119.3 and 1119.2 ps on its first edges, and band 3 rose from 1533.1 to 1537.6 ps over eight edges. In the gain runs at 600 MHz, where the line is shorter than the period, the same bands settle within two edges.

## Cause
Not found for the band steps. At the REF rises after the step into band 1, the band 1 plates of cell 4 sat at 0.40 V (P) and 0.33 V (N) and moved by 1 to 4 mV an edge, and the VNS of cell 4 by 0.5 to 1 mV an edge, while VBN, VBP and the refbuf's filtered copies settled within the first edge. Nodes that charge only by subthreshold conduction at -40 C, through a band switch at the edge of its range, are the likely cause.

From a standby start the cause is the bias. Band 1 at code 0, run from standby at 1.120 ns, read 1139.7, 1134.4, 1133.0 and 1132.5 ps, and with VBN and VBP held by ideal sources at their settled levels 1138.8, 1139.1, 1139.2 and 1139.2 ps (/work/runs/firstedge_base_own1, firstedge_ideal_own1). Where the line is near one period long, cell k switches together with cell k+4 of the edge before, and the kicks that each gives the shared VBN and VBP move the other by an amount that depends on how the two edges line up. An edge that is early or late therefore moves the next one, and the error decays over several edges (the note Delay line: the first edge after standby is off its steady delay, under Cause). The band steps above were not rerun.

## Fix
None in the circuit. The blocks bench steps bands inside one run at tt and ss, and at ff at code 255 only. At ff and code 0, six edges after each step would cost more than a run for every band end, so each of those band ends runs alone with three settling edges, as before. At ff and code 255 the error after a band step starts at 1.2 ps and decays by 0.3 to 0.4 an edge, and the five band ends of one run with two settling edges agreed with runs started in each band within 0.04 ps (627.40, 720.49, 835.96, 970.30 and 1151.32 ps against 627.40, 720.46, 835.95, 970.30 and 1151.32 ps), so they share one run and one quiet start. Gain runs of bands that cannot reach the reference keep the reference period at ff for the same slow settling (doc/failures/line-ff-gain-period.md). The loop bench's first comparisons after wake at ff, where the line runs at its period, may see this settling. That has not been checked. The locked phase of the ff loop run at 600 MHz and +50 ps wanders by about 0.6 ps over cycles 22 to 29, so its static phase reads 7.8 to 8.0 ps where the run goes on to 30 to 36 cycles (the clean-clone CI of commits e654d38 and f5aef70, and /work/runs/loopcpu_ff600p), and 6.9 ps where it stopped at 32 cycles on the netlists before the delay cell's NQP change (/work/runs/snap1_ff_6e8_50). Whether the wander is this settling has not been checked.

## Runs
- `signoff sim signoff/kielo.toml blocks --corner tt|ss -j 1 --out /work/runs/blockscpu_tt|blockscpu_ss`, against the runs started in each band in /work/runs/blockscpu_base_tt and blockscpu_base_ss.
- The ff run with band steps at a 3 ps ceiling: the first attempt of /work/runs/blockscpu_ff (not kept, its edges are quoted above), and the same deck with probes on the bias, on VPS and VNS of cell 4 and on the band 1 plates in /work/runs/blockscpu_exp/ff_ends_probe.
- Band 1 and band 3 at code 0 from a quiet start with eight edges: /work/runs/blockscpu_exp/py/ff_b1c0 and ff_b3c0.
- The ff code 255 band ends in one run: /work/runs/blockscpu2_exp/ff_e255, against the runs started in each band in the clean-clone CI of commit e654d38.
