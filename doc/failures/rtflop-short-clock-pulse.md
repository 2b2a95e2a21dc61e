# Sign flop lost short clock pulses at ss

## What failed

In the sign case of tb_rtflop.sp, the flop is clocked by a 25 ps pulse and its D pulse ends together with the clock pulse, as UP and DN do after the PFD reset. At ss the first flop (2-fin clock inverters, 2-fin Q inverter, two flops on Q and one on QB) did not set for a D lead of 4 ps, although its setup time for a long clock pulse was -2.1 ps (build/flops/rtflop_ss, first run). A waveform dump at a 4 ps lead (build/flops/dbg/ss/sign.sp) showed Q only at 0.28 V when the clock fell, after which the slave stayed metastable for more than 60 ps.

## Cause

CKB drove its own inverter and four transmission gates from 2 fins, so CKI rose about 15 ps after CK at ss. Until then the slave keeper still pushed the old QB into S against the slave input gate. The loaded Q inverter then had too little of the pulse left to flip QB before the keeper closed again.

## Fix

The clock inverters were raised to 4 and 3 fins and the Q inverter to 4 fins, and the sign pair in the bench now carries the same load on both flops. This is only a partial fix. With the final netlist at ss, LATE and EARLY are both set for UP-to-DN offsets from -6 ps to -1 ps (build/flops/rtflop_ss). A run of the same netlist that started from the failed operating point described in rtflop-ff-operating-point.md showed a dead zone from -4 ps to +4 ps instead. The sign decision at ss with 25 ps pulses is therefore not reliable within about 6 ps of zero. The likely cause is that the pmos of the master input gate turns off only when CKI rises, two inverter delays after CK, so a rising D can still pass after the clock edge.
