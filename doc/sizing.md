# Delay cell sizing

The delay cell (kielo_dcell) is a pair of current-starved inverters. OUTP is the inverter of INN and OUTN the inverter of INP, so OUTP follows INP. One pmos_lvt header (gate VBP) and one nmos_lvt footer (gate VBN) are shared by both sides. This works because one side rises while the other falls, so at any edge the header feeds one output and the footer the other. A weak cross-coupled pair between OUTP and OUTN runs from the same starved rails, so it keeps the outputs complementary without adding current that the bias does not control. Four thermometer bands (BAND1 to BAND4) each add a capacitor to both outputs. On each side a switch is placed between the output and the capacitor, and the capacitor goes to VSS. The switch is nmos_slvt on OUTP and pmos_slvt on OUTN, gated by the band bit and its complement (BAND1B to BAND4B, made once in kielo_line). Two always-off devices cancel the starve devices' gate-drain coupling, and two series stacks restore the starved rails before each rising REF edge (First edge after standby, below). The cell has 32 devices.

The starve devices mirror the 8-fin diodes of kielo_bias. A starve device of 8m fins carries m I_B. The footer has 288 fins (m = 36) and the header 290. The header sets every output high time against every low time, because each high time is a header-limited rise and each low time a footer-limited fall. It was 296 fins while the combiner's rvt pulse gates stretched the pulses, and it came down to 290 when the combiner was made to hold its width over the corners at about 1% short of the half-cycle (doc/failures/combiner-threshold-drift.md).

## Mismatch method

You estimate the cell's delay error with benches/dcell_mismatch.py. It builds a chain of five cells at ss and gives every device its own threshold offset (`delvtrand`), drawn from a normal distribution of 25 mV over the square root of its fin count with `numpy.random.default_rng(20261220)`. Before the samples, the bias current is trimmed until the nominal cell delay is within 2% of 208 ps (600 MHz). Each of the 25 samples gives the rising-edge delay of cells 1 to 3, and the script prints two figures:

- `sigma_e`, the rms relative error of one cell's delay over the 75 cell delays;
- `sigma_e_chain`, the rms error of the three-cell sum divided by the square root of 3.

The two differ because neighbouring cells are anti-correlated. A slow footer in cell k delays the falling OUTN of cell k, and that edge starts the rising OUTP of cell k+1, so part of one cell's error shows up in the next and cancels along the line. The tap skew follows the sum, so `sigma_e_chain` is the better estimate of the per-cell error in the skew law, and `sigma_e` is the conservative one.

To rerun the unit cell and the product cell at both temperatures, use:

```
python3 benches/dcell_mismatch.py --temps 125 --bias 21e-6
python3 benches/dcell_mismatch.py --temps -40 --bias 25.3e-6
python3 benches/dcell_mismatch.py --product --temps 125 --bias 19e-6
python3 benches/dcell_mismatch.py --product --temps -40 --bias 19e-6
```

The bias is the tt-equivalent I_B (the deck divides it by rspread). `--only NH,NF` puts offsets on the named devices only.

## Unit cell

The unit cell has 3-fin starve devices (m = 3/8), 4-fin rvt inverter devices, a 1-fin rvt cross-coupled pair and 1-fin switches. In its chain the band 2 load was on and the bias was trimmed as listed.

| Run | I_B | Nominal delay | sigma_e | sigma_e_chain |
|---|---|---|---|---|
| ss, 125 C | 21.0 uA | 206.7 ps | 23.8% | 12.4% |
| ss, -40 C | 25.3 uA | 205.0 ps | 37.3% | 20.7% |

The cold run sets the factor, because the starve devices are in weak inversion (2.4 to 4 uA a fin) and their current error is the threshold offset over n kT/q. With the budget of 1.19% a cell, the impedance-level-scaling factor at -40 C is (37.3 / 1.19)^2 = 980 from `sigma_e`, or (20.7 / 1.19)^2 = 301 from `sigma_e_chain`. A 6-sample run at -40 C with offsets on the starve devices only gave 41.1%, and one with offsets on the cross-coupled pair only gave 1.5%, so the starve devices set the error.

## Product cell

The product cell is not the unit cell times the factor. Because a starve device of 8m fins carries m I_B, scaling the unit by 301 or 980 scales the line current by the same amount. The product cell drew 2.47 mW at 1 GHz tt (band 0, I_B = 24.1 uA, benches/line_sweep.py `--power`), so the unit scaled by 301 would draw about 7.7 mW and by 980 about 25 mW, against a line budget of 5 mW. The starve devices were therefore sized by the band plan (m = 36, 96 times the unit), and the other devices by their own function.

| Run | I_B | Nominal delay | sigma_e | sigma_e_chain | Middle-tap skew at 600 MHz |
|---|---|---|---|---|---|
| ss, 125 C, `--product` | 19.0 uA | 208.0 ps | 2.55% | 1.31% | 7.5 ps (3.9 ps from the chain) |
| ss, -40 C, `--product` | 31.2 uA | 210.0 ps | 3.54% | 1.89% | 10.4 ps (5.6 ps from the chain) |

The skew is sigma(tap 4) = T sigma_e / sqrt(32) with T = 1.667 ns. Note that the specification's limit is 5 ps and the design target 3.5 ps, so the product cell misses both at -40 C, even on the chain estimate. The measured errors scale as expected from the unit (37.3% over the root of 96 is 3.8%).

