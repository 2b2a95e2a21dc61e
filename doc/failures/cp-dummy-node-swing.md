# Pump: charge curve flattens near zero phase error

## What failed
With the first matched-output PFD, the charge per cycle against phase error at tt and 1 GHz had a slope of 0.61 to 0.69 of I_cp within 6 ps of zero and 0.94 to 0.98 of I_cp beyond 10 ps, so the loop gain fell by a third near lock. The pulse widths were linear in the error (UP minus DN equal to the error within 0.3 ps), so the loss was in the pump.

## Cause
The dummy node had only the switch drains and the follower on it. While only one of UP and DN is on, the dummy node loses one pump current and keeps the other, and the follower, whose tail carries about I_cp, cannot supply that at once, so the node moved by up to 40 mV. When the second switch pair then changed over, its source drain moved from the displaced dummy level to VC and shared its charge with VC, always against the net charge. Beyond about 8 ps the follower had caught up before the second changeover, so the slope came back. At zero error the two changeovers coincide and cancel.

## Fix
A capacitor of 150 fF times cspread holds the dummy node (Cd in kielo_cp). The slope within 4 ps of zero is now 0.93 to 0.98 of I_cp at every corner and reference, within 7% of the slope over the whole sweep.

## Runs
`python3 benches/pfd_cp_sweep.py --corner tt --reference 1GHz --max-step 2p`, build/exp/tt_2p (before) and build/exp/tt_cd (after); node voltages from build/exp/probe/tt.
