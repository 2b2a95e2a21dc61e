* Loop bias and ladder
.subckt kielo_bias VC D0 D1 D2 D3 D4 D5 D6 D7 BAND1 BAND2 BAND3 BAND4 EN VBN VBP ICP VMID VHI VLO VDD VSS

* Take VR from a diode
* VR is a fixed share of an rvt diode's VGS at about 0.2 uA a fin, which falls by about 0.16 %/K
* as the coupled cell's delay at a fixed current does, and hardly follows VDD. The diode runs
* mostly on a copy of the reference current, and RS keeps VR above VSS, so the zero-current state
* cannot hold.
* The switch sits at the top, so VQ and VR fall to VSS with EN low.
NV1 VTOP LBOT VDD VDD pmos_lvt l=20n nfin=8 $ on while LBOT is low
RS VTOP VQ {500k*rspread} $ about a sixth of the diode current
NT7 T7M PREF VDD VDD pmos_rvt l=20n nfin=8 $ a quarter of the pass pair
NT8 VQ PREF T7M VDD pmos_slvt l=20n nfin=8 $ lower device
NQ1 VQ VQ VSS VSS nmos_rvt l=20n nfin=24 $ sets the slope, 16 fins left the line 3 % fast at 125 C
RA VQ VR {56k*rspread} $ with RB, VR at 0.907 of VQ for 1.54 mA into VBN at code 128 and tt
RB VR VSS {544k*rspread}

* Force VR across RREF
* The current is VR / RREF over an ideal resistor, so the line's delay at fixed codes holds over
* temperature and supply.
* NF3 copies NF2 at the same current and gate, so the pass pair's drain sits on XMID and every
* tail pair sees the pass pair's drain voltage at any temperature.
NR1 RM PREF VDD VDD pmos_rvt l=20n nfin=32 $ reference diode pair, the master of every tail
NR2 PREF PREF RM VDD pmos_slvt l=20n nfin=32 $ slvt below rvt for a stiff self-cascode
NR4 RP PREF VDD VDD pmos_rvt l=20n nfin=32 $ pass pair, 1:1 with the tails
NR5 X PREF RP VDD pmos_slvt l=20n nfin=32 $ pass pair, lower device
NF3 X VMID Y VDD pmos_slvt l=20n nfin=128 $ replica of NF2
RREF Y VSS {12.6k*rspread}
NR6 PREF OUT VSS VSS nmos_lvt l=20n nfin=32 $ sinks the reference diode's current, at the loads' density
NR3 PREF EN VDD VDD pmos_lvt l=20n nfin=4 $ park PREF high while EN is low

* Amplify VR against Y
* The tail is a resistor, so the amplifier runs whatever the reference does and the zero-current
* state cannot hold: with Y at VSS all of the tail flows in NA2 and pulls OUT up.
NV2 OS LBOT VDD VDD pmos_lvt l=20n nfin=8 $ tail switch
RT OS OT {24k*rspread}
NA1 OD VR OT VDD pmos_slvt l=20n nfin=16 $ reference input on the mirror's diode side
NA2 OUT Y OT VDD pmos_slvt l=20n nfin=16 $ feedback input
NO1 OD OD VSS VSS nmos_lvt l=20n nfin=8 $ load diode
NO2 OUT OD VSS VSS nmos_lvt l=20n nfin=8 $ load on the output side
NO3 OUT LBOT VSS VSS nmos_lvt l=20n nfin=2 $ hold OUT low while EN is low
CC OUT VSS {150f*cspread} $ dominant pole of the reference loop, which rang with the wire load alone

* Transconduct VC against VMID
* The VC term is added to the reference ahead of the DAC, so g is RREF / (RG VR) times the
* followers' gain. g rises hot as VR falls, so g I_D and the loop gain hold.
* The branch runs at 20 uA, so that XVC, XMID and NG settle within about 0.2 ns and the edge
* launched with a pump pulse sees the new current.
NT1 T1M PREF VDD VDD pmos_rvt l=20n nfin=32 $ tail pair, 1:1 with the pass pair
NT3 XVC PREF T1M VDD pmos_slvt l=20n nfin=32 $ tail pair, lower device
NT2 T2M PREF VDD VDD pmos_rvt l=20n nfin=32 $ tail pair, 1:1 with the pass pair
NT4 XMID PREF T2M VDD pmos_slvt l=20n nfin=32 $ tail pair, lower device
NF1 XVC VC VSS VDD pmos_slvt l=20n nfin=128 $ follower, wide for low VSG and top headroom
NF2 XMID VMID NG VDD pmos_slvt l=20n nfin=128 $ follower, matched to NF1
RG XVC XMID {72k*rspread}

