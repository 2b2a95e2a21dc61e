* Rising-edge combiner
.subckt kielo_combiner TAP0P TAP1P TAP2P TAP3P TAP4P TAP5P TAP6P TAP7P TAP8P TAP0N TAP1N TAP2N TAP3N TAP4N TAP5N TAP6N TAP7N TAP8N CKI BUF0N BUF8N VDD VSS

* buffer every tap
* Only the first stage sees the line's slow edge, so its switching point sets the pulse widths
* at about 1 ps a millivolt. Its slvt series pairs move that point by 12 mV over tt, ss and ff,
* against 15 mV for rvt, and the pulse gates' weak pull-up takes up most of the rest. Single slvt
* devices drew four times the power. A second stage of 12 fins rang under the tuning decks' 5 ps
* steps and stopped them.
NB0P1 BX0P TAP0P NS0P VSS nmos_slvt l=20n nfin=28 $ 28 + 28 and 44 + 44 fins keep the 144 fins of gate that the line is sized against
NB0P2 NS0P TAP0P VSS VSS nmos_slvt l=20n nfin=28 $ series pair, about 1 ps of delay spread on the 2 mV/ps edge
NB0P3 BX0P TAP0P PS0P VDD pmos_slvt l=20n nfin=44 $ 44 fins against 28 put the switching point 2 mV above mid-rail at tt
NB0P4 PS0P TAP0P VDD VDD pmos_slvt l=20n nfin=44 $ series pair with NB0P3
NB0P5 BUF0P BX0P VSS VSS nmos_rvt l=20n nfin=3 $ 3 fins, slow enough to keep the duty within 47 to 53% at ss, -40 C and ff, 125 C
NB0P6 BUF0P BX0P VDD VDD pmos_rvt l=20n nfin=3 $ edge of 33 to 90 mV/ps into the pulse gate
NB0N1 BX0N TAP0N NS0N VSS nmos_slvt l=20n nfin=28 $ as NB0P1
NB0N2 NS0N TAP0N VSS VSS nmos_slvt l=20n nfin=28 $ as NB0P2
NB0N3 BX0N TAP0N PS0N VDD pmos_slvt l=20n nfin=44 $ as NB0P3
NB0N4 PS0N TAP0N VDD VDD pmos_slvt l=20n nfin=44 $ as NB0P4
NB0N5 BUF0N BX0N VSS VSS nmos_rvt l=20n nfin=3 $ as NB0P5
NB0N6 BUF0N BX0N VDD VDD pmos_rvt l=20n nfin=3 $ as NB0P6
NB1P1 BX1P TAP1P NS1P VSS nmos_slvt l=20n nfin=28 $ as NB0P1
NB1P2 NS1P TAP1P VSS VSS nmos_slvt l=20n nfin=28 $ as NB0P2
NB1P3 BX1P TAP1P PS1P VDD pmos_slvt l=20n nfin=44 $ as NB0P3
NB1P4 PS1P TAP1P VDD VDD pmos_slvt l=20n nfin=44 $ as NB0P4
NB1P5 BUF1P BX1P VSS VSS nmos_rvt l=20n nfin=3 $ as NB0P5
NB1P6 BUF1P BX1P VDD VDD pmos_rvt l=20n nfin=3 $ as NB0P6
NB1N1 BX1N TAP1N NS1N VSS nmos_slvt l=20n nfin=28 $ as NB0P1
NB1N2 NS1N TAP1N VSS VSS nmos_slvt l=20n nfin=28 $ as NB0P2
NB1N3 BX1N TAP1N PS1N VDD pmos_slvt l=20n nfin=44 $ as NB0P3
NB1N4 PS1N TAP1N VDD VDD pmos_slvt l=20n nfin=44 $ as NB0P4
NB1N5 BUF1N BX1N VSS VSS nmos_rvt l=20n nfin=3 $ as NB0P5
NB1N6 BUF1N BX1N VDD VDD pmos_rvt l=20n nfin=3 $ as NB0P6
NB2P1 BX2P TAP2P NS2P VSS nmos_slvt l=20n nfin=28 $ as NB0P1
NB2P2 NS2P TAP2P VSS VSS nmos_slvt l=20n nfin=28 $ as NB0P2
NB2P3 BX2P TAP2P PS2P VDD pmos_slvt l=20n nfin=44 $ as NB0P3
NB2P4 PS2P TAP2P VDD VDD pmos_slvt l=20n nfin=44 $ as NB0P4
NB2P5 BUF2P BX2P VSS VSS nmos_rvt l=20n nfin=3 $ as NB0P5
NB2P6 BUF2P BX2P VDD VDD pmos_rvt l=20n nfin=3 $ as NB0P6
NB2N1 BX2N TAP2N NS2N VSS nmos_slvt l=20n nfin=28 $ as NB0P1
NB2N2 NS2N TAP2N VSS VSS nmos_slvt l=20n nfin=28 $ as NB0P2
NB2N3 BX2N TAP2N PS2N VDD pmos_slvt l=20n nfin=44 $ as NB0P3
NB2N4 PS2N TAP2N VDD VDD pmos_slvt l=20n nfin=44 $ as NB0P4
NB2N5 BUF2N BX2N VSS VSS nmos_rvt l=20n nfin=3 $ as NB0P5
NB2N6 BUF2N BX2N VDD VDD pmos_rvt l=20n nfin=3 $ as NB0P6
NB3P1 BX3P TAP3P NS3P VSS nmos_slvt l=20n nfin=28 $ as NB0P1
NB3P2 NS3P TAP3P VSS VSS nmos_slvt l=20n nfin=28 $ as NB0P2
NB3P3 BX3P TAP3P PS3P VDD pmos_slvt l=20n nfin=44 $ as NB0P3
NB3P4 PS3P TAP3P VDD VDD pmos_slvt l=20n nfin=44 $ as NB0P4
NB3P5 BUF3P BX3P VSS VSS nmos_rvt l=20n nfin=3 $ as NB0P5
NB3P6 BUF3P BX3P VDD VDD pmos_rvt l=20n nfin=3 $ as NB0P6
NB3N1 BX3N TAP3N NS3N VSS nmos_slvt l=20n nfin=28 $ as NB0P1
NB3N2 NS3N TAP3N VSS VSS nmos_slvt l=20n nfin=28 $ as NB0P2
NB3N3 BX3N TAP3N PS3N VDD pmos_slvt l=20n nfin=44 $ as NB0P3
NB3N4 PS3N TAP3N VDD VDD pmos_slvt l=20n nfin=44 $ as NB0P4
NB3N5 BUF3N BX3N VSS VSS nmos_rvt l=20n nfin=3 $ as NB0P5
NB3N6 BUF3N BX3N VDD VDD pmos_rvt l=20n nfin=3 $ as NB0P6
NB4P1 BX4P TAP4P NS4P VSS nmos_slvt l=20n nfin=28 $ as NB0P1
NB4P2 NS4P TAP4P VSS VSS nmos_slvt l=20n nfin=28 $ as NB0P2
NB4P3 BX4P TAP4P PS4P VDD pmos_slvt l=20n nfin=44 $ as NB0P3
NB4P4 PS4P TAP4P VDD VDD pmos_slvt l=20n nfin=44 $ as NB0P4
NB4P5 BUF4P BX4P VSS VSS nmos_rvt l=20n nfin=3 $ as NB0P5
NB4P6 BUF4P BX4P VDD VDD pmos_rvt l=20n nfin=3 $ as NB0P6
NB4N1 BX4N TAP4N NS4N VSS nmos_slvt l=20n nfin=28 $ as NB0P1
NB4N2 NS4N TAP4N VSS VSS nmos_slvt l=20n nfin=28 $ as NB0P2
NB4N3 BX4N TAP4N PS4N VDD pmos_slvt l=20n nfin=44 $ as NB0P3
NB4N4 PS4N TAP4N VDD VDD pmos_slvt l=20n nfin=44 $ as NB0P4
NB4N5 BUF4N BX4N VSS VSS nmos_rvt l=20n nfin=3 $ as NB0P5
NB4N6 BUF4N BX4N VDD VDD pmos_rvt l=20n nfin=3 $ as NB0P6
NB5P1 BX5P TAP5P NS5P VSS nmos_slvt l=20n nfin=28 $ as NB0P1
NB5P2 NS5P TAP5P VSS VSS nmos_slvt l=20n nfin=28 $ as NB0P2
NB5P3 BX5P TAP5P PS5P VDD pmos_slvt l=20n nfin=44 $ as NB0P3
NB5P4 PS5P TAP5P VDD VDD pmos_slvt l=20n nfin=44 $ as NB0P4
NB5P5 BUF5P BX5P VSS VSS nmos_rvt l=20n nfin=3 $ as NB0P5
NB5P6 BUF5P BX5P VDD VDD pmos_rvt l=20n nfin=3 $ as NB0P6
NB5N1 BX5N TAP5N NS5N VSS nmos_slvt l=20n nfin=28 $ as NB0P1
NB5N2 NS5N TAP5N VSS VSS nmos_slvt l=20n nfin=28 $ as NB0P2
NB5N3 BX5N TAP5N PS5N VDD pmos_slvt l=20n nfin=44 $ as NB0P3
NB5N4 PS5N TAP5N VDD VDD pmos_slvt l=20n nfin=44 $ as NB0P4
NB5N5 BUF5N BX5N VSS VSS nmos_rvt l=20n nfin=3 $ as NB0P5
NB5N6 BUF5N BX5N VDD VDD pmos_rvt l=20n nfin=3 $ as NB0P6
NB6P1 BX6P TAP6P NS6P VSS nmos_slvt l=20n nfin=28 $ as NB0P1
NB6P2 NS6P TAP6P VSS VSS nmos_slvt l=20n nfin=28 $ as NB0P2
NB6P3 BX6P TAP6P PS6P VDD pmos_slvt l=20n nfin=44 $ as NB0P3
NB6P4 PS6P TAP6P VDD VDD pmos_slvt l=20n nfin=44 $ as NB0P4
NB6P5 BUF6P BX6P VSS VSS nmos_rvt l=20n nfin=3 $ as NB0P5
NB6P6 BUF6P BX6P VDD VDD pmos_rvt l=20n nfin=3 $ as NB0P6
NB6N1 BX6N TAP6N NS6N VSS nmos_slvt l=20n nfin=28 $ as NB0P1
NB6N2 NS6N TAP6N VSS VSS nmos_slvt l=20n nfin=28 $ as NB0P2
NB6N3 BX6N TAP6N PS6N VDD pmos_slvt l=20n nfin=44 $ as NB0P3
NB6N4 PS6N TAP6N VDD VDD pmos_slvt l=20n nfin=44 $ as NB0P4
NB6N5 BUF6N BX6N VSS VSS nmos_rvt l=20n nfin=3 $ as NB0P5
NB6N6 BUF6N BX6N VDD VDD pmos_rvt l=20n nfin=3 $ as NB0P6
NB7P1 BX7P TAP7P NS7P VSS nmos_slvt l=20n nfin=28 $ as NB0P1
NB7P2 NS7P TAP7P VSS VSS nmos_slvt l=20n nfin=28 $ as NB0P2
NB7P3 BX7P TAP7P PS7P VDD pmos_slvt l=20n nfin=44 $ as NB0P3
NB7P4 PS7P TAP7P VDD VDD pmos_slvt l=20n nfin=44 $ as NB0P4
NB7P5 BUF7P BX7P VSS VSS nmos_rvt l=20n nfin=3 $ as NB0P5
NB7P6 BUF7P BX7P VDD VDD pmos_rvt l=20n nfin=3 $ as NB0P6
NB7N1 BX7N TAP7N NS7N VSS nmos_slvt l=20n nfin=28 $ as NB0P1
NB7N2 NS7N TAP7N VSS VSS nmos_slvt l=20n nfin=28 $ as NB0P2
NB7N3 BX7N TAP7N PS7N VDD pmos_slvt l=20n nfin=44 $ as NB0P3
NB7N4 PS7N TAP7N VDD VDD pmos_slvt l=20n nfin=44 $ as NB0P4
NB7N5 BUF7N BX7N VSS VSS nmos_rvt l=20n nfin=3 $ as NB0P5
NB7N6 BUF7N BX7N VDD VDD pmos_rvt l=20n nfin=3 $ as NB0P6
NB8P1 BX8P TAP8P NS8P VSS nmos_slvt l=20n nfin=28 $ as NB0P1
NB8P2 NS8P TAP8P VSS VSS nmos_slvt l=20n nfin=28 $ as NB0P2
NB8P3 BX8P TAP8P PS8P VDD pmos_slvt l=20n nfin=44 $ as NB0P3
NB8P4 PS8P TAP8P VDD VDD pmos_slvt l=20n nfin=44 $ as NB0P4
NB8P5 BUF8P BX8P VSS VSS nmos_rvt l=20n nfin=3 $ as NB0P5
NB8P6 BUF8P BX8P VDD VDD pmos_rvt l=20n nfin=3 $ as NB0P6
NB8N1 BX8N TAP8N NS8N VSS nmos_slvt l=20n nfin=28 $ as NB0P1
NB8N2 NS8N TAP8N VSS VSS nmos_slvt l=20n nfin=28 $ as NB0P2
NB8N3 BX8N TAP8N PS8N VDD pmos_slvt l=20n nfin=44 $ as NB0P3
NB8N4 PS8N TAP8N VDD VDD pmos_slvt l=20n nfin=44 $ as NB0P4
NB8N5 BUF8N BX8N VSS VSS nmos_rvt l=20n nfin=3 $ as NB0P5
NB8N6 BUF8N BX8N VDD VDD pmos_rvt l=20n nfin=3 $ as NB0P6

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
N1 PULSE0 BUF0N VSS VSS nmos_slvt l=20n nfin=4 $ 12.5 mV of threshold spread, under 0.5 ps on the buffered edge
N2 PULSE0 BUF1P VSS VSS nmos_slvt l=20n nfin=4 $ ends the pulse, same as N1
N3 STACK0 BUF1P VDD VDD pmos_slvt l=20n nfin=4 $ series pair, the slow rise shortens the pulses most at ss
N4 PULSE0 BUF0N STACK0 VDD pmos_slvt l=20n nfin=4 $ inner, STACK0 is already high at the start edge

