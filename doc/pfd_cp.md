# Phase detector and charge pump

The phase detector (kielo_pfd) compares the fall of TAP8N with the next fall of TAP0N. Each tap passes an inverter of one 4-fin nmos_rvt and one 4-fin pmos_rvt device inside kielo_pfd, and kielo_line must carry the same inverter as a dummy on TAP0P and TAP8P. The inverted edges drive a tri-state NAND core whose reset passes an explicit delay element of two inverters (1 fin, then 2 fins), which adds 7 ps at ff and 16 ps at ss to the core's own reset loop. The release of EN is slowed inside kielo_pfd, so the retiming flop clocked by TAP0P enables the core only after the inverted first tap 0 edge has reached it, and the first tap 8 edge is paired with the second tap 0 edge.

The pump (kielo_cp) steers its UP source and DN sink between VC and a dummy node. Each side delivers a complementary pair to the pump's steering switches. UPB and DNB pass two inverters, and UP and DN a transmission gate and one inverter. The final inverters of the UP side pull down harder than they pull up, and those of the DN side pull up harder than they pull down. UP and UPB therefore cross low, where both pmos switches conduct, and DN and DNB cross high, where both nmos switches conduct, so neither source is cut off while it changes over. The first stage of UPB (up_q) has one pmos fin fewer than nmos fins, and that of DNB one nmos fin fewer, which holds the fall of UPB and the rise of DNB back by the amount that centres the net charge at zero phase error. UP and DN load the sign flops equally.

## Replica bias

The DN sink is a mirror of ICP, as before. The UP source is no longer a mirror of ICP. Its gate (vbp) is driven by an amplifier that holds a quarter-size replica of the output branch at the VC of the moment, so the UP current equals the DN current at whatever VC the loop needs.

| Part | Devices | Function |
|---|---|---|
| Reference | N1, N2 (ICP diode), N5, N6 (feed), N7, N8 (DN diode) | DN bias from the bias block's ICP |
| Output branch | N3, N4 (UP source, 64 fins), N9, N10 (DN sink, 48 fins), N11 to N14 (48-fin switches) | steers each source to VC or the dummy node |
| Replica | NR1, NR2 (16 fins), NR3 (switch held on), NR4 (switch held on), NR5, NR6 (12 fins) | the output branch at a quarter of its current, both sources into the replica node |
| Amplifier | NA1, NA2 (8-fin nmos pair), NA3, NA4 (mirror), NA5 (tail on dn_bias) | drives vbp until the replica node sits at VC |
| Compensation | Cm 40 fF and Rm 4 kohm from vbp to the replica node, Cvbp 10 fF to VDD | Miller pole splitting with a nulling resistor |
| Bleed | NA7 (1-fin nmos_rvt on dn_bias) | pulls vbp down if both amplifier inputs are off |
| Dummy follower | N15 to N19, N31 to N34 (series pairs) | holds the dummy node at VC |
| Preset | N24 to N30, RPG, RPGN | T switch from VC to VMID with ramped gates |

The replica node carries the replica's UP current in and its DN current out, so it settles where the two are equal. The amplifier compares it with VC and moves vbp, which sets both the replica's and the output branch's UP source, until the replica node equals VC. The output branch then sees the same drain voltages as the replica and delivers the same ratio of currents. The amplifier's inputs are nmos in weak inversion (about 0.4 uA a fin, with a tail of about an eighth of the DN current), so its tail keeps some headroom down to VC = 0.18 V at ss and -40 C. Its output sits at the UP source's gate (0.33 to 0.58 V), which leaves NA2 about 0.1 V of drain headroom at ss and VMID + 150 mV.

The amplifier takes its tail from dn_bias, so it runs whenever the pump is enabled. CP_EN stays high through standby, and the sources are then steered into the dummy node with VC at VMID through the preset, so the amplifier has settled when the loop wakes. EN low lifts ICP and vbp to VDD and pulls dn_bias to VSS.

