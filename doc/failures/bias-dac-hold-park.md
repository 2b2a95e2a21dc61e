# Bias: start from EN stops while the DAC hold loop unparks

## What failed
The hold amplifier's output VK was first parked by an nmos on LBOT (NDP, one fin). In
`python3 benches/bias_settle.py --startup` the start from EN at ss, -40 C, 0.665 V stopped on
timestep too small 1.5 ps into the EN edge. With four fins that condition passed, and the start
from EN at ff, 125 C, 0.735 V stopped instead.

## Cause
As EN rises, LBOT falls within a few picoseconds and turns NDP off, while the tail of the hold
amplifier waits for PREF to fall. For that moment VK is held only by the leakage of off devices,
and the solver found no step. With NDP's gate held at VSS the same run passed.

## Fix
RVK, 2 Mohm from VK to VSS, parks NK off while the amplifier is off, and holds VK at every moment.
It takes 0.15 uA of the 12 uA in each side of the pair, which moves SUMN by about 0.3 mV by hand.
All 27 starts of the start-up bench then run, and 4 of them settle after 7 ns, against 8 of 27
on the binary DAC of d474053 (worst 7.9 ns against 9.4 ns).

## Runs
`python3 benches/bias_settle.py --startup` on the netlist of commit e934c44 with NDP in place of
RVK (one fin, then four), and on e934c44 itself.
