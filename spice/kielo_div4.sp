* Divide-by-4 Johnson counter
.subckt kielo_div4 CK RN Q VDD VSS

* gate the clock, held low while RN is low
N1 CKB CK NX VSS nmos_rvt l=20n nfin=2 $ stacked, 2 fins drive 8 TG gates
N2 NX RN VSS VSS nmos_rvt l=20n nfin=2 $ clear leg of the stack
N3 CKB CK VDD VDD pmos_rvt l=20n nfin=2 $ matches the 2-fin stack
N4 CKB RN VDD VDD pmos_rvt l=20n nfin=1 $ holds CKB high in clear, static only
N5 CKI CKB VSS VSS nmos_rvt l=20n nfin=2 $ drives 8 TG gates
N6 CKI CKB VDD VDD pmos_rvt l=20n nfin=2 $ balanced with N5

* sample QB2 in the first master
N7 QB2 CKB M1 VSS nmos_rvt l=20n nfin=1 $ minimum, 1 GHz leaves margin
N8 QB2 CKI M1 VDD pmos_rvt l=20n nfin=1 $ pairs N7
N9 MB1 M1 VSS VSS nmos_rvt l=20n nfin=1 $ minimum
N10 MB1 M1 VDD VDD pmos_rvt l=20n nfin=1 $ minimum
N11 MF1 MB1 VSS VSS nmos_rvt l=20n nfin=1 $ keeper, minimum
N12 MF1 MB1 VDD VDD pmos_rvt l=20n nfin=1 $ keeper, minimum
N13 MF1 CKI M1 VSS nmos_rvt l=20n nfin=1 $ keeper gate, minimum
N14 MF1 CKB M1 VDD pmos_rvt l=20n nfin=1 $ keeper gate, minimum

* pass it through the first slave
N15 MB1 CKI S1 VSS nmos_rvt l=20n nfin=1 $ minimum
N16 MB1 CKB S1 VDD pmos_rvt l=20n nfin=1 $ pairs N15
N17 Q1 S1 VSS VSS nmos_rvt l=20n nfin=1 $ drives one TG and one inverter
N18 Q1 S1 VDD VDD pmos_rvt l=20n nfin=1 $ minimum
N19 QB1 Q1 VSS VSS nmos_rvt l=20n nfin=1 $ keeper, loses to N23 in clear
N20 QB1 Q1 VDD VDD pmos_rvt l=20n nfin=1 $ keeper, minimum
N21 QB1 CKB S1 VSS nmos_rvt l=20n nfin=1 $ keeper gate, minimum
N22 QB1 CKI S1 VDD pmos_rvt l=20n nfin=1 $ keeper gate, minimum
N23 S1 RN VDD VDD pmos_lvt l=20n nfin=2 $ clear, 2 lvt fins overpower the 1-fin keeper

* sample Q1 in the second master
N24 Q1 CKB M2 VSS nmos_rvt l=20n nfin=1 $ minimum
N25 Q1 CKI M2 VDD pmos_rvt l=20n nfin=1 $ pairs N24
N26 MB2 M2 VSS VSS nmos_rvt l=20n nfin=1 $ minimum
N27 MB2 M2 VDD VDD pmos_rvt l=20n nfin=1 $ minimum
N28 MF2 MB2 VSS VSS nmos_rvt l=20n nfin=1 $ keeper, minimum
N29 MF2 MB2 VDD VDD pmos_rvt l=20n nfin=1 $ keeper, minimum
N30 MF2 CKI M2 VSS nmos_rvt l=20n nfin=1 $ keeper gate, minimum
N31 MF2 CKB M2 VDD pmos_rvt l=20n nfin=1 $ keeper gate, minimum

* pass it through the second slave to Q
N32 MB2 CKI S2 VSS nmos_rvt l=20n nfin=1 $ minimum
N33 MB2 CKB S2 VDD pmos_rvt l=20n nfin=1 $ pairs N32
N34 Q S2 VSS VSS nmos_rvt l=20n nfin=2 $ 2 fins for the logic load
N35 Q S2 VDD VDD pmos_rvt l=20n nfin=2 $ balanced with N34 for 50 % duty
N36 QB2 Q VSS VSS nmos_rvt l=20n nfin=1 $ keeper, loses to N40 in clear
N37 QB2 Q VDD VDD pmos_rvt l=20n nfin=1 $ keeper, minimum
N38 QB2 CKB S2 VSS nmos_rvt l=20n nfin=1 $ keeper gate, minimum
N39 QB2 CKI S2 VDD pmos_rvt l=20n nfin=1 $ keeper gate, minimum
N40 S2 RN VDD VDD pmos_lvt l=20n nfin=2 $ clear, 2 lvt fins overpower the 1-fin keeper

* add wire loads
Cw_NX NX VSS {cwire*cspread}
Cw_CKB CKB VSS {cwire*cspread}
Cw_CKI CKI VSS {cwire*cspread}
Cw_M1 M1 VSS {cwire*cspread}
Cw_MB1 MB1 VSS {cwire*cspread}
Cw_MF1 MF1 VSS {cwire*cspread}
Cw_S1 S1 VSS {cwire*cspread}
Cw_Q1 Q1 VSS {cwire*cspread}
Cw_QB1 QB1 VSS {cwire*cspread}
Cw_M2 M2 VSS {cwire*cspread}
Cw_MB2 MB2 VSS {cwire*cspread}
Cw_MF2 MF2 VSS {cwire*cspread}
Cw_S2 S2 VSS {cwire*cspread}
Cw_QB2 QB2 VSS {cwire*cspread}
Cw_Q Q VSS {cwire*cspread}
.ends kielo_div4
