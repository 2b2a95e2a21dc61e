# Delay cell sizing

The delay cell (kielo_dcell) is a pair of current-starved inverters whose halves are held together by a cross-coupled pair. OUTP is the inverter of INN and OUTN the inverter of INP, so OUTP follows INP. One header and one footer are shared by both halves, and each is a series pair of lvt devices (NH1 and NH2 on VBP, NF1 and NF2 on VBN), the kit's stand-in for a device of twice the length. The cross-coupled pair (NLPP, NLNP, NLPN, NLNN) runs from the cell's own starved rails VPS and VNS, so its current is a fixed share of the starve current at every code, VC and condition. Every output also carries a fixed load (CLP, CLN) and four band capacitors, each behind a transmission gate and parked at VSS while its band is off. The cell has 36 devices.

The combiner's edges lie on the path TAP0N fall, TAP1P rise, TAP2N fall and so on. With one header and one footer per cell, every P rise is a header edge and every N fall a footer edge, so that path takes the header of cell 1, the footer of cell 2, the header of cell 3, and the other path the opposite. Without coupling, the difference of the two paths walks with each cell's header-footer imbalance. The pair pulls each tap's P and N crossings together, so a planted imbalance dies out over a few cells.

## Bias contract

VBN is the gate of an nmos_lvt series-pair diode of 512 fins a device and VBP of a pmos_lvt one, each carrying I_D = I_u (384 + code) (1 + g (VC - VMID)), 1.54 mA at code 128 and VC = VMID at tt (3 uA a fin a device). The code sets I_D through a conductance DAC of ideal resistors, so a code step carries no threshold spread of the DAC's own devices (doc/bias.md). I_u follows a share of an rvt diode's VGS over an ideal resistor, which holds the line's delay at fixed codes over temperature and supply (doc/bias.md), and g is 0.53 to 0.70 /V. A starve pair of F fins a device carries I_D F / 512, so the footer pairs of 480 fins carry 15/16 of I_D and the header pairs of 512 fins carry I_D. The diodes are that large because the starve pairs' channel charge moves as the line starts (doc/failures/bias-diode-drive.md, doc/failures/line-first-edge.md). The mismatch and sweep benches of this page bias the line with ideal currents of 48 uA (384 + code) / 512 (VDD / 0.7) / rspread into series-pair diodes of 16 fins (benches/line_sweep.py, benches/dcell_mismatch.py), so their starve pairs run at the same density. The unit cell and the line mismatch runs below were made with 480-fin header pairs, before the header was set 7 % over the footer for the spine duty (doc/failures/dcell-header-duty.md).

## Pair strength

The pair strength was chosen by planting a threshold offset of 10 mV on both header devices of cell 1 and measuring the P/N skew that it leaves along the line, at ss, -40 C, 0.665 V, band 2, code 0 and 600 MHz. You rerun it with `python3 benches/dcell_mismatch.py coupling`, which prints the shift by tap, the line delay, the span of the band (code 0 over code 255) and the line power at 600 MHz for each ratio of pair fins to inverter fins.

The table is from `python3 benches/dcell_mismatch.py coupling --ratios 0.1,0.25,0.5,0.75,1.0 --band 2` on commit 1f32093 (line 1.4 to 1.7 periods long at code 0). The shift is the planted line's P/N skew less the clean line's, taps 0 to 8.

| Pair over inverter | Pair fins | Clean skew at tap 8 (ps) | Shift at taps 0 to 8 (ps) | Line delay at code 0 (ps) | Span | Line power at 600 MHz (mW) |
|---|---|---|---|---|---|---|
| 0.10 | 192 | -1.9 | 0, -44.8, +21.9, -21.5, +4.9, -11.6, -1.5, -7.8, -4.0 | 2322 | 1.549 | 3.04 |
| 0.25 | 480 | +0.8 | 0, -48.3, +14.0, -15.7, -2.8, -8.5, -6.1, -7.1, -6.7 | 2433 | 1.550 | 3.19 |
| 0.50 | 960 | +4.2 | 0, -54.9, +9.6, -15.0, -6.7, -9.6, -8.8, -8.8, -8.9 | 2589 | 1.536 | 3.40 |
| 0.75 | 1440 | +7.3 | 0, -61.4, +6.4, -15.9, -8.7, -10.9, -10.4, -10.2, -10.6 | 2727 | 1.517 | 3.58 |
| 1.00 | 1920 | +10.7 | 0, -67.8, +6.9, -16.7, -10.0, -11.9, -11.4, -11.4, -11.6 | 2860 | 1.499 | 3.74 |