The replica loop (vbp to the replica node through the UP source's gain, back to vbp through the amplifier) has two high-impedance nodes. With 50 fF on vbp alone its phase margin was 6 to 11 degrees (doc/failures/cp-replica-loop-stability.md). With the Miller capacitor it is 67 to 106 degrees and the unity-gain frequency 89 MHz to 1.4 GHz, for ICP of 20 to 140 uA and VC at VMID and VMID +- 150 mV at tt, ss, ff, ss at -40 C and ff at 125 C. This holds with VC held by a source, with VC free on C_c (preset open) and with VC held by the preset switch (preset closed), because VC only reaches the loop through the gate of NA2.

If VC ever fell to VSS, both amplifier inputs would be off and, without NA7, vbp would float up and leave the UP source off (doc/failures/cp-replica-lockup.md). NA7 bleeds 0.01 to 0.1 uA, so vbp falls and the UP source turns on. It moves the amplifier's balance by about 1 mV in normal operation.

The dummy follower is a 5-transistor buffer with every device a series pair. A source switched from the dummy node to VC shares its drain charge with VC by the follower's offset, which is now 3.7 to 5.5 mV at VMID - 100 mV and 1.7 to 2.9 mV at VMID at tt, ss and ff (9.0 and 5.1 mV at tt with single devices).

| Cell | Devices | Change in this version |
|---|---|---|
| kielo_pfd | 66 (unchanged) | final inverters and the first UPB and DNB stage resized |
| kielo_cp | 47 (was 30) | replica 6, amplifier 7, follower as series pairs 4 |

The loop deck has 1030 devices (1013 before).

## Matching over the VC span

`python3 benches/pump_span.py --corner C --band B --code K` holds VC at VMID - 150 mV to VMID + 150 mV in 50 mV steps with kielo_bias following it, and reads UP and DN as the block and loop benches do. On the netlists of commit 1235bc1 the worst UP - DN over the span is:

| Condition | Band 2, code 128 (%) | Band 0, code 255 (%) |
|---|---|---|
| tt | 0.11 | 0.22 |
| ss | 0.36 | 1.55 |
| ff | 0.09 | 0.11 |
| ss, -40 C, 0.665 V | 0.08 | 0.12 |
| ff, 125 C, 0.735 V | 0.20 | 0.50 |

Band 0 at code 255 draws the largest pump current (about 100 uA), and its worst case (ss, VMID + 150 mV, 103.1 against 104.7 uA) is where the UP source runs short of headroom. Before the replica, UP and DN parted by up to 14 % at the ends of the span.

## Net charge at zero error

The sign-off bench `pfd_cp` (`benches/pfd_cp.py`) runs one PFD and pump at zero phase error with VC held at VMID plus the offset that SIGNOFF_VC_OFFSET_MV gives. You run it at one corner with:

```
signoff sim signoff/kielo.toml pfd_cp --corner tt
```

or outside signoff with `python3 benches/pfd_cp.py --corner tt --vc-offset -100` (run folder build/pfd_cp/CORNER_OFFSET). The reference is 1 GHz unless SIGNOFF_FREF or `--fref` gives another.

The pump current comes from kielo_bias at the fixed middle setting of band 2 and code 128, with the bias's VC input at the same offset. The bench runs these decks:

1. kielo_bias into an idle pump from a supply ramp, 10 ns. ICP is the average from 8 to 10 ns, which must agree with the average from 6 to 8 ns within 0.5 %.
2. The operating point of three pumps on an ideal sink of that current, VC held at the offset: UP into VC with DN into the dummy node, both into VC, both into the dummy node. DN is UP less the net current with both on (doc/failures/bench-pump-switch-leakage.md).
3. One PFD with its loads held reset, settled from a supply ramp in 0.5 ns.
4. Three copies of PFD and pump, each with every node held at the states of decks 2 and 3 for the operating point (doc/failures/bench-pfd-cp-start.md): one at zero error and one at +4 ps, each with VC held through 200 ohm from the offset, and one at zero error with VC on C_c alone (10 Mohm to the offset).

Every tap input is a 30 ps linear fall and rise behind 1 kohm, and UP and DN carry the input load of the sign flops and the window inverter. The charge of a held copy is the integral of the current into VC over one whole reference period around the pulses of the third cycle.

The run is valid only if all of these hold, and the bench exits non-zero otherwise:

- the charge of each held copy moves by at most 0.1 ps of I_cp from the second cycle to the third;
- the amplifier's output moves by at most 1 mV from the PFD's release to the end;
- the charge from 0 to +4 ps rises by I_cp times 4 ps within 20 %;
- every pump switch gate reaches 95 % of the supply;
- the bias windows agree, every deck completes, and no measure fails.

It prints `net_charge_ps`, the magnitude of the charge at zero error over the mean of UP and DN, which the row `pfd_cp_net_charge` holds to at most 1.5 ps at tt, ss and ff and at offsets of -100, 0 and +100 mV. It also prints the signed value, the currents and their mismatch, the amplifier's and the follower's offsets, and `vc_kick_mv`, the largest excursion of the free copy's VC around the pulses outside the band between its values before and after them.

Figures from `signoff sim signoff/kielo.toml pfd_cp --corner C` on commit 1235bc1 (the same as `python3 benches/pfd_cp.py` on commit 13f9b30, whose netlists are unchanged):

| Corner | VC - VMID (mV) | ICP (uA) | UP (uA) | DN (uA) | UP - DN (%) | Net charge (ps of I_cp) | Slope over I_cp | Dummy offset (mV) | VC kick (mV) | One core (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -100 | 41.2 | 43.09 | 43.11 | -0.06 | +0.25 | 0.94 | +3.9 | 2.7 | 10 |
| tt | 0 | 44.1 | 47.15 | 47.17 | -0.06 | +0.53 | 1.03 | +1.8 | 0.9 | 11 |
| tt | +100 | 46.9 | 51.05 | 51.09 | -0.08 | +0.45 | 1.02 | -0.8 | 3.6 | 8 |
| ss | -100 | 39.5 | 41.11 | 41.14 | -0.08 | +0.17 | 0.94 | +5.5 | 1.7 | 8 |
| ss | 0 | 42.5 | 45.33 | 45.36 | -0.07 | -0.00 | 1.02 | +2.9 | 1.1 | 8 |
| ss | +100 | 45.4 | 49.16 | 49.23 | -0.13 | -0.74 | 0.99 | -1.3 | 3.4 | 8 |
| ff | -100 | 44.9 | 48.23 | 48.26 | -0.07 | +0.67 | 0.92 | +3.7 | 4.2 | 8 |
| ff | 0 | 47.8 | 52.64 | 52.68 | -0.07 | +1.39 | 1.01 | +1.7 | 1.0 | 7 |
| ff | +100 | 50.7 | 56.95 | 57.00 | -0.08 | +1.09 | 1.04 | -0.6 | 4.2 | 8 |

The first version of the replica pump, with the PFD as it was, gave 1.9 to 4.6 ps. The path to these figures is in doc/failures/pfd-cp-net-charge.md. The margin at ff and VMID is 0.11 ps.

The VC kick is under 0.5 mV nowhere. Near VMID it is about 1 mV. At VMID +- 100 mV one pair of switches crosses where both of its devices are nearly off (the nmos pair at high VC, the pmos pair at low VC), its source node dips by up to 140 mV, and VC refills it for the length of the pulse. In the loop the line does not follow the kick, see below.

## Charge against phase error

`python3 benches/pfd_cp_sweep.py --corner C` runs the same PFD and pump, with the same start and the same pump current, at eleven phase errors from -20 to +20 ps with VC held at VMID, for each reference period, and a wake copy whose EN comes from kielo_rtflop clocked by a TAP0P edge. Add `--reference 1GHz` for one reference period. The run folder is build/pfd_cp_sweep/CORNER. The script exits non-zero when the charge moves by over 0.1 ps of I_cp from one cycle to the next, when the fitted slope is not within 20 % of I_cp, when the charge is not monotonic, when the slope within 4 ps of zero differs from the whole fit by more than 20 %, when a pump switch gate misses 95 % of the supply, or when the first tap 0 edge after wake starts an UP pulse. `python3 benches/crossings.py --blocks pfdcp` runs it at the corners and crossings.

The phase error is the fall of TAP8N minus the fall of TAP0N, so a positive error (the line too slow) gives positive charge. The static error is the charge at zero error over the mean of the UP and DN currents. The loop settles at minus this value.

Figures from the crossings run of the pump and PFD (`python3 benches/crossings.py --blocks cp,pfdcp --jobs 1`, which runs this script) on the netlists of commit 1133f76, at the three corners. I_cp is the mean of UP and DN at VMID from the bias at band 2, code 128, the same at both reference periods. A corner takes 122 to 143 s of one core. The other conditions are in doc/crossings_pump_tables.md.

| Corner | Reference | I_cp (uA) | UP - DN (%) | Charge at zero (fC) | Static error (ps) | Slope / I_cp | Slope within 4 ps / I_cp | Shortest UP, DN pulse (ps) | Reset (ps) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 600 MHz | 44.1 | -0.06 | +0.022 | +0.47 | 1.021 | 1.042 | 52.5, 60.4 | 51.4 |
| tt | 1 GHz | 44.1 | -0.06 | +0.021 | +0.45 | 1.016 | 1.039 | 52.5, 60.4 | 51.4 |
| ss | 600 MHz | 42.5 | -0.07 | -0.000 | -0.00 | 1.014 | 1.026 | 77.3, 89.5 | 75.0 |
| ss | 1 GHz | 42.5 | -0.07 | -0.000 | -0.01 | 1.005 | 1.018 | 77.3, 89.5 | 75.0 |
| ff | 600 MHz | 47.8 | -0.07 | +0.075 | +1.43 | 1.019 | 1.060 | 36.3, 42.7 | 36.5 |
| ff | 1 GHz | 47.8 | -0.07 | +0.076 | +1.45 | 1.018 | 1.058 | 36.3, 42.7 | 36.5 |

Charge per cycle (fC) against phase error:

| Error (ps) | tt 600 MHz | tt 1 GHz | ss 600 MHz | ss 1 GHz | ff 600 MHz | ff 1 GHz |
|---|---|---|---|---|---|---|
| -20 | -0.936 | -0.932 | -0.915 | -0.908 | -1.022 | -1.021 |
| -12 | -0.555 | -0.552 | -0.551 | -0.547 | -0.582 | -0.581 |
| -6 | -0.261 | -0.260 | -0.277 | -0.275 | -0.268 | -0.267 |
| -4 | -0.170 | -0.170 | -0.186 | -0.184 | -0.159 | -0.156 |
| -2 | -0.084 | -0.084 | -0.094 | -0.093 | -0.055 | -0.056 |
| 0 | +0.022 | +0.021 | -0.000 | -0.000 | +0.075 | +0.076 |
| 2 | +0.121 | +0.121 | +0.093 | +0.092 | +0.171 | +0.172 |
| 4 | +0.218 | +0.218 | +0.186 | +0.184 | +0.286 | +0.287 |
| 6 | +0.317 | +0.315 | +0.280 | +0.277 | +0.381 | +0.382 |
| 12 | +0.605 | +0.601 | +0.556 | +0.551 | +0.692 | +0.695 |
| 20 | +0.985 | +0.979 | +0.919 | +0.910 | +1.126 | +1.123 |

The pulse widths are timed at mid-rail, where the uneven final inverters make DN look longer than UP. The shortest pulse at every error reaches both rails at every switch gate.

## The loop

You run the loop bench at one corner, reference and wake sign with `python3 benches/kielo_bench.py loop --corner C --fref F --wake-error E`. The table gives every run at tt, ss and ff on the netlists of commit 13f9b30, whose circuit is that of this revision (the runs from ss, 600 MHz, -50 ps on used the pump current windows of commit 1133f76). The runs were made two at a time on a machine shared with other work, so their CPU times are longer than a quiet run's.

| Run | Settled phase (ps) | Lock | Relock | Bandwidth / f_ref | Model (%) | Duty (%) | Power (mW) | a, blocks | a, decay | VC - VMID (mV) | Line against tuning (ps) | VC kick (mV) | One core (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, 600 MHz, +50 ps | -1.88 | 9 | 12 | 0.045 | 9.60 | 1.09 | 7.92 | 0.238 | 0.248 | +65.4 | -0.24 | 2.6 | 746 |
| tt, 600 MHz, -50 ps | -1.20 | 8 | 11 | 0.046 | 5.35 | 1.09 | 7.91 | 0.253 | 0.251 | -54.8 | -0.10 | 1.5 | 710 |
| tt, 1 GHz, +50 ps | +0.04 | 7 | 10 | 0.061 | 11.96 | 1.21 | 9.42 | 0.263 | 0.320 | +114.4 | -0.18 | 4.8 | 427 |
| tt, 1 GHz, -50 ps | +0.76 | 6 | 9 | 0.068 | 9.22 | 1.62 | 8.07 | 0.309 | 0.346 | -97.0 | -0.17 | 3.2 | 382 |
| ss, 600 MHz, +50 ps | -0.10 | 8 | 11 | 0.057 | 13.96 | 1.87 | 6.15 | 0.254 | 0.302 | +60.4 | -0.64 | 2.4 | 584 |
| ss, 600 MHz, -50 ps | -0.12 | 7 | 10 | 0.058 | 8.55 | 1.87 | 6.14 | 0.270 | 0.307 | -60.9 | -0.42 | 1.1 | 724 |
| ss, 1 GHz, +50 ps | +1.63 | 6 | 9 | 0.087 | 19.97 | 1.11 | 7.13 | 0.267 | 0.421 | +99.9 | -0.59 | 3.8 | 498 |
| ss, 1 GHz, -50 ps | +1.65 | 6 | 9 | 0.084 | 14.37 | 1.10 | 7.11 | 0.297 | 0.409 | -116.1 | -0.67 | 3.0 | 456 |
| ff, 600 MHz, +50 ps | -4.85 | 10 | 13 | 0.038 | 7.23 | 2.20 | 9.93 | 0.222 | 0.211 | +62.2 | -0.37 | 3.0 | 1271 |
| ff, 600 MHz, -50 ps | -4.00 | 9 | 12 | 0.039 | 4.56 | 2.19 | 9.93 | 0.235 | 0.216 | -55.9 | -0.17 | 1.9 | 1436 |
| ff, 1 GHz, +50 ps | -1.45 | 8 | 11 | 0.049 | 8.58 | 2.02 | 12.18 | 0.251 | 0.265 | +113.1 | -0.31 | 5.5 | 627 |
| ff, 1 GHz, -50 ps | -0.07 | 7 | 10 | 0.060 | 7.32 | 2.33 | 10.63 | 0.306 | 0.312 | -103.0 | -0.20 | 4.2 | 926 |

The locked line runs within 0.10 to 0.67 ps of the tuning runs at the same VC in every run, although VC moves by 1.1 to 5.5 mV around each pulse, so the kick does not reach the line as it did on the first-cut line (doc/failures/cp-vc-kick.md). The two wake signs settle 0.68 and 0.72 ps apart at tt, 0.02 ps apart at ss, 0.85 ps apart at ff and 600 MHz and 1.38 ps apart at ff and 1 GHz, against 4.1 to 10.7 ps before the replica bias. The worst settled phase is -4.85 ps (ff, 600 MHz), where the pump runs at 28 uA in band 4 and the PFD and pump give +3.6 ps of I_cp of net charge (`benches/pfd_cp.py` at band 4, code 40 and VMID + 59 mV), because the charge left at zero error stays at 0.06 to 0.09 fC at ff whatever the pump current. At ff and 1 GHz the PFD and pump give +1.01 and +0.28 ps at the two settled points, which accounts for 0.73 ps of the 1.38 ps between the signs. The model agreement at ss, 1 GHz and +50 ps is 19.97 % against its 20 % limit, from a decay a of 0.42 against 0.27 from the block runs (18.8 % in the clean-clone run of commit 616a383).

"Line against tuning" is the locked line's delay (the period plus the settled phase) less the steady delay of a tuning run (the blocks bench's tuning deck, PFD and pump disabled, VC an ideal source) at the band, code and VC where the loop settled. VC kick is the largest excursion of VC in the last reference periods of the run, from a quarter period before the fall of BUF0N to half a period after it.

## Planted pump mismatch

A larger UP source sets a known static error without any other change. `make pump-mismatch` applies tests/faults/pump_mismatch.patch, which gives N3 and N4 of kielo_cp 75 fins where the replica's UP pair has 16 (a quarter of 64). At tt, VMID and band 2, code 128 UP then exceeds DN by 15.7 % and the net charge at zero error is 11.7 ps of I_cp (`python3 benches/pfd_cp.py` on the patched netlist), against 0.5 ps for the clean pump.