* Carry the VC step straight onto VBN
* VBN's diode and the line's decoupling form a pole behind NG and SUM. CFF lets VBN jump when XVC
* moves, and the DC path takes over as CFF discharges.
* At 80 fF the jump is about twice VBN's final change. The extra footer current pulls VBP down
* while the header diode, whose pole is 1 to 2 ns on one I_D, catches up. At 40 fF the first
* edge saw 0.67 of the change at tt, and at 100 fF edges 1 to 3 overshot by up to 25 % at ss.
CFF XVC VBN {80f*cspread}

* Carry the VC step onto VBP as well
* SUM falls as the DAC current rises, so CFFP pulls VBP down with it and the header follows a pump
* pulse within the same edge as the footer. Without it VBP lagged through its diode by most of a
* period at ss, the first corrections after wake were half the later ones, and the step response
* disagreed with the model by 20 % at ss and 1 GHz (12 % with it).
CFFP SUM VBP {80f*cspread}

* Turn the reference branch into the DAC voltage
* VN is the 200-unit branch over RN, 0.15 V at tt. The DAC current is VN over a switched
* conductance, so the law I_DAC = I_u (384 + code) is a ratio of ideal resistors. Transistor units
* are not used, because a one-fin unit at 100 nA spreads by 1.2 units at -40 C and a 64-unit carry
* would need about 1650 fins a unit to stay within one LSB. At the 100 nA a fin that hot leakage
* allows, that costs 1650 times the current or a stack of eight devices in every leg. The unit
* resistors must match within 3 % (one sigma), which the seeded mismatch bench does not model.
RN NG VSS {7.53k*rspread} $ 200 units, 0.4 % over 1.5 Mohm / 200 for the switches and the hold loop

* Hold SUMN on VN
* The pair runs at about 0.18 uA a fin and NK at up to 0.25 uA a fin, so the pair's VSG exceeds
* NK's VGS by 0.1 to 0.12 V at every corner and the output side of the pair stays saturated.
NDT DT PREF VDD VDD pmos_rvt l=20n nfin=32 $ tail, 21 to 26 uA, for a fast hold loop
NDA DA NG DT VDD pmos_rvt l=20n nfin=64 $ reference input on the mirror's diode side, wide for a small offset
NDB VK SUMN DT VDD pmos_rvt l=20n nfin=64 $ feedback input
NDL DA DA VSS VSS nmos_rvt l=20n nfin=64 $ load diode, rvt so that DA sits near VK and the offset stays small
NDO VK DA VSS VSS nmos_rvt l=20n nfin=64 $ load on the output side
* RVK parks NK off while EN is low. A device on LBOT left VK held by nothing for a moment as EN
* rose, and the start from EN stopped on timestep too small at ss, -40 C and at ff, 125 C.
RVK VK VSS {2meg*rspread} $ takes 0.15 uA of the pair's 12 uA a side
NK SUM VK SUMN VSS nmos_slvt l=20n nfin=256 $ pass device and cascode of the DAC

* Sum the binary legs
* Every leg is an ideal resistor over an rvt switch of one fin a unit. The switch takes 0.4 to
* 0.6 % of VN in every leg, and its leakage at 125 C is about 0.6 % of the leg's current.
RD8 SUMN VSS {4000*rspread} $ base of 384 units, 375 in ohms to offset the compression of the copies
RD0 SUMN DD0 {1.5meg*rspread} $ 1 unit
NS0 DD0 D0 VSS VSS nmos_rvt l=20n nfin=1
RD1 SUMN DD1 {750k*rspread} $ 2 units
NS1 DD1 D1 VSS VSS nmos_rvt l=20n nfin=2
RD2 SUMN DD2 {375k*rspread} $ 4 units
NS2 DD2 D2 VSS VSS nmos_rvt l=20n nfin=4
RD3 SUMN DD3 {187.5k*rspread} $ 8 units
NS3 DD3 D3 VSS VSS nmos_rvt l=20n nfin=8
RD4 SUMN DD4 {93.75k*rspread} $ 16 units
NS4 DD4 D4 VSS VSS nmos_rvt l=20n nfin=16
RD5 SUMN DD5 {46.875k*rspread} $ 32 units
NS5 DD5 D5 VSS VSS nmos_rvt l=20n nfin=32

