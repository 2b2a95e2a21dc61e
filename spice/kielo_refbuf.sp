* Reference buffer and line gate
.subckt kielo_refbuf REF LINE_EN TAP0P TAP0N REFO REFOB VBN VBP VDD VSS

* buffer REF for the flops and the divider
N1 REFOB REF VSS VSS nmos_rvt l=20n nfin=120 $ drives N3/N4, NG1/NG4 and the REFOB flop clocks
N2 REFOB REF VDD VDD pmos_rvt l=20n nfin=120 $ balanced with N1
N3 REFO REFOB VSS VSS nmos_rvt l=20n nfin=480 $ drives the NAND, four flop clocks and the divider
N4 REFO REFOB VDD VDD pmos_rvt l=20n nfin=480 $ balanced with N3

* invert the enable for the NOR
N9 ENB LINE_EN VSS VSS nmos_rvt l=20n nfin=16 $ static while REF is high, only has to settle in the low half
N10 ENB LINE_EN VDD VDD pmos_rvt l=20n nfin=16 $ balanced with N9

* form GATEP as NAND of REFO and LINE_EN
N5 GATEP REFO GATEX VSS nmos_rvt l=20n nfin=960 $ with N6 sets the GATEP fall that NG3/NG4 are matched to
N6 GATEX LINE_EN VSS VSS nmos_rvt l=20n nfin=480 $ enable leg, small so a flop output can drive LINE_EN
N7 GATEP REFO VDD VDD pmos_rvt l=20n nfin=480 $ sets the GATEP rise that NG1 is matched to
N8 GATEP LINE_EN VDD VDD pmos_rvt l=20n nfin=16 $ only holds GATEP high against leakage while shut

* form GATEN as NOR of REFOB and ENB
* GATEN starts one inverter earlier than GATEP, and the NOR is sized to make up that inverter.
* The tap 0 skew moves by 2 to 5 ps for every picosecond GATEN drifts from GATEP, so resize NG1,
* NG3 and NG4 together with N5 to N7 and rerun benches/line_spacing.py at every corner.
NG1 GATEN REFOB VSS VSS nmos_rvt l=20n nfin=250 $ GATEN falls about 3.5 ps after GATEP rises
NG2 GATEN ENB VSS VSS nmos_rvt l=20n nfin=16 $ only holds GATEN low while shut
NG3 GATEY ENB VDD VDD pmos_rvt l=20n nfin=460 $ static on, sets with NG4 the GATEN rise to cross with the GATEP fall
NG4 GATEN REFOB GATEY VDD pmos_rvt l=20n nfin=690 $ see NG3

* isolate the starve gates from the line's bias
* The stage switches at both edges of REF, in the same eighths of the period as cells 4 and 8.
* Tied straight to VBN and VBP, its kicks slowed and sped the cells that switch next, in a
* pattern of four cells. The filter spreads them over a few eighths. At 3 kohm its own slow
* recovery from the stage's start-up charge made cell 1 run 5 ps fast on the first edge in band 4.
RBN VBN VBNF {1k*rspread}
CBN VBNF VSS {200f*cspread}
RBP VBP VBPF {1k*rspread}
CBP VBPF VDD {200f*cspread}

* drive tap 0 with a copy of the delay cell stage
NH1 VPS VBPF XH VDD pmos_lvt l=20n nfin=512 $ as the delay cell
NH2 XH VBPF VDD VDD pmos_lvt l=20n nfin=512 $ as the delay cell
NF1 VNS VBNF XF VSS nmos_lvt l=20n nfin=480 $ as the delay cell
NF2 XF VBNF VSS VSS nmos_lvt l=20n nfin=480 $ as the delay cell
NKP VNS VBPF VNS VSS nmos_lvt l=20n nfin=120 $ as the delay cell
NKN VPS VBNF VPS VDD pmos_lvt l=20n nfin=120 $ as the delay cell
NPP TAP0P GATEP VPS VDD pmos_rvt l=20n nfin=1920 $ as the delay cell inverter
NNP TAP0P GATEP VNS VSS nmos_rvt l=20n nfin=1920 $ as the delay cell inverter
NPN TAP0N GATEN VPS VDD pmos_rvt l=20n nfin=1920 $ as the delay cell inverter
NNN TAP0N GATEN VNS VSS nmos_rvt l=20n nfin=1920 $ as the delay cell inverter
NLPP TAP0P TAP0N VPS VDD pmos_rvt l=20n nfin=960 $ as the delay cell pair
NLNP TAP0P TAP0N VNS VSS nmos_rvt l=20n nfin=960 $ as the delay cell pair
NLPN TAP0N TAP0P VPS VDD pmos_rvt l=20n nfin=960 $ as the delay cell pair
NLNN TAP0N TAP0P VNS VSS nmos_rvt l=20n nfin=960 $ as the delay cell pair

* add wire loads
Cw_REFOB REFOB VSS {cwire*cspread}
Cw_REFO REFO VSS {cwire*cspread}
Cw_ENB ENB VSS {cwire*cspread}
Cw_GATEX GATEX VSS {cwire*cspread}
Cw_GATEY GATEY VSS {cwire*cspread}
Cw_GATEP GATEP VSS {cwire*cspread}
Cw_GATEN GATEN VSS {cwire*cspread}
Cw_VBNF VBNF VSS {cwire*cspread}
Cw_VBPF VBPF VSS {cwire*cspread}
Cw_VPS VPS VSS {cwire*cspread*wirex}
Cw_VNS VNS VSS {cwire*cspread*wirex}
Cw_XH XH VSS {cwire*cspread*wirex}
Cw_XF XF VSS {cwire*cspread*wirex}
Cw_TAP0P TAP0P VSS {cwire*cspread*wirex}
Cw_TAP0N TAP0N VSS {cwire*cspread*wirex}
.ends kielo_refbuf
