* Tri-state phase-frequency detector
.subckt kielo_pfd REF FB EN UP UPB DN DNB VDD VSS

* UP side input pull-down
* The pull-down pair is shared by the arm gate and the output gate. Their
* other pull-down devices keep the two outputs apart, so no path joins them.
N1 up_pull REF VSS VSS nmos_rvt l=20n nfin=6 $ carries both gates below it
N2 up_pull UP VSS VSS nmos_rvt l=20n nfin=6 $ holds UP after REF falls, matches N1

* UP arm gate
N3 up_arm up_block up_pull VSS nmos_rvt l=20n nfin=2 $ 2 fins so arm falls before UPB when blocked
N4 up_arm_stack REF VDD VDD pmos_rvt l=20n nfin=1 $ series pair, minimum
N5 up_arm UP up_arm_stack VDD pmos_rvt l=20n nfin=1 $ series pair, minimum
N6 up_arm up_block VDD VDD pmos_rvt l=20n nfin=1 $ re-arm only, minimum

* UP output gate
N7 UPB up_arm up_pull VSS nmos_rvt l=20n nfin=6 $ drives the 24-fin pump switch and the inverter
N8 UPB_stack REF VDD VDD pmos_rvt l=20n nfin=6 $ series pair sized with N7
N9 UPB UP UPB_stack VDD pmos_rvt l=20n nfin=6 $ series pair sized with N7
N10 UPB up_arm VDD VDD pmos_rvt l=20n nfin=4 $ ends the pulse, 4 fins

* UP block gate
N11 up_block up_arm up_block_n1 VSS nmos_rvt l=20n nfin=2 $ three-high stack, 2 fins
N12 up_block_n1 reset_n up_block_n2 VSS nmos_rvt l=20n nfin=2 $ three-high stack, 2 fins
N13 up_block_n2 EN VSS VSS nmos_rvt l=20n nfin=2 $ three-high stack, 2 fins
N14 up_block up_arm VDD VDD pmos_rvt l=20n nfin=1 $ minimum
N15 up_block reset_n VDD VDD pmos_rvt l=20n nfin=1 $ reset edge, minimum
N16 up_block EN VDD VDD pmos_rvt l=20n nfin=1 $ minimum

* UP output inverter
N17 UP UPB VSS VSS nmos_rvt l=20n nfin=8 $ pump switch, flop input and the gates here
N18 UP UPB VDD VDD pmos_rvt l=20n nfin=8 $ matched to N17 for equal edges

* DN side input pull-down
N19 dn_pull FB VSS VSS nmos_rvt l=20n nfin=6 $ mirror of N1
N20 dn_pull DN VSS VSS nmos_rvt l=20n nfin=6 $ mirror of N2

* DN arm gate
N21 dn_arm dn_block dn_pull VSS nmos_rvt l=20n nfin=2 $ mirror of N3
N22 dn_arm_stack FB VDD VDD pmos_rvt l=20n nfin=1 $ mirror of N4
N23 dn_arm DN dn_arm_stack VDD pmos_rvt l=20n nfin=1 $ mirror of N5
N24 dn_arm dn_block VDD VDD pmos_rvt l=20n nfin=1 $ mirror of N6

* DN output gate
N25 DNB dn_arm dn_pull VSS nmos_rvt l=20n nfin=6 $ mirror of N7
N26 DNB_stack FB VDD VDD pmos_rvt l=20n nfin=6 $ mirror of N8
N27 DNB DN DNB_stack VDD pmos_rvt l=20n nfin=6 $ mirror of N9
N28 DNB dn_arm VDD VDD pmos_rvt l=20n nfin=4 $ mirror of N10

* DN block gate
N29 dn_block dn_arm dn_block_n1 VSS nmos_rvt l=20n nfin=2 $ mirror of N11
N30 dn_block_n1 reset_n dn_block_n2 VSS nmos_rvt l=20n nfin=2 $ mirror of N12
N31 dn_block_n2 EN VSS VSS nmos_rvt l=20n nfin=2 $ mirror of N13
N32 dn_block dn_arm VDD VDD pmos_rvt l=20n nfin=1 $ mirror of N14
N33 dn_block reset_n VDD VDD pmos_rvt l=20n nfin=1 $ mirror of N15
N34 dn_block EN VDD VDD pmos_rvt l=20n nfin=1 $ mirror of N16

* DN output inverter
N35 DN DNB VSS VSS nmos_rvt l=20n nfin=8 $ mirror of N17
N36 DN DNB VDD VDD pmos_rvt l=20n nfin=8 $ mirror of N18

* Reset gate
* It is driven from the output inverters, so the reset lasts until the block
* gates have turned both arm nodes and the outputs around. That loop sets the
* minimum pulse at about five gate delays.
N37 reset_n UP reset_stack VSS nmos_rvt l=20n nfin=2 $ series pair, 2 fins
N38 reset_stack DN VSS VSS nmos_rvt l=20n nfin=2 $ series pair, 2 fins
N39 reset_n UP VDD VDD pmos_rvt l=20n nfin=1 $ minimum
N40 reset_n DN VDD VDD pmos_rvt l=20n nfin=1 $ minimum

* Wire load
Cw_up_pull up_pull VSS {cwire*cspread}
Cw_up_arm up_arm VSS {cwire*cspread}
Cw_up_arm_stack up_arm_stack VSS {cwire*cspread}
Cw_UPB_stack UPB_stack VSS {cwire*cspread}
Cw_up_block up_block VSS {cwire*cspread}
Cw_up_block_n1 up_block_n1 VSS {cwire*cspread}
Cw_up_block_n2 up_block_n2 VSS {cwire*cspread}
Cw_UPB UPB VSS {cwire*cspread}
Cw_UP UP VSS {cwire*cspread}
Cw_dn_pull dn_pull VSS {cwire*cspread}
Cw_dn_arm dn_arm VSS {cwire*cspread}
Cw_dn_arm_stack dn_arm_stack VSS {cwire*cspread}
Cw_DNB_stack DNB_stack VSS {cwire*cspread}
Cw_dn_block dn_block VSS {cwire*cspread}
Cw_dn_block_n1 dn_block_n1 VSS {cwire*cspread}
Cw_dn_block_n2 dn_block_n2 VSS {cwire*cspread}
Cw_DNB DNB VSS {cwire*cspread}
Cw_DN DN VSS {cwire*cspread}
Cw_reset_n reset_n VSS {cwire*cspread}
Cw_reset_stack reset_stack VSS {cwire*cspread}
.ends kielo_pfd
