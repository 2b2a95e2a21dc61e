# Phase detector and charge pump

The phase detector (kielo_pfd) compares the fall of TAP8N with the next fall of TAP0N. Each tap passes an inverter of one 4-fin nmos_rvt and one 4-fin pmos_rvt device inside kielo_pfd, and kielo_line must carry the same inverter as a dummy on TAP0P and TAP8P. The inverted edges drive a tri-state NAND core whose reset passes an explicit delay element of two inverters (1 fin, then 2 fins), which adds 7 ps at ff and 16 ps at ss to the core's own reset loop. The release of EN is slowed inside kielo_pfd, so the retiming flop clocked by TAP0P enables the core only after the inverted first tap 0 edge has reached it, and the first tap 8 edge is paired with the second tap 0 edge.

The pump (kielo_cp) steers its UP source and DN sink between VC and a dummy node. Each side delivers a complementary pair to the pump's steering switches. UPB and DNB pass two inverters, and UP and DN a transmission gate and one inverter. The final inverters of the UP side pull down harder than they pull up, and those of the DN side pull up harder than they pull down. UP and UPB therefore cross low, where both pmos switches conduct, and DN and DNB cross high, where both nmos switches conduct, so neither source is cut off while it changes over. The first stage of UPB (up_q) has one pmos fin fewer than nmos fins, and that of DNB one nmos fin fewer, which holds the fall of UPB and the rise of DNB back by the amount that centres the net charge at zero phase error. The UP side departs from this mirror image in two devices: the pull-up of UPB (N28) has 2 fins where the pull-down of DNB has 3, and the nmos of the UP transmission gate (N29) has 3 fins where the others have 2. The later UPB rise lifts the charge most at low VC and the earlier UP rise lowers it most at high VC, which flattens the net charge over VC now that the dummy node sits at VC. UP and DN load the sign flops equally.

## Calibrated UP source

The DN sink is a mirror of ICP. The UP source is set equal to it through the very devices that drive VC: while both sources are idle they both flow into the dummy node, which then integrates UP - DN, and an amplifier that compares the dummy node with VC moves the UP source's gate (vbp) until the dummy node sits at VC. Over a locked cycle the charge into the dummy node must then be zero, so the UP current equals the DN current and the pulse charges are equal, whatever the devices' thresholds. What is left is the PFD's timing, the switches and the amplifier's offset: the dummy node sits that offset off VC, and each switching shares the sources' drain charge with VC by it, about 0.15 ps of I_cp per mV at tt (an amplifier with 18 mV of offset gives +3.13 ps at tt and VMID, against +0.31 ps).

| Part | Devices | Function |
|---|---|---|
| Reference | N1, N2 (ICP diode, 62 fins a half), N5, N6 (feed, 59), N7, N8 (DN diode, 48) | DN bias from the bias block's ICP |
| Output branch | N3, N4 (UP source, 64 fins a half), N9, N10 (DN sink, 48), N11 to N14 (48-fin switches) | steers each source to VC or the dummy node |
| Amplifier | NA1a/b, NA2a/b (lvt pair, two 64-fin devices in series a side), NA3a-d, NA4a-d (mirror, four 4-fin devices in series a side), NA5 (2-fin tail on dn_bias) | drives vbp until the dummy node sits at VC |
| Gate | NG1 (1-fin pmos_rvt, gate UP) | cuts the amplifier off vbp while UP is on |
| Hold | Ch 1.5 pF and Rz 3 kohm from vbp to ICP, Rb 4 Mohm from vbp to ICP | holds the trim, sets the loop's zero, gives vbp its DC level |
| Dummy node | Cd 150 fF, Rdh 10 Mohm to VC | the loop's integrating node; DC level with both sources on VC |
| Enable | NA6, N20 to N23 | EN low lifts ICP and vbp to VDD and pulls dn_bias to VSS |
| Preset | N24 to N30, RPG, RPGN | T switch from VC to VMID with ramped gates |

vbp sits at the reference diode's voltage plus the trim held on Ch. Ch is tied to ICP, so vbp follows ICP from power-up and after EN rises, and the amplifier moves it by only the trim: 0.2 to 1 mV on the clean pump at VMID and up to about 20 mV under mismatch. While UP is on, the dummy node loses the DN current and says nothing about UP - DN, so NG1 cuts the amplifier off and Ch holds the trim through the pulse and the reset overlap. A bench that holds UP on for good (the blocks bench's pump current, `benches/pump_span.py`, the currents deck of `benches/pfd_cp.py`) therefore reads the UP source at the reference diode's voltage through Rb, untrimmed, while the pump in the loop runs trimmed. While DN alone is on the amplifier stays on vbp.

