* Delay line testbench
.include header.spice
.include cells.spice
.include levels.spice

VDD VDD 0 {vdd}
VDDL VDDL 0 {vdd}
VSS VSS 0 0
IBN VDD VBN {3.19500e-05/rspread}
NDN VBN VBN VSS VSS nmos_lvt l=20n nfin=8
IBP VBP VSS {3.19500e-05/rspread}
NDP VBP VBP VDD VDD pmos_lvt l=20n nfin=8
VB1 BAND1 0 0
VB2 BAND2 0 0
VB3 BAND3 0 0
VB4 BAND4 0 0
VIP SP 0 PWL(0 0 0.2n 0 0.28n {vdd})
VIN SN 0 PWL(0 {vdd} 0.2n {vdd} 0.28n 0)
RIP SP TAP0P 200
RIN SN TAP0N 200
XLINE TAP0P TAP0N TAP1P TAP1N TAP2P TAP2N TAP3P TAP3N TAP4P TAP4N TAP5P TAP5N TAP6P TAP6N TAP7P TAP7N TAP8P TAP8N VBN VBP BAND1 BAND2 BAND3 BAND4 VDDL VSS kielo_line
NCTAP0PN DCTAP0PN TAP0P VSS VSS nmos_rvt l=20n nfin=2
NCTAP0PP DCTAP0PP TAP0P VDD VDD pmos_rvt l=20n nfin=2
CDCTAP0PN DCTAP0PN 0 {cwire*cspread}
CDCTAP0PP DCTAP0PP 0 {cwire*cspread}
NCTAP0NN DCTAP0NN TAP0N VSS VSS nmos_rvt l=20n nfin=2
NCTAP0NP DCTAP0NP TAP0N VDD VDD pmos_rvt l=20n nfin=2
CDCTAP0NN DCTAP0NN 0 {cwire*cspread}
CDCTAP0NP DCTAP0NP 0 {cwire*cspread}
NCTAP1PN DCTAP1PN TAP1P VSS VSS nmos_rvt l=20n nfin=2
NCTAP1PP DCTAP1PP TAP1P VDD VDD pmos_rvt l=20n nfin=2
CDCTAP1PN DCTAP1PN 0 {cwire*cspread}
CDCTAP1PP DCTAP1PP 0 {cwire*cspread}
NCTAP1NN DCTAP1NN TAP1N VSS VSS nmos_rvt l=20n nfin=2
NCTAP1NP DCTAP1NP TAP1N VDD VDD pmos_rvt l=20n nfin=2
CDCTAP1NN DCTAP1NN 0 {cwire*cspread}
CDCTAP1NP DCTAP1NP 0 {cwire*cspread}
NCTAP2PN DCTAP2PN TAP2P VSS VSS nmos_rvt l=20n nfin=2
NCTAP2PP DCTAP2PP TAP2P VDD VDD pmos_rvt l=20n nfin=2
CDCTAP2PN DCTAP2PN 0 {cwire*cspread}
CDCTAP2PP DCTAP2PP 0 {cwire*cspread}
NCTAP2NN DCTAP2NN TAP2N VSS VSS nmos_rvt l=20n nfin=2
NCTAP2NP DCTAP2NP TAP2N VDD VDD pmos_rvt l=20n nfin=2
CDCTAP2NN DCTAP2NN 0 {cwire*cspread}
CDCTAP2NP DCTAP2NP 0 {cwire*cspread}
NCTAP3PN DCTAP3PN TAP3P VSS VSS nmos_rvt l=20n nfin=2
NCTAP3PP DCTAP3PP TAP3P VDD VDD pmos_rvt l=20n nfin=2
CDCTAP3PN DCTAP3PN 0 {cwire*cspread}
CDCTAP3PP DCTAP3PP 0 {cwire*cspread}
NCTAP3NN DCTAP3NN TAP3N VSS VSS nmos_rvt l=20n nfin=2
NCTAP3NP DCTAP3NP TAP3N VDD VDD pmos_rvt l=20n nfin=2
CDCTAP3NN DCTAP3NN 0 {cwire*cspread}
CDCTAP3NP DCTAP3NP 0 {cwire*cspread}
NCTAP4PN DCTAP4PN TAP4P VSS VSS nmos_rvt l=20n nfin=2
NCTAP4PP DCTAP4PP TAP4P VDD VDD pmos_rvt l=20n nfin=2
CDCTAP4PN DCTAP4PN 0 {cwire*cspread}
CDCTAP4PP DCTAP4PP 0 {cwire*cspread}
NCTAP4NN DCTAP4NN TAP4N VSS VSS nmos_rvt l=20n nfin=2
NCTAP4NP DCTAP4NP TAP4N VDD VDD pmos_rvt l=20n nfin=2
CDCTAP4NN DCTAP4NN 0 {cwire*cspread}
CDCTAP4NP DCTAP4NP 0 {cwire*cspread}
NCTAP5PN DCTAP5PN TAP5P VSS VSS nmos_rvt l=20n nfin=2
NCTAP5PP DCTAP5PP TAP5P VDD VDD pmos_rvt l=20n nfin=2
CDCTAP5PN DCTAP5PN 0 {cwire*cspread}
CDCTAP5PP DCTAP5PP 0 {cwire*cspread}
NCTAP5NN DCTAP5NN TAP5N VSS VSS nmos_rvt l=20n nfin=2
NCTAP5NP DCTAP5NP TAP5N VDD VDD pmos_rvt l=20n nfin=2
CDCTAP5NN DCTAP5NN 0 {cwire*cspread}
CDCTAP5NP DCTAP5NP 0 {cwire*cspread}
NCTAP6PN DCTAP6PN TAP6P VSS VSS nmos_rvt l=20n nfin=2
NCTAP6PP DCTAP6PP TAP6P VDD VDD pmos_rvt l=20n nfin=2
CDCTAP6PN DCTAP6PN 0 {cwire*cspread}
CDCTAP6PP DCTAP6PP 0 {cwire*cspread}
NCTAP6NN DCTAP6NN TAP6N VSS VSS nmos_rvt l=20n nfin=2
NCTAP6NP DCTAP6NP TAP6N VDD VDD pmos_rvt l=20n nfin=2
CDCTAP6NN DCTAP6NN 0 {cwire*cspread}
CDCTAP6NP DCTAP6NP 0 {cwire*cspread}
NCTAP7PN DCTAP7PN TAP7P VSS VSS nmos_rvt l=20n nfin=2
NCTAP7PP DCTAP7PP TAP7P VDD VDD pmos_rvt l=20n nfin=2
CDCTAP7PN DCTAP7PN 0 {cwire*cspread}
CDCTAP7PP DCTAP7PP 0 {cwire*cspread}
NCTAP7NN DCTAP7NN TAP7N VSS VSS nmos_rvt l=20n nfin=2
NCTAP7NP DCTAP7NP TAP7N VDD VDD pmos_rvt l=20n nfin=2
CDCTAP7NN DCTAP7NN 0 {cwire*cspread}
CDCTAP7NP DCTAP7NP 0 {cwire*cspread}
NCTAP8PN DCTAP8PN TAP8P VSS VSS nmos_rvt l=20n nfin=2
NCTAP8PP DCTAP8PP TAP8P VDD VDD pmos_rvt l=20n nfin=2
CDCTAP8PN DCTAP8PN 0 {cwire*cspread}
CDCTAP8PP DCTAP8PP 0 {cwire*cspread}
NCTAP8NN DCTAP8NN TAP8N VSS VSS nmos_rvt l=20n nfin=2
NCTAP8NP DCTAP8NP TAP8N VDD VDD pmos_rvt l=20n nfin=2
CDCTAP8NN DCTAP8NN 0 {cwire*cspread}
CDCTAP8NP DCTAP8NP 0 {cwire*cspread}
NFBN DFBN TAP8N VSS VSS nmos_rvt l=20n nfin=2
NFBP DFBP TAP8N VDD VDD pmos_rvt l=20n nfin=2
CDFBN DFBN 0 {cwire*cspread}
CDFBP DFBP 0 {cwire*cspread}

