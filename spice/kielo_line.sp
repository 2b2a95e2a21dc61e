* Eight-cell delay line
.subckt kielo_line TAP0P TAP0N TAP1P TAP1N TAP2P TAP2N TAP3P TAP3N TAP4P TAP4N TAP5P TAP5N TAP6P TAP6N TAP7P TAP7N TAP8P TAP8N VBN VBP BAND1 BAND2 BAND3 BAND4 VDD VSS

* cells
X1 TAP0P TAP0N TAP1P TAP1N VBN VBP BAND1 BAND2 BAND3 BAND4 BAND1B BAND2B BAND3B BAND4B VDD VSS kielo_dcell
X2 TAP1P TAP1N TAP2P TAP2N VBN VBP BAND1 BAND2 BAND3 BAND4 BAND1B BAND2B BAND3B BAND4B VDD VSS kielo_dcell
X3 TAP2P TAP2N TAP3P TAP3N VBN VBP BAND1 BAND2 BAND3 BAND4 BAND1B BAND2B BAND3B BAND4B VDD VSS kielo_dcell
X4 TAP3P TAP3N TAP4P TAP4N VBN VBP BAND1 BAND2 BAND3 BAND4 BAND1B BAND2B BAND3B BAND4B VDD VSS kielo_dcell
X5 TAP4P TAP4N TAP5P TAP5N VBN VBP BAND1 BAND2 BAND3 BAND4 BAND1B BAND2B BAND3B BAND4B VDD VSS kielo_dcell
X6 TAP5P TAP5N TAP6P TAP6N VBN VBP BAND1 BAND2 BAND3 BAND4 BAND1B BAND2B BAND3B BAND4B VDD VSS kielo_dcell
X7 TAP6P TAP6N TAP7P TAP7N VBN VBP BAND1 BAND2 BAND3 BAND4 BAND1B BAND2B BAND3B BAND4B VDD VSS kielo_dcell
X8 TAP7P TAP7N TAP8P TAP8N VBN VBP BAND1 BAND2 BAND3 BAND4 BAND1B BAND2B BAND3B BAND4B VDD VSS kielo_dcell

* next-cell input stand-in on tap 8
* Each dummy drain reaches its own source through a resistor, so no drain is held only by an off
* device (which broke the operating point at -40 C) and no current flows. Floating drains were
* pumped 120 mV beyond the rails while the line ran and relaxed in standby, and joined drains
* kept a history through their 10k, which moved the first edge of cell 8 by 3 to 5 ps.
NDPP DPP TAP8P VDD VDD pmos_rvt l=20n nfin=1920 $ gate of the inverter pmos a cell input drives
NDNP DNP TAP8P VSS VSS nmos_rvt l=20n nfin=1920 $ gate of the inverter nmos a cell input drives
NDPN DPN TAP8N VDD VDD pmos_rvt l=20n nfin=1920 $ gate of the inverter pmos a cell input drives
NDNN DNN TAP8N VSS VSS nmos_rvt l=20n nfin=1920 $ gate of the inverter nmos a cell input drives
RDPP DPP VDD {200*rspread}
RDNP DNP VSS {200*rspread}
RDPN DPN VDD {200*rspread}
RDNN DNN VSS {200*rspread}