Two changes would buy the missing factor of about 3 in variance without more current. The bias diodes could carry I_B on more fins, so the starve devices run at a lower current density, or each starve device could be written as two devices in series, which costs two devices a cell. Both change the bias contract or the device count and are not in this version.

The product runs above were made with the 288-fin header. With the 296-fin header the cold run (`--product --temps -40 --bias 31.2e-6`, build/taps_eq/mc_cold) gave a nominal delay of 207.6 ps, sigma_e of 3.55% and sigma_e_chain of 1.91%, so the change does not alter the mismatch estimate. The hot run was not repeated.

## Line mismatch

The sign-off figure of the middle-tap skew comes from benches/mismatch.py, the `mismatch` bench of signoff/kielo.toml, which runs the product line instead of a chain of cells. For each sample it flattens kielo_refbuf, kielo_line with its eight kielo_dcell cells, and kielo_combiner from the run's netlists into one subcircuit, and gives every one of its 372 devices its own `delvtrand`, drawn as 25 mV over the square root of nfin by `numpy.random.default_rng` from the sample's seed. The 30 seeds are listed in the bench. The same seeds serve both temperatures, so each sample is the same part hot and cold. Every sample has its own kielo_bias without offsets, so VBN and VBP carry the line's kicks as in the product. The pump and the PFD are represented by their input stages (the pump's reference diode on ICP and the PFD's input inverters on TAP0N and TAP8N), and the output buffer drives 50 fF.

The bench first finds the clean line's point. A probe edge scales the corner's band plan to the run's temperature, and the current law then picks the code until the clean line's delay is within 0.5% of T with VC at VMID. Each sample starts from its DC operating point, with the clean line's operating point as Newton's starting guess, and its second REF edge is timed. A third REF rise follows, so tap 0 switches as the timed edge reaches tap 8, as in a locked line. The clean line's runs also time a third edge, and the bench fails when the second is more than 0.5 ps off it. The step ceiling is 6 ps, which kept the tap times within 0.09 ps and the CKI high times within 0.3 ps of a 2 ps run of one sample at 125 C (/work/runs/mismatch_try_hot/sample_01). A run that stops on its time step is made again at 2 ps, as the tuning runs are (doc/failures/bench-step-ceiling.md), and none of the runs below needed it. The decks use KLU, because the sparse solver finds no operating point at -40 C (doc/failures/bench-mismatch-cold-operating-point.md).

Each sample is corrected as the loop would correct it. Tap k's error is t_k - (k/8) t_8 along the combiner's path (TAP0N fall, TAP1P rise and so on to TAP8N fall), against the sample's own line delay t_8. The skew of a tap is the rms over the samples of its error less the clean line's, so the clean line's own spacing (Line and tap spacing, below) is not counted as mismatch. sigma_e is the rms over cells and samples of each cell's delay change as a share of the mean cell delay, and the law predicts T sigma_e / sqrt(32) at tap 4. The upper bound is one-sided at 90%, from the chi-square distribution with 30 degrees of freedom. The duty of an output cycle is its CKI high time over a quarter of the sample's line delay, which is what the locked line gives.

The table is from `signoff sim signoff/kielo.toml mismatch -j 2` on commit 20fa0a3 (run folder /work/runs/mismatch_ss).

| Figure | ss, -40 C | ss, 125 C |
|---|---|---|
| Band, DAC code | 1, 72 | 4, 38 |
| Clean line delay (ps) | 1666.2 | 1667.7 |
| Middle-tap skew, rms of 30 samples (ps) | 9.56 | 4.42 |
| 90% upper bound (ps) | 11.53 | 5.34 |
| sigma_e per cell (%) | 2.98 | 1.57 |
| Law, T sigma_e / sqrt(32) (ps) | 8.77 | 4.62 |
| Skew of taps 1 to 7 (ps) | 6.3, 9.5, 8.1, 9.6, 9.0, 9.1, 6.5 | 3.2, 4.5, 4.0, 4.4, 4.8, 4.2, 4.1 |
| Correlation of neighbouring cell errors | 0.14 | 0.00 |
| Spread of the line delay before correction (ps) | 13.3 | 7.7 |
| Output duty, mean of cycles 0 to 3 (%) | 52.1, 51.1, 51.4, 51.1 | 49.4, 49.5, 49.3, 48.2 |
| Output duty, sigma of cycles 0 to 3 (points) | 2.2, 2.2, 2.2, 2.6 | 2.7, 3.2, 2.8, 3.8 |
| Worst duty error of any sample (points) | 6.9 | 7.5 |
| One core (s) | 483 | 405 |

The specification's limit is 5 ps. The line misses it at -40 C and meets it at 125 C, where the 90% bound is still above it (doc/failures/line-mismatch-skew-cold.md). The law with the measured sigma_e predicts the skew within 10% at both temperatures. The cells of the whole line show no anticorrelation between neighbours, so the chain estimate of the unit runs above (1.89% at -40 C) was optimistic and the per-cell one (3.54%, 10.4 ps) was nearer.

