# Combiner and tap buffers

kielo_combiner turns the eight-phase line into the output clock. CKI rises at the falls of TAP0N, TAP2N, TAP4N and TAP6N and falls at the rises of TAP1P, TAP3P, TAP5P and TAP7P, so every edge lies on the path that one line edge takes through the cells. Pulse j is a NOR of TAP2jN and TAP(2j+1)P. Two NOR gates merge the pulses in pairs and a NAND joins the pairs, and every series pair in that tree is split into two half stacks of opposite order, so each pulse meets the same stack on both of its edges.

Every tap, P and N, passes a buffer of the same size before it reaches a gate. The line's edges cross mid-rail at only about 2 mV/ps, and a gate on the raw tap would move its pulse edge by about 1 ps for each millivolt of threshold. Only the buffer's first stage sees that slow edge. Its output stage drives the pulse gates with edges of 33 to 90 mV/ps, where the 12 mV threshold spread of a 4-fin pulse gate moves the edge by 0.15 to 0.4 ps. The PFD takes the buffered TAP0N and TAP8N (BUF0N and BUF8N), so the loop closes on the same path as the output edges.

Every buffer output carries the same load: one pulse gate input and one copy of the PFD's 4-fin input inverter. BUF0N and BUF8N drive the PFD's own inverters. The buffers of the taps that the combiner does not use drive spare pulse gates (odd tap N to next even tap P), and BUF8N drives a whole copy of pulse gate 0 with a copy of the merge gate input on its output, because the loop locks BUF8N to BUF0N. The spare rails draw the same charge from the line as the used ones (within 0.03% at every corner).

## Ports

| Port | Direction | Function |
|---|---|---|
| TAP0P to TAP8P | in | line taps, P rail |
| TAP0N to TAP8N | in | line taps, N rail |
| CKI | out | combined clock into kielo_obuf |
| BUF0N | out | buffered TAP0N, the PFD's REF input |
| BUF8N | out | buffered TAP8N, the PFD's FB input |
| VDD, VSS | supply | |

## Sizing

| Devices | Size | Reason |
|---|---|---|
| First stage (NBkS1 to NBkS4) | nmos_slvt 28 + 28, pmos_slvt 44 + 44, series pairs | The pulse widths follow its switching point at about 1 ps a millivolt. slvt series pairs move that point by 12 mV over tt, ss and ff, against 15 mV for rvt, and draw about a quarter of the power of single slvt devices. The 144 fins of gate equal the rvt 72 + 72 that the line is sized against. The pmos share sets the point 2 mV above mid-rail at tt. |
| Second stage (NBkS5, NBkS6) | nmos_rvt 3, pmos_rvt 3 | Edges of 33 to 90 mV/ps into the pulse gates. A 12-fin stage rang under the tuning decks' 5 ps steps. At 3 fins the duty stays within 47 to 53% from ss, -40 C to ff, 125 C. |
| PFD inverter copies (NPIkS) | rvt 4 / 4 and 0.6 fF | Same as the PFD's input inverter on BUF0N and BUF8N |
| Pulse and spare gates (N1 to N36) | nmos_slvt 4, pmos_slvt 4 + 4 in series | 12.5 mV of threshold spread a device. The weak pull-up's slow rise shortens the pulses most at ss and takes up the first stage's drift over the corners. |
| Tap 8 merge copy (N37, N38) | rvt 4 / 8 | Same gate load on DUMMYT8 as on PULSE0 |
| Merge and join gates (N41 to N58) | rvt 4 and 4 + 4, 6 and 4 + 4 | Half stacks of opposite order, so every pulse meets the same stack. At half this size their threshold spread set most of the duty spread under mismatch. |
| Node capacitors (CS_) | 1 fF, 1.8 fF on spare gate outputs | Hold each gate output and stack node to an edge that the tuning decks' 5 ps steps can follow |

The combiner has 198 devices, against 54 without the buffers. At about 32 us of one core per device and time point in CI, you pay for each of them in the loop deck.

## Running the benches

The combiner bench drives all 18 taps with ideal eight-phase edges of 350 ps (2 mV/ps) from a line tap's load (100 ohm and 300 fF, scaled by the corner), loads BUF0N and BUF8N with the PFD's input inverters and drives the spine through kielo_obuf. It runs tt, ss and ff at 1 GHz and 600 MHz and tt with doubled wire load:

```
python3 benches/combiner_run.py
```

It prints the high time and duty of the four output cycles at the spine and at CKI, the delay and mid-rail slope of the buffers on taps 0N, 1P, 4N and 8N, the largest move of tap 4 against an unloaded copy of its source, the power of the combiner and of the output buffer, and the charge that each tap rail draws over its rising edge.

The mismatch bench runs the buffers, the combiner and the output buffer into 50 fF alone, at ss, -40 C and 125 C, with the taps of a line locked at 600 MHz. Every device of the combiner gets its own threshold offset (`delvtrand`), drawn as 25 mV over the square root of nfin by `numpy.random.default_rng` from each of 30 fixed seeds:

```
python3 benches/tapbuf_mismatch.py
```

It prints the rms delay error of each buffer on the combiner's path against the clean part, the buffers' share of the tap 4 skew, b4 - (b0 + b8)/2, and the sigma of each output cycle's duty. A cycle's duty is its CKI high time over a quarter period, less an eighth of b8 - b0, which is how far the loop closes each cell up once it has put BUF8N one period after BUF0N.

To see which devices set the spread, `--only` takes a pattern of device names (for example `--only "NB.*"` for the buffers) and puts the offsets on those devices alone, with each sample's draws unchanged.