* form pulse 1 from tap 2 to tap 3
N5 PULSE1 BUF2N VSS VSS nmos_slvt l=20n nfin=4 $ as N1
N6 PULSE1 BUF3P VSS VSS nmos_slvt l=20n nfin=4 $ as N2
N7 STACK1 BUF3P VDD VDD pmos_slvt l=20n nfin=4 $ as N3
N8 PULSE1 BUF2N STACK1 VDD pmos_slvt l=20n nfin=4 $ as N4

* form pulse 2 from tap 4 to tap 5
N9 PULSE2 BUF4N VSS VSS nmos_slvt l=20n nfin=4 $ as N1
N10 PULSE2 BUF5P VSS VSS nmos_slvt l=20n nfin=4 $ as N2
N11 STACK2 BUF5P VDD VDD pmos_slvt l=20n nfin=4 $ as N3
N12 PULSE2 BUF4N STACK2 VDD pmos_slvt l=20n nfin=4 $ as N4

* form pulse 3 from tap 6 to tap 7
N13 PULSE3 BUF6N VSS VSS nmos_slvt l=20n nfin=4 $ as N1
N14 PULSE3 BUF7P VSS VSS nmos_slvt l=20n nfin=4 $ as N2
N15 STACK3 BUF7P VDD VDD pmos_slvt l=20n nfin=4 $ as N3
N16 PULSE3 BUF6N STACK3 VDD pmos_slvt l=20n nfin=4 $ as N4