The duty spread is mostly the combiner's. Splitting each sample's duty into the line's part (tap times) and the rest, the combiner's pulse gates add 2.5 to 3.6 points rms at 125 C and 1.4 to 2.1 points at -40 C, and the line adds 0.5 to 0.8 points hot and 1.2 to 1.5 points cold (doc/failures/combiner-duty-mismatch.md).

### Locked sample

The correction was checked once at each temperature, with the commands of `make mismatch-lock` on commit fc33a7e and the run folders in the table. They run sample 18, whose tap 4 error is the largest hot and among the largest cold, at VMID, move VC until its line delay is within 0.5 ps of T, and compare the locked tap errors t_k - (k/8) T with the corrected errors of the free run.

| Figure | ss, -40 C | ss, 125 C |
|---|---|---|
| Free line delay minus T (ps) | +25.0 | +8.7 |
| VC from VMID when locked (mV) | +18.6 | +13.1 |
| Locked line delay minus T (ps) | -0.49 | -0.05 |
| Tap 4, locked and corrected (ps) | -16.16, -17.16 | -9.38, -9.50 |
| Worst difference over the taps (ps) | 1.33 | 0.25 |
| Run folder | /work/runs/mismatch_lock_cold | /work/runs/mismatch_lock_hot |

Hot, the correction agrees with the lock within 0.3 ps. Cold, where this sample's free line runs 1.5% slow, the correction reads its tap 4 error 1.0 ps (6%) larger than the lock does, so the cold figure may read a few percent high. It misses the limit either way.

## Sizing table

| Device | Type | Fins or value | Reason |
|---|---|---|---|
| NH | pmos_lvt | 290 | header, a little over m = 36 times the 8-fin VBP diode, so that the spine duty is centred at tt and 1 GHz |
| NF | nmos_lvt | 288 | footer, m = 36 times the 8-fin VBN diode, carries 36 I_B |
| NPP, NPN | pmos_rvt | 1920 | inverter pull-up. Never limits the current, and its gate is most of the band 0 load, which places band 0 at the bottom of the range |
| NNP, NNN | nmos_rvt | 1920 | inverter pull-down, as above |
| NLPP, NLPN | pmos_rvt | 192 | cross-coupled keeper, a tenth of the inverter |
| NLNP, NLNN | nmos_rvt | 192 | cross-coupled keeper, a tenth of the inverter |
| NUP1, NUP2 | pmos_rvt | 192 | restore VPS to VDD while INP and OUTP are low. 128 fins left VPS 9 mV short at ss and 600 MHz |
| NDN1, NDN2 | nmos_rvt | 192 | restore VNS to VSS while INN and OUTN are high. 128 fins left VNS 6 mV short |
| NQP | pmos_lvt | 390 | always off, its source-side overlap couples VNS into VBP a little less than NH couples VPS, which balances the first edge after standby between tt and ff |
| NQN | nmos_lvt | 358 | always off, its source-side overlap couples VPS into VBN as NF couples VNS |
| NS1P to NS4P | nmos_slvt | 192 | band switch on OUTP, in series with its capacitor. It passes the low half of the swing, where the rising P edge is timed |
| NS1N to NS4N | pmos_slvt | 192 | band switch on OUTN, gated by the band complement. It passes the high half of the swing, where the falling N edge is timed, so the two edges that the combiner uses see the same load |
| CB1P, CB1N | capacitor | 43 fF times cspread | band 1 load, from the output through NS1P or NS1N to VSS |
| CB2P, CB2N | capacitor | 58 fF times cspread | band 2 load |
| CB3P, CB3N | capacitor | 72 fF times cspread | band 3 load |
| CB4P, CB4N | capacitor | 105 fF times cspread | band 4 load |
| NR1P to NR4P | nmos_rvt | 16 | parks the P plate of an unselected band at VSS, gated by BANDkB, within 2 mV against the off switch's leakage at ss |
| NR1N to NR4N | pmos_rvt | 16 | parks the N plate of an unselected band at VDD, gated by BANDk, within 5 mV |

Every internal net (VPS, VNS, B1P to B4N) and both outputs carry `{cwire*cspread*wirex}`. The rvt inverter devices turn on later in the input edge than lvt devices, which made band 0 slower and its delay closer to 1/I_B in the unit cell runs.

## Band switches

Each band switch is in series between the output and its capacitor, and the other plate of the capacitor is on VSS. In the earlier cell the capacitor hung from the output and the switch went from its bottom plate to VSS. An unselected bottom plate then floated, a falling output pushed it below VSS, and the off switch conducted in reverse, so the line delay depended on its edge history (doc/failures/line-floating-band-nodes.md). With the switch in series, both switch terminals stay between VSS and VDD, so an off switch never conducts and a selected capacitor is charged and discharged only through its on switch.

An nmos switch passes only the lower part of the swing, so on its own it loads a rising output longer than a falling one, and the combiner's pulses (falling N to rising P) grew by up to 13 % of a half-cycle (doc/failures/dcell-series-switch-skew.md). The N output therefore uses a pmos switch, which passes the upper part of the swing.

