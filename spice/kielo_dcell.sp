* Current-starved delay cell
.subckt kielo_dcell INP INN OUTP OUTN VBN VBP BAND1 BAND2 BAND3 BAND4 BAND1B BAND2B BAND3B BAND4B VDD VSS

* starve devices, shared by both sides
NH VPS VBP VDD VDD pmos_lvt l=20n nfin=290 $ 36x the VBP diode and a little more, sets every output high time against the low time
NF VNS VBN VSS VSS nmos_lvt l=20n nfin=288 $ m=36, 36x the 8-fin VBN diode, carries 36 I_B

* cancel the starve devices' gate-drain coupling
* The average VPS falls and VNS rises when the line starts, and the gate-drain capacitance
* of NH and NF carries that step into VBP and VBN. Equal capacitors from the opposite rail
* carry an equal and opposite step.
CNP VNS VBP {3.9f*cspread}
CNN VPS VBN {3.7f*cspread}

* starved inverters
NPP OUTP INN VPS VDD pmos_rvt l=20n nfin=1920 $ gate load sets the band 0 delay, never limits the current
NNP OUTP INN VNS VSS nmos_rvt l=20n nfin=1920 $ gate load sets the band 0 delay, never limits the current
NPN OUTN INP VPS VDD pmos_rvt l=20n nfin=1920 $ gate load sets the band 0 delay, never limits the current
NNN OUTN INP VNS VSS nmos_rvt l=20n nfin=1920 $ gate load sets the band 0 delay, never limits the current

* cross-coupled keeper on the starved rails
NLPP OUTP OUTN VPS VDD pmos_rvt l=20n nfin=192 $ a tenth of the inverter, only holds the levels
NLNP OUTP OUTN VNS VSS nmos_rvt l=20n nfin=192 $ a tenth of the inverter, only holds the levels
NLPN OUTN OUTP VPS VDD pmos_rvt l=20n nfin=192 $ a tenth of the inverter, only holds the levels
NLNN OUTN OUTP VNS VSS nmos_rvt l=20n nfin=192 $ a tenth of the inverter, only holds the levels

* band switches and loads
* Each switch sits between the output and its capacitor, which goes to VSS. Both switch terminals
* then stay at or above VSS, so an unselected capacitor is never pumped through a reverse-biased
* switch and the delay does not depend on the edge history.
NS1P OUTP BAND1 B1P VSS nmos_slvt l=20n nfin=192 $ slvt passes the low half of the swing, RC with the cap a few ps
NS1N OUTN BAND1B B1N VDD pmos_slvt l=20n nfin=192 $ passes the high half, so falling N is loaded as rising P is
NS2P OUTP BAND2 B2P VSS nmos_slvt l=20n nfin=192 $ slvt passes the low half of the swing, RC with the cap a few ps
NS2N OUTN BAND2B B2N VDD pmos_slvt l=20n nfin=192 $ passes the high half, so falling N is loaded as rising P is
NS3P OUTP BAND3 B3P VSS nmos_slvt l=20n nfin=192 $ slvt passes the low half of the swing, RC with the cap a few ps
NS3N OUTN BAND3B B3N VDD pmos_slvt l=20n nfin=192 $ passes the high half, so falling N is loaded as rising P is
NS4P OUTP BAND4 B4P VSS nmos_slvt l=20n nfin=192 $ slvt passes the low half of the swing, RC with the cap a few ps
NS4N OUTN BAND4B B4N VDD pmos_slvt l=20n nfin=192 $ passes the high half, so falling N is loaded as rising P is
CB1P B1P VSS {43f*cspread}
CB1N B1N VSS {43f*cspread}
CB2P B2P VSS {58f*cspread}
CB2N B2N VSS {58f*cspread}
CB3P B3P VSS {72f*cspread}
CB3N B3N VSS {72f*cspread}
CB4P B4P VSS {105f*cspread}
CB4N B4N VSS {105f*cspread}

* park the plates of unselected bands
* An off switch alone leaves its plate to leakage, and such nodes stop the operating point
* from converging at -40 C.
* The P plates rest at VSS and the N plates at VDD, the levels of the outputs in standby, so
* neither off switch leaks while the line is stopped.
NR1P B1P BAND1B VSS VSS nmos_rvt l=20n nfin=1 $ on only while band 1 is off, 1 fin holds the plate within 15 mV of VSS against the switch leakage
NR1N B1N BAND1 VDD VDD pmos_rvt l=20n nfin=1 $ on only while band 1 is off, 1 fin holds the plate within 35 mV of VDD
NR2P B2P BAND2B VSS VSS nmos_rvt l=20n nfin=1 $ as NR1P
NR2N B2N BAND2 VDD VDD pmos_rvt l=20n nfin=1 $ as NR1N
NR3P B3P BAND3B VSS VSS nmos_rvt l=20n nfin=1 $ as NR1P
NR3N B3N BAND3 VDD VDD pmos_rvt l=20n nfin=1 $ as NR1N
NR4P B4P BAND4B VSS VSS nmos_rvt l=20n nfin=1 $ as NR1P
NR4N B4N BAND4 VDD VDD pmos_rvt l=20n nfin=1 $ as NR1N

* wire loads
Cw_VPS VPS VSS {cwire*cspread*wirex}
Cw_VNS VNS VSS {cwire*cspread*wirex}
Cw_B1P B1P VSS {cwire*cspread*wirex}
Cw_B1N B1N VSS {cwire*cspread*wirex}
Cw_B2P B2P VSS {cwire*cspread*wirex}
Cw_B2N B2N VSS {cwire*cspread*wirex}
Cw_B3P B3P VSS {cwire*cspread*wirex}
Cw_B3N B3N VSS {cwire*cspread*wirex}
Cw_B4P B4P VSS {cwire*cspread*wirex}
Cw_B4N B4N VSS {cwire*cspread*wirex}
Cw_OUTP OUTP VSS {cwire*cspread*wirex}
Cw_OUTN OUTN VSS {cwire*cspread*wirex}
.ends kielo_dcell