* load the spare rails
* The spare rails form the pulses from each odd tap to the next even tap, so every buffer
* sees its gate output switch at its rising tap edge, as the used ones do.
N17 DUMMY0 BUF1N VSS VSS nmos_slvt l=20n nfin=4 $ copy of N1
N18 DUMMY0 BUF2P VSS VSS nmos_slvt l=20n nfin=4 $ copy of N2
N19 DSTACK0 BUF2P VDD VDD pmos_slvt l=20n nfin=4 $ copy of N3
N20 DUMMY0 BUF1N DSTACK0 VDD pmos_slvt l=20n nfin=4 $ copy of N4
N21 DUMMY1 BUF3N VSS VSS nmos_slvt l=20n nfin=4 $ copy of N1
N22 DUMMY1 BUF4P VSS VSS nmos_slvt l=20n nfin=4 $ copy of N2
N23 DSTACK1 BUF4P VDD VDD pmos_slvt l=20n nfin=4 $ copy of N3
N24 DUMMY1 BUF3N DSTACK1 VDD pmos_slvt l=20n nfin=4 $ copy of N4
N25 DUMMY2 BUF5N VSS VSS nmos_slvt l=20n nfin=4 $ copy of N1
N26 DUMMY2 BUF6P VSS VSS nmos_slvt l=20n nfin=4 $ copy of N2
N27 DSTACK2 BUF6P VDD VDD pmos_slvt l=20n nfin=4 $ copy of N3
N28 DUMMY2 BUF5N DSTACK2 VDD pmos_slvt l=20n nfin=4 $ copy of N4
N29 DUMMY3 BUF7N VSS VSS nmos_slvt l=20n nfin=4 $ copy of N1
N30 DUMMY3 BUF8P VSS VSS nmos_slvt l=20n nfin=4 $ copy of N2
N31 DSTACK3 BUF8P VDD VDD pmos_slvt l=20n nfin=4 $ copy of N3
N32 DUMMY3 BUF7N DSTACK3 VDD pmos_slvt l=20n nfin=4 $ copy of N4