The pair removes the alternating part of the planted skew within three cells, and more strongly the stronger it is. What is left is a steady shift of 7 to 12 ps that reaches tap 8 at every ratio. In this run the line is longer than its period, so each edge starts before the cell has settled from the edge before, and the planted cell's changed high time is carried down the line. At a half the alternating part is gone by tap 4 and the span and power cost stay within 1% and 12% of the weak pair's at the same current. The clean skew grows with the pair, because the pair's pmos and nmos halves differ in strength. Single-polarity pairs (nmos or pmos only) did not couple at all in an earlier sweep with ideal tap 0 edges. The seeded line runs below, at a locked delay, keep the P/N skew at tap 8 within 9 ps in every sample.

## Unit cell and impedance level scaling

The unit cell is the product cell divided by 30, so its starve pairs have 16 fins a device and carry I_D, as the bias diodes do (benches/dcell_mismatch.py chain). A chain of six unit cells is driven by cell-like edges, with VBN and VBP held by 20 pF in the testbench, and every device gets its own threshold offset of 25 mV over the root of its fin count, from the bench's 30 seeds. The bias is trimmed until the clean cell delay is within 1% of T/8 at 600 MHz (208 ps) in band 3, and the delay errors of cells 2 to 5 along the combiner's path give sigma_e.

| Run | Band | I_D (tt equivalent) | Clean cell delay | sigma_e | Neighbour correlation | Factor (sigma_e / 1.1%)^2 |
|---|---|---|---|---|---|---|
| ss, 125 C, first band plan (commit e7e913c cell) | 3 | 40.9 uA | 206.4 ps | 5.86% | -0.30 | 28.4 |
| ss, -40 C, 0.665 V, first band plan | 3 | 52.0 uA | 207.5 ps | 5.62% | -0.01 | 26.1 |
| ss, 125 C, final cell | 2 | 49.7 uA | 208.8 ps | 4.86% | -0.23 | 19.5 |
| ss, -40 C, 0.665 V, final cell | 1 | 44.5 uA | 209.2 ps | 6.46% | -0.04 | 34.5 |

The first two rows are `python3 benches/dcell_mismatch.py chain --samples 30 --band 3` on the cell of commit 3049a12 with the unit at a twentieth of its 320-fin pairs, which is the same unit. They set the product at 30 times the unit, from the worse factor, 28.4 at 125 C. The last two rows are `python3 benches/dcell_mismatch.py chain --conditions ss --band 2` and `--conditions ss_cold_lo --band 1` on commit 1f32093, in the bands that lock at 600 MHz after the band plan. There the cold run reads a factor of 34.5, so the product at 30 times the unit is expected at 1.18% a cell, over the 1.1% aim. The line runs below measure 1.03% a cell cold and a middle-tap skew inside the line's share, so the cell was not scaled again. The sizing rule is met hot and missed by 13% in variance cold.

The line's share of the middle-tap skew target is about 3.3 ps, which the law sigma(tap 4) = T sigma_e / sqrt(32) turns into sigma_e of at most 1.1% a cell. The factor (sigma_e / 1.1%)^2 is taken at the worse temperature. The product chain (`python3 benches/dcell_mismatch.py chain --product --band 3`) gave 1.10% at ss, 125 C and 0.99% at ss, -40 C on commit e7e913c, whose cell differs from the final one only in its capacitors.

## Line mismatch

`python3 benches/dcell_mismatch.py line` flattens kielo_refbuf and kielo_line with its eight cells into one subcircuit and gives each of its 350 devices its own threshold offset, 25 mV over the root of nfin, from the seeds of benches/mismatch.py. The stand-in bias carries no offset and is held by 20 pF. The clean line is first brought to T at 600 MHz by the bias current, as VC would do. The second REF edge of each sample is timed, and each sample is corrected onto its own line delay (tap k error t_k - (k/8) t_8 along the combiner's path, less the clean line's). The tap buffers are stand-ins without offsets, so these figures are the line's share only.

