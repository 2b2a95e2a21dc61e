* Reference buffer and line gate
.subckt kielo_refbuf REF LINE_EN TAP0P TAP0N REFO REFOB VBN VBP VDD VSS

* reference clocks for the flops and the divider
N1 REFOB REF VSS VSS nmos_rvt l=20n nfin=120 $ drives N3/N4 and two flop clocks
N2 REFOB REF VDD VDD pmos_rvt l=20n nfin=120 $ balanced with N1
N3 REFO REFOB VSS VSS nmos_rvt l=20n nfin=480 $ drives the gate stack, four flop clocks and the divider
N4 REFO REFOB VDD VDD pmos_rvt l=20n nfin=480 $ balanced with N3

* line gate, only switched while REF is low
N5 GATEP REFO GATEX VSS nmos_rvt l=20n nfin=1920 $ stacked, drives 3840 fins of starved stage and N9/N10
N6 GATEX LINE_EN VSS VSS nmos_rvt l=20n nfin=1920 $ enable leg of the stack
N7 GATEP REFO VDD VDD pmos_rvt l=20n nfin=960 $ half the stack, as strong as the 2-high nmos
N8 GATEP LINE_EN VDD VDD pmos_rvt l=20n nfin=960 $ parks GATEP high while the line is shut
N9 GATEN GATEP VSS VSS nmos_slvt l=20n nfin=1920 $ fanout 2 in slvt, so GATEN trails GATEP by little
N10 GATEN GATEP VDD VDD pmos_slvt l=20n nfin=1920 $ balanced with N9

* tap 0 output stage, a copy of the delay cell
NH VPS VBP VDD VDD pmos_lvt l=20n nfin=288 $ as the delay cell, 36x the 8-fin VBP diode
NF VNS VBN VSS VSS nmos_lvt l=20n nfin=288 $ as the delay cell, 36x the 8-fin VBN diode
NPP TAP0P GATEP VPS VDD pmos_rvt l=20n nfin=1920 $ as the delay cell inverter
NNP TAP0P GATEP VNS VSS nmos_rvt l=20n nfin=1920 $ as the delay cell inverter
NPN TAP0N GATEN VPS VDD pmos_rvt l=20n nfin=1920 $ as the delay cell inverter
NNN TAP0N GATEN VNS VSS nmos_rvt l=20n nfin=1920 $ as the delay cell inverter
NLPP TAP0P TAP0N VPS VDD pmos_rvt l=20n nfin=192 $ as the delay cell keeper
NLNP TAP0P TAP0N VNS VSS nmos_rvt l=20n nfin=192 $ as the delay cell keeper
NLPN TAP0N TAP0P VPS VDD pmos_rvt l=20n nfin=192 $ as the delay cell keeper
NLNN TAP0N TAP0P VNS VSS nmos_rvt l=20n nfin=192 $ as the delay cell keeper

* wiring
Cw_REFOB REFOB VSS {cwire*cspread}
Cw_REFO REFO VSS {cwire*cspread}
Cw_GATEX GATEX VSS {cwire*cspread}
Cw_GATEP GATEP VSS {cwire*cspread}
Cw_GATEN GATEN VSS {cwire*cspread}
Cw_VPS VPS VSS {cwire*cspread*wirex}
Cw_VNS VNS VSS {cwire*cspread*wirex}
Cw_TAP0P TAP0P VSS {cwire*cspread*wirex}
Cw_TAP0N TAP0N VSS {cwire*cspread*wirex}
.ends kielo_refbuf