The plate of an unselected capacitor is parked by a 16-fin rvt device, gated by the complement of its switch's gate. NRkP holds the P plate at VSS while BANDkB is high, and NRkN holds the N plate at VDD while BANDk is low. The tap 0 copy in kielo_line has the same devices (NRT1P to NRT4N). Without them the plate is held only by the leakage of the off switch, which is one of the reasons why the tuning deck's operating point does not converge at -40 C (doc/failures/loop-ff-timestep.md). The rest levels are the levels of the outputs in standby, so an off switch has no voltage across it while the line is stopped. A parking device is off whenever its band is selected. It has 16 fins, because with 1 fin the off switch's leakage pulled a running plate up to 20 mV off its rail at ss, and the first edge after standby, which starts from plates at the rails, ran slow (doc/failures/line-first-edge.md).

Because the plate no longer follows the output, an off switch leaks between the output and its parked plate for half of each cycle. At ss and 125 C an off switch of 192 slvt fins leaks 2.5 uA (nmos) and 6.5 uA (pmos) with VDD across it, which pulled a plate parked by 1 fin up to 14 mV off VSS and 34 mV off VDD. The 16-fin devices hold it within 2 mV of VSS and 5 mV of VDD (build/fe/park16_ss1000). The leakage slows the line at ss by 1.1% in band 0, 0.8% in band 1, 0.5% in band 2, 0.2% in band 3 and nothing in band 4, where no switch is off (code 0, benches/line_op_check.py, build/opcheck/orig_ss and fixed_ss). At tt every band at both DAC ends moved by less than 0.05% (build/opcheck/orig_tt and fixed_tt), and at ff by less than 0.02% (the ramp-started tuning points of build/orig_loop_ff and build/blocks/ff).

The delay still has a period effect of about 1.5%, shown below for the cell before and after the parking devices, which leave it unchanged. The first edge of these runs comes 3 ns after the supply ramp and is not the first edge after standby, which benches/line_history.py measures (doc/failures/line-first-edge.md).

| Run (benches/line_history.py, tt, code 255) | Edge 1 | Edge 2 | Edge 5 | Edge 5 at a period equal to the line delay |
|---|---|---|---|---|
| band 0, plates left to leakage | 588.7 ps | 588.3 ps | 588.3 ps | 579.6 ps (-1.48%) |
| band 0, plates parked | 589.0 ps | 588.9 ps | 588.9 ps | 580.1 ps (-1.49%) |
| band 4, plates left to leakage | 1238.9 ps | 1242.7 ps | 1242.7 ps | 1226.1 ps (-1.33%) |
| band 4, plates parked | 1239.0 ps | 1242.8 ps | 1242.8 ps | 1226.2 ps (-1.33%) |

At the matched period the first edge is 576.5 and 576.8 ps in band 0 and 1224.3 and 1224.4 ps in band 4 (build/history/orig and build/history/fixed). The shunt cell of the first cut gave 767 ps and then 567 ps at a 3 ns period in band 0, and 614 to 727 ps at 0.9 ns (build/kick).

## Bands

The band capacitors were sized at ss, where the DAC range is narrowest (1.44 to 1 against 1.53 to 1 at tt) and the slow end of band 4 is fastest. The table gives the cell delay (line delay over 8) at DAC codes 255 (fast) and 0 (slow) with the real kielo_bias, VC at VMID and a 3.2 ns reference period, from the tuning of benches/kielo_bench.py (LINE_DECK, second edge). The overlap is the slow delay of the band below over the fast delay of the band, minus one. The ss rows are build/band_series/r3_ss and the tt rows build/band_series/r3_tt.

| Corner | Band | Fast (ps) | Slow (ps) | 4/T (GHz) | Overlap with band below |
|---|---|---|---|---|---|
| tt | 0 | 73.6 | 113.1 | 4.42 to 6.80 |  |
| tt | 1 | 88.8 | 137.3 | 3.64 to 5.63 | 27.4% |
| tt | 2 | 108.5 | 168.3 | 2.97 to 4.61 | 26.5% |
| tt | 3 | 131.8 | 203.6 | 2.46 to 3.79 | 27.6% |
| tt | 4 | 160.9 | 246.5 | 2.03 to 3.11 | 26.5% |
| ss | 0 | 63.4 | 91.4 | 5.47 to 7.88 |  |
| ss | 1 | 79.5 | 115.0 | 4.35 to 6.29 | 15.0% |
| ss | 2 | 100.5 | 145.5 | 3.44 to 4.98 | 14.5% |
| ss | 3 | 125.6 | 182.3 | 2.74 to 3.98 | 15.8% |
| ss | 4 | 157.0 | 225.5 | 2.22 to 3.19 | 16.1% |

At tt and ss the bands cover 125 to 208 ps. The slow end of band 4 is 18.5% above 208 ps at tt and 8.4% at ss. Note that the ss overlap of bands 1 and 2 is 14.5%, just under the 15% that the band search assumes. At ss the five bands span only about 2.5 to 1 at 15% overlap, because band 0 (63 to 91 ps a cell) lies wholly below the 125 ps that the range needs. Slowing band 0 (larger inverter or switch devices) would let the steps shrink and the overlaps grow.

With the netlists of this revision, `python3 benches/kielo_bench.py blocks --corner X --fref 6e8` gives (build/blocks):

| Corner | Lowest output (GHz) | Highest output (GHz) | Least band overlap (%) |
|---|---|---|---|
| tt | 2.07 | 6.74 | 28.1 |
| ss | 2.29 | 7.75 | 17.1 |
| ff | 2.30 | 6.75 | 33.6 |

