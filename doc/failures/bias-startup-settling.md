# Bias: VBN and VBP settle 10 to 29 ns after start-up

## What failed
The bias starts at every corner and crossing, from a supply ramp, from EN rising with the supply
up and from the zero-current state, and always reaches its own current. But VBN and VBP come
within 0.5 mV of their final levels only 10 to 29 ns after the start (VBP the later), against
the 7 ns aimed for, well inside the 14 ns the loop bench waits. VMID settles in 1.4 to 4.7 ns
(`python3 benches/bias_settle.py --startup`, 6b81257).

## Cause
The contract puts one I_D (40 to 65 uA over the corners) into series-pair diodes of 16 fins,
while each node carries about 0.8 pF (300 fF in the line, the reference buffer's filter and the
starve gates). One I_D slews the node in about 6 ns, and near its final level the node settles
with the diode's time constant, about 1.3 ns on VBN and 2 to 3 ns on VBP. VBP starts only once
VBN is up. The first-cut bias ran 8 I_B in 64-fin diodes, a quarter of these time constants.

## Attempts
| Change | Worst settling, tt (ramp, zero start) | Runs |
|---|---|---|
| No help, CC of 300 fF | 20.6, 24.5 ns | working tree on 1f21c83 |
| Copies of 4 I_D into VBN and onto VBP, cut off by an RC on EN | 17.9, 22.9 ns, VBN overshoots and the RC tail holds the copies on | same |
| The same with the RC squared by inverters | 13.4, 16.9 ns, VBN overshoots by 80 mV and decays slowly | same |
| Copies of twice the mirrors and twice the diodes in parallel, switched off 5 ns after EN | 15.4, 19.1 ns (kept) | 6b81257 |

The kept version settles in 10 to 17 ns at ff and at ss with passives of 0.8, 15 to 20 ns at tt
and 20 to 29 ns at ss and at ss, -40 C. The EN start at ss, -40 C and 0.665 V stops on
"timestep too small" at the EN edge and has no figure. A shorter settling needs more current in
the diodes, which the contract fixes, or a bias node that the line loads less.

## Diode reference and the tuning decks' quiet start
With the larger diodes and the diode reference, every start settles within 9.0 ns and the EN
start at ss, -40 C and 0.665 V now runs. Eight of 27 starts, at ss and at ff with passives of 1.2,
still take 7.2 to 9.0 ns (`python3 benches/bias_settle.py --startup`, f0833c9).

The blocks bench at ss stops in its drift run at -40 C (`signoff sim signoff/kielo.toml blocks
--corner ss`, 826dd85), and it stops there in the same way with the VDD-proportional reference of
126bfc8 put back. The tuning deck has no operating point at ss and -40 C, and its quiet start of
4 ns leaves the line still, because OUT slews on CC from the tail current alone and VBN reaches
its level only after about 4.5 ns. Tap 0 then misses the first reference edge. A transient of
that deck from 0 V brought VBN up by 3.5 ns with CC at 100 fF, or with a 4-fin lvt follower from
PREF onto OUT. The follower leaked so much hot that the current at 125 C rose above its 25 C value
and was dropped, and CC was not changed, because the reference loop's settling was not run
again. benches/line_drift.py runs such a point again from a quiet start of 20 ns.
