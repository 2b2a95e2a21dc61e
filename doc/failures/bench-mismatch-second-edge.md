# Bench: the mismatch bench's second edge had not settled on the coupled line

## What failed
The mismatch bench times the second REF edge of each sample from its operating point and checks on
the clean line that the second edge agrees with the third within 0.5 ps at every tap. On the
coupled line at ss, -40 C it stopped with "the clean line's second edge is 0.52 ps off its third"
(`python3 benches/mismatch.py --corner ss --temp -40`, commit b3379a8 with the bias of 0e66cf7).

## Cause
After a start from rest the coupled cell's bias nodes take about three edges to settle
(doc/failures/line-first-edge.md), so the second edge is still moving.

## Fix
The bench times the third edge and checks it against the fourth. This costs one period a sample.
The same command then gave a middle-tap skew of 3.48 ps at -40 C and 2.61 ps at 125 C, with the
clean line's timed edge within 0.5 ps of the next (commit d8e9732).