The ff operating point of LINE_DECK does not converge at any band. This comes from the temperature of -40 C and from several nodes held only by off devices, of which the band plates are one (doc/failures/loop-ff-timestep.md), so the block bench starts every ff tuning point from a quiet transient (doc/failures/line-ff-operating-point.md). An earlier run with KLU gave 950.7 ps at code 0 and 618.8 ps at code 255 in band 0 (build/band_series/r3_ff, made with the trial capacitors of 46 to 95 fF and the previous kielo_refbuf). benches/line_spacing.py and benches/line_history.py add KLU and a nodeset on VBN and VBP at ff, and benches/line_sweep.py adds KLU to its own options. None of the three has been run at ff since.

The steps are about 1.2 to 1.25, not 1.45, because the delay does not follow 1/I_B over the DAC range. With the earlier band capacitors and shunt switches (benches/line_sweep.py, not rerun since), the relative sensitivity -d ln(delay) / d ln(I_B) at tt is 0.90 in band 0, 0.88 in band 1, 0.86 in band 2, 0.84 in band 3 and 0.82 in band 4, both from a 5% step about 25 uA and from the DAC ends. The line gain is therefore K_line = s g T with s = 0.82 to 0.90, and a pump current scaled by 1.45 to the power of minus the band does not hold the loop gain. Scale it by the inverse of the measured delay at the locked point instead (1.2 to 1.3 a band).

## Line and tap spacing

The output half-cycles are the spacings along one path through the line, TAP0N fall, TAP1P rise, TAP2N fall and so on to TAP8N fall. The PFD closes the loop on the same path, so the fall of TAP8N lands one period after the fall of TAP0N. You need equal pull-up and pull-down delays in every cell, a tap 0 that looks like a cell output, and equal loads on the P and N rails of every tap. These parts serve this.

| Part | Block | Devices | Reason |
|---|---|---|---|
| NT1P to NT4N, CT1P to CT4N | kielo_line | nmos_slvt (P) and pmos_slvt (N) 192 fins in series with 43 to 105 fF times cspread | the band switches and capacitors of a cell on TAP0P and TAP0N, so the refbuf stage drives a cell load and its edge matches a cell edge |
| NPI0N, NPI0P, NPI8N, NPI8P | kielo_line | nmos_rvt and pmos_rvt 4 fins, output 0.6 fF times cspread | copies of the PFD's input inverters on TAP0P and TAP8P, so taps 0 and 8 carry the same load on both rails |
| NCN, NCP | kielo_line | nmos_lvt and pmos_lvt 6000 fins, gates on VBN and VBP | about 0.25 pF on each bias node, with the 8 I_B diodes a pole of about 0.1 ns |
| RBN, CBN, RBP, CBP | kielo_refbuf | 3 kohm times rspread, 200 fF times cspread | feed the refbuf stage's starve gates from VBN and VBP through a filter of about 0.7 ns |

With the line locked to T, every eighth of the period holds one rising and one falling cell edge, and each edge kicks VBN and VBP through the starve devices. The refbuf stage switches at both edges of REF, in the eighths of cells 4 and 8, so before its gates were filtered those two eighths carried an extra kick and the cells after them ran 2 to 3% slow or fast in a pattern of four cells (doc/failures/refbuf-bias-kick-pattern.md). Larger capacitors on VBN and VBP remove the pattern too, but 60000 fins or 2.5 pF made the bias settle 7 to 12 ns after the supply ramp instead of 2 ns (doc/failures/bias-node-decoupling.md).

benches/line_spacing.py runs the line with kielo_refbuf on tap 0, the combiner, kielo_obuf into 50 fF, the PFD (on TAP0N and TAP8N, held reset), the bias and the pump as loads. It sets VC with an ideal source and moves it until the fall of TAP8N lands within 0.3 ps of one period after the fall of TAP0N, as the loop does. It then prints the half-cycles along the combiner's path, the P/N skew of both edges at every tap, the duty that the line alone gives each output cycle, and the duty of the four cycles at the spine. The bench passes when every spine cycle at 1 GHz is within 1% of 50% at tt and 2% at ss and ff. The figures below are from `python3 benches/line_spacing.py` (build/final/spacing).

| Corner | Reference | Band, code, VC - VMID | Worst half-cycle | Worst skew | Line duty (%) | Spine duty (%) |
|---|---|---|---|---|---|---|
| tt | 1 GHz | 1, 39, -7.9 mV | 2.48% | 5.5 ps | 50.33 50.72 50.34 51.13 | 49.67 50.25 49.69 50.23 |
| ss | 1 GHz | 2, 59, -26.6 mV | 3.96% | 10.3 ps | 50.80 50.91 50.87 50.12 | 50.13 50.54 49.97 48.97 |
| ff | 1 GHz | 1, 27, -0.4 mV | 5.01% | 6.2 ps | 50.57 51.34 50.83 52.24 | 48.85 49.95 49.39 50.41 |
| tt | 600 MHz | 4, 69, -9.6 mV | 3.61% | 6.9 ps | 50.10 51.09 50.47 51.40 | 49.69 50.69 49.97 51.03 |
| ss | 600 MHz | 4, 17, -35.5 mV | 2.87% | 11.8 ps | 50.11 50.80 50.54 50.00 | 49.16 49.86 49.43 48.84 |
| ff | 600 MHz | 4, 22, -28.3 mV | 4.50% | 5.5 ps | 49.75 51.21 50.36 51.92 | 48.25 49.73 48.79 50.53 |