The table is from `python3 benches/dcell_mismatch.py line --conditions ss --band 2` and `--conditions ss_cold_lo --band 1` on commit 1f32093, 30 samples each. The same seeds serve both temperatures.

| Figure | ss, 125 C | ss, -40 C |
|---|---|---|
| Band, bias code that puts the clean line on T | 2, 124.6 | 1, 76.1 |
| Middle-tap skew, rms (ps) | 1.55 | 2.21 |
| 90% upper bound (ps) | 1.87 | 2.67 |
| Skew of taps 1 to 7 (ps) | 1.29, 1.57, 1.96, 1.55, 1.99, 1.86, 1.84 | 1.57, 2.34, 2.70, 2.21, 2.54, 2.59, 2.18 |
| sigma_e per cell (%) | 0.85 | 1.03 |
| Law, T sigma_e / sqrt(32) (ps) | 2.50 | 3.03 |
| Correlation of neighbouring cell errors | -0.22 | -0.09 |
| P/N skew at tap 8, rms and worst sample (ps) | 3.09, 6.43 | 4.02, 9.05 |

The skew meets the line's share with room at both temperatures. It is below the law, because neighbouring cells share edges and their errors are anticorrelated. The P/N skew at tap 8 stays within a few picoseconds in every sample, where the first-cut line parted by more than 30 ps in a quarter of its samples.

## Band plan

The band plan is made with the real bias and tap buffers. You run it with `python3 benches/kielo_bench.py range --corner C`, adding `--temp` and `--vdd` for the crossings. Each band end runs at its own delay, as a locked line runs, and the output is 4 / line delay. The bench runs at all seven conditions, because its tuning deck starts from a 12 ns quiet transient where it has no operating point.

With the diode-referenced bias the line at fixed codes holds within about 3 % over temperature and supply at the band ends, so the range ends need little margin for drift. The band 0 end at code 255 is slowest at ss (125 C), and the band 4 end at code 0 is fastest at ff, 125 C and 0.735 V. The plan places these two ends about 2 % beyond 4.2 and 2.28 GHz and spends the rest of the range on overlap.

| Load | Earlier plan (fF) | Plan (fF) |
|---|---|---|
| Fixed load (CLP, CLN, CT0P, CT0N) | 111 | 137 |
| Band 1 (CB1P, CB1N, CT1P, CT1N) | 123 | 92 |
| Band 2 | 161 | 118 |
| Band 3 | 210 | 150 |
| Band 4 | 274 | 189 |

Every value is times cspread. The earlier plan was spaced for the VDD-proportional reference, whose line drifted by about 16 % at fixed codes.

### Fit

The loads come from a fit of each condition's band ends. At each DAC end the delay is taken as a + s C + t b, where C is the ideal capacitance on an output (the fixed load and the band capacitors switched in) and b the band. The band term carries the device capacitance of the transmission gates that are switched in, worth 10 to 32 fF of ideal capacitance a band by condition. A linear program then finds the loads with the largest least overlap over the seven conditions while both range ends stay 2 % beyond 2.28 and 4.2 GHz. You run it with `python3 benches/line_sweep.py fit --dir FOLDER`, where the folder holds the output of each range run as NAME.out beside its run folder NAME. Several folders, given with commas, are fitted together by NAME.

On the range runs of commit 0615683 (the earlier plan) the fit's residuals were within 0.2 %. It predicted 4.287 GHz and 18.2 % of least overlap at ss, and the plan measured 4.288 GHz and 18.1 %. Fitted again on both sets of runs together, the fit moves no load by more than 2 fF and gives 18.1 %, so the plan was not run again.

### Results

Every figure is from `python3 benches/kielo_bench.py range --corner C [--temp T --vdd V]` on commit c4943ee.

