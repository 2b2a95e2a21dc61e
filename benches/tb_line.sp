* Delay line testbench
.include header.spice
.include cells.spice
.include levels.spice

VDD VDD 0 {vdd}
VDDL VDDL 0 {vdd}
VSS VSS 0 0
IBN VDD VBN {5.99063e-05*(vdd/0.7)/rspread}
NDN1 VBN VBN XDN VSS nmos_lvt l=20n nfin=16
NDN2 XDN VBN VSS VSS nmos_lvt l=20n nfin=16
IBP VBP VSS {5.99063e-05*(vdd/0.7)/rspread}
NDP1 VBP VBP XDP VDD pmos_lvt l=20n nfin=16
NDP2 XDP VBP VDD VDD pmos_lvt l=20n nfin=16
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
RCTAP0PN DCTAP0PN VSS {200*rspread}
RCTAP0PP DCTAP0PP VDD {200*rspread}
NCTAP0NN DCTAP0NN TAP0N VSS VSS nmos_rvt l=20n nfin=2
NCTAP0NP DCTAP0NP TAP0N VDD VDD pmos_rvt l=20n nfin=2
RCTAP0NN DCTAP0NN VSS {200*rspread}
RCTAP0NP DCTAP0NP VDD {200*rspread}
NCTAP1PN DCTAP1PN TAP1P VSS VSS nmos_rvt l=20n nfin=2
NCTAP1PP DCTAP1PP TAP1P VDD VDD pmos_rvt l=20n nfin=2
RCTAP1PN DCTAP1PN VSS {200*rspread}
RCTAP1PP DCTAP1PP VDD {200*rspread}
NCTAP1NN DCTAP1NN TAP1N VSS VSS nmos_rvt l=20n nfin=2
NCTAP1NP DCTAP1NP TAP1N VDD VDD pmos_rvt l=20n nfin=2
RCTAP1NN DCTAP1NN VSS {200*rspread}
RCTAP1NP DCTAP1NP VDD {200*rspread}
NCTAP2PN DCTAP2PN TAP2P VSS VSS nmos_rvt l=20n nfin=2
NCTAP2PP DCTAP2PP TAP2P VDD VDD pmos_rvt l=20n nfin=2
RCTAP2PN DCTAP2PN VSS {200*rspread}
RCTAP2PP DCTAP2PP VDD {200*rspread}
NCTAP2NN DCTAP2NN TAP2N VSS VSS nmos_rvt l=20n nfin=2
NCTAP2NP DCTAP2NP TAP2N VDD VDD pmos_rvt l=20n nfin=2
RCTAP2NN DCTAP2NN VSS {200*rspread}
RCTAP2NP DCTAP2NP VDD {200*rspread}
NCTAP3PN DCTAP3PN TAP3P VSS VSS nmos_rvt l=20n nfin=2
NCTAP3PP DCTAP3PP TAP3P VDD VDD pmos_rvt l=20n nfin=2
RCTAP3PN DCTAP3PN VSS {200*rspread}
RCTAP3PP DCTAP3PP VDD {200*rspread}
NCTAP3NN DCTAP3NN TAP3N VSS VSS nmos_rvt l=20n nfin=2
NCTAP3NP DCTAP3NP TAP3N VDD VDD pmos_rvt l=20n nfin=2
RCTAP3NN DCTAP3NN VSS {200*rspread}
RCTAP3NP DCTAP3NP VDD {200*rspread}
NCTAP4PN DCTAP4PN TAP4P VSS VSS nmos_rvt l=20n nfin=2
NCTAP4PP DCTAP4PP TAP4P VDD VDD pmos_rvt l=20n nfin=2
RCTAP4PN DCTAP4PN VSS {200*rspread}
RCTAP4PP DCTAP4PP VDD {200*rspread}
NCTAP4NN DCTAP4NN TAP4N VSS VSS nmos_rvt l=20n nfin=2
NCTAP4NP DCTAP4NP TAP4N VDD VDD pmos_rvt l=20n nfin=2
RCTAP4NN DCTAP4NN VSS {200*rspread}
RCTAP4NP DCTAP4NP VDD {200*rspread}
NCTAP5PN DCTAP5PN TAP5P VSS VSS nmos_rvt l=20n nfin=2
NCTAP5PP DCTAP5PP TAP5P VDD VDD pmos_rvt l=20n nfin=2
RCTAP5PN DCTAP5PN VSS {200*rspread}
RCTAP5PP DCTAP5PP VDD {200*rspread}
NCTAP5NN DCTAP5NN TAP5N VSS VSS nmos_rvt l=20n nfin=2
NCTAP5NP DCTAP5NP TAP5N VDD VDD pmos_rvt l=20n nfin=2
RCTAP5NN DCTAP5NN VSS {200*rspread}
RCTAP5NP DCTAP5NP VDD {200*rspread}
NCTAP6PN DCTAP6PN TAP6P VSS VSS nmos_rvt l=20n nfin=2
NCTAP6PP DCTAP6PP TAP6P VDD VDD pmos_rvt l=20n nfin=2
RCTAP6PN DCTAP6PN VSS {200*rspread}
RCTAP6PP DCTAP6PP VDD {200*rspread}
NCTAP6NN DCTAP6NN TAP6N VSS VSS nmos_rvt l=20n nfin=2
NCTAP6NP DCTAP6NP TAP6N VDD VDD pmos_rvt l=20n nfin=2
RCTAP6NN DCTAP6NN VSS {200*rspread}
RCTAP6NP DCTAP6NP VDD {200*rspread}
NCTAP7PN DCTAP7PN TAP7P VSS VSS nmos_rvt l=20n nfin=2
NCTAP7PP DCTAP7PP TAP7P VDD VDD pmos_rvt l=20n nfin=2
RCTAP7PN DCTAP7PN VSS {200*rspread}
RCTAP7PP DCTAP7PP VDD {200*rspread}
NCTAP7NN DCTAP7NN TAP7N VSS VSS nmos_rvt l=20n nfin=2
NCTAP7NP DCTAP7NP TAP7N VDD VDD pmos_rvt l=20n nfin=2
RCTAP7NN DCTAP7NN VSS {200*rspread}
RCTAP7NP DCTAP7NP VDD {200*rspread}
NCTAP8PN DCTAP8PN TAP8P VSS VSS nmos_rvt l=20n nfin=2
NCTAP8PP DCTAP8PP TAP8P VDD VDD pmos_rvt l=20n nfin=2
RCTAP8PN DCTAP8PN VSS {200*rspread}
RCTAP8PP DCTAP8PP VDD {200*rspread}
NCTAP8NN DCTAP8NN TAP8N VSS VSS nmos_rvt l=20n nfin=2
NCTAP8NP DCTAP8NP TAP8N VDD VDD pmos_rvt l=20n nfin=2
RCTAP8NN DCTAP8NN VSS {200*rspread}
RCTAP8NP DCTAP8NP VDD {200*rspread}
NFBN DFBN TAP8N VSS VSS nmos_rvt l=20n nfin=2
NFBP DFBP TAP8N VDD VDD pmos_rvt l=20n nfin=2
RFBN DFBN VSS {200*rspread}
RFBP DFBP VDD {200*rspread}

.options method=trap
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
