* Current-starved delay cell
.subckt kielo_dcell INP INN OUTP OUTN VBN VBP BAND1 BAND2 BAND3 BAND4 BAND1B BAND2B BAND3B BAND4B VDD VSS

* starve devices, shared by both sides
NH VPS VBP VDD VDD pmos_lvt l=20n nfin=290 $ 36x the VBP diode and a little more, sets every output high time against the low time
NF VNS VBN VSS VSS nmos_lvt l=20n nfin=288 $ m=36, 36x the 8-fin VBN diode, carries 36 I_B

* cancel the starve devices' gate-drain coupling
* The average VPS falls and VNS rises when the line starts, and the gate-drain capacitance of
* NH and NF carries that step into VBP and VBN, so the first edges after standby ran fast.
* Each device below is always off and couples the opposite rail into the same bias node
* through the overlap of its source side. Devices track the starve devices' own overlap over
* the corners, where capacitors scaled by cspread left 8 ps at ff.
* NQP is set between the corners. At 430 fins the first edge after standby ran 4.6 ps slow at
* ff, at 370 it ran 1.3 ps fast at tt and 1.8 ps fast at ss, because VPS and VNS swing in
* different shapes and the balance of their couplings moves with the corner.
NQP VSS VBP VNS VDD pmos_lvt l=20n nfin=390 $ off, source-side overlap a little under the VBP coupling of NH, the balance between tt and ff
NQN VDD VBN VPS VSS nmos_lvt l=20n nfin=358 $ off, source-side overlap equals the VBN coupling of NF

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

* restore the rails before each rising REF edge
* The outputs never settle within half a period, so a running cell starts each edge tens of
* millivolts inside the rails, and after standby it starts at the rails and runs slow. These
* stacks pull VPS and VNS to the rails once the cell holds the state that precedes a rising
* REF edge (INP and OUTP low), and the input devices cut them off as that edge arrives. Only
* that edge is restored, because the PFD and the combiner use no other, and restoring both
* made the line 6% faster for the same effect.
NUP1 UA INP VDD VDD pmos_rvt l=20n nfin=192 $ cut off by the rising INP of the used edge
NUP2 VPS OUTP UA VDD pmos_rvt l=20n nfin=192 $ on once OUTP has fallen, 192 fins settle VPS within half a period at ss where 128 left 9 mV
NDN1 DA INN VSS VSS nmos_rvt l=20n nfin=192 $ cut off by the falling INN of the used edge
NDN2 VNS OUTN DA VSS nmos_rvt l=20n nfin=192 $ on once OUTN has risen, 192 fins settle VNS within half a period at ss where 128 left 6 mV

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
* neither off switch leaks while the line is stopped. A 1-fin device let the off switch's
* leakage pull a running plate 20 mV off its rail at ss, so the off switch leaked less on
* steady edges than on the first edge after standby, which added 3 ps to the first line delay.
NR1P B1P BAND1B VSS VSS nmos_rvt l=20n nfin=16 $ on only while band 1 is off, holds the plate within 2 mV of VSS against the switch leakage at ss
NR1N B1N BAND1 VDD VDD pmos_rvt l=20n nfin=16 $ on only while band 1 is off, holds the plate within 5 mV of VDD
NR2P B2P BAND2B VSS VSS nmos_rvt l=20n nfin=16 $ as NR1P
NR2N B2N BAND2 VDD VDD pmos_rvt l=20n nfin=16 $ as NR1N
NR3P B3P BAND3B VSS VSS nmos_rvt l=20n nfin=16 $ as NR1P
NR3N B3N BAND3 VDD VDD pmos_rvt l=20n nfin=16 $ as NR1N
NR4P B4P BAND4B VSS VSS nmos_rvt l=20n nfin=16 $ as NR1P
NR4N B4N BAND4 VDD VDD pmos_rvt l=20n nfin=16 $ as NR1N

* wire loads
Cw_VPS VPS VSS {cwire*cspread*wirex}
Cw_VNS VNS VSS {cwire*cspread*wirex}
Cw_UA UA VSS {cwire*cspread*wirex}
Cw_DA DA VSS {cwire*cspread*wirex}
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
