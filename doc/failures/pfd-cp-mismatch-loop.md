# Loop with a mismatched PFD and pump runs VC out of its span

The loop bench can run its whole-deck transient with one of the seeded PFD and pump samples of the mismatch bench. With `--pump-sample N` every device of kielo_pfd and kielo_cp in the loop deck's cells.spice carries a threshold offset drawn from sample N, with a sigma of 25 mV over the root of its fin count. The runs that choose the wake codes and measure the block gain stay on the clean netlist, so a sampled run and a clean run start from the same band, code and VC. The figures then carry `pump_sample = N`, and the default run folder ends in `_sN` (two digits).

## What failed

Sample 2 puts the zero-charge phase of the PFD and pump at +27.39 ps in the mismatch bench at tt (VC held at VMID, band 2, code 128, UP 31.1 % below DN). In the loop at tt, 1 GHz and a -50 ps wake error (band 0, code 108) the same sample does not settle. The phase error after wake turns positive on the fifth comparison and keeps rising to +111.7 ps by the 27th, and the bench stops with "not settled: 11.00 ps of decay predicted after the last comparison, over 1.00 ps". The clean loop settles at +0.85 ps after 20 cycles.

The same deck run for 90 cycles instead of 30 still does not pass the settling check. The phase reaches +134.8 ps, VC sits 19 mV above VSS (VMID - 332 mV), and the fit puts the settled phase at +135.2 ps with 3.07 ps of decay left. The line then runs so long against the reference that one of the four output cycles is lost, and CKOUT gives three rises a reference period.

The control logic cannot assert LOCK while the phase stays outside the lock window of about 20 ps, and its integral path runs only in lock. The DAC therefore stays at code 108 and cannot bring VC back into its span.

## Cause

As far as these runs show, the sampled pump's DN current exceeds its UP current by about a quarter at VMID and VMID - 100 mV and by more below, and the loop can only answer with a longer line, which needs a lower VC. The table gives the pump currents of the clean pump and of sample 2 at the loop's bias current (74.05 uA from kielo_bias at band 0, code 108), with VC held at each offset from VMID.

| VC from VMID (mV) | 0 | -100 | -200 | -300 |
|---|---|---|---|---|
| Clean UP / DN (uA) | 76.62 / 76.67 | 74.66 / 74.71 | 71.02 / 71.14 | 55.52 / 45.49 |
| Sample 2 UP / DN (uA) | 63.71 / 80.80 | 62.33 / 78.68 | 57.79 / 74.79 | 18.44 / 47.38 |
| Sample 2 UP - DN (% of the mean) | -23.7 | -23.2 | -25.6 | -87.9 |
| Sample 2 replica node - VC (mV) | -36.4 | -36.6 | -39.1 | -31.0 |
| Clean replica node - VC (mV) | -1.2 | -1.3 | -1.7 | +18.7 |

The sampled replica amplifier holds its replica node 36 to 39 mV below VC, where the clean one holds it within 2 mV, so the UP source is set about a fifth short of the DN sink. Which devices of the sample carry that offset was not taken apart.

The loop needs VC at VMID - 104 mV to take up the -50 ps wake error (clean run). With sample 2 the pump still delivers net DN charge there at a positive phase, so VC passes VMID - 150 mV, the end of the span the pump is designed for, about ten cycles after wake. Further down the sampled UP current falls away (18 uA at VMID - 300 mV), and the clean pump loses its balance there too. This fits the replica amplifier's nmos inputs running out of headroom at low VC, but the amplifier's nodes were not probed. Each ps of extra phase needs about 2 mV less VC (K_line is 0.515 ps/mV), so the balance is only found near the VSS rail, with the UP pulse 188 ps wide against the 63 ps reset pulse on DN.

The mismatch bench reads +27 ps because it holds VC at VMID and does not follow VC down the span, where the sample's UP current falls away. Note that a sample's static phase in that bench is therefore no bound on its phase in the loop once the loop needs VC far from VMID.

## Figures

Every run is at tt (0.70 V, 25 C), 1 GHz and a -50 ps wake error, on band 0 and code 108, with a block-measured a of 0.302. Only the clean run passed the settling check. The sample 2 figures come from the analysis of the written waves with the settled check lifted, so their settled phase is an extrapolation and their lock count is that of a run that never locked.

