* Current-starved delay cell
.subckt kielo_dcell INP INN OUTP OUTN VBN VBP BAND1 BAND2 BAND3 BAND4 VDD VSS

* starve devices, shared by both sides
NH VPS VBP VDD VDD pmos_lvt l=20n nfin=288 $ m=36, 36x the 8-fin VBP diode, carries 36 I_B
NF VNS VBN VSS VSS nmos_lvt l=20n nfin=288 $ m=36, 36x the 8-fin VBN diode, carries 36 I_B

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
NS1P B1P BAND1 VSS VSS nmos_lvt l=20n nfin=192 $ about 26 ohm, RC under 5 ps with the largest band cap
NS1N B1N BAND1 VSS VSS nmos_lvt l=20n nfin=192 $ about 26 ohm, RC under 5 ps with the largest band cap
NS2P B2P BAND2 VSS VSS nmos_lvt l=20n nfin=192 $ about 26 ohm, RC under 5 ps with the largest band cap
NS2N B2N BAND2 VSS VSS nmos_lvt l=20n nfin=192 $ about 26 ohm, RC under 5 ps with the largest band cap
NS3P B3P BAND3 VSS VSS nmos_lvt l=20n nfin=192 $ about 26 ohm, RC under 5 ps with the largest band cap
NS3N B3N BAND3 VSS VSS nmos_lvt l=20n nfin=192 $ about 26 ohm, RC under 5 ps with the largest band cap
NS4P B4P BAND4 VSS VSS nmos_lvt l=20n nfin=192 $ about 26 ohm, RC under 5 ps with the largest band cap
NS4N B4N BAND4 VSS VSS nmos_lvt l=20n nfin=192 $ about 26 ohm, RC under 5 ps with the largest band cap
CB1P OUTP B1P {94f*cspread}
CB1N OUTN B1N {94f*cspread}
CB2P OUTP B2P {117f*cspread}
CB2N OUTN B2N {117f*cspread}
CB3P OUTP B3P {146f*cspread}
CB3N OUTN B3N {146f*cspread}
CB4P OUTP B4P {183f*cspread}
CB4N OUTN B4N {183f*cspread}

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
