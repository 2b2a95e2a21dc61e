# Pump: net charge falls at low VC on the calibrated pump

## What failed
On the calibrated pump the PFD and pump bench reads a net charge at zero error of -1.34, -0.05 and +0.52 ps of I_cp at tt and VC at VMID - 100, 0 and +100 mV, -1.87, -0.56 and -0.19 ps at ss and -1.07, +0.72 and +1.12 ps at ff. ss at VMID - 100 mV misses the row's 1.5 ps. Not fixed.

## Cause
Not fully traced. The charge falls by 1.3 to 1.8 ps from VMID to VMID - 100 mV at every corner. On the replica-biased pump the dummy follower sat above VC by 3.7 to 5.5 mV at VMID - 100 mV and by 1.7 to 2.9 mV at VMID; each switching shares the sources' drain charge with VC by that offset, which added positive charge at low VC and offset this trend, and the PFD's final stages were tuned with it (doc/failures/pfd-cp-net-charge.md). The calibrated pump holds the dummy node within 0.1 to 1.0 mV of VC everywhere, so the trend of the switches and the PFD shows. At low VC the pmos switch pair crosses where both devices are nearly off.

## Next
Centre the range with the PFD's final-inverter sizes (one fin moves it by 1 to 4 ps) or reduce the trend at the switches; a VC-dependent amplifier offset would copy the follower's but would not hold over the corners.

## Runs
`python3 benches/pfd_cp.py --corner C --vc-offset X` for C in tt, ss, ff and X in -100, 0, 100, on commit e7cc5d7.
