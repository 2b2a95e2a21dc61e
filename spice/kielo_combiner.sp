* Rising-edge combiner
.subckt kielo_combiner TAP0P TAP1P TAP2P TAP3P TAP4P TAP5P TAP6P TAP7P TAP8P TAP0N TAP1N TAP2N TAP3N TAP4N TAP5N TAP6N TAP7N TAP8N CKI VDD VSS

* form pulse 0 from tap 0 to tap 1
* The taps cross mid-rail at only about 2 mV/ps, so each millivolt of gate threshold moves the
* pulse width by 1 ps. Sized slvt 4 to 7, the threshold and the tap slopes offset each other and
* the width moves by about 1% of duty over tt, ss and ff, where rvt gates moved it by 6%.
N1 PULSE0 TAP0N VSS VSS nmos_slvt l=20n nfin=4 $ with the 7-fin pair sets a threshold that tracks over corners
N2 PULSE0 TAP1P VSS VSS nmos_slvt l=20n nfin=4 $ ends the pulse, same as N1
N3 STACK0 TAP1P VDD VDD pmos_slvt l=20n nfin=7 $ series pair, 7 fins against the 4-fin nmos
N4 PULSE0 TAP0N STACK0 VDD pmos_slvt l=20n nfin=7 $ inner, STACK0 is already high at the start edge

* form pulse 1 from tap 2 to tap 3
N5 PULSE1 TAP2N VSS VSS nmos_slvt l=20n nfin=4 $ as N1
N6 PULSE1 TAP3P VSS VSS nmos_slvt l=20n nfin=4 $ as N2
N7 STACK1 TAP3P VDD VDD pmos_slvt l=20n nfin=7 $ as N3
N8 PULSE1 TAP2N STACK1 VDD pmos_slvt l=20n nfin=7 $ as N4

* form pulse 2 from tap 4 to tap 5
N9 PULSE2 TAP4N VSS VSS nmos_slvt l=20n nfin=4 $ as N1
N10 PULSE2 TAP5P VSS VSS nmos_slvt l=20n nfin=4 $ as N2
N11 STACK2 TAP5P VDD VDD pmos_slvt l=20n nfin=7 $ as N3
N12 PULSE2 TAP4N STACK2 VDD pmos_slvt l=20n nfin=7 $ as N4

* form pulse 3 from tap 6 to tap 7
N13 PULSE3 TAP6N VSS VSS nmos_slvt l=20n nfin=4 $ as N1
N14 PULSE3 TAP7P VSS VSS nmos_slvt l=20n nfin=4 $ as N2
N15 STACK3 TAP7P VDD VDD pmos_slvt l=20n nfin=7 $ as N3
N16 PULSE3 TAP6N STACK3 VDD pmos_slvt l=20n nfin=7 $ as N4

* load the spare rails
* The spare rails form the pulses from each odd tap to the next even tap, so every rail
* sees its gate output switch at its rising tap edge, as the used rails do.
N17 DUMMY0 TAP1N VSS VSS nmos_slvt l=20n nfin=4 $ copy of N1
N18 DUMMY0 TAP2P VSS VSS nmos_slvt l=20n nfin=4 $ copy of N2
N19 DSTACK0 TAP2P VDD VDD pmos_slvt l=20n nfin=7 $ copy of N3
N20 DUMMY0 TAP1N DSTACK0 VDD pmos_slvt l=20n nfin=7 $ copy of N4
N21 DUMMY1 TAP3N VSS VSS nmos_slvt l=20n nfin=4 $ copy of N1
N22 DUMMY1 TAP4P VSS VSS nmos_slvt l=20n nfin=4 $ copy of N2
N23 DSTACK1 TAP4P VDD VDD pmos_slvt l=20n nfin=7 $ copy of N3
N24 DUMMY1 TAP3N DSTACK1 VDD pmos_slvt l=20n nfin=7 $ copy of N4
N25 DUMMY2 TAP5N VSS VSS nmos_slvt l=20n nfin=4 $ copy of N1
N26 DUMMY2 TAP6P VSS VSS nmos_slvt l=20n nfin=4 $ copy of N2
N27 DSTACK2 TAP6P VDD VDD pmos_slvt l=20n nfin=7 $ copy of N3
N28 DUMMY2 TAP5N DSTACK2 VDD pmos_slvt l=20n nfin=7 $ copy of N4
N29 DUMMY3 TAP7N VSS VSS nmos_slvt l=20n nfin=4 $ copy of N1
N30 DUMMY3 TAP8P VSS VSS nmos_slvt l=20n nfin=4 $ copy of N2
N31 DSTACK3 TAP8P VDD VDD pmos_slvt l=20n nfin=7 $ copy of N3
N32 DUMMY3 TAP7N DSTACK3 VDD pmos_slvt l=20n nfin=7 $ copy of N4

