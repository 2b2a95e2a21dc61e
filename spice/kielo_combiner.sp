* Rising-edge combiner
.subckt kielo_combiner TAP0P TAP1P TAP2P TAP3P TAP4P TAP5P TAP6P TAP7P TAP8P TAP0N TAP1N TAP2N TAP3N TAP4N TAP5N TAP6N TAP7N TAP8N CKI BUF0N BUF8N VDD VSS

* buffer every tap
* The line's edges cross mid-rail at about 2 mV/ps, so a gate threshold offset on a tap would
* move its pulse edge by about 1 ps a millivolt. Each tap, P and N, passes one buffer of the same
* size, whose wide first stage is the only gate that sees the slow edge.
NB0P1 BX0P TAP0P VSS VSS nmos_rvt l=20n nfin=72 $ wide first stage, 2.9 mV of threshold spread a device on the slow tap edge
NB0P2 BX0P TAP0P VDD VDD pmos_rvt l=20n nfin=72 $ balanced with NB0P1
NB0P3 BUF0P BX0P VSS VSS nmos_rvt l=20n nfin=12 $ fast edge into the pulse gates
NB0P4 BUF0P BX0P VDD VDD pmos_rvt l=20n nfin=12 $ balanced with NB0P3
NB0N1 BX0N TAP0N VSS VSS nmos_rvt l=20n nfin=72 $ as NB0P1
NB0N2 BX0N TAP0N VDD VDD pmos_rvt l=20n nfin=72 $ as NB0P2
NB0N3 BUF0N BX0N VSS VSS nmos_rvt l=20n nfin=12 $ as NB0P3
NB0N4 BUF0N BX0N VDD VDD pmos_rvt l=20n nfin=12 $ as NB0P4
NB1P1 BX1P TAP1P VSS VSS nmos_rvt l=20n nfin=72 $ as NB0P1
NB1P2 BX1P TAP1P VDD VDD pmos_rvt l=20n nfin=72 $ as NB0P2
NB1P3 BUF1P BX1P VSS VSS nmos_rvt l=20n nfin=12 $ as NB0P3
NB1P4 BUF1P BX1P VDD VDD pmos_rvt l=20n nfin=12 $ as NB0P4
NB1N1 BX1N TAP1N VSS VSS nmos_rvt l=20n nfin=72 $ as NB0P1
NB1N2 BX1N TAP1N VDD VDD pmos_rvt l=20n nfin=72 $ as NB0P2
NB1N3 BUF1N BX1N VSS VSS nmos_rvt l=20n nfin=12 $ as NB0P3
NB1N4 BUF1N BX1N VDD VDD pmos_rvt l=20n nfin=12 $ as NB0P4
NB2P1 BX2P TAP2P VSS VSS nmos_rvt l=20n nfin=72 $ as NB0P1
NB2P2 BX2P TAP2P VDD VDD pmos_rvt l=20n nfin=72 $ as NB0P2
NB2P3 BUF2P BX2P VSS VSS nmos_rvt l=20n nfin=12 $ as NB0P3
NB2P4 BUF2P BX2P VDD VDD pmos_rvt l=20n nfin=12 $ as NB0P4
NB2N1 BX2N TAP2N VSS VSS nmos_rvt l=20n nfin=72 $ as NB0P1
NB2N2 BX2N TAP2N VDD VDD pmos_rvt l=20n nfin=72 $ as NB0P2
NB2N3 BUF2N BX2N VSS VSS nmos_rvt l=20n nfin=12 $ as NB0P3
NB2N4 BUF2N BX2N VDD VDD pmos_rvt l=20n nfin=12 $ as NB0P4
NB3P1 BX3P TAP3P VSS VSS nmos_rvt l=20n nfin=72 $ as NB0P1
NB3P2 BX3P TAP3P VDD VDD pmos_rvt l=20n nfin=72 $ as NB0P2
NB3P3 BUF3P BX3P VSS VSS nmos_rvt l=20n nfin=12 $ as NB0P3
NB3P4 BUF3P BX3P VDD VDD pmos_rvt l=20n nfin=12 $ as NB0P4
NB3N1 BX3N TAP3N VSS VSS nmos_rvt l=20n nfin=72 $ as NB0P1
NB3N2 BX3N TAP3N VDD VDD pmos_rvt l=20n nfin=72 $ as NB0P2
NB3N3 BUF3N BX3N VSS VSS nmos_rvt l=20n nfin=12 $ as NB0P3
NB3N4 BUF3N BX3N VDD VDD pmos_rvt l=20n nfin=12 $ as NB0P4
NB4P1 BX4P TAP4P VSS VSS nmos_rvt l=20n nfin=72 $ as NB0P1
NB4P2 BX4P TAP4P VDD VDD pmos_rvt l=20n nfin=72 $ as NB0P2
NB4P3 BUF4P BX4P VSS VSS nmos_rvt l=20n nfin=12 $ as NB0P3
NB4P4 BUF4P BX4P VDD VDD pmos_rvt l=20n nfin=12 $ as NB0P4
NB4N1 BX4N TAP4N VSS VSS nmos_rvt l=20n nfin=72 $ as NB0P1
NB4N2 BX4N TAP4N VDD VDD pmos_rvt l=20n nfin=72 $ as NB0P2
NB4N3 BUF4N BX4N VSS VSS nmos_rvt l=20n nfin=12 $ as NB0P3
NB4N4 BUF4N BX4N VDD VDD pmos_rvt l=20n nfin=12 $ as NB0P4
NB5P1 BX5P TAP5P VSS VSS nmos_rvt l=20n nfin=72 $ as NB0P1
NB5P2 BX5P TAP5P VDD VDD pmos_rvt l=20n nfin=72 $ as NB0P2
NB5P3 BUF5P BX5P VSS VSS nmos_rvt l=20n nfin=12 $ as NB0P3
NB5P4 BUF5P BX5P VDD VDD pmos_rvt l=20n nfin=12 $ as NB0P4
NB5N1 BX5N TAP5N VSS VSS nmos_rvt l=20n nfin=72 $ as NB0P1
NB5N2 BX5N TAP5N VDD VDD pmos_rvt l=20n nfin=72 $ as NB0P2
NB5N3 BUF5N BX5N VSS VSS nmos_rvt l=20n nfin=12 $ as NB0P3
NB5N4 BUF5N BX5N VDD VDD pmos_rvt l=20n nfin=12 $ as NB0P4
NB6P1 BX6P TAP6P VSS VSS nmos_rvt l=20n nfin=72 $ as NB0P1
NB6P2 BX6P TAP6P VDD VDD pmos_rvt l=20n nfin=72 $ as NB0P2
NB6P3 BUF6P BX6P VSS VSS nmos_rvt l=20n nfin=12 $ as NB0P3
NB6P4 BUF6P BX6P VDD VDD pmos_rvt l=20n nfin=12 $ as NB0P4
NB6N1 BX6N TAP6N VSS VSS nmos_rvt l=20n nfin=72 $ as NB0P1
NB6N2 BX6N TAP6N VDD VDD pmos_rvt l=20n nfin=72 $ as NB0P2
NB6N3 BUF6N BX6N VSS VSS nmos_rvt l=20n nfin=12 $ as NB0P3
NB6N4 BUF6N BX6N VDD VDD pmos_rvt l=20n nfin=12 $ as NB0P4
NB7P1 BX7P TAP7P VSS VSS nmos_rvt l=20n nfin=72 $ as NB0P1
NB7P2 BX7P TAP7P VDD VDD pmos_rvt l=20n nfin=72 $ as NB0P2
NB7P3 BUF7P BX7P VSS VSS nmos_rvt l=20n nfin=12 $ as NB0P3
NB7P4 BUF7P BX7P VDD VDD pmos_rvt l=20n nfin=12 $ as NB0P4
NB7N1 BX7N TAP7N VSS VSS nmos_rvt l=20n nfin=72 $ as NB0P1
NB7N2 BX7N TAP7N VDD VDD pmos_rvt l=20n nfin=72 $ as NB0P2
NB7N3 BUF7N BX7N VSS VSS nmos_rvt l=20n nfin=12 $ as NB0P3
NB7N4 BUF7N BX7N VDD VDD pmos_rvt l=20n nfin=12 $ as NB0P4
NB8P1 BX8P TAP8P VSS VSS nmos_rvt l=20n nfin=72 $ as NB0P1
NB8P2 BX8P TAP8P VDD VDD pmos_rvt l=20n nfin=72 $ as NB0P2
NB8P3 BUF8P BX8P VSS VSS nmos_rvt l=20n nfin=12 $ as NB0P3
NB8P4 BUF8P BX8P VDD VDD pmos_rvt l=20n nfin=12 $ as NB0P4
NB8N1 BX8N TAP8N VSS VSS nmos_rvt l=20n nfin=72 $ as NB0P1
NB8N2 BX8N TAP8N VDD VDD pmos_rvt l=20n nfin=72 $ as NB0P2
NB8N3 BUF8N BX8N VSS VSS nmos_rvt l=20n nfin=12 $ as NB0P3
NB8N4 BUF8N BX8N VDD VDD pmos_rvt l=20n nfin=12 $ as NB0P4