| Condition | Lowest output (GHz) | Highest output (GHz) | Overlaps 0-1, 1-2, 2-3, 3-4 (%) | Spans, bands 0 to 4 | One core (s) |
|---|---|---|---|---|---|
| tt | 1.588 | 5.227 | 27.2, 26.6, 26.1, 25.7 | 1.530, 1.530, 1.531, 1.530, 1.531 | 109 |
| ss | 1.265 | 4.288 | 18.5, 18.3, 18.1, 18.1 | 1.456, 1.462, 1.461, 1.460, 1.461 | 87 |
| ff | 2.137 | 6.533 | 32.9, 32.2, 31.5, 30.9 | 1.560, 1.560, 1.559, 1.561, 1.561 | 357 |
| ss, -40 C, 0.665 V | 1.221 | 4.528 | 24.8, 24.5, 24.4, 24.5 | 1.548, 1.550, 1.549, 1.550, 1.550 | 123 |
| ss, -40 C, 0.735 V | 1.228 | 4.537 | 26.6, 26.2, 25.9, 26.0 | 1.564, 1.566, 1.563, 1.564, 1.564 | 111 |
| ff, 125 C, 0.665 V | 2.222 | 6.227 | 23.9, 23.1, 22.7, 22.1 | 1.448, 1.447, 1.450, 1.452, 1.453 | 347 |
| ff, 125 C, 0.735 V | 2.248 | 6.275 | 24.6, 23.8, 23.5, 22.9 | 1.453, 1.452, 1.456, 1.458, 1.459 | 342 |

| Figure | Aim | Worst | Where |
|---|---|---|---|
| Lowest output | 2.28 GHz at most | 2.248 GHz | ff, 125 C, 0.735 V |
| Highest output | 4.2 GHz at least | 4.288 GHz | ss |
| Least overlap | 15 % | 18.1 % | ss, bands 2 and 3, 3 and 4 |
| Widest span | under 1.8 | 1.566 | ss, -40 C, 0.735 V |

Every aim is met at every condition. The overlap is least at ss, where every band spans only 1.46 against 1.55 to 1.56 at -40 C, and where cspread of 1.2 makes each band step largest against the device capacitance, which it does not scale (doc/failures/line-band-overlap-ss.md). The earlier plan gave 1.965 and 4.549 GHz at the worst conditions (ff, 125 C, 0.735 V and ss) and 10.5 % at ss, bands 0 and 1 (the same bench on commit 0615683).

The bench's first guess of the band ends still assumes a band step of 1.29, against the 1.17 to 1.25 of this plan, so most band ends run twice, and tt takes 109 s of one core where 47 s is enough with a guessed step of 1.21 (the same run with the bench's BAND_STEP set from a wrapper).

### Line gain at the band ends

`python3 benches/line_sweep.py kline --conditions tt` (commit c4943ee) steps VC by 20 mV either side of VMID at each band end, with the line at that end's delay.

| Band | Code 0 line (ps) | K_line at code 0 (ps/mV) | Code 255 line (ps) | K_line at code 255 (ps/mV) |
|---|---|---|---|---|
| 0 | 1170.6 | 0.585 | 765.2 | 0.354 |
| 1 | 1408.9 | 0.712 | 920.5 | 0.448 |
| 2 | 1703.5 | 0.862 | 1113.0 | 0.538 |
| 3 | 2068.2 | 1.054 | 1351.3 | 0.654 |
| 4 | 2518.6 | 1.287 | 1645.6 | 0.806 |

K_line is 0.46 to 0.51 of the line delay per volt in every band. The run took 269 s of one core. The blocks bench at tt (`python3 benches/kielo_bench.py blocks --corner tt`, commit ef1f9c9) reads a of 0.21 to 0.29 over the ten band ends, least at band 4 and code 0, and 0.242 at band 3 and code 111, where it locks at 600 MHz.

## Gain and power

`python3 benches/line_sweep.py power --bands 0` and `--bands 1` on commit ef1f9c9 lock the line at tt and 1 GHz by the bias code and average the supply over one period.

| Band, code at 1 GHz | Line (mW) | Tap 0 stage of kielo_refbuf (mW) |
|---|---|---|
| 0, 76 | 4.52 | 0.89 |
| 1, 187 | 5.29 | 0.99 |

In band 0 at tt and 1 GHz the line draws about 4.5 mW, against about 2.5 mW for the first-cut line. The larger fixed load of this plan costs about 0.4 mW against the earlier plan's 4.14 mW at code 39 (commit 38b5a5a, whose fixed load was 88 fF).