* load TAP0P and TAP8N
N33 DUMMYT0 TAP0P VSS VSS nmos_slvt l=20n nfin=4 $ copy of N2
N34 DUMMYT0 TAP0P VDD VDD pmos_slvt l=20n nfin=7 $ copy of N3 with its inner device on
N35 DUMMYT8 TAP8N VSS VSS nmos_slvt l=20n nfin=4 $ copy of N1
N36 DUMMYT8 TAP8N VDD VDD pmos_slvt l=20n nfin=7 $ copy of N4 with its outer device on

* merge the pulses in pairs
* Each series pair is split into two half stacks of opposite order, so every pulse sees
* the same stack on both edges. Plain stacks spread the 4 GHz output cycles over 6 ps.
N37 PAIR01 PULSE0 VSS VSS nmos_rvt l=20n nfin=2 $ pulls low at tap 0
N38 PAIR01 PULSE1 VSS VSS nmos_rvt l=20n nfin=2 $ pulls low at tap 2
N39 PSTACK01A PULSE0 VDD VDD pmos_rvt l=20n nfin=2 $ half of a 4-fin series pair
N40 PAIR01 PULSE1 PSTACK01A VDD pmos_rvt l=20n nfin=2 $ half of a 4-fin series pair
N41 PSTACK01B PULSE1 VDD VDD pmos_rvt l=20n nfin=2 $ mirror half stack
N42 PAIR01 PULSE0 PSTACK01B VDD pmos_rvt l=20n nfin=2 $ mirror half stack
N43 PAIR23 PULSE2 VSS VSS nmos_rvt l=20n nfin=2 $ pulls low at tap 4
N44 PAIR23 PULSE3 VSS VSS nmos_rvt l=20n nfin=2 $ pulls low at tap 6
N45 PSTACK23A PULSE2 VDD VDD pmos_rvt l=20n nfin=2 $ as N39
N46 PAIR23 PULSE3 PSTACK23A VDD pmos_rvt l=20n nfin=2 $ as N40
N47 PSTACK23B PULSE3 VDD VDD pmos_rvt l=20n nfin=2 $ as N41
N48 PAIR23 PULSE2 PSTACK23B VDD pmos_rvt l=20n nfin=2 $ as N42

* join the pairs
N49 CKI PAIR01 VDD VDD pmos_rvt l=20n nfin=3 $ rising edge at taps 0 and 2
N50 CKI PAIR23 VDD VDD pmos_rvt l=20n nfin=3 $ rising edge at taps 4 and 6
N51 CKI PAIR01 NSTACKA VSS nmos_rvt l=20n nfin=2 $ half of a 4-fin series pair
N52 NSTACKA PAIR23 VSS VSS nmos_rvt l=20n nfin=2 $ half of a 4-fin series pair
N53 CKI PAIR23 NSTACKB VSS nmos_rvt l=20n nfin=2 $ mirror half stack
N54 NSTACKB PAIR01 VSS VSS nmos_rvt l=20n nfin=2 $ mirror half stack

* add wire load
Cw_PULSE0 PULSE0 VSS {cwire*cspread*wirex}
Cw_PULSE1 PULSE1 VSS {cwire*cspread*wirex}
Cw_PULSE2 PULSE2 VSS {cwire*cspread*wirex}
Cw_PULSE3 PULSE3 VSS {cwire*cspread*wirex}
Cw_STACK0 STACK0 VSS {cwire*cspread*wirex}
Cw_STACK1 STACK1 VSS {cwire*cspread*wirex}
Cw_STACK2 STACK2 VSS {cwire*cspread*wirex}
Cw_STACK3 STACK3 VSS {cwire*cspread*wirex}
Cw_DUMMY0 DUMMY0 VSS {cwire*cspread*wirex}
Cw_DUMMY1 DUMMY1 VSS {cwire*cspread*wirex}
Cw_DUMMY2 DUMMY2 VSS {cwire*cspread*wirex}
Cw_DUMMY3 DUMMY3 VSS {cwire*cspread*wirex}
Cw_DSTACK0 DSTACK0 VSS {cwire*cspread*wirex}
Cw_DSTACK1 DSTACK1 VSS {cwire*cspread*wirex}
Cw_DSTACK2 DSTACK2 VSS {cwire*cspread*wirex}
Cw_DSTACK3 DSTACK3 VSS {cwire*cspread*wirex}
Cw_DUMMYT0 DUMMYT0 VSS {cwire*cspread*wirex}
Cw_DUMMYT8 DUMMYT8 VSS {cwire*cspread*wirex}
Cw_PAIR01 PAIR01 VSS {cwire*cspread*wirex}
Cw_PAIR23 PAIR23 VSS {cwire*cspread*wirex}
Cw_PSTACK01A PSTACK01A VSS {cwire*cspread*wirex}
Cw_PSTACK01B PSTACK01B VSS {cwire*cspread*wirex}
Cw_PSTACK23A PSTACK23A VSS {cwire*cspread*wirex}
Cw_PSTACK23B PSTACK23B VSS {cwire*cspread*wirex}
Cw_NSTACKA NSTACKA VSS {cwire*cspread*wirex}
Cw_NSTACKB NSTACKB VSS {cwire*cspread*wirex}
Cw_CKI CKI VSS {cwire*cspread*wirex}
.ends kielo_combiner