The calibration loop has two integrators, the dummy node (Cd) and Ch, and Rz puts its zero below the unity-gain frequency. Both the amplifier's tail and the UP source's transconductance scale with ICP, so the unity-gain frequency runs from about 20 MHz at 20 uA to 1.4 GHz at 140 uA. `python3 benches/cp_loop_gain.py` breaks the loop at the amplifier's dummy input and gives, at tt, ss, ff, ss at -40 C and ff at 125 C, ICP of 20, 50 and 140 uA and VC at VMID and VMID +- 150 mV, phase margins of 61 to 122 degrees. At ss, 140 uA and VMID + 150 mV the UP source and the amplifier's output run out of headroom and the loop's low-frequency gain falls to 11 dB (unity gain at 4 MHz); every other copy has 39 to 69 dB.

After a lone 50 ps UP pulse at tt and 44 uA the dummy node moves by 14.7 mV and is back within 2.8 mV of VC 1 ns later and within 0.4 mV 1.5 ns later. The amplifier's offset over VC and the corners is +0.1 to +1.0 mV on the clean pump (`dummy_offset_mv` of the PFD and pump bench) and about 4.5 mV sigma under the specification's mismatch (3.2 mV from the pair, 3.7 mV from the mirror, operating points of 60 seeded pumps).

If VC ever fell to VSS, both amplifier inputs would be off, the amplifier would give no current and Rb would pull vbp back to the reference diode's voltage, so the UP source stays on. Through Ch that takes some microseconds from a vbp held high.

| Cell | Devices |
|---|---|
| kielo_pfd | 66 |
| kielo_cp | 40 |

The loop deck has 1017 devices.

## Matching over the VC span

`python3 benches/pump_span.py --corner C --band B --code K` holds VC at VMID - 150 mV to VMID + 150 mV in 50 mV steps with kielo_bias following it, and reads UP and DN as the block and loop benches do, with UP held on. It therefore reads the untrimmed UP source against DN. At tt, band 2 and code 128 UP - DN runs from +8.1 % at VMID - 150 mV through -0.3 % at VMID to -5.8 % at VMID + 100 mV. In the loop the trim takes this out: the charge decks start from the idle pump's operating point, where the trim has settled, and with every device offset of the specification the pump alone leaves 0.88 ps rms of static phase at ss.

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

It prints `net_charge_ps`, the magnitude of the charge at zero error over the mean of UP and DN, which the row `pfd_cp_net_charge` holds to at most 1.5 ps at tt, ss and ff and at offsets of -100, 0 and +100 mV. It also prints the signed value, the currents and their mismatch (UP untrimmed, see above), the dummy node's offset from VC and the trim on vbp in the idle pump (`dummy_offset_mv`, `vbp_trim_mv`), and `vc_kick_mv`, the largest excursion of the free copy's VC around the pulses outside the band between its values before and after them.

Figures from `python3 benches/pfd_cp.py --corner C --vc-offset X` on the netlists of commit bc87794 (UP is the untrimmed source held on, DN the sink):

