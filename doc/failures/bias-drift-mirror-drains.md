# Bias: the first compensated reference still drifted 6.7 % over temperature

## What failed
The first version forced 0.7 VDD across RREF with an amplifier and a pmos pass device, so the
reference itself was flat, but the current into VBN at code 128 and VC = VMID still rose from
46.7 to 52.1 uA between -40 and 125 C at tt. I/VDD spread by +-6.7 % over the temperature and
supply grid against the +-2 % aimed for (`python3 benches/bias_drift.py --corner tt --no-line`,
working tree on 1f21c83).

## Cause
Three mirrors each saw a drain voltage that moved with temperature:
- The tails' drains sit on XMID, which follows the followers' VSG (0.53 V at -40 C, 0.41 V at
  125 C), while the pass device's drain stayed at the fixed VR. The tail current rose 5.4 %.
- The DAC legs ran at 50 nA a fin with their drains on SUM, far above NG, so DIBL and the off
  switches' leakage added 2.6 % hot.
- The VBN copy NP2 sees VDD - VBN while its diode sees its own VSG, which falls faster with
  temperature than VBN. The copy ratio rose 3 %.

## Fix
- A replica follower NF3 puts the pass pair's drain on XMID, and every pmos mirror is a
  self-cascode pair (rvt above slvt). The amplifier then has to work near 0.25 V, so it has pmos
  inputs and drives the reference diode through NR6.
- A cascode NK, biased from diodes at NG's and NK's densities, holds the legs' drains at NG's
  level. The unit runs at 100 nA (NG of 200 fins) and the DAC switches are rvt.
- The output copies are rvt over slvt pairs.

The spread at code 128 then fell to 1.5 % at tt, 1.3 % at ss and 1.7 % at ff (same command).

## Attempts
| Change | I/VDD spread at code 128, tt | Runs |
|---|---|---|
| lvt pairs everywhere, pass drain at 0.7 VDD | 6.7 % | as above |
| rvt over lvt pairs, unit at 100 nA, DAC cascode | 3.2 % | as above |
| rvt over slvt pairs | 3.1 %, then 2.5 % with slvt below the copies | as above |
| replica follower and pmos-input amplifier | 1.8 %, then 1.6 % with rvt switches | as above |
