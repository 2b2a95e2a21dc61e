* Coupled current-starved delay cell
.subckt kielo_dcell INP INN OUTP OUTN VBN VBP BAND1 BAND2 BAND3 BAND4 BAND1B BAND2B BAND3B BAND4B VDD VSS

* starve pairs, shared by both sides
NH1 VPS VBP XH VDD pmos_lvt l=20n nfin=512 $ series pair, 1:1 with the VBP diode pair, 7 % over the footer so the header-limited high times match the low times at tt and ss
NH2 XH VBP VDD VDD pmos_lvt l=20n nfin=512 $ upper half of the header pair
NF1 VNS VBN XF VSS nmos_lvt l=20n nfin=480 $ series pair, 15/16 of the VBN diode pair
NF2 XF VBN VSS VSS nmos_lvt l=20n nfin=480 $ lower half of the footer pair

* cancel the starve pairs' start-up charge
* When the line starts, the channels of the starve pairs lose charge as VPS falls and VNS rises,
* which pulls VBP down and VBN up for the first edges. An nmos on VBP and a pmos on VBN, each
* with its channel on the opposite rail, give back charge of the other sign in the same edges.
NKP VNS VBP VNS VSS nmos_lvt l=20n nfin=120 $ first edge within 0.5 ps at tt, band 0, code 0 and 255
NKN VPS VBN VPS VDD pmos_lvt l=20n nfin=120 $ as NKP

* starved inverters
NPP OUTP INN VPS VDD pmos_rvt l=20n nfin=1920 $ never limits the current, its gate is most of the band 0 load
NNP OUTP INN VNS VSS nmos_rvt l=20n nfin=1920 $ as NPP
NPN OUTN INP VPS VDD pmos_rvt l=20n nfin=1920 $ as NPP
NNN OUTN INP VNS VSS nmos_rvt l=20n nfin=1920 $ as NPP

* cross-coupled pair on the starved rails
NLPP OUTP OUTN VPS VDD pmos_rvt l=20n nfin=960 $ half the inverter, pulls a planted P/N skew down to a seventh by the fourth cell on
NLNP OUTP OUTN VNS VSS nmos_rvt l=20n nfin=960 $ as NLPP
NLPN OUTN OUTP VPS VDD pmos_rvt l=20n nfin=960 $ as NLPP
NLNN OUTN OUTP VNS VSS nmos_rvt l=20n nfin=960 $ as NLPP

* band switches and loads
* A transmission gate passes the whole swing, so a rise and a fall see the same load.
* A single nmos or pmos switch loads one edge early in its swing and the other late, and at
* ss and -40 C the difference shortened every tap's high time until the edges met by tap 8.
NS1P OUTP BAND1 B1P VSS nmos_slvt l=20n nfin=144 $ with NT1P, RC with the cap a few ps
NT1P OUTP BAND1B B1P VDD pmos_slvt l=20n nfin=144 $ passes the high half of the swing
NS1N OUTN BAND1 B1N VSS nmos_slvt l=20n nfin=144 $ as NS1P
NT1N OUTN BAND1B B1N VDD pmos_slvt l=20n nfin=144 $ as NT1P
NS2P OUTP BAND2 B2P VSS nmos_slvt l=20n nfin=144 $ as NS1P
NT2P OUTP BAND2B B2P VDD pmos_slvt l=20n nfin=144 $ as NT1P
NS2N OUTN BAND2 B2N VSS nmos_slvt l=20n nfin=144 $ as NS1P
NT2N OUTN BAND2B B2N VDD pmos_slvt l=20n nfin=144 $ as NT1P
NS3P OUTP BAND3 B3P VSS nmos_slvt l=20n nfin=144 $ as NS1P
NT3P OUTP BAND3B B3P VDD pmos_slvt l=20n nfin=144 $ as NT1P
NS3N OUTN BAND3 B3N VSS nmos_slvt l=20n nfin=144 $ as NS1P
NT3N OUTN BAND3B B3N VDD pmos_slvt l=20n nfin=144 $ as NT1P
NS4P OUTP BAND4 B4P VSS nmos_slvt l=20n nfin=144 $ as NS1P
NT4P OUTP BAND4B B4P VDD pmos_slvt l=20n nfin=144 $ as NT1P
NS4N OUTN BAND4 B4N VSS nmos_slvt l=20n nfin=144 $ as NS1P
NT4N OUTN BAND4B B4N VDD pmos_slvt l=20n nfin=144 $ as NT1P
* fixed load
* It holds band 0 at code 255 just above the top of the range at ss, where that end is slowest.
* Without it band 0 ran faster than needed, and the band steps had to cover a wider range with
* less overlap.
CLP OUTP VSS {137f*cspread}
CLN OUTN VSS {137f*cspread}

* band capacitors
CB1P B1P VSS {92f*cspread}
CB1N B1N VSS {92f*cspread}
CB2P B2P VSS {118f*cspread}
CB2N B2N VSS {118f*cspread}
CB3P B3P VSS {150f*cspread}
CB3N B3N VSS {150f*cspread}
CB4P B4P VSS {189f*cspread}
CB4N B4N VSS {189f*cspread}

* park the plates of unselected bands
* An off switch alone leaves its plate to leakage. Both plates rest at VSS, where neither
* gate of the off switch conducts.
NR1P B1P BAND1B VSS VSS nmos_rvt l=20n nfin=24 $ on only while band 1 is off
NR1N B1N BAND1B VSS VSS nmos_rvt l=20n nfin=24 $ as NR1P
NR2P B2P BAND2B VSS VSS nmos_rvt l=20n nfin=24 $ as NR1P
NR2N B2N BAND2B VSS VSS nmos_rvt l=20n nfin=24 $ as NR1P
NR3P B3P BAND3B VSS VSS nmos_rvt l=20n nfin=24 $ as NR1P
NR3N B3N BAND3B VSS VSS nmos_rvt l=20n nfin=24 $ as NR1P
NR4P B4P BAND4B VSS VSS nmos_rvt l=20n nfin=24 $ as NR1P
NR4N B4N BAND4B VSS VSS nmos_rvt l=20n nfin=24 $ as NR1P

* wire loads
Cw_VPS VPS VSS {cwire*cspread*wirex}
Cw_VNS VNS VSS {cwire*cspread*wirex}
Cw_XH XH VSS {cwire*cspread*wirex}
Cw_XF XF VSS {cwire*cspread*wirex}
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
