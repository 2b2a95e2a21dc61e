# Loop: gain over the window at ff, 125 C and 1 GHz

## What failed
The loop bench at ff, 125 C, 0.735 V, 1 GHz and a -50 ps wake error settles (lock 4 cycles, relock 7, settled phase -2.51 ps, duty error 1.44 %, 10.52 mW), but its phase decay gives a = 0.564, a bandwidth of 0.132 of the reference against the specification's 1/10, and the model misses the step by 21.0 % against 20 %. Those are the limits of the loop_bandwidth and model_agreement rows, which CI judges at the three corners only. The block runs at the stored band 1 and code 73 give a = 0.454 (K_line 0.545 ps/mV about VMID - 100 mV, UP 79.6 uA and DN -80.2 uA with VC at VMID - 87 mV), over the design's 0.40.

The slowest crossing passes. At ss, -40 C, 0.665 V, 600 MHz and +50 ps the blocks give a = 0.153 and the decay 0.155, at the low end of the design's 0.15 to 0.40, with lock in 14 cycles, relock in 17, a settled phase of -0.28 ps, a duty error of 1.33 % and a step error of 5.3 %.

## Cause
Not investigated here. The pump current follows I_DAC, and at ff and 125 C band 1 reaches 1 ns with VC 87 mV below VMID, where the decay's a is another 24 % above the blocks' figure about VMID - 100 mV. The new DAC and pump replace the parts that set a, so the crossing is to be run again on them.

## Runs
`make loop-crossings JOBS=1 LOOP_ONLY=ff,125C,735mV,1000MHz,-50ps` and `LOOP_ONLY=ss,-40C,665mV,600MHz,+50ps` on commit 6bea4d0, tabulated by `python3 benches/loop_crossings.py --collect` with both selections.