The line duty sits above 50% because the header is set to make up the combiner, whose pulses run about 1% short (doc/failures/combiner-threshold-drift.md). The worst half-cycles are the rises of cells 3 and 7 and the fall of cell 8. With VBN and VBP replaced by ideal copies the same spread remains at ff and in band 4, so it is the cell's own rise and fall balance in those bands and the lighter load of tap 8, not a bias kick. The P/N skew of tap 0 is 3 to 7 ps on the used edge and up to 12 ps on the other edge at ss. It does not enter the output, because the combiner and the PFD use only the path above. The line still misses the 1.5% half-cycle target and the 3 ps skew target.

The line draws 2.48 mW from its own supply at 1 GHz tt in band 0 (I_B = 26.8 uA, about 125 ps a cell in tb_line.sp, `--power 0,26.8e-6`) and 2.98 mW in band 1 (I_B = 22.8 uA, the point that gives 1 ns in LINE_DECK, `--power 1,22.8e-6`).

## First edge after standby

The first edge through the line after standby must take its steady delay within 2 ps, or the loop's first comparisons after wake are wrong by the difference. A running cell starts each edge from the levels that the edges before it left, and a cell after standby starts from its operating point. These parts make the two alike.

| Part | Block | Devices | Reason |
|---|---|---|---|
| NUP1, NUP2, NDN1, NDN2 | kielo_dcell, kielo_refbuf | pmos_rvt and nmos_rvt 192 fins, two in series on each rail | pull VPS to VDD and VNS to VSS once the cell holds the state before a rising REF edge, so every used edge starts from the rails, as after standby |
| NQP, NQN | kielo_dcell, kielo_refbuf | pmos_lvt 390 fins (430 in kielo_refbuf) and nmos_lvt 358 fins, always off | carry the opposite rail's step into VBP and VBN as the starve devices carry their own, so the bias does not move when the line starts |
| NIB1N to NIB4P | kielo_line | nmos_rvt and pmos_rvt 64 fins | hold the band complements against the kicks of the N outputs, which cancel between cells k and k+4 in a locked line but not on the first half period |
| NR1P to NR4N, NRT1P to NRT4N | kielo_dcell, kielo_line | rvt 16 fins | hold the parked plates at their rails against the off switches' leakage while the line runs |
| RDPP, RDNP, RDPN, RDNN | kielo_line | 200 ohm times rspread | tie each tap 8 dummy drain to its own source, so the dummies keep no charge from the edges before standby |
| RPG, RPGN | kielo_cp | 60 kohm times rspread | ramp the gates of the preset switch, so its channel charge spreads over C_c when it opens instead of lifting VMID, and through it the bias, as the first edge leaves |
| RL1 to RL4, NL1 | kielo_bias | 15.5, 2, 2 and 15.25 kohm times rspread, nmos_lvt 16 fins | leave 8.8 kohm at VMID, so the preset brings VC from 100 mV off to within 0.1 mV of VMID 12 ns after it shuts at ss (doc/failures/loop-first-comparison-shift.md) |

The blocks bench's first-edge offset is within 1.3 ps at tt and ss for both references where a band reaches the reference. The bands that cannot reach 600 MHz run at the period their band end locks to, and there the first edge reads up to +2.2 ps at tt (band 1) and +4.0 ps at ss (band 0), from `signoff sim signoff/kielo.toml blocks` at tt and ss in /work/runs/blockscpu2_tt and blockscpu2_ss. At ff the kicks that the first half period gives VBN and VBP still leave 2.5 to 4.4 ps, measured from a supply ramp because the ff operating point is not found (doc/failures/line-first-edge.md). The restore stacks load the cell inputs and outputs, so the fast end of the range moved more than the slow end:

| Corner | Band 0, code 255 | Band 4, code 0 | Least band overlap |
|---|---|---|---|
| tt, before | 590.6 ps (6.77 GHz) | 1979.6 ps (2.02 GHz) | |
| tt, after | 625.7 ps (6.39 GHz) | 2022.4 ps (1.98 GHz) | 26.7% |
| ss, before | 522.8 ps (7.65 GHz) | 1773.0 ps (2.26 GHz) | 17.2% |
| ss, after | 534.3 ps (7.49 GHz) | 1788.7 ps (2.24 GHz) | 15.2% |

The before rows are the netlists without these parts (`benches/kielo_bench.py` band ends, build/fe/main_ends_tt and main_ends_ss, and the least overlap of doc/failures/line-band4-slow-end-ss.md), and the after rows are `python3 benches/kielo_bench.py blocks --corner C --fref 6e8` (build/fe/blk_F_tt600 and blk_F_ss600). The slow end of band 4 keeps 7.3% of margin over the 600 MHz period at ss. The least overlap at ss, between bands 3 and 4, is just above the 15% that the band search assumes.

## Combiner pulse gates

The pulse gates of kielo_combiner see the taps directly, and the taps cross mid-rail at only about 2 mV/ps, so the gates' switching threshold sets the output duty as much as the line does. Their sizes were chosen by replaying the taps of locked line runs at tt, ss and ff into the combiner and buffer (doc/failures/combiner-threshold-drift.md).