* load every buffer like the two that drive the PFD
* BUF0N and BUF8N drive the PFD's 4-fin input inverters, so every other buffer carries a copy.
NPI0P1 PI0P BUF0P VSS VSS nmos_rvt l=20n nfin=4 $ copy of the PFD input inverter
NPI0P2 PI0P BUF0P VDD VDD pmos_rvt l=20n nfin=4 $ copy of the PFD input inverter
CPI0P PI0P VSS {0.6f*cspread}
NPI1P1 PI1P BUF1P VSS VSS nmos_rvt l=20n nfin=4 $ as NPI0P1
NPI1P2 PI1P BUF1P VDD VDD pmos_rvt l=20n nfin=4 $ as NPI0P2
CPI1P PI1P VSS {0.6f*cspread}
NPI1N1 PI1N BUF1N VSS VSS nmos_rvt l=20n nfin=4 $ as NPI0P1
NPI1N2 PI1N BUF1N VDD VDD pmos_rvt l=20n nfin=4 $ as NPI0P2
CPI1N PI1N VSS {0.6f*cspread}
NPI2P1 PI2P BUF2P VSS VSS nmos_rvt l=20n nfin=4 $ as NPI0P1
NPI2P2 PI2P BUF2P VDD VDD pmos_rvt l=20n nfin=4 $ as NPI0P2
CPI2P PI2P VSS {0.6f*cspread}
NPI2N1 PI2N BUF2N VSS VSS nmos_rvt l=20n nfin=4 $ as NPI0P1
NPI2N2 PI2N BUF2N VDD VDD pmos_rvt l=20n nfin=4 $ as NPI0P2
CPI2N PI2N VSS {0.6f*cspread}
NPI3P1 PI3P BUF3P VSS VSS nmos_rvt l=20n nfin=4 $ as NPI0P1
NPI3P2 PI3P BUF3P VDD VDD pmos_rvt l=20n nfin=4 $ as NPI0P2
CPI3P PI3P VSS {0.6f*cspread}
NPI3N1 PI3N BUF3N VSS VSS nmos_rvt l=20n nfin=4 $ as NPI0P1
NPI3N2 PI3N BUF3N VDD VDD pmos_rvt l=20n nfin=4 $ as NPI0P2
CPI3N PI3N VSS {0.6f*cspread}
NPI4P1 PI4P BUF4P VSS VSS nmos_rvt l=20n nfin=4 $ as NPI0P1
NPI4P2 PI4P BUF4P VDD VDD pmos_rvt l=20n nfin=4 $ as NPI0P2
CPI4P PI4P VSS {0.6f*cspread}
NPI4N1 PI4N BUF4N VSS VSS nmos_rvt l=20n nfin=4 $ as NPI0P1
NPI4N2 PI4N BUF4N VDD VDD pmos_rvt l=20n nfin=4 $ as NPI0P2
CPI4N PI4N VSS {0.6f*cspread}
NPI5P1 PI5P BUF5P VSS VSS nmos_rvt l=20n nfin=4 $ as NPI0P1
NPI5P2 PI5P BUF5P VDD VDD pmos_rvt l=20n nfin=4 $ as NPI0P2
CPI5P PI5P VSS {0.6f*cspread}
NPI5N1 PI5N BUF5N VSS VSS nmos_rvt l=20n nfin=4 $ as NPI0P1
NPI5N2 PI5N BUF5N VDD VDD pmos_rvt l=20n nfin=4 $ as NPI0P2
CPI5N PI5N VSS {0.6f*cspread}
NPI6P1 PI6P BUF6P VSS VSS nmos_rvt l=20n nfin=4 $ as NPI0P1
NPI6P2 PI6P BUF6P VDD VDD pmos_rvt l=20n nfin=4 $ as NPI0P2
CPI6P PI6P VSS {0.6f*cspread}
NPI6N1 PI6N BUF6N VSS VSS nmos_rvt l=20n nfin=4 $ as NPI0P1
NPI6N2 PI6N BUF6N VDD VDD pmos_rvt l=20n nfin=4 $ as NPI0P2
CPI6N PI6N VSS {0.6f*cspread}
NPI7P1 PI7P BUF7P VSS VSS nmos_rvt l=20n nfin=4 $ as NPI0P1
NPI7P2 PI7P BUF7P VDD VDD pmos_rvt l=20n nfin=4 $ as NPI0P2
CPI7P PI7P VSS {0.6f*cspread}
NPI7N1 PI7N BUF7N VSS VSS nmos_rvt l=20n nfin=4 $ as NPI0P1
NPI7N2 PI7N BUF7N VDD VDD pmos_rvt l=20n nfin=4 $ as NPI0P2
CPI7N PI7N VSS {0.6f*cspread}
NPI8P1 PI8P BUF8P VSS VSS nmos_rvt l=20n nfin=4 $ as NPI0P1
NPI8P2 PI8P BUF8P VDD VDD pmos_rvt l=20n nfin=4 $ as NPI0P2
CPI8P PI8P VSS {0.6f*cspread}