* Decode D7 and D6 into three segments of 64 units
* Segment A is on from code 64 (D6 or D7), B from 128 (D7) and C from 192 (D6 and D7), so the
* logic keeps its binary code and no decoder gates are needed. Each path through a network has the
* on-resistance of one 64-fin switch. With both of A's switches on, A gains about 0.1 LSB at 192.
RSA SUMN SA {23.4375k*rspread} $ 64 units
NSA6 SA D6 VSS VSS nmos_rvt l=20n nfin=64
NSA7 SA D7 VSS VSS nmos_rvt l=20n nfin=64
RSB SUMN SB {23.4375k*rspread} $ 64 units
NSB SB D7 VSS VSS nmos_rvt l=20n nfin=64
RSC SUMN SC {23.4375k*rspread} $ 64 units
NSC6 SC D6 SCM VSS nmos_rvt l=20n nfin=128 $ series pair, twice the fins of one switch
NSC7 SCM D7 VSS VSS nmos_rvt l=20n nfin=128 $ series pair, lower device
* RSCP holds SCM while both switches are off and passes 1.5 nA, 0.015 LSB, while only NSC7 is on.
RSCP SC SCM {100meg*rspread}

* Slow the switch nodes
* With only their wire, the nodes under the resistors took most of a 20 ps code edge through the
* switches' gate overlap, and the transient stopped on timestep too small at a step of every bit
* at ff. Each node carries 0.05 fF for each unit of its leg, so every leg turns off in about 75 ps.
CS0 DD0 VSS {0.05f*cspread}
CS1 DD1 VSS {0.1f*cspread}
CS2 DD2 VSS {0.2f*cspread}
CS3 DD3 VSS {0.4f*cspread}
CS4 DD4 VSS {0.8f*cspread}
CS5 DD5 VSS {1.6f*cspread}
CSA SA VSS {3.2f*cspread}
CSB SB VSS {3.2f*cspread}
CSC SC VSS {3.2f*cspread}
CSCM SCM VSS {3.2f*cspread}

* Mirror the DAC current out
NP5 P1M SUM VDD VDD pmos_rvt l=20n nfin=64 $ DAC output diode pair
NP1 SUM SUM P1M VDD pmos_slvt l=20n nfin=64 $ DAC output diode pair, lower device
* NP2 and NP6 against NP1 and NP5 set the diodes' current, 1984:64 for 1.54 mA at code 128. The
* line's starve pairs draw about 18 fC from VBP and 13 fC from VBN as it starts, and the error
* that this leaves on the delay integrates to that charge over the diode's conductance. At 384 uA
* the first edge after standby ran 4 % fast and the delay settled over five edges.
NP6 P2M SUM VDD VDD pmos_rvt l=20n nfin=1984 $ copy pair into VBN, the diode current
NP2 VBN SUM P2M VDD pmos_slvt l=20n nfin=1984 $ copy pair into VBN, lower device
NP7 P3M SUM VDD VDD pmos_rvt l=20n nfin=32 $ half copy pair to the pump mirror, the pump's current at 200 units
NP3 PD SUM P3M VDD pmos_slvt l=20n nfin=32 $ half copy pair, lower device
* Pull SUM to VDD while EN is low, or hot leakage of the DAC legs reaches VBN and ICP.
NP4 SUM EN VDD VDD pmos_lvt l=20n nfin=2 $ power-down pull-up

* Drive the cell bias
NB1 VBN VBN BNM VSS nmos_lvt l=20n nfin=512 $ footer diode pair, 3 uA a fin at code 128 as in the cells' starve pairs
NB6 BNM VBN VSS VSS nmos_lvt l=20n nfin=512 $ footer diode pair, lower device
NB2 VBP VBN BMM VSS nmos_lvt l=20n nfin=512 $ mirror pair, 1:1 with the footer diode
NB7 BMM VBN VSS VSS nmos_lvt l=20n nfin=512 $ mirror pair, lower device
NB8 BPM VBP VDD VDD pmos_lvt l=20n nfin=512 $ header diode pair, 3 uA a fin at code 128
NB3 VBP VBP BPM VDD pmos_lvt l=20n nfin=512 $ header diode pair, lower device
NB5 VBP EN VDD VDD pmos_lvt l=20n nfin=8 $ park VBP high
* Use the ladder foot as the inverted enable. It rises to VDD through the ladder once NL1 opens.
NB4 VBN LBOT VSS VSS nmos_lvt l=20n nfin=8 $ park VBN low