* load BUF0P and BUF8N
* The loop locks BUF8N to BUF0N, so BUF8N drives a whole copy of pulse gate 0 with its tap 1
* input held low, and its output carries a copy of the merge gate input.
N33 DUMMYT8 BUF8N VSS VSS nmos_slvt l=20n nfin=4 $ copy of N1
N34 DUMMYT8 VSS VSS VSS nmos_slvt l=20n nfin=4 $ copy of N2, held off
N35 DSTACKT8 VSS VDD VDD pmos_slvt l=20n nfin=4 $ copy of N3, held on
N36 DUMMYT8 BUF8N DSTACKT8 VDD pmos_slvt l=20n nfin=4 $ copy of N4
N37 MERGET8 DUMMYT8 VSS VSS nmos_rvt l=20n nfin=4 $ copy of the merge gate's nmos input
N38 MERGET8 DUMMYT8 VDD VDD pmos_rvt l=20n nfin=8 $ copy of its two pmos inputs
N39 DUMMYT0 BUF0P VSS VSS nmos_slvt l=20n nfin=4 $ copy of N2
N40 DUMMYT0 BUF0P VDD VDD pmos_slvt l=20n nfin=4 $ copy of N3 with its inner device on

* merge the pulses in pairs
* Each series pair is split into two half stacks of opposite order, so every pulse sees
* the same stack on both edges. Plain stacks spread the 4 GHz output cycles over 6 ps.
N41 PAIR01 PULSE0 VSS VSS nmos_rvt l=20n nfin=4 $ pulls low at tap 0, at 2 fins this tree set most of the duty spread under mismatch
N42 PAIR01 PULSE1 VSS VSS nmos_rvt l=20n nfin=4 $ pulls low at tap 2
N43 PSTACK01A PULSE0 VDD VDD pmos_rvt l=20n nfin=4 $ half of a series pair of 8 fins
N44 PAIR01 PULSE1 PSTACK01A VDD pmos_rvt l=20n nfin=4 $ half of a series pair of 8 fins
N45 PSTACK01B PULSE1 VDD VDD pmos_rvt l=20n nfin=4 $ mirror half stack
N46 PAIR01 PULSE0 PSTACK01B VDD pmos_rvt l=20n nfin=4 $ mirror half stack
N47 PAIR23 PULSE2 VSS VSS nmos_rvt l=20n nfin=4 $ pulls low at tap 4
N48 PAIR23 PULSE3 VSS VSS nmos_rvt l=20n nfin=4 $ pulls low at tap 6
N49 PSTACK23A PULSE2 VDD VDD pmos_rvt l=20n nfin=4 $ as N43
N50 PAIR23 PULSE3 PSTACK23A VDD pmos_rvt l=20n nfin=4 $ as N44
N51 PSTACK23B PULSE3 VDD VDD pmos_rvt l=20n nfin=4 $ as N45
N52 PAIR23 PULSE2 PSTACK23B VDD pmos_rvt l=20n nfin=4 $ as N46