* form pulse 0 from tap 0 to tap 1
* The taps cross mid-rail at only about 2 mV/ps, so each millivolt of gate threshold moves the
* pulse width by 1 ps. Sized slvt 4 to 7, the threshold and the tap slopes offset each other and
* the width moves by about 1% of duty over tt, ss and ff, where rvt gates moved it by 6%.
N1 PULSE0 BUF0N VSS VSS nmos_slvt l=20n nfin=4 $ with the 7-fin pair sets a threshold that tracks over corners
N2 PULSE0 BUF1P VSS VSS nmos_slvt l=20n nfin=4 $ ends the pulse, same as N1
N3 STACK0 BUF1P VDD VDD pmos_slvt l=20n nfin=7 $ series pair, 7 fins against the 4-fin nmos
N4 PULSE0 BUF0N STACK0 VDD pmos_slvt l=20n nfin=7 $ inner, STACK0 is already high at the start edge

* form pulse 1 from tap 2 to tap 3
N5 PULSE1 BUF2N VSS VSS nmos_slvt l=20n nfin=4 $ as N1
N6 PULSE1 BUF3P VSS VSS nmos_slvt l=20n nfin=4 $ as N2
N7 STACK1 BUF3P VDD VDD pmos_slvt l=20n nfin=7 $ as N3
N8 PULSE1 BUF2N STACK1 VDD pmos_slvt l=20n nfin=7 $ as N4