| Device | Type | Fins | Reason |
|---|---|---|---|
| N1, N2 and their copies in every pulse and dummy gate | nmos_slvt | 4 | pull-down of the NOR, with the 7-fin pmos pair it gives a pulse width that moves by about 1% of duty over the corners |
| N3, N4 and their copies | pmos_slvt | 7 | series pull-up of the NOR |
| N33 to N36 | nmos_slvt 4, pmos_slvt 7 | | loads of TAP0P and TAP8N, copies of the pulse gate inputs |

The pulse is about 1% of duty shorter than the line's half-cycle at every corner, and the header of kielo_dcell (290 fins) makes up for it.

## Loop gain

The loop gains a = K_line I_cp / C_c of the phase error every reference cycle. K_line is g s T, where g is the relative gain of the cell current per volt of VC and s = -d ln T / d ln I is the line's own sensitivity (0.57 to 0.84). The pump current is mirrored from the DAC current and scaled by band, so T and the DAC code cancel, but g, s, the line's charge T I and C_c all fall at ss and rise at ff. With lvt pump legs and C_c at 150 fF, a was 0.21 to 0.23 at tt, 0.10 to 0.11 at ss and 0.33 to 0.40 at ff (doc/failures/loop-gain-corner-spread.md).

The pump legs (NC1 to NC5 of kielo_bias) are therefore nmos_rvt on the nmos_lvt diode NC0. In weak inversion their share of the DAC current is exp(-dVT / n kT/q), about 1.6 times larger at ss than at tt and 0.6 times at ff, which cancels the line. NC0 has 36 fins, so it runs near weak inversion and K_cp moves by only about 9 % over the DAC range at tt (4.63 at code 0, 5.07 at code 255). C_c is 120 fF. The DAC current at VC = VMID, the band plan and g are unchanged, and kielo_bias keeps its 45 devices.

You measure a with `python3 benches/loop_gain_sweep.py --corner X`. For each band it finds the DAC code that puts the line at 600 MHz and at 1 GHz, or the DAC end where the band does not reach, measures K_line from the line delay at VMID - 30 mV and + 30 mV while the line runs at that period (LINE_DECK of benches/kielo_bench.py), the UP and DN currents into VC (PUMP_DECK), and g from a DC operating point of kielo_bias with the cells' starve devices as loads. While only the bias and the pump change, `--predict build/gain/sweep_X/sweep.json` reruns only the DC points against a stored sweep and scales K_line by g. The table gives the DAC code and a from build/gain/after_{tt,ss,ff}. An asterisk marks a DAC end, where the line runs at its own delay.

| Band | Reference | tt | ss | ff |
|---|---|---|---|---|
| 0 | 600 MHz, 1 GHz | 0*, 0.279 | 0*, 0.188 | 0*, 0.291 |
| 1 | 600 MHz | 0*, 0.279 | 0*, 0.195 | 0*, 0.282 |
| 1 | 1 GHz | 40, 0.287 | 0*, 0.195 | 30, 0.288 |
| 2 | 600 MHz | 0*, 0.274 | 0*, 0.203 | 0*, 0.266 |
| 2 | 1 GHz | 147, 0.301 | 72, 0.213 | 113, 0.289 |
| 3 | 600 MHz | 0*, 0.273 | 0*, 0.215 | 0*, 0.256 |
| 3 | 1 GHz | 255*, 0.317 | 219, 0.237 | 209, 0.296 |
| 4 | 600 MHz | 71, 0.285 | 20, 0.228 | 16, 0.251 |
| 4 | 1 GHz | 255*, 0.317 | 255*, 0.256 | 255*, 0.295 |
| g (1/V) | | 0.611 | 0.508 to 0.512 | 0.649 to 0.652 |

Every point lies within 0.188 to 0.317, so the bandwidth ratio is 0.033 to 0.061, at least 1.6 times inside both of the specification's limits. The temperature crossings, predicted from band 3 runs with the old pump, give 0.215 at ss and -40 C (code 255) and 0.265 at ff and 125 C (code 0).

Note that g is still set by the reference current, which rises 1.6 times from -40 to 125 C. g is therefore 0.82 at ss and -40 C and 0.40 at ff and 125 C, outside its window at both crossings (doc/failures/bias-g-temperature.md). When the reference is made flat over temperature, g becomes flat too and the pump legs' temperature slope must be reduced with it.

The rvt legs carry 1.6 times the pump current at ss. At band 0 and code 128 ICP is 194 uA there and the ICP node sits at 0.15 V, so K_cp falls 9 % from code 0 to code 255. Band 0 is never chosen at ss, and at the codes that the search can choose at ss the pump carries at most about 106 uA.

The table above is from the pump before its mirrors were widened. The faster VC path and the first-edge parts of the line later raised a to 0.33 to 0.44 at tt and 1 GHz in the loop runs, and the pump's UP source ran out of headroom with VC 138 mV above VMID at ss (doc/failures/cp-headroom-wide-vc.md). Every mirror device and switch of kielo_cp now has 48 fins (46 for the DN feed), which raised I_cp by 13 %, and the legs NC1 to NC5 were cut to 0.7 of their size (394, 235, 221, 143 and 108 fins). The blocks bench then gives a of 0.25 to 0.29 at tt, 0.20 to 0.23 at ss and 0.23 to 0.28 at ff over the bands at their 600 MHz points, and the loop runs 0.22 to 0.34 at their locked points (README.md, Results).