* join the pairs
N53 CKI PAIR01 VDD VDD pmos_rvt l=20n nfin=6 $ rising edge at taps 0 and 2, sized with the merge gates
N54 CKI PAIR23 VDD VDD pmos_rvt l=20n nfin=6 $ rising edge at taps 4 and 6
N55 CKI PAIR01 NSTACKA VSS nmos_rvt l=20n nfin=4 $ half of a series pair of 8 fins
N56 NSTACKA PAIR23 VSS VSS nmos_rvt l=20n nfin=4 $ half of a series pair of 8 fins
N57 CKI PAIR23 NSTACKB VSS nmos_rvt l=20n nfin=4 $ mirror half stack
N58 NSTACKB PAIR01 VSS VSS nmos_rvt l=20n nfin=4 $ mirror half stack

* slow the gate and stack nodes
* Each gate output and stack node carries 1 fF. With the wire load alone these nodes switched in
* a picosecond or two behind the buffered edges, rang under the tuning decks' 5 ps steps and
* stopped them on their time step.
CS_PULSE0 PULSE0 VSS {1f*cspread}
CS_PULSE1 PULSE1 VSS {1f*cspread}
CS_PULSE2 PULSE2 VSS {1f*cspread}
CS_PULSE3 PULSE3 VSS {1f*cspread}
CS_STACK0 STACK0 VSS {1f*cspread}
CS_STACK1 STACK1 VSS {1f*cspread}
CS_STACK2 STACK2 VSS {1f*cspread}
CS_STACK3 STACK3 VSS {1f*cspread}
CS_DSTACK0 DSTACK0 VSS {1f*cspread}
CS_DSTACK1 DSTACK1 VSS {1f*cspread}
CS_DSTACK2 DSTACK2 VSS {1f*cspread}
CS_DSTACK3 DSTACK3 VSS {1f*cspread}
CS_DSTACKT8 DSTACKT8 VSS {1f*cspread}
CS_DUMMYT8 DUMMYT8 VSS {1f*cspread}
CS_MERGET8 MERGET8 VSS {1f*cspread}
CS_PSTACK01A PSTACK01A VSS {1f*cspread}
CS_PSTACK01B PSTACK01B VSS {1f*cspread}
CS_PSTACK23A PSTACK23A VSS {1f*cspread}
CS_PSTACK23B PSTACK23B VSS {1f*cspread}
CS_NSTACKA NSTACKA VSS {1f*cspread}
CS_NSTACKB NSTACKB VSS {1f*cspread}
* The spare gate outputs carry 1 fF and about 0.8 fF for the merge gate input they lack.
CS_DUMMY0 DUMMY0 VSS {1.8f*cspread}
CS_DUMMY1 DUMMY1 VSS {1.8f*cspread}
CS_DUMMY2 DUMMY2 VSS {1.8f*cspread}
CS_DUMMY3 DUMMY3 VSS {1.8f*cspread}
CS_DUMMYT0 DUMMYT0 VSS {1.8f*cspread}