* Scale the pump current by band
* Each leg is an rvt and an lvt device on the lvt diode, each carrying half the leg's current at tt.
* The rvt half's share follows exp(-dVT / n kT/q), 1.75 times its tt value at ss and 0.53 times at
* ff, so the leg grows by 1.38 at ss and falls to 0.77 at ff. That holds a near 0.27 where the line's
* gain per volt falls hot, and the same legs all rvt had left a at 0.17 to 0.23 at ff and 0.31 to
* 0.38 at ss. Each band's total was set from the a that the blocks bench measured at both DAC ends
* of that band at tt. The diode runs at about 0.7 uA a fin, so the ratio moves by only about 13 %
* over the DAC range.
NC0 PD PD VSS VSS nmos_lvt l=20n nfin=36 $ pump mirror diode, weak inversion for a ratio that holds over the codes
NC6 PD LBOT VSS VSS nmos_lvt l=20n nfin=2 $ park the pump mirror off
NC1 ICP PD VSS VSS nmos_rvt l=20n nfin=155 $ band 4 alone, rvt half
NC7 ICP PD VSS VSS nmos_lvt l=20n nfin=16 $ band 4 alone, lvt half, a tenth of the rvt fins for the same current at tt
NC2 CB1 PD VSS VSS nmos_rvt l=20n nfin=120 $ dropped by BAND1, rvt half
NC8 CB1 PD VSS VSS nmos_lvt l=20n nfin=12 $ dropped by BAND1, lvt half
NW1 ICP BAND1 CB1 VDD pmos_slvt l=20n nfin=80 $ passes the leg with a small drop while ICP is low
NC3 CB2 PD VSS VSS nmos_rvt l=20n nfin=94 $ dropped by BAND2, rvt half
NC9 CB2 PD VSS VSS nmos_lvt l=20n nfin=10 $ dropped by BAND2, lvt half
NW2 ICP BAND2 CB2 VDD pmos_slvt l=20n nfin=64 $ passes the leg with a small drop while ICP is low
NC4 CB3 PD VSS VSS nmos_rvt l=20n nfin=68 $ dropped by BAND3, rvt half
NC10 CB3 PD VSS VSS nmos_lvt l=20n nfin=7 $ dropped by BAND3, lvt half
NW3 ICP BAND3 CB3 VDD pmos_slvt l=20n nfin=40 $ passes the leg with a small drop while ICP is low
NC5 CB4 PD VSS VSS nmos_rvt l=20n nfin=50 $ dropped by BAND4, rvt half
NC11 CB4 PD VSS VSS nmos_lvt l=20n nfin=5 $ dropped by BAND4, lvt half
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
Cw_VTOP VTOP VSS {cwire*cspread}
Cw_VQ VQ VSS {cwire*cspread}
Cw_T7M T7M VSS {cwire*cspread}
Cw_VR VR VSS {cwire*cspread}
Cw_X X VSS {cwire*cspread}
Cw_Y Y VSS {cwire*cspread}
Cw_OS OS VSS {cwire*cspread}
Cw_OT OT VSS {cwire*cspread}
Cw_OD OD VSS {cwire*cspread}
Cw_OUT OUT VSS {cwire*cspread}
Cw_RP RP VSS {cwire*cspread}
Cw_PREF PREF VSS {cwire*cspread}
Cw_RM RM VSS {cwire*cspread}
Cw_T1M T1M VSS {cwire*cspread}
Cw_T2M T2M VSS {cwire*cspread}
Cw_XVC XVC VSS {cwire*cspread}
Cw_XMID XMID VSS {cwire*cspread}
Cw_NG NG VSS {cwire*cspread}
Cw_DT DT VSS {cwire*cspread}
Cw_DA DA VSS {cwire*cspread}
Cw_VK VK VSS {cwire*cspread}
Cw_SUMN SUMN VSS {cwire*cspread}
Cw_DD0 DD0 VSS {cwire*cspread}
Cw_DD1 DD1 VSS {cwire*cspread}
Cw_DD2 DD2 VSS {cwire*cspread}
Cw_DD3 DD3 VSS {cwire*cspread}
Cw_DD4 DD4 VSS {cwire*cspread}
Cw_DD5 DD5 VSS {cwire*cspread}
Cw_SA SA VSS {cwire*cspread}
Cw_SB SB VSS {cwire*cspread}
Cw_SC SC VSS {cwire*cspread}
Cw_SCM SCM VSS {cwire*cspread}
Cw_SUM SUM VSS {cwire*cspread}
Cw_P1M P1M VSS {cwire*cspread}
Cw_P2M P2M VSS {cwire*cspread}
Cw_P3M P3M VSS {cwire*cspread}
Cw_PD PD VSS {cwire*cspread}
Cw_VBN VBN VSS {cwire*cspread}
Cw_BNM BNM VSS {cwire*cspread}
Cw_BMM BMM VSS {cwire*cspread}
Cw_BPM BPM VSS {cwire*cspread}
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