## Bias speed

The pump moves VC within a few tens of picoseconds, and the edge that leaves tap 0 with that pulse must see the new cell current, or the loop gains a second pole and its decay no longer follows the model. In the first-cut bias the path VC, XVC, NG, SUM, VBN, VBP took 0.63 ns to bring VBP to 63% of its change, and the edge launched with a 30 mV VC step saw only 0.56 of the final delay change at tt and 1 GHz (build/step/tt_before). The path is made fast in two ways (doc/failures/bias-vc-path-lag.md):

| Device | Size | Reason |
|---|---|---|
| NR1, NT1, NT2 | pmos_lvt 32 fins | reference and tails at eight times the current, so that NG settles in about 0.1 ns and the NT1 kick on PREF is small |
| NF1, NF2 | pmos_slvt 128 fins | followers scaled with the tails |
| RREF, RG | 24.75 kohm, 67.5 kohm | divided by eight with the current, which keeps g |
| NG | nmos_lvt 400 fins | one DAC unit a fin, as in the legs |
| CFF | 40 fF from XVC to VBN | carries the VC step onto VBN at once, a little past VBN's final change to make up for VBP |

You measure the response with `python3 benches/bias_step.py --corner X --fref 1e9 --levels 0,30,0,-30,0`. It steps VC from VMID as an edge leaves tap 0, at the band and code that put the line at the reference period, and prints the share of the final delay change that this edge (edge 0) and the next seven see, and the time each bias node takes to reach 50, 63 and 90% of its change. The table gives the range over the four steps of both signs, from build/step4/{tt,ss,ff}.

| 1 GHz | tt (band 1, code 36) | ss (band 2, code 66) | ff (band 1, code 28) |
|---|---|---|---|
| Share seen by edge 0 | 1.00 to 1.05 | 1.02 to 1.07 | 0.99 to 1.03 |
| Share seen by edge 1 | 0.97 to 0.99 | 0.95 to 0.96 | 0.98 to 1.00 |
| VBN t63 (ps) | 21 | 35 | 12 |
| VBP t63 (ps) | 121 | 246 | 59 |

The first edge at ss sees up to 7% more than the final change and the next one up to 5% less, because CFF passes a fixed share of the XVC step while VBN's final change depends on the corner and the DAC current. For the same reason the share falls at high codes: with CFF at 30 fF it was 0.82 at tt, band 3, code 255 (build/step/tt_codes_after), a DAC end that the loop does not lock at.

The DC operating point does not move. `python3 benches/bias_sweep.py` gives g = 0.612, 0.513 and 0.651 per volt at code 128 for tt, ss and ff (build/bias/final_{tt,ss,ff}), the same to 0.001 as before the change, and VBN and VBP are unchanged to 0.1 mV. The block draws about 48 uA more at tt.

Three closed loops at tt, with every block on transistors (`python3 benches/kielo_bench.py loop --corner tt`), give:

| Figure | 1 GHz, -50 ps | 1 GHz, +50 ps | 600 MHz, +50 ps |
|---|---|---|---|
| Bandwidth ratio | 0.069 | 0.056 | 0.053 |
| Gain a, transistors against block runs | 0.354, 0.334 | 0.298, 0.285 | 0.282, 0.285 |
| Model against transistors on the step (%) | 18.2 | 6.9 | 2.9 |
| Static phase error (ps) | 4.3 | 1.1 | 0.7 |
| Lock, relock (reference cycles) | 6, 9 | 6, 9 | 7, 10 |
| Worst output duty error (%) | 3.55 | 1.03 | 0.92 |
| Supply power (mW) | 4.27 | 4.88 | 4.02 |
| One core (s) | 559 | 568 | 776 |
| Run folder | build/loop4/tt_1000_m50 | build/loop4/tt_1000_p50 | build/loop4/tt_600_p50 |

The duty error at 1 GHz and -50 ps is over the specification's 3%, as it was in the README's results (3.6%), and is not addressed by this change. With CFF at 30 fF the 1 GHz run read a model error of 20.1% (build/loop3/tt_1000_m50), just over the specification's limit of 20%. Note that the loop's own delays still show less than the step bench: in the 1 GHz run the edge launched with the first pump pulse saw about 0.6 to 0.7 of the change, taking K_line as 0.45 ps/mV. The pump acts 40 to 110 ps after the tap 0 fall, which explains only a few percent of that.

`python3 benches/loop_gain_sweep.py` gave a = 0.285 to 0.329 at tt (build/gain2/sweep_tt) and 0.223 to 0.256 at ss (build/gain2/sweep_ss), inside 0.15 to 0.40, so the pump legs are unchanged. These two sweeps ran with CFF at 30 fF and the VBP branch at 16 I_B, whose DC operating point is the same. At ff the sweep stopped at band 4, code 0, whose operating point does not converge and whose supply-ramp start gives too few edges, with the first-cut bias as well (build/gain3/sweep_ff, build/endcheck/ff_orig), so ff has no figure yet.
