* Spine clock buffer
.subckt kielo_obuf A EN Y VDD VSS

* gate the clock
N1 AB A VDD VDD pmos_rvt l=20n nfin=3 $ light load on CKI, drive matches the 6-fin series pair
N2 AB EN VDD VDD pmos_rvt l=20n nfin=1 $ holds AB high while EN is low, never switches in use
N3 AB A ENSTACK VSS nmos_rvt l=20n nfin=6 $ 2x for the series pair, A next to the output
N4 ENSTACK EN VSS VSS nmos_rvt l=20n nfin=6 $ 2x for the series pair

* taper up to the spine
N5 B1 AB VDD VDD pmos_rvt l=20n nfin=7 $ fanout about 3
N6 B1 AB VSS VSS nmos_rvt l=20n nfin=7 $ equal fins give equal delays
N7 B2 B1 VDD VDD pmos_rvt l=20n nfin=18 $ fanout about 3
N8 B2 B1 VSS VSS nmos_rvt l=20n nfin=18 $ as N6
N9 Y B2 VDD VDD pmos_rvt l=20n nfin=46 $ 50 fF spine, 24 fins left Y short of the rail at ss
N10 Y B2 VSS VSS nmos_rvt l=20n nfin=46 $ as N6

* add wire load
Cw_AB AB VSS {cwire*cspread}
Cw_ENSTACK ENSTACK VSS {cwire*cspread}
Cw_B1 B1 VSS {cwire*cspread}
Cw_B2 B2 VSS {cwire*cspread}
Cw_Y Y VSS {cwire*cspread}
.ends kielo_obuf
