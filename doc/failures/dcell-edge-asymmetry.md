# Delay cell: the rising edge lagged the falling edge and closed the pulse by tap 8

## What failed
The first coupled cell kept the rail restore stacks (NUP1, NUP2, NDN1, NDN2) and the single band switches of the earlier cell (nmos_slvt on OUTP, pmos_slvt on OUTN). At ss, -40 C, 0.735 V, band 4 and code 0, a rising REF edge took about 67 ps a cell longer than a falling one. Each tap's high time therefore shrank by that much a cell, from 824 ps at tap 0 to 297 ps at tap 8 at 600 MHz, and taps 6 to 8 no longer reached the rail. This is the swing collapse that the first-cut cell showed at ss and -40 C in bands 2 to 4.

## Cause
Two parts of the cell treat the two REF edges differently.

1. The restore stacks pull VPS and VNS to the rails only before the rising REF edge, and they load the cell's inputs and outputs on that edge alone.
2. A single switch loads one output edge early in its swing and the other late. With an nmos switch on OUTP and a pmos switch on OUTN, both outputs of the rising REF edge are loaded early, so the edge of the rising REF runs slow in every band with capacitors switched in.

At tt, band 2, code 128 and 1.2 ns, the rising edge ran 17.3 ps a cell slower with both parts, 10 ps faster without the stacks, and within 1.7 ps with neither (no stacks and transmission gates). Both-nmos switches made the edges equal but gave a P/N skew of 10 to 12 ps at every tap.

## Fix
The restore stacks are removed and every band switch is a transmission gate (nmos_slvt and pmos_slvt, 144 fins each), with the plate parked at VSS. kielo_line's tap 0 loads follow. At ss, -40 C, both supplies, every band at both DAC ends reaches at least 0.93 of the rail at every tap at 600 MHz (benches/line_sweep.py swing).

## Runs
Scratch runs of the line with ideal tap 0 edges at tt, ss -40 C and ff 125 C, 0.665 V (the cell variants named above), then `python3 benches/line_sweep.py swing --conditions ss_cold_hi,ff_rc_high` on commit 3049a12.
