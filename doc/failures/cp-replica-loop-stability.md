# Pump: replica loop close to oscillation

## What failed
The first replica-biased pump compensated its amplifier with 50 fF from the UP source gate (vbp) to VDD. A loop gain taken by voltage injection at the amplifier's replica input, with VC held and the pump idle, had a phase margin of 6 to 11 degrees at tt, ff and ss at -40 C, and 13 to 76 degrees at ss, with unity gain between 0.9 and 5.6 GHz (ICP of 20 to 140 uA, VC at VMID and VMID +- 150 mV).

## Cause
The replica node is a high-impedance node of only a few fF, so its pole lies near 1 GHz, and the amplifier's output pole with 50 fF was not dominant enough to put the unity-gain frequency below it.

## Fix
A Miller capacitor of 40 fF in series with 4 kohm from vbp to the replica node splits the two poles, and vbp keeps 10 fF to VDD. The phase margin is now 67 to 101 degrees and the unity-gain frequency 89 MHz to 1.4 GHz over tt, ss, ff, ss at -40 C and ff at 125 C, ICP of 20 to 140 uA and VC at VMID +- 150 mV. A plain 500 fF on vbp gave only 29 to 63 degrees and slews slowly after power-up.

## Runs
Scratch loop-gain decks (kielo_cp with an ac source in series with the amplifier's replica input, `ac dec 20 1e5 1e11`) on the netlists of commit 13f9b30 and their predecessor, before and after the change.
