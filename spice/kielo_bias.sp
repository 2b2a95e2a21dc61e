* Loop bias and ladder
.subckt kielo_bias VC D0 D1 D2 D3 D4 D5 D6 D7 BAND1 BAND2 BAND3 BAND4 EN VBN VBP ICP VMID VHI VLO VDD VSS

* Set the reference current
* The current is (VDD - VSG of NR1) / RREF, about 20 uA at tt. It rises with VDD and with temperature and falls with R.
* The diode is as large as each tail, because NT1's gate-drain capacitance carries every VC step onto
* PREF. A smaller diode lets that kick hold back NT2 and the whole VC path for about 0.1 ns.
NR1 PREF PREF VDD VDD pmos_lvt l=20n nfin=32 $ reference diode, 32 fins to match the tails
RREF PREF RBOT {24.75k*rspread}
NR2 RBOT EN VSS VSS nmos_lvt l=20n nfin=32 $ power-down switch, drop under 5 mV

* Transconduct VC against VMID
* The VC term is added to the reference ahead of the DAC, so g is about RREF / (RG (VDD - VSG of NR1)) at every code.
* ICP follows VC by the same factor, which keeps the loop gain independent of where VC sits.
* The branch runs at eight times the 50 units the DAC needs, so that XVC, XMID and NG settle within
* about 0.15 ns and the edge launched with a pump pulse sees the new current.
NT1 XVC PREF VDD VDD pmos_lvt l=20n nfin=32 $ tail, 1:1 with the reference diode
NT2 XMID PREF VDD VDD pmos_lvt l=20n nfin=32 $ tail, 1:1 with the reference diode
NF1 XVC VC VSS VDD pmos_slvt l=20n nfin=128 $ follower, wide for low VSG and top headroom
NF2 XMID VMID NG VDD pmos_slvt l=20n nfin=128 $ follower, matched to NF1
RG XVC XMID {67.5k*rspread}

* Carry the VC step straight onto VBN
* VBN's 8 I_B diode and the line's decoupling form a pole of about 0.15 ns behind NG and SUM.
* CFF lets VBN jump to its new level when XVC moves, and the DC path takes over as CFF discharges.
* At 40 fF the jump is a little larger than VBN's final change, which makes up for VBP. VBP still
* follows VBN through its own pole of about 0.15 ns.
CFF XVC VBN {40f*cspread}

* Scale the DAC unit
NG NG NG VSS VSS nmos_lvt l=20n nfin=400 $ 400 fins carry 400 units at VC = VMID, one a fin as in the legs

* Sum the DAC legs
ND8 SUM NG VSS VSS nmos_lvt l=20n nfin=320 $ base of 384 units, 320 fins to offset DIBL compression
ND0 DD0 NG VSS VSS nmos_lvt l=20n nfin=1 $ 1 unit
NS0 SUM D0 DD0 VSS nmos_lvt l=20n nfin=1 $ switch scaled with its leg
ND1 DD1 NG VSS VSS nmos_lvt l=20n nfin=2 $ 2 units
NS1 SUM D1 DD1 VSS nmos_lvt l=20n nfin=2 $ switch scaled with its leg
ND2 DD2 NG VSS VSS nmos_lvt l=20n nfin=4 $ 4 units
NS2 SUM D2 DD2 VSS nmos_lvt l=20n nfin=4 $ switch scaled with its leg
ND3 DD3 NG VSS VSS nmos_lvt l=20n nfin=8 $ 8 units
NS3 SUM D3 DD3 VSS nmos_lvt l=20n nfin=8 $ switch scaled with its leg
ND4 DD4 NG VSS VSS nmos_lvt l=20n nfin=16 $ 16 units
NS4 SUM D4 DD4 VSS nmos_lvt l=20n nfin=16 $ switch scaled with its leg
ND5 DD5 NG VSS VSS nmos_lvt l=20n nfin=32 $ 32 units
NS5 SUM D5 DD5 VSS nmos_lvt l=20n nfin=32 $ switch scaled with its leg
ND6 DD6 NG VSS VSS nmos_lvt l=20n nfin=64 $ 64 units
NS6 SUM D6 DD6 VSS nmos_lvt l=20n nfin=64 $ switch scaled with its leg
ND7 DD7 NG VSS VSS nmos_lvt l=20n nfin=128 $ 128 units
NS7 SUM D7 DD7 VSS nmos_lvt l=20n nfin=128 $ switch scaled with its leg
NP1 SUM SUM VDD VDD pmos_lvt l=20n nfin=16 $ DAC output diode
NP2 VBN SUM VDD VDD pmos_lvt l=20n nfin=128 $ 8:1 copy, the cell bias runs at 8 I_B for a stiff VBN
NP3 PD SUM VDD VDD pmos_lvt l=20n nfin=16 $ 1:1 copy to the pump mirror
* Pull SUM to VDD while EN is low, or hot leakage of the DAC legs reaches VBN and ICP.
NP4 SUM EN VDD VDD pmos_lvt l=20n nfin=2 $ power-down pull-up