* form pulse 2 from tap 4 to tap 5
N9 PULSE2 BUF4N VSS VSS nmos_slvt l=20n nfin=4 $ as N1
N10 PULSE2 BUF5P VSS VSS nmos_slvt l=20n nfin=4 $ as N2
N11 STACK2 BUF5P VDD VDD pmos_slvt l=20n nfin=7 $ as N3
N12 PULSE2 BUF4N STACK2 VDD pmos_slvt l=20n nfin=7 $ as N4

* form pulse 3 from tap 6 to tap 7
N13 PULSE3 BUF6N VSS VSS nmos_slvt l=20n nfin=4 $ as N1
N14 PULSE3 BUF7P VSS VSS nmos_slvt l=20n nfin=4 $ as N2
N15 STACK3 BUF7P VDD VDD pmos_slvt l=20n nfin=7 $ as N3
N16 PULSE3 BUF6N STACK3 VDD pmos_slvt l=20n nfin=7 $ as N4

* load the spare rails
* The spare rails form the pulses from each odd tap to the next even tap, so every rail
* sees its gate output switch at its rising tap edge, as the used rails do.
N17 DUMMY0 BUF1N VSS VSS nmos_slvt l=20n nfin=4 $ copy of N1
N18 DUMMY0 BUF2P VSS VSS nmos_slvt l=20n nfin=4 $ copy of N2
N19 DSTACK0 BUF2P VDD VDD pmos_slvt l=20n nfin=7 $ copy of N3
N20 DUMMY0 BUF1N DSTACK0 VDD pmos_slvt l=20n nfin=7 $ copy of N4
N21 DUMMY1 BUF3N VSS VSS nmos_slvt l=20n nfin=4 $ copy of N1
N22 DUMMY1 BUF4P VSS VSS nmos_slvt l=20n nfin=4 $ copy of N2
N23 DSTACK1 BUF4P VDD VDD pmos_slvt l=20n nfin=7 $ copy of N3
N24 DUMMY1 BUF3N DSTACK1 VDD pmos_slvt l=20n nfin=7 $ copy of N4
N25 DUMMY2 BUF5N VSS VSS nmos_slvt l=20n nfin=4 $ copy of N1
N26 DUMMY2 BUF6P VSS VSS nmos_slvt l=20n nfin=4 $ copy of N2
N27 DSTACK2 BUF6P VDD VDD pmos_slvt l=20n nfin=7 $ copy of N3
N28 DUMMY2 BUF5N DSTACK2 VDD pmos_slvt l=20n nfin=7 $ copy of N4
N29 DUMMY3 BUF7N VSS VSS nmos_slvt l=20n nfin=4 $ copy of N1
N30 DUMMY3 BUF8P VSS VSS nmos_slvt l=20n nfin=4 $ copy of N2
N31 DSTACK3 BUF8P VDD VDD pmos_slvt l=20n nfin=7 $ copy of N3
N32 DUMMY3 BUF7N DSTACK3 VDD pmos_slvt l=20n nfin=7 $ copy of N4