.options method=trap rshunt=1e12
.nodeset v(VBN)=0.3 v(VBP)=0.4
.tran 1p 2.2000e-09
.meas tran dline trig v(TAP0P) val={vdd/2} rise=1 targ v(TAP8P) val={vdd/2} rise=1
.meas tran d1 trig v(TAP0P) val={vdd/2} rise=1 targ v(TAP1P) val={vdd/2} rise=1
.meas tran d2 trig v(TAP1P) val={vdd/2} rise=1 targ v(TAP2P) val={vdd/2} rise=1
.meas tran d3 trig v(TAP2P) val={vdd/2} rise=1 targ v(TAP3P) val={vdd/2} rise=1
.meas tran d4 trig v(TAP3P) val={vdd/2} rise=1 targ v(TAP4P) val={vdd/2} rise=1
.meas tran d5 trig v(TAP4P) val={vdd/2} rise=1 targ v(TAP5P) val={vdd/2} rise=1
.meas tran d6 trig v(TAP5P) val={vdd/2} rise=1 targ v(TAP6P) val={vdd/2} rise=1
.meas tran d7 trig v(TAP6P) val={vdd/2} rise=1 targ v(TAP7P) val={vdd/2} rise=1
.meas tran d8 trig v(TAP7P) val={vdd/2} rise=1 targ v(TAP8P) val={vdd/2} rise=1
.end
