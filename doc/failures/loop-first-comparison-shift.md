# Loop bench: first comparison later than the tuning runs predict

## What failed

At ff and 1 GHz both loop runs stopped on the bench's own check that the first phase error lies within a fifth of the wake error: -39.8 ps for a wake error of -50 ps and +62.6 ps for +50 ps. The codes had been chosen for line errors of -47.8 and +53.0 ps, and the tuning runs gave first-edge offsets of +0.5 and -0.3 ps, so the first comparison of the loop came 8 to 10 ps later than the tuning runs predict. The same shift is smaller at the other corners: +4 to +7 ps at tt and +3 to +4 ps at ss.

## Cause

Partly found. VC is preset to VMID in standby, and the release of the preset T-switch about 2.6 ns after the fall of STBY moves VC down by 4.6 mV at ff with no pump pulse (369.5 to 364.0 mV between the fall of STBY and the first tap 0 fall, against a VMID of about 367.8 mV). With K_line of 0.57 ps/mV that makes the first line edge about 2 ps slow. The remaining 6 to 7 ps at ff are not explained. The tuning runs gate the line for one reference edge, whereas the loop deck holds it in standby for about 30 reference cycles, so a state that drifts during a long standby is the next suspect.

## Fix

None yet. Charge-cancelling half-size dummies on the VC side of the preset switch would remove the injection, and the first-edge bench (`benches/first_edge.py`) can be run with a standby as long as the loop deck's to find the rest. The loop rows at ff stay in signoff/pending until the bench passes its check there.

## Runs

`signoff sim signoff/kielo.toml loop --corner ff` (build/signoff/kielo.sim.loop/spec/loop/ff_fref_1000000000.0_wake_error_ps_-50 and _50 of that run), with VC read from each run's loop/loop.txt. The tt and ss shifts are from `signoff sim signoff/kielo.toml loop --corner tt` and `--corner ss` of the same netlists.