* load tap 0 like a cell output
* Tap 0 must carry the band loads of a cell, or the refbuf edge is faster than every
* cell edge and the first cell runs about 20% short.
NT1P TAP0P BAND1 T1P VSS nmos_slvt l=20n nfin=144 $ same transmission gate as the cell band 1
NU1P TAP0P BAND1B T1P VDD pmos_slvt l=20n nfin=144 $ pmos half of the gate
NT1N TAP0N BAND1 T1N VSS nmos_slvt l=20n nfin=144 $ as NT1P
NU1N TAP0N BAND1B T1N VDD pmos_slvt l=20n nfin=144 $ as NU1P
NT2P TAP0P BAND2 T2P VSS nmos_slvt l=20n nfin=144 $ as NT1P
NU2P TAP0P BAND2B T2P VDD pmos_slvt l=20n nfin=144 $ as NU1P
NT2N TAP0N BAND2 T2N VSS nmos_slvt l=20n nfin=144 $ as NT1P
NU2N TAP0N BAND2B T2N VDD pmos_slvt l=20n nfin=144 $ as NU1P
NT3P TAP0P BAND3 T3P VSS nmos_slvt l=20n nfin=144 $ as NT1P
NU3P TAP0P BAND3B T3P VDD pmos_slvt l=20n nfin=144 $ as NU1P
NT3N TAP0N BAND3 T3N VSS nmos_slvt l=20n nfin=144 $ as NT1P
NU3N TAP0N BAND3B T3N VDD pmos_slvt l=20n nfin=144 $ as NU1P
NT4P TAP0P BAND4 T4P VSS nmos_slvt l=20n nfin=144 $ as NT1P
NU4P TAP0P BAND4B T4P VDD pmos_slvt l=20n nfin=144 $ as NU1P
NT4N TAP0N BAND4 T4N VSS nmos_slvt l=20n nfin=144 $ as NT1P
NU4N TAP0N BAND4B T4N VDD pmos_slvt l=20n nfin=144 $ as NU1P
CT0P TAP0P VSS {137f*cspread}
CT0N TAP0N VSS {137f*cspread}
CT1P T1P VSS {92f*cspread}
CT1N T1N VSS {92f*cspread}
CT2P T2P VSS {118f*cspread}
CT2N T2N VSS {118f*cspread}
CT3P T3P VSS {150f*cspread}
CT3N T3N VSS {150f*cspread}
CT4P T4P VSS {189f*cspread}
CT4N T4N VSS {189f*cspread}
NRT1P T1P BAND1B VSS VSS nmos_rvt l=20n nfin=24 $ parks the plate at VSS while band 1 is off, as in the cell
NRT1N T1N BAND1B VSS VSS nmos_rvt l=20n nfin=24 $ as NRT1P
NRT2P T2P BAND2B VSS VSS nmos_rvt l=20n nfin=24 $ as NRT1P
NRT2N T2N BAND2B VSS VSS nmos_rvt l=20n nfin=24 $ as NRT1P
NRT3P T3P BAND3B VSS VSS nmos_rvt l=20n nfin=24 $ as NRT1P
NRT3N T3N BAND3B VSS VSS nmos_rvt l=20n nfin=24 $ as NRT1P
NRT4P T4P BAND4B VSS VSS nmos_rvt l=20n nfin=24 $ as NRT1P
NRT4N T4N BAND4B VSS VSS nmos_rvt l=20n nfin=24 $ as NRT1P

* hold the bias nodes
* Every edge kicks VBN and VBP through the starve devices, and the cells that switch together
* then disturb each other, which spreads the taps in a pattern of four cells. Plain capacitors
* hold them, because a gate-capacitor device with its drain tied to its source is held only by
* leakage inside and made the operating point singular at -40 C.
CBVN VBN VSS {300f*cspread}
CBVP VBP VDD {300f*cspread}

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
Cw_T1P T1P VSS {cwire*cspread*wirex}
Cw_T1N T1N VSS {cwire*cspread*wirex}
Cw_T2P T2P VSS {cwire*cspread*wirex}
Cw_T2N T2N VSS {cwire*cspread*wirex}
Cw_T3P T3P VSS {cwire*cspread*wirex}
Cw_T3N T3N VSS {cwire*cspread*wirex}
Cw_T4P T4P VSS {cwire*cspread*wirex}
Cw_T4N T4N VSS {cwire*cspread*wirex}

* band complements for the pmos halves of the switches
* Every output edge kicks the gates of its selected switches. In a locked line cells k and k+4
* switch together in opposite directions and their kicks cancel, but on the first half period
* after standby cells 1 to 4 switch alone. With 8 fins the first edge ran about 1.8 ps slower
* than with 64 at 600 MHz, tt and ss.
NIB1N BAND1B BAND1 VSS VSS nmos_rvt l=20n nfin=96 $ holds the switch gates against the kicks of the switching outputs
NIB1P BAND1B BAND1 VDD VDD pmos_rvt l=20n nfin=96 $ pairs NIB1N
Cw_BAND1B BAND1B VSS {cwire*cspread*wirex}
NIB2N BAND2B BAND2 VSS VSS nmos_rvt l=20n nfin=96 $ as NIB1N
NIB2P BAND2B BAND2 VDD VDD pmos_rvt l=20n nfin=96 $ pairs NIB2N
Cw_BAND2B BAND2B VSS {cwire*cspread*wirex}
NIB3N BAND3B BAND3 VSS VSS nmos_rvt l=20n nfin=96 $ as NIB1N
NIB3P BAND3B BAND3 VDD VDD pmos_rvt l=20n nfin=96 $ pairs NIB3N
Cw_BAND3B BAND3B VSS {cwire*cspread*wirex}
NIB4N BAND4B BAND4 VSS VSS nmos_rvt l=20n nfin=96 $ as NIB1N
NIB4P BAND4B BAND4 VDD VDD pmos_rvt l=20n nfin=96 $ pairs NIB4N
Cw_BAND4B BAND4B VSS {cwire*cspread*wirex}
.ends kielo_line
