* Retiming flip-flop with clear
.subckt kielo_rtflop D CK RN Q QB VDD VSS

* buffer both clock phases
N1 CKB CK VSS VSS nmos_rvt l=20n nfin=4 $ drives N3/N4 and 4 TG gates at fanout 3
N2 CKB CK VDD VDD pmos_rvt l=20n nfin=4 $ balanced with N1
N3 CKI CKB VSS VSS nmos_rvt l=20n nfin=3 $ drives 4 TG gates at fanout 2
N4 CKI CKB VDD VDD pmos_rvt l=20n nfin=3 $ balanced with N3

* sample D while CK is low
N5 D CKB M VSS nmos_rvt l=20n nfin=2 $ fast D path for a short setup
N6 D CKI M VDD pmos_rvt l=20n nfin=2 $ pairs N5
N7 MB M MX VSS nmos_rvt l=20n nfin=2 $ stacked, 2 fins
N8 MX RN VSS VSS nmos_rvt l=20n nfin=2 $ clear leg in the stack
N9 MB M VDD VDD pmos_rvt l=20n nfin=1 $ 1 fin, pmos about as strong as the stack
N10 MB RN VDD VDD pmos_rvt l=20n nfin=1 $ clear pull-up, master side
N11 MF MB VSS VSS nmos_rvt l=20n nfin=1 $ keeper, minimum
N12 MF MB VDD VDD pmos_rvt l=20n nfin=1 $ keeper, minimum
N13 MF CKI M VSS nmos_rvt l=20n nfin=1 $ keeper gate, minimum
N14 MF CKB M VDD pmos_rvt l=20n nfin=1 $ keeper gate, minimum

* pass the master while CK is high
N15 MB CKI S VSS nmos_rvt l=20n nfin=2 $ clock-to-Q path
N16 MB CKB S VDD pmos_rvt l=20n nfin=2 $ pairs N15
N17 Q S VSS VSS nmos_rvt l=20n nfin=4 $ drives two flop inputs before a short clock pulse ends
N18 Q S VDD VDD pmos_rvt l=20n nfin=4 $ balanced with N17
N19 QB Q QX VSS nmos_rvt l=20n nfin=2 $ stacked, 2 fins
N20 QX RN VSS VSS nmos_rvt l=20n nfin=2 $ clear leg in the stack
N21 QB Q VDD VDD pmos_rvt l=20n nfin=1 $ 1 fin against the 2-fin stack
N22 QB RN VDD VDD pmos_rvt l=20n nfin=1 $ clear pull-up, slave side
N23 QB CKB S VSS nmos_rvt l=20n nfin=1 $ keeper gate, minimum
N24 QB CKI S VDD pmos_rvt l=20n nfin=1 $ keeper gate, minimum

* add wire loads
Cw_CKB CKB VSS {cwire*cspread}
Cw_CKI CKI VSS {cwire*cspread}
Cw_M M VSS {cwire*cspread}
Cw_MX MX VSS {cwire*cspread}
Cw_MB MB VSS {cwire*cspread}
Cw_MF MF VSS {cwire*cspread}
Cw_S S VSS {cwire*cspread}
Cw_QX QX VSS {cwire*cspread}
Cw_Q Q VSS {cwire*cspread}
Cw_QB QB VSS {cwire*cspread}
.ends kielo_rtflop
