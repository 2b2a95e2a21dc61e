# Tap buffer mismatch bench: a sample finds no operating point at -40 C

## What failed

With the 3-fin second stage (commit 0d59dcb), sample 20269139 of `python3 benches/tapbuf_mismatch.py` at ss and -40 C stopped at its operating point ("Transient op failed, timestep too small ... trouble with node tap0p"). The clean part and the first sample had run.

## Cause

The deck preset only the taps, the merge gate outputs and CKI. The weaker second stage leaves the buffer nodes less defined where the gmin stepping starts, and at -40 C the leakage that would define them is small.

## Fix

The deck now presets every buffer's first and second stage output and the output buffer's nodes at the levels they hold before the first edge. The failing sample then runs, and so do all 30 samples at both temperatures.

## Runs

`python3 benches/tapbuf_mismatch.py` on commit 0d59dcb, and the same sample alone after the fix.
