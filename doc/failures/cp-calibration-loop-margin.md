# Pump: calibration loop margin over ICP

## What failed
The calibration loop (dummy node Cd and the trim capacitor Ch, two integrators, with Rz for the zero) first had Rz = 10 kohm and Ch = 200 fF. At tt its phase margin was 61 to 66 degrees at 20 uA but 22 degrees at 140 uA and VMID, with unity gain at 2.2 GHz. With Rz = 3 kohm and Ch = 1 pF it was 62 to 101 degrees at tt, but 51 degrees at ss, -40 C, 20 uA and VMID - 150 mV, and at ss, 140 uA and VMID + 150 mV the loop had no gain (0.63 at 10 kHz).

## Cause
Both the amplifier's tail (a mirror of dn_bias) and the UP source's transconductance scale with ICP, so the unity-gain frequency rises about twelvefold from 20 to 140 uA. The zero must lie below the lowest and the pole of vbp (Rz with the UP source's gate) well above the highest. At ss, 140 uA and VMID + 150 mV the amplifier's tail of 20 uA needed so much mirror voltage that the output device and the VC input ran out of drain headroom with vbp at 0.30 V.

## Fix
Rz = 3 kohm with Ch = 1.5 pF, a 2-fin tail (about a seventh of DN) and the pmos side at lower density (UP source 64 fins a half against a 62-fin reference diode and a 59-fin feed) give 61 to 122 degrees over tt, ss, ff, ss at -40 C and ff at 125 C, ICP of 20, 50 and 140 uA and VC at VMID and VMID +- 150 mV (`python3 benches/cp_loop_gain.py`). At ss, 140 uA and VMID + 150 mV the loop gain is still only 11 dB at low frequency (unity at 4 MHz), because the UP source itself runs out of headroom there; that point lies beyond the largest pump current the bias gives (about 100 uA).

## Runs
The loop-gain decks of `benches/cp_loop_gain.py` (imported by a scratch script that swept Rz, Ch, the tail and the input flavour) on the netlist of commit e7cc5d7 and its predecessors; `python3 benches/cp_loop_gain.py` on the netlist of commit e7cc5d7 for the kept figures (exit 0, 45 copies); without the .nodeset of the dummy node that the script now gives, its deck at ff, 50 uA and VMID + 150 mV found no operating point.