| Figure | Clean | Sample 2, 30 cycles (bench) | Sample 2, 90 cycles |
|---|---|---|---|
| Settling check | passed after 20 cycles | failed, 11.00 ps of decay left | failed, 3.07 ps of decay left |
| Last measured phase (ps) | +0.7 | +111.7 | +134.8 |
| Settled phase, fit (ps) | +0.85 | +122.02 | +135.17 |
| Lock / relock cycles | 7 / 10 | not locked | not locked (65 / 68 to the fit) |
| a from the transistors | 0.322 | 0.118 | 0.063 |
| VC at the end, from VMID (mV) | -104.2 | -297.0 | -331.6 |
| DAC steps | 0 | 0 | 0 |
| Duty of cycles 0 to 3 (%) | 48.38, 48.91, 48.71, 49.20 | 49.13, 49.34, 48.27, 84.85 | three cycles a period |
| Worst cycle | cycle 0, 48.38 %, 248.2 ps | cycle 3, 84.85 %, 164.6 ps | a 432 ps interval, 288 ps high |
| duty_error_pct | 1.62 | 34.85 | not defined |
| Power locked (mW) | 8.08 | 7.72 | 7.62 |
| Standby power (% of locked) | 31.0 | 32.4 | 32.8 |

The cycles are those of the last reference period, counted from the first CKOUT rise after the last TAP0N fall that four whole cycles follow. In the 30-cycle run the first three cycles are 276 to 280 ps long, so the fourth is cut to 164.6 ps with only 25 ps low. In the 90-cycle run that short low pulse has gone. The three rises of each period come 285 and 282 ps apart, and the next period's first rise follows 432 ps after the third.

## A sample that settles

Sample 18 puts the zero-charge phase at -20.84 ps in the mismatch bench at tt. In the loop at tt, 1 GHz and a -50 ps wake error it settles, with 0.07 ps of decay left after 18 cycles, at -18.46 ps (lock in 5 cycles, relock in 8). The fourth output cycle of each reference period then has a duty of 45.64 % (cycles 0 to 3 read 48.34, 48.85, 48.86 and 45.64 %), so the duty error is 4.36 % against the 3 % of the specification. Power is 8.15 mW. The run is `python3 benches/kielo_bench.py loop --corner tt --fref 1e9 --wake-error -50 --pump-sample 18`, on commit ce93ade of branch `loopsample`, whose netlists are those of the sample 2 runs.

## On the calibrated pump

The same two samples were run again with the pump that trims its UP source on its own output branch and the PFD's flattened output stage, on commit b896bca, with the same commands. Sample 2 now settles at +0.27 ps and sample 18 at -2.63 ps, both locking in 7 cycles and relocking in 10. The fourth output cycle reads 49.11 % and 48.60 % duty, the worst duty error 1.62 % and 1.64 %, and the power 8.05 and 8.06 mW. The clean loop on the same netlists was not run at this condition.

## Runs

The two loop bench runs ran on commit 75f10dc of branch `loopsample`, and the mismatch bench and the scratch runs on commit cb4bf60, which adds only tests to it. You can repeat them with:

```
python3 benches/kielo_bench.py loop --corner tt --fref 1e9 --wake-error -50 --pump-sample 2 --dir build/loop_s02_before
python3 benches/kielo_bench.py loop --corner tt --fref 1e9 --wake-error -50 --dir build/loop_clean_before
python3 benches/pfd_cp_mismatch.py --corner tt --samples 3 --dir build/pfd_cp_mismatch_tt3
```

The first exits 1 on its settling check, so it prints no figures. The second took 686 s of CPU. The 90-cycle run is a copy of the first run's loop deck folder (build/loop_s02_before/loop_s02) with the `.tran` stop raised from 56 to 116 ns and the settling checks from 8 to 38, run with `ngspice -b loop_s02.sp` in that copy. The pump currents come from the current deck of the PFD and pump bench (`currents_deck` in benches/pfd_cp.py) with VC held at each offset, on clean cells and on cells offset by sample 2, with ICP from its bias deck at band 0 and code 108. Neither scratch run is part of a bench.

No run at ss or ff, at another wake error or with another sample was made, and the pump was not changed.
