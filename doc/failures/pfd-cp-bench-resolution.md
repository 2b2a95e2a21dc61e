# PFD and pump bench: charge lost in the solver tolerance

## What failed
The first sweeps gave charge curves that were not monotonic (at tt and 600 MHz the charge at +8 ps exceeded that at +10 ps by 0.09 fC). With a 4 ps step ceiling the ff decks stopped with "Timestep too small" at the first tap edges. At ff the deck also spent a minute of its 1.5 core-minutes in the operating point.

## Cause
The charge is read as the step of VC between two quiet instants, about 7 mV per fC. With the default relative tolerance of 1e-3 every VC sample is only good to about 0.35 mV, which is 0.05 fC or 0.6 ps of phase. A 4 ps step ceiling let the solver step past the tap edges, which spread the charge by a further 0.03 fC at tt and failed at ff. At ff the operating point failed gmin stepping and found a point by source stepping that left VC 45 mV under VMID in spite of the .ic, and the static error read there was 1.2 ps instead of 0.6 ps.

## Fix
The sweep decks set reltol=1e-4 and a 2 ps step ceiling, and start with uic from a supply ramp, as the loop deck does. VC then starts within 18 mV of VMID, and a corner takes 56 to 69 s of one core. The charge from two successive cycles agrees within 0.015 fC at tt, and two different start timings at ss differ by about 0.25 ps.

## Runs
build/pfd_cp_sweep/tt and build/pfd_cp_sweep/ff with the 4 ps step, build/exp/r4_tt600 (reltol 1e-4), build/exp/tt_1p and build/exp/tt_2p (step ceiling), build/pfd_cp_sweep/ff/a_trap.sp and a_uic.sp (operating point).