* Drive the cell bias
* The diodes carry eight times I_B at the cells' current density, so the line's switching kicks on VBN
* and VBP die out in a fraction of a nanosecond and the bias starts up within a few.
* Keep the VBP branch at 8 I_B. At 16 I_B VBP follows a VC step about twice as fast, but it also
* recovers faster from the line's start-up kick, and the first edge after standby ran 5 ps slower.
NB1 VBN VBN VSS VSS nmos_lvt l=20n nfin=64 $ 8 I_B in 64 fins, the cell contract density of I_B per 8 fins
NB2 VBP VBN VSS VSS nmos_lvt l=20n nfin=64 $ 1:1 with NB1
NB3 VBP VBP VDD VDD pmos_lvt l=20n nfin=64 $ 8 I_B in 64 fins, the cell contract density
NB5 VBP EN VDD VDD pmos_lvt l=20n nfin=8 $ park VBP high against the 64-fin diodes
* Use the ladder foot as the inverted enable. It rises to VDD through the ladder once NL1 opens.
NB4 VBN LBOT VSS VSS nmos_lvt l=20n nfin=8 $ park VBN low against the 128-fin copy

* Scale the pump current by band
* The legs are rvt on an lvt diode, so their share of I_B follows exp(-dVT / n kT/q) and is about
* 1.6 times larger at ss than at tt. This cancels the line's delay gain and g, which both fall hot,
* and holds a = K_line I_cp / C_c near 0.27 over the corners. The diode runs at about 0.7 uA a fin,
* so the ratio moves by only about 13 % over the DAC range.
* The legs were cut to 0.7 of their first size once the faster VC path and the first-edge parts
* had raised a to 0.33 to 0.44 at tt, 1 GHz, and the wider pump mirrors had raised I_cp by 13 %.
NC0 PD PD VSS VSS nmos_lvt l=20n nfin=36 $ pump mirror diode, weak inversion for a ratio that holds over the codes
NC6 PD LBOT VSS VSS nmos_lvt l=20n nfin=2 $ park the pump mirror off
NC1 ICP PD VSS VSS nmos_rvt l=20n nfin=394 $ band 4 remainder, 0.358
NC2 CB1 PD VSS VSS nmos_rvt l=20n nfin=235 $ dropped by BAND1, band 0 set 4 % high for ss
NW1 ICP BAND1 CB1 VDD pmos_slvt l=20n nfin=80 $ passes the leg with a small drop while ICP is low
NC3 CB2 PD VSS VSS nmos_rvt l=20n nfin=221 $ dropped by BAND2, band 1 set 3 % high for ss
NW2 ICP BAND2 CB2 VDD pmos_slvt l=20n nfin=64 $ passes the leg with a small drop while ICP is low
NC4 CB3 PD VSS VSS nmos_rvt l=20n nfin=143 $ dropped by BAND3
NW3 ICP BAND3 CB3 VDD pmos_slvt l=20n nfin=40 $ passes the leg with a small drop while ICP is low
NC5 CB4 PD VSS VSS nmos_rvt l=20n nfin=108 $ dropped by BAND4
NW4 ICP BAND4 CB4 VDD pmos_slvt l=20n nfin=28 $ passes the leg with a small drop while ICP is low

* Divide VDD for the window
* The ladder also charges C_c through the preset in standby, so its impedance at VMID sets
* how soon VC sits at VMID. At 140 kohm in all (35 kohm at VMID) that took 4 to 7 ns an
* e-fold, and a loop woken 16 ns after the bias started had VC 4 to 8 mV off the settled VMID.
RL1 VDD VHI {15.5k*rspread}
RL2 VHI VMID {2k*rspread}
RL3 VMID VLO {2k*rspread}
RL4 VLO LBOT {15.25k*rspread}
NL1 LBOT EN VSS VSS nmos_lvt l=20n nfin=16 $ power-down switch, about 250 ohm on, which RL4 makes up

* Load every net with wire
Cw_PREF PREF VSS {cwire*cspread}
Cw_RBOT RBOT VSS {cwire*cspread}
Cw_XVC XVC VSS {cwire*cspread}
Cw_XMID XMID VSS {cwire*cspread}
Cw_NG NG VSS {cwire*cspread}
Cw_DD0 DD0 VSS {cwire*cspread}
Cw_DD1 DD1 VSS {cwire*cspread}
Cw_DD2 DD2 VSS {cwire*cspread}
Cw_DD3 DD3 VSS {cwire*cspread}
Cw_DD4 DD4 VSS {cwire*cspread}
Cw_DD5 DD5 VSS {cwire*cspread}
Cw_DD6 DD6 VSS {cwire*cspread}
Cw_DD7 DD7 VSS {cwire*cspread}
Cw_SUM SUM VSS {cwire*cspread}
Cw_PD PD VSS {cwire*cspread}
Cw_VBN VBN VSS {cwire*cspread}
Cw_VBP VBP VSS {cwire*cspread}
Cw_ICP ICP VSS {cwire*cspread}
Cw_CB1 CB1 VSS {cwire*cspread}
Cw_CB2 CB2 VSS {cwire*cspread}
Cw_CB3 CB3 VSS {cwire*cspread}
Cw_CB4 CB4 VSS {cwire*cspread}
Cw_VHI VHI VSS {cwire*cspread}
Cw_VMID VMID VSS {cwire*cspread}
Cw_VLO VLO VSS {cwire*cspread}
Cw_LBOT LBOT VSS {cwire*cspread}
.ends kielo_bias
