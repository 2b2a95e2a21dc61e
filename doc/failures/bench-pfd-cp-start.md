# PFD and pump bench: no start for the replica-biased pump

## What failed
Three ways to start the PFD and pump bench failed.

1. From a supply ramp with uic, as the earlier sweep started, the pump's amplifier took several ns to settle, and the charge at zero error read -61 ps of I_cp at tt and 1 GHz.
2. From an operating point with the PFD held reset, four PFD and pump copies in one deck failed at tt ("trouble with node en"), and one copy alone failed at ff and -40 C, in gmin and source stepping alike. A PFD alone with EN low failed there as well.
3. With uic and .ic on every pump node, the nodes of the BSIM-CMG devices started at 0 V and vbp moved 28 to 394 mV over the run at tt and ff.

## Cause
The PFD has nodes held by leakage alone at ff and -40 C (pending `line_operating_point_cold`). With uic, the devices' internal nodes are not set by .ic, and a capacitor to VDD takes its initial voltage against 0 V.

## Fix
The bench settles one PFD with its loads in reset from a short supply-ramp transient (0.5 ns, under 0.3 s of one core), reads the idle pump's nodes from the operating point of the currents deck, and holds every node of each copy at those values with .ic for the operating point, without uic. The operating point then converges at tt, ss and ff, and the amplifier output moves by under 0.2 mV over the run.

## Runs
`python3 benches/pfd_cp.py --corner tt|ff` during the change on commit 13f9b30's netlists, with the single-copy and PFD-only operating point decks made from its charge decks.
