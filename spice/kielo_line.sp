* Eight-cell delay line
.subckt kielo_line TAP0P TAP0N TAP1P TAP1N TAP2P TAP2N TAP3P TAP3N TAP4P TAP4N TAP5P TAP5N TAP6P TAP6N TAP7P TAP7N TAP8P TAP8N VBN VBP BAND1 BAND2 BAND3 BAND4 VDD VSS

* cells
X1 TAP0P TAP0N TAP1P TAP1N VBN VBP BAND1 BAND2 BAND3 BAND4 VDD VSS kielo_dcell
X2 TAP1P TAP1N TAP2P TAP2N VBN VBP BAND1 BAND2 BAND3 BAND4 VDD VSS kielo_dcell
X3 TAP2P TAP2N TAP3P TAP3N VBN VBP BAND1 BAND2 BAND3 BAND4 VDD VSS kielo_dcell
X4 TAP3P TAP3N TAP4P TAP4N VBN VBP BAND1 BAND2 BAND3 BAND4 VDD VSS kielo_dcell
X5 TAP4P TAP4N TAP5P TAP5N VBN VBP BAND1 BAND2 BAND3 BAND4 VDD VSS kielo_dcell
X6 TAP5P TAP5N TAP6P TAP6N VBN VBP BAND1 BAND2 BAND3 BAND4 VDD VSS kielo_dcell
X7 TAP6P TAP6N TAP7P TAP7N VBN VBP BAND1 BAND2 BAND3 BAND4 VDD VSS kielo_dcell
X8 TAP7P TAP7N TAP8P TAP8N VBN VBP BAND1 BAND2 BAND3 BAND4 VDD VSS kielo_dcell

* next-cell input stand-in on tap 8
* Each dummy drains into its own floating node, so it never carries steady current. A drain tied
* to the source makes ngspice report a singular matrix at the operating point.
NDPP DPP TAP8P VDD VDD pmos_rvt l=20n nfin=1920 $ gate of the inverter pmos a cell input drives
NDNP DNP TAP8P VSS VSS nmos_rvt l=20n nfin=1920 $ gate of the inverter nmos a cell input drives
NDPN DPN TAP8N VDD VDD pmos_rvt l=20n nfin=1920 $ gate of the inverter pmos a cell input drives
NDNN DNN TAP8N VSS VSS nmos_rvt l=20n nfin=1920 $ gate of the inverter nmos a cell input drives

* tap wires
Cw_TAP1P TAP1P VSS {cwire*cspread*wirex}
Cw_TAP1N TAP1N VSS {cwire*cspread*wirex}
Cw_TAP2P TAP2P VSS {cwire*cspread*wirex}
Cw_TAP2N TAP2N VSS {cwire*cspread*wirex}
Cw_TAP3P TAP3P VSS {cwire*cspread*wirex}
Cw_TAP3N TAP3N VSS {cwire*cspread*wirex}
Cw_TAP4P TAP4P VSS {cwire*cspread*wirex}
Cw_TAP4N TAP4N VSS {cwire*cspread*wirex}
Cw_TAP5P TAP5P VSS {cwire*cspread*wirex}
Cw_TAP5N TAP5N VSS {cwire*cspread*wirex}
Cw_TAP6P TAP6P VSS {cwire*cspread*wirex}
Cw_TAP6N TAP6N VSS {cwire*cspread*wirex}
Cw_TAP7P TAP7P VSS {cwire*cspread*wirex}
Cw_TAP7N TAP7N VSS {cwire*cspread*wirex}
Cw_TAP8P TAP8P VSS {cwire*cspread*wirex}
Cw_TAP8N TAP8N VSS {cwire*cspread*wirex}
Cw_DPP DPP VSS {cwire*cspread*wirex}
Cw_DNP DNP VSS {cwire*cspread*wirex}
Cw_DPN DPN VSS {cwire*cspread*wirex}
Cw_DNN DNN VSS {cwire*cspread*wirex}
.ends kielo_line