* add wire load
Cw_BX0P BX0P VSS {cwire*cspread*wirex}
Cw_BUF0P BUF0P VSS {cwire*cspread*wirex}
Cw_NS0P NS0P VSS {cwire*cspread*wirex}
Cw_PS0P PS0P VSS {cwire*cspread*wirex}
Cw_PI0P PI0P VSS {cwire*cspread*wirex}
Cw_BX0N BX0N VSS {cwire*cspread*wirex}
Cw_BUF0N BUF0N VSS {cwire*cspread*wirex}
Cw_NS0N NS0N VSS {cwire*cspread*wirex}
Cw_PS0N PS0N VSS {cwire*cspread*wirex}
Cw_BX1P BX1P VSS {cwire*cspread*wirex}
Cw_BUF1P BUF1P VSS {cwire*cspread*wirex}
Cw_NS1P NS1P VSS {cwire*cspread*wirex}
Cw_PS1P PS1P VSS {cwire*cspread*wirex}
Cw_PI1P PI1P VSS {cwire*cspread*wirex}
Cw_BX1N BX1N VSS {cwire*cspread*wirex}
Cw_BUF1N BUF1N VSS {cwire*cspread*wirex}
Cw_NS1N NS1N VSS {cwire*cspread*wirex}
Cw_PS1N PS1N VSS {cwire*cspread*wirex}
Cw_PI1N PI1N VSS {cwire*cspread*wirex}
Cw_BX2P BX2P VSS {cwire*cspread*wirex}
Cw_BUF2P BUF2P VSS {cwire*cspread*wirex}
Cw_NS2P NS2P VSS {cwire*cspread*wirex}
Cw_PS2P PS2P VSS {cwire*cspread*wirex}
Cw_PI2P PI2P VSS {cwire*cspread*wirex}
Cw_BX2N BX2N VSS {cwire*cspread*wirex}
Cw_BUF2N BUF2N VSS {cwire*cspread*wirex}
Cw_NS2N NS2N VSS {cwire*cspread*wirex}
Cw_PS2N PS2N VSS {cwire*cspread*wirex}
Cw_PI2N PI2N VSS {cwire*cspread*wirex}
Cw_BX3P BX3P VSS {cwire*cspread*wirex}
Cw_BUF3P BUF3P VSS {cwire*cspread*wirex}
Cw_NS3P NS3P VSS {cwire*cspread*wirex}
Cw_PS3P PS3P VSS {cwire*cspread*wirex}
Cw_PI3P PI3P VSS {cwire*cspread*wirex}
Cw_BX3N BX3N VSS {cwire*cspread*wirex}
Cw_BUF3N BUF3N VSS {cwire*cspread*wirex}
Cw_NS3N NS3N VSS {cwire*cspread*wirex}
Cw_PS3N PS3N VSS {cwire*cspread*wirex}
Cw_PI3N PI3N VSS {cwire*cspread*wirex}
Cw_BX4P BX4P VSS {cwire*cspread*wirex}
Cw_BUF4P BUF4P VSS {cwire*cspread*wirex}
Cw_NS4P NS4P VSS {cwire*cspread*wirex}
Cw_PS4P PS4P VSS {cwire*cspread*wirex}
Cw_PI4P PI4P VSS {cwire*cspread*wirex}
Cw_BX4N BX4N VSS {cwire*cspread*wirex}
Cw_BUF4N BUF4N VSS {cwire*cspread*wirex}
Cw_NS4N NS4N VSS {cwire*cspread*wirex}
Cw_PS4N PS4N VSS {cwire*cspread*wirex}
Cw_PI4N PI4N VSS {cwire*cspread*wirex}
Cw_BX5P BX5P VSS {cwire*cspread*wirex}
Cw_BUF5P BUF5P VSS {cwire*cspread*wirex}
Cw_NS5P NS5P VSS {cwire*cspread*wirex}
Cw_PS5P PS5P VSS {cwire*cspread*wirex}
Cw_PI5P PI5P VSS {cwire*cspread*wirex}
Cw_BX5N BX5N VSS {cwire*cspread*wirex}
Cw_BUF5N BUF5N VSS {cwire*cspread*wirex}
Cw_NS5N NS5N VSS {cwire*cspread*wirex}
Cw_PS5N PS5N VSS {cwire*cspread*wirex}
Cw_PI5N PI5N VSS {cwire*cspread*wirex}
Cw_BX6P BX6P VSS {cwire*cspread*wirex}
Cw_BUF6P BUF6P VSS {cwire*cspread*wirex}
Cw_NS6P NS6P VSS {cwire*cspread*wirex}
Cw_PS6P PS6P VSS {cwire*cspread*wirex}
Cw_PI6P PI6P VSS {cwire*cspread*wirex}
Cw_BX6N BX6N VSS {cwire*cspread*wirex}
Cw_BUF6N BUF6N VSS {cwire*cspread*wirex}
Cw_NS6N NS6N VSS {cwire*cspread*wirex}
Cw_PS6N PS6N VSS {cwire*cspread*wirex}
Cw_PI6N PI6N VSS {cwire*cspread*wirex}
Cw_BX7P BX7P VSS {cwire*cspread*wirex}
Cw_BUF7P BUF7P VSS {cwire*cspread*wirex}
Cw_NS7P NS7P VSS {cwire*cspread*wirex}
Cw_PS7P PS7P VSS {cwire*cspread*wirex}
Cw_PI7P PI7P VSS {cwire*cspread*wirex}
Cw_BX7N BX7N VSS {cwire*cspread*wirex}
Cw_BUF7N BUF7N VSS {cwire*cspread*wirex}
Cw_NS7N NS7N VSS {cwire*cspread*wirex}
Cw_PS7N PS7N VSS {cwire*cspread*wirex}
Cw_PI7N PI7N VSS {cwire*cspread*wirex}
Cw_BX8P BX8P VSS {cwire*cspread*wirex}
Cw_BUF8P BUF8P VSS {cwire*cspread*wirex}
Cw_NS8P NS8P VSS {cwire*cspread*wirex}
Cw_PS8P PS8P VSS {cwire*cspread*wirex}
Cw_PI8P PI8P VSS {cwire*cspread*wirex}
Cw_BX8N BX8N VSS {cwire*cspread*wirex}
Cw_BUF8N BUF8N VSS {cwire*cspread*wirex}
Cw_NS8N NS8N VSS {cwire*cspread*wirex}
Cw_PS8N PS8N VSS {cwire*cspread*wirex}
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
Cw_DSTACKT8 DSTACKT8 VSS {cwire*cspread*wirex}
Cw_MERGET8 MERGET8 VSS {cwire*cspread*wirex}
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
