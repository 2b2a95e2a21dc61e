# Bias: code step stops the transient on the conductance DAC's switch nodes

## What failed
The first netlist of the conductance DAC gave each node under a leg resistor (DD0 to DD5, SA, SB,
SC, SCM) only its wire capacitor. `python3 benches/bias_settle.py --corner tt` stopped on
timestep too small 7 ps into the step of every bit from code 0 to 255 (20 ps edges through
100 ohm). A copy of its deck passed with 100 ps edges, with only D6 and D7 stepping, or with only
D0 to D5 stepping. With 0.5 fF on every node tt passed and ff stopped at the same step.

## Cause
The nodes sit behind resistors of 23 kohm to 1.5 Mohm, so nothing but their own capacitance holds
them during a gate edge. The segment switches put 64 to 256 fins of gate overlap on D6 and D7, and
the edge lifted SA, SC and SCM by 0.17 to 0.22 V in 7 ps. The solver found no step through that
edge at ff. The old DAC's leg drains were held by their current-source devices.

## Fix
Each node carries 0.05 fF for each unit of its leg (0.05 fF on DD0 to 3.2 fF on the segment nodes),
so every leg has the same 75 ps time constant and no leg settles after another. The code-step
bench then passes at tt, ss and ff and settles within 0.5 to 2.6 ns, against 0.6 to 2.3 ns on the
binary DAC (commit d474053).

## Runs
`python3 benches/bias_settle.py --corner tt` and `--corner ff` on the netlist of commit e934c44
less CS0 to CSCM, and again with 0.5 fF on each node. The fix is in e934c44.