* load BUF0P and BUF8N
N33 DUMMYT0 BUF0P VSS VSS nmos_slvt l=20n nfin=4 $ copy of N2
N34 DUMMYT0 BUF0P VDD VDD pmos_slvt l=20n nfin=7 $ copy of N3 with its inner device on
N35 DUMMYT8 BUF8N VSS VSS nmos_slvt l=20n nfin=4 $ copy of N1
N36 DUMMYT8 BUF8N VDD VDD pmos_slvt l=20n nfin=7 $ copy of N4 with its outer device on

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
Cw_BX0P BX0P VSS {cwire*cspread*wirex}
Cw_BUF0P BUF0P VSS {cwire*cspread*wirex}
Cw_PI0P PI0P VSS {cwire*cspread*wirex}
Cw_BX0N BX0N VSS {cwire*cspread*wirex}
Cw_BUF0N BUF0N VSS {cwire*cspread*wirex}
Cw_BX1P BX1P VSS {cwire*cspread*wirex}
Cw_BUF1P BUF1P VSS {cwire*cspread*wirex}
Cw_PI1P PI1P VSS {cwire*cspread*wirex}
Cw_BX1N BX1N VSS {cwire*cspread*wirex}
Cw_BUF1N BUF1N VSS {cwire*cspread*wirex}
Cw_PI1N PI1N VSS {cwire*cspread*wirex}
Cw_BX2P BX2P VSS {cwire*cspread*wirex}
Cw_BUF2P BUF2P VSS {cwire*cspread*wirex}
Cw_PI2P PI2P VSS {cwire*cspread*wirex}
Cw_BX2N BX2N VSS {cwire*cspread*wirex}
Cw_BUF2N BUF2N VSS {cwire*cspread*wirex}
Cw_PI2N PI2N VSS {cwire*cspread*wirex}
Cw_BX3P BX3P VSS {cwire*cspread*wirex}
Cw_BUF3P BUF3P VSS {cwire*cspread*wirex}
Cw_PI3P PI3P VSS {cwire*cspread*wirex}
Cw_BX3N BX3N VSS {cwire*cspread*wirex}
Cw_BUF3N BUF3N VSS {cwire*cspread*wirex}
Cw_PI3N PI3N VSS {cwire*cspread*wirex}
Cw_BX4P BX4P VSS {cwire*cspread*wirex}
Cw_BUF4P BUF4P VSS {cwire*cspread*wirex}
Cw_PI4P PI4P VSS {cwire*cspread*wirex}
Cw_BX4N BX4N VSS {cwire*cspread*wirex}
Cw_BUF4N BUF4N VSS {cwire*cspread*wirex}
Cw_PI4N PI4N VSS {cwire*cspread*wirex}
Cw_BX5P BX5P VSS {cwire*cspread*wirex}
Cw_BUF5P BUF5P VSS {cwire*cspread*wirex}
Cw_PI5P PI5P VSS {cwire*cspread*wirex}
Cw_BX5N BX5N VSS {cwire*cspread*wirex}
Cw_BUF5N BUF5N VSS {cwire*cspread*wirex}
Cw_PI5N PI5N VSS {cwire*cspread*wirex}
Cw_BX6P BX6P VSS {cwire*cspread*wirex}
Cw_BUF6P BUF6P VSS {cwire*cspread*wirex}
Cw_PI6P PI6P VSS {cwire*cspread*wirex}
Cw_BX6N BX6N VSS {cwire*cspread*wirex}
Cw_BUF6N BUF6N VSS {cwire*cspread*wirex}
Cw_PI6N PI6N VSS {cwire*cspread*wirex}
Cw_BX7P BX7P VSS {cwire*cspread*wirex}
Cw_BUF7P BUF7P VSS {cwire*cspread*wirex}
Cw_PI7P PI7P VSS {cwire*cspread*wirex}
Cw_BX7N BX7N VSS {cwire*cspread*wirex}
Cw_BUF7N BUF7N VSS {cwire*cspread*wirex}
Cw_PI7N PI7N VSS {cwire*cspread*wirex}
Cw_BX8P BX8P VSS {cwire*cspread*wirex}
Cw_BUF8P BUF8P VSS {cwire*cspread*wirex}
Cw_PI8P PI8P VSS {cwire*cspread*wirex}
Cw_BX8N BX8N VSS {cwire*cspread*wirex}
Cw_BUF8N BUF8N VSS {cwire*cspread*wirex}
.ends kielo_combiner