| Corner | VC - VMID (mV) | ICP (uA) | UP untrimmed (uA) | DN (uA) | UP - DN (%) | Net charge (ps of I_cp) | Slope over I_cp | Dummy offset (mV) | VC kick (mV) | One core (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -100 | 41.6 | 46.01 | 43.54 | +5.51 | -0.37 | 0.90 | +0.19 | 2.3 | 14 |
| tt | 0 | 44.5 | 47.60 | 47.56 | +0.09 | +0.31 | 1.03 | +0.28 | 0.9 | 12 |
| tt | +100 | 47.3 | 48.76 | 51.44 | -5.35 | -0.57 | 1.02 | +0.33 | 3.9 | 17 |
| ss | -100 | 40.4 | 42.16 | 41.79 | +0.90 | +0.38 | 0.91 | +0.57 | 1.3 | 16 |
| ss | 0 | 43.1 | 43.82 | 45.64 | -4.06 | +0.64 | 1.03 | +0.75 | 1.3 | 13 |
| ss | +100 | 45.9 | 44.84 | 49.28 | -9.43 | +0.56 | 0.99 | +1.00 | 3.6 | 15 |
| ff | -100 | 45.3 | 51.09 | 48.78 | +4.63 | -0.91 | 0.87 | +0.14 | 3.7 | 15 |
| ff | 0 | 48.2 | 52.18 | 53.18 | -1.90 | +0.08 | 1.04 | +0.20 | 0.8 | 15 |
| ff | +100 | 51.1 | 52.81 | 57.49 | -8.49 | -0.81 | 1.02 | +0.22 | 4.7 | 15 |

The row holds at all nine points, with the worst at ff and VMID - 100 mV (-0.91 ps against 1.5 ps). With the first sizes of the calibrated pump the charge fell by 1.3 to 1.8 ps from VMID to VMID - 100 mV at every corner and ss at VMID - 100 mV read -1.87 ps, because the replica-biased pump's dummy follower had hidden that trend (doc/failures/cp-calibrated-net-charge-trend.md). The slope over I_cp reads 0.87 to 1.04 because it is taken over the mean of the untrimmed UP and DN. The trimmed pump's slope is within a few % of 1.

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

On the netlists of commit bc87794 the sweep at tt and 1 GHz gives a static error of +0.29 ps, a slope of 1.012 of I_cp (1.041 within 4 ps of zero), a monotonic charge and a worst swing of 1.018 of the supply, with shortest UP and DN pulses of 53.6 and 60.3 ps. It fails the cycle-to-cycle check, because at +-20 ps the charge moves by 0.282 ps of I_cp from the second cycle to the third while the trim answers the long pulses. The netlists before the change of N28 and N29 give 0.268 ps in the same run. The other corners and 600 MHz were not run on these netlists.

## The loop

You run the loop bench at one corner, reference and wake sign with `python3 benches/kielo_bench.py loop --corner C --fref F --wake-error E`. The twelve runs at tt, ss and ff on the calibrated pump are in the README (clean-clone `signoff run signoff/kielo.toml` of commit b896bca). They settle within 2.63 ps, lock in 7 to 10 cycles and relock in 10 to 13, with a bandwidth of 0.039 to 0.056 of the reference. The two wake signs settle up to 2.19 ps apart, because the calibration answers the wake pulses' charge over many cycles, and the ss, 1 GHz, +50 ps run settles at -3.47 ps when taken to 90 cycles (doc/failures/cp-calibration-wake-tail.md). The block-measured a uses the untrimmed UP current (0.257 against 0.289 from the decay at tt, 1 GHz, +50 ps), and the model's step error stays within 19.3 %.

With the seeded offsets of a PFD and pump sample (`--pump-sample N`, on the loop deck alone), samples 2 and 18 of the mismatch bench settle at +0.27 and -2.63 ps at tt, 1 GHz and -50 ps, with a fourth output cycle of 49.1 and 48.6 % duty. On the replica-biased pump the same samples ran VC out of its span and settled at -18.5 ps with 45.6 % duty (doc/failures/pfd-cp-mismatch-loop.md).

## Static phase under mismatch

The sign-off bench `pfd_cp_mismatch` (`python3 benches/pfd_cp_mismatch.py --corner C`, run folder build/pfd_cp_mismatch/CORNER) puts a threshold offset of 25 mV over the root of nfin on every device of kielo_pfd and kielo_cp in 20 seeded samples. Each device draws from its own stream, keyed by the seed and the device's cell and name, so a device keeps its offset when others change. The bias is clean and sets the pump current at band 2, code 128, and VC is held at VMID. For each sample the bench runs the currents deck, the PFD's reset and the charge decks of the PFD and pump bench at -4 and +4 ps, and joins the two charges by a line. A sample whose zero lies outside that bracket gets further runs at the secant estimate until the charge there is within 0.25 ps of I_cp of zero. A copy whose charge has not settled by the third cycle is run again over eight, and a sample is void if its charge slope is not within 20 % of I_cp or any check of the PFD and pump bench fails, which fails the bench. It prints each sample's zero-charge phase, and the row `static_phase_mismatch` holds their rms to 10 ps at tt, ss and ff.

Figures of the clean-clone `signoff run signoff/kielo.toml` of commit b896bca:

| Corner | rms (ps) | Worst (ps) | Mean (ps) | Beyond 10 ps | One core (s) |
|---|---|---|---|---|---|
| tt | 2.89 | +6.55 | -0.52 | 0 of 20 | 163 |
| ss | 4.16 | +8.56 | -1.03 | 0 of 20 | 204 |
| ff | 2.29 | +5.17 | -0.22 | 0 of 20 | 176 |

The replica-biased pump read 15.9, 17.3 and 15.3 ps rms (doc/failures/pfd-cp-static-phase-mismatch.md). With offsets on one cell only (a scratch copy of the bench's cell list) at ss, the pump alone leaves 0.88 ps rms and the PFD alone 3.15 ps rms, so the PFD's own timing sets most of the spread. The UP - DN figures that the bench prints per sample are those of the untrimmed source.

## Planted pump mismatch

An offset in the calibration amplifier sets a known static error without any other change. `make pump-mismatch` applies tests/faults/pump_mismatch.patch, which makes the lower half of the amplifier's VC input slvt where its dummy-node partner is lvt. The amplifier then holds the dummy node 18 mV above VC, and at tt, VMID and band 2, code 128 the net charge at zero error is +3.13 ps of I_cp (`python3 benches/pfd_cp.py` on the patched netlists of commit bc87794), against +0.31 ps for the clean pump. At the nine points of the row it reads +6.07, +3.13 and +4.87 ps at tt (VMID - 100, 0 and +100 mV), +8.45, +5.07 and +8.89 ps at ss and +4.88, +2.76 and +3.50 ps at ff (`python3 benches/pfd_cp.py` on the patched netlists of commit b896bca, and of commit bc87794 for ss and the two ff and tt points at VMID). The tt points at VMID +- 100 mV and ff at VMID - 100 mV settle only over eight cycles. A larger UP source, the planted case of the replica-biased pump, is now trimmed away by the calibration.