`python3 benches/line_sweep.py gain --conditions tt` on commit 127479d gives K_line at code 128 from the line delay at VC = VMID - 20 mV and VMID + 20 mV (I_D times 0.988 and 1.012), at each reference period.

| Band | Line at 600 MHz (ps) | K_line at 600 MHz (ps/mV) | Line at 1 GHz (ps) | K_line at 1 GHz (ps/mV) |
|---|---|---|---|---|
| 0 | 921.6 | 0.468 | 915.7 | 0.450 |
| 1 | 1104.8 | 0.560 | 1093.9 | 0.542 |
| 2 | 1332.1 | 0.675 | 1312.2 | 0.618 |
| 3 | 1612.6 | 0.810 | 1557.5 | 0.637 |
| 4 | 1957.2 | 0.978 | 1837.0 | 0.763 |

K_line is 0.41 to 0.51 of the line delay per volt, close to g T times the line's sensitivity to its current (about 0.8). It falls where the line is much longer than the period, as in bands 3 and 4 at 1 GHz. Only tt was run.

## Sizing table

| Device | Block | Type | Fins or value | Reason |
|---|---|---|---|---|
| NH1, NH2 | kielo_dcell, kielo_refbuf | pmos_lvt | 512 each, in series | header pair, set by the unit cell's sigma_e, 7 % over the footer so the high times match the low times at the spine |
| NF1, NF2 | kielo_dcell, kielo_refbuf | nmos_lvt | 480 each, in series | footer pair, set by the unit cell's sigma_e, 15/16 of the 512-fin VBN diode pair |
| NKP, NKN | kielo_dcell, kielo_refbuf | nmos_lvt, pmos_lvt | 120 | return the starve pairs' start-up charge to VBP and VBN (doc/failures/line-first-edge.md) |
| NPP, NNP, NPN, NNN | kielo_dcell, kielo_refbuf | pmos_rvt, nmos_rvt | 1920 | inverters, never limit the current, their gate is most of the band 0 load |
| NLPP, NLNP, NLPN, NLNN | kielo_dcell, kielo_refbuf | pmos_rvt, nmos_rvt | 960 | cross-coupled pair at half the inverter (Pair strength) |
| NS1P to NS4N, NT1P to NT4N | kielo_dcell | nmos_slvt, pmos_slvt | 144 each | transmission gates, so a rise and a fall see the same band load (doc/failures/dcell-edge-asymmetry.md) |
| CLP, CLN | kielo_dcell | capacitor | 137 fF times cspread | fixed load, places band 0 at code 255 at the top of the range at ss |
| CB1 to CB4 (P and N) | kielo_dcell | capacitor | 92, 118, 150, 189 fF times cspread | band steps (Band plan) |
| NR1P to NR4N | kielo_dcell | nmos_rvt | 24 | park an unselected plate at VSS |
| NT1P to NU4N, CT0P to CT4N, NRT1P to NRT4N | kielo_line | as the cell | as the cell | load tap 0 like a cell output |
| NDPP, NDNP, NDPN, NDNN | kielo_line | pmos_rvt, nmos_rvt | 1920 | next-cell input on tap 8, drains tied to their sources through 200 ohm |
| NIB1N to NIB4P | kielo_line | nmos_rvt, pmos_rvt | 96 | band complements for the pmos halves of the gates, scaled with the gates they drive |
| CBVN, CBVP | kielo_line | capacitor | 300 fF times cspread | hold VBN and VBP against the edges' kicks |
| N5, N6, N7, NG1, NG3, NG4 | kielo_refbuf | rvt | 960, 480, 480, 250, 460, 690 | gate drivers of the tap 0 stage, back at their sizes for 1920-fin inverters |

Every internal net of the cell (VPS, VNS, XH, XF, the plates) and both outputs carry `{cwire*cspread*wirex}`.

## Open points

The first edge after rest is recorded in doc/failures/line-first-edge.md. The tuning deck has no DC operating point at ss, -40 C, and every tuning run at the ff corner starts from a quiet transient (doc/failures/line-ff-operating-point.md). Both quiet starts last 12 ns, so the range bench takes about 350 s of one core at ff at either temperature. 
