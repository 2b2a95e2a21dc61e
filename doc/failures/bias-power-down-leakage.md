# Bias: current leaking with EN low at ss

## What failed
With EN low and the reference off, the ss sweep still measured 8.3 uA into the pump diode at ICP and 15.7 uA from VDD (benches/bias_sweep.py, ss, power-down point).

## Cause
At 125 C the 639 fins of DAC legs leak with their gates at VSS. That leakage flowed through the summing diode NP1 and was mirrored by NP2 and NP3 into VBN and the pump mirror, which multiplied it by K_cp at ICP.

## Fix
A pmos (NP4) pulls SUM to VDD while EN is low, so the output mirrors are cut off. VBN and the pump mirror gate are pulled low by nmos devices gated by the ladder foot (LBOT), which rises to VDD through the ladder once its enable switch opens. This avoids an enable inverter. At ss the replica now carries 15 nA and ICP 0.18 uA with EN low, and the block draws 1.5 uA, mostly DAC leg leakage.

## Runs
build/bias_wcomp/bias_sweep_ss (before), build/bias_wcomp/bias_sweep_ss_p8 (after).