## Results

Combiner bench, `python3 benches/combiner_run.py` on commit 2bba195:

| Corner | Spine duty, 1 GHz (%) | Spine duty, 600 MHz (%) | Buffer delay 0N / 1P (ps) | Slope at the pulse gate 0N / 1P (mV/ps) | Move of tap 4 (mV) | Power, 1 GHz, combiner / output buffer (uW) |
|---|---|---|---|---|---|---|
| tt | 49.14 | 49.54 | 16.1 / 18.9 | 64 / 52 | 2.8 | 378 / 123 |
| ss | 49.96 | 50.15 | 16.8 / 27.4 | 42 / 33 | 2.5 | 346 / 126 |
| ff | 48.39 | 49.05 | 14.7 / 13.3 | 88 / 72 | 3.2 | 494 / 117 |

The four cycles agree within 0.07 ps at every corner. Doubled wire load at tt shortens the high times by 0.2 to 0.3 ps and delays the output by 4.6 ps. The spread of the tap rail charge over taps 1 to 8 is at most 0.03%. The first cut of the buffers moved tap 4 by 3.7 mV at tt (the same bench with the netlist of commit 1f21c83). The combiner power includes the PFD's two input inverters. Together with the output buffer it is 0.50 mW at tt and 1 GHz. The bench took 51 s of CPU.

Crossings, `python3 benches/crossings.py --blocks combiner` on commit 2bba195, spine duty at 1 GHz against the criterion of 47 to 53%:

| tt | ss | ff | ss, -40 C | ff, 125 C, 0.665 V | ff, passives 1.2 | ss, passives 0.8 |
|---|---|---|---|---|---|---|
| 49.14 | 49.96 | 48.39 | 47.26 | 52.23 | 48.05 | 51.38 |

Mismatch bench, `python3 benches/tapbuf_mismatch.py` on commit 2bba195, 30 samples, 150 s of CPU:

| Figure | ss, -40 C | ss, 125 C |
|---|---|---|
| Buffer delay error, rms over the nine buffers (ps) | 0.83 to 1.32 | 1.01 to 1.50 |
| Buffers' tap 4 skew, rms (ps) | 1.38 | 1.57 |
| Duty of the clean part, 600 MHz (%) | 48.53 | 50.40 |
| Duty sigma, cycles 0 to 3 (points) | 0.42, 0.61, 0.50, 0.39 | 0.49, 0.69, 0.56, 0.44 |
| Worst sample off 50% (points) | -2.65 | +2.01 |

The duty sigma stays under 1 point in every cycle. With offsets on the buffers alone it reads 0.33 to 0.50 points, and on the pulse gates alone 0.13 to 0.19 points (`--only "NB.*"` and `--only "N([1-9]|1[0-6])"`). The tap 4 share is above the 1.2 ps that the skew target leaves the buffers (doc/failures/tapbuf-skew-share.md).

Blocks bench, `python3 benches/kielo_bench.py blocks` on commit 2bba195. Every tuning run at tt and ss runs at its 5 ps ceiling:

| Corner | Tuning deck options | Result | CPU (s) |
|---|---|---|---|
| tt | as committed, chgtol=1e-16 | passes | 115 |
| tt | chgtol removed | passes | 74 |
| ss | as committed | passes | 106 |
| ff | as committed | stops at the steady check of band 0 at code 0 | |

The unbuffered combiner took 59 s at tt and the first cut of the buffers 148 s. The charge tolerance is no longer needed and costs about 55% more CPU at tt, because it doubles the time points of the band end runs (doc/failures/combiner-tuning-timestep.md). At ff, band 0 at code 0 runs about 75 ps longer than its planned period of 923 ps, and its delay alternates from edge to edge (997.1, 1003.5, 998.3, 1001.2, 1000.1 ps), so its last two edges differ by 1.03 ps against the 1.0 ps allowed. The first cut of the buffers stopped at the same check by 1.58 ps.

Loop runs at 1 GHz and +50 ps of wake error, `python3 benches/kielo_bench.py loop --fref 1e9` on commit 2bba195:

| Corner | Duty, cycles 0 to 3 (%) | Static phase (ps) | Power (mW) | CPU (s) |
|---|---|---|---|---|
| tt | 50.81, 50.90, 50.74, 51.73 | 1.72 | 5.22 | 132 |
| ss | 50.22, 50.56, 50.24, 52.31 | 6.77 | 4.75 | 133 |

The loop deck has 924 devices. The cycles run long at tt because the line's header still makes up the pulses of the earlier combiner, which ran about 1% short, and cycle 3 also carries the static phase. The same tt run with the loop deck's charge tolerance removed took 64 s on commit 16c03ce. The ss run misses the model agreement row (21.5% against 20%). It locks at VMID + 131.4 mV, where the pump deck's operating point reads 198 uA of DN current, against 91 uA at VMID + 130 and + 135 mV, so a from the block runs reads 0.369.

On the whole line's mismatch bench (`signoff sim signoff/kielo.toml mismatch --corner ss -j 2`, commit 2bba195) the duty spreads by 1.32 to 1.77 points a cycle at -40 C and 1.01 to 1.27 points at 125 C, where the line's own part is 1.2 to 1.5 points cold (doc/failures/combiner-duty-mismatch.md). The middle-tap skew reads 8.99 ps cold and 4.38 ps hot.

## Special cases

The first stage's switching point follows temperature more than process, so the duty is lowest at ss, -40 C and highest at ff, 125 C (doc/failures/tapbuf-crossing-duty.md). The crossings at 0.735 V were not run.
