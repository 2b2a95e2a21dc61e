# Pump: calibration amplifier on vbp at all times

## What failed
The first calibrated pump had the amplifier (dummy node against VC) driving the UP source's gate at all times, with no other path to vbp. The blocks bench, the pump span script and the currents deck of the PFD and pump bench read the UP current with UP held on VC and DN on the dummy node. There the dummy node only loses current, falls to VSS and the amplifier drives vbp to its lowest level: the operating point at tt and VMID gave 503 uA of UP against 47.6 uA of DN, and 32 uA of net current with both sources on VC.

A second version cut the amplifier off vbp while either source was on, with two 1-fin pmos switches in series gated by UP and DN. With both held on, the node between the two switches had only off-device leakage, and the operating point of that pump failed at tt (singular matrix at the middle node, then gmin and source stepping failed).

## Cause
The dummy node integrates UP - DN only while both sources are idle. Any state that holds a source on VC leaves it with one source alone, so it carries no information about UP - DN and the loop runs to a rail. A node between two series switches that are both off has no DC path.

## Fix
One 1-fin pmos_rvt switch gated by UP cuts the amplifier off vbp while UP is on (pulse and reset overlap), and the trim is held on Ch, tied to the reference diode (ICP). Rb (4 Mohm) from vbp to ICP gives vbp its DC level while the switch is off, so a bench that holds UP on reads the untrimmed UP source at the reference diode's voltage (47.3 against 47.1 uA at tt and VMID with 50 fins; 64 fins against a 62-fin diode in the kept version). Rdh (10 Mohm) from the dummy node to VC gives the dummy node a DC level with both sources on VC; without it the operating point failed at ff and VMID - 150 mV. Such benches read the untrimmed mismatch over the VC span (+8.1 to -5.8 % at tt, band 2, code 128), which the trim takes out in operation.

## Runs
Operating points of single pumps (UP on VC, both on VC, both idle) with ideal ICP of 44 uA at tt, ss and ff and VC at VMID and VMID +- 100 and 150 mV, scratch decks on the netlist of commit e7cc5d7 with NG1's gate tied to VSS (first version) and on its predecessor with two gate switches; `python3 benches/pump_span.py --corner tt --band 2 --code 128` on commit e7cc5d7.
