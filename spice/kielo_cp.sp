* Current-steering charge pump
.subckt kielo_cp UP UPB DN DNB ICP EN PRESET VMID VC VDD VSS

* Reference diode and mirrors
* Every mirror device is a series pair, which halves the drain-induced
* threshold shift. A single device let the UP current fall 7 % from VC = 0.2 V
* to VMID at ss. At 24 fins a pair left the UP source too little headroom at
* ss, and UP fell 25 % below DN with VC 138 mV above VMID.
N1 icp_stack ICP VDD VDD pmos_slvt l=20n nfin=48 $ reference diode, upper half, 48 fins for headroom at VC = VMID + 150 mV
N2 ICP ICP icp_stack VDD pmos_slvt l=20n nfin=48 $ reference diode, lower half
N5 feed_stack ICP VDD VDD pmos_slvt l=20n nfin=46 $ 46 fins because the feed sits at a higher drain voltage than N1
N6 dn_bias ICP feed_stack VDD pmos_slvt l=20n nfin=46 $ feed, lower half
N7 dn_bias dn_bias diode_stack VSS nmos_slvt l=20n nfin=48 $ DN diode, upper half, 48 fins for headroom at VC = VMID - 150 mV
N8 diode_stack dn_bias VSS VSS nmos_slvt l=20n nfin=48 $ DN diode, lower half
N9 dn_source dn_bias dn_stack VSS nmos_slvt l=20n nfin=48 $ DN sink, 1:1 with N7 and N8
N10 dn_stack dn_bias VSS VSS nmos_slvt l=20n nfin=48 $ DN sink, lower half

* UP source on the amplifier
* vbp comes from the replica amplifier, not from ICP, so the UP current follows the DN
* current at every VC. 64 fins instead of 48 run the pair at a lower density, which took UP - DN
* at ss, VMID + 150 mV and 95 uA from 5.4 % to 2.6 % in the first replica version.
N3 up_stack vbp VDD VDD pmos_slvt l=20n nfin=64 $ UP source, upper half
N4 up_source vbp up_stack VDD pmos_slvt l=20n nfin=64 $ UP source, lower half

* Steering switches
N11 VC UPB up_source VDD pmos_slvt l=20n nfin=48 $ 48 fins leave the source its headroom at VC = 0.5 V
N12 dummy UP up_source VDD pmos_slvt l=20n nfin=48 $ same as N11 so both paths match
N13 VC DN dn_source VSS nmos_slvt l=20n nfin=48 $ same gate load as N11 for the PFD
N14 dummy DNB dn_source VSS nmos_slvt l=20n nfin=48 $ same as N13 so both paths match

* Replica of the output branch
* Both sources of a quarter-size copy flow into the replica node, whose voltage settles where
* they are equal. Each device is a quarter of its counterpart, the switches held on.
NR1 replica_up_stack vbp VDD VDD pmos_slvt l=20n nfin=16 $ quarter of N3
NR2 replica_up vbp replica_up_stack VDD pmos_slvt l=20n nfin=16 $ quarter of N4
NR3 replica VSS replica_up VDD pmos_slvt l=20n nfin=12 $ quarter of N11, held on
NR4 replica VDD replica_dn VSS nmos_slvt l=20n nfin=12 $ quarter of N13, held on
NR5 replica_dn dn_bias replica_dn_stack VSS nmos_slvt l=20n nfin=12 $ quarter of N9
NR6 replica_dn_stack dn_bias VSS VSS nmos_slvt l=20n nfin=12 $ quarter of N10

* Hold the replica node at VC
* A high replica node means too much UP current, so it drives the diode side and raises vbp.
* The nmos inputs run at about 0.4 uA a fin, where their tail keeps some headroom with VC
* down to 0.18 V at ss and -40 C, and vbp stays above the tail with VC up to VMID + 150 mV.
NA1 amp_mirror replica amp_tail VSS nmos_slvt l=20n nfin=8 $ input from the replica
NA2 vbp VC amp_tail VSS nmos_slvt l=20n nfin=8 $ input from VC
NA3 amp_mirror amp_mirror VDD VDD pmos_slvt l=20n nfin=4 $ mirror
NA4 vbp amp_mirror VDD VDD pmos_slvt l=20n nfin=4 $ mirror, drives the UP sources
NA5 amp_tail dn_bias VSS VSS nmos_slvt l=20n nfin=3 $ tail, about an eighth of the DN current
NA6 vbp EN VDD VDD pmos_rvt l=20n nfin=1 $ holds the UP sources off while disabled

* Keep the UP source on with both inputs off
* With VC and the replica node near VSS nothing pulls vbp down, the UP source stays off and
* the DN leakage holds VC there. A weak rvt bleed of 0.01 to 0.1 uA pulls vbp down instead,
* at the cost of about 1 mV of amplifier offset.
NA7 vbp dn_bias VSS VSS nmos_rvt l=20n nfin=1 $ bleed

* Compensate the replica loop
* The replica node and vbp are both high-impedance nodes. 50 fF on vbp alone left 6 to 11
* degrees of phase margin, and the Miller capacitor with its nulling resistor gives 67 to
* 106 degrees at 89 MHz to 1.4 GHz over the corners, ICP and VC.
Cvbp vbp VDD {10f*cspread}
Cm vbp miller {40f*cspread}
Rm miller replica {4k*rspread}

* Dummy node follower
* The input pair is nmos because VC sits at or above mid-supply in normal
* operation. Below about 0.25 V the tail loses headroom and the dummy node lags VC.
* Every device is a series pair, which halves the drain-induced offset of the
* dummy node: a source switched from the dummy node to VC shares its drain charge
* with VC by that offset.
N15 follower_mirror VC follower_in_stack VSS nmos_slvt l=20n nfin=24 $ weak inversion for a low common mode
N31 follower_in_stack VC follower_tail VSS nmos_slvt l=20n nfin=24 $ lower half of N15
N16 dummy dummy follower_out_stack VSS nmos_slvt l=20n nfin=24 $ matched to N15
N32 follower_out_stack dummy follower_tail VSS nmos_slvt l=20n nfin=24 $ lower half of N16
N17 follower_mirror_stack follower_mirror VDD VDD pmos_slvt l=20n nfin=8 $ mirror load
N33 follower_mirror follower_mirror follower_mirror_stack VDD pmos_slvt l=20n nfin=8 $ lower half of N17
N18 follower_load_stack follower_mirror VDD VDD pmos_slvt l=20n nfin=8 $ mirror load, matched to N17
N34 dummy follower_mirror follower_load_stack VDD pmos_slvt l=20n nfin=8 $ lower half of N18
N19 follower_tail dn_bias VSS VSS nmos_slvt l=20n nfin=12 $ single device, about I_ICP

* Enable
N20 enable_n EN VSS VSS nmos_rvt l=20n nfin=1 $ static, minimum
N21 enable_n EN VDD VDD pmos_rvt l=20n nfin=1 $ static, minimum
N22 ICP EN VDD VDD pmos_rvt l=20n nfin=2 $ lifts ICP to VDD and stops every pmos mirror
N23 dn_bias enable_n VSS VSS nmos_rvt l=20n nfin=1 $ holds the DN mirror and the tail off

* Preset switch
* Two transmission gates in series form a T switch. While preset is off, the
* middle node follows the dummy node, so the gate next to VC sees almost no
* voltage and does not leak charge off C_c.
N24 VC preset_g preset_mid VSS nmos_slvt l=20n nfin=24 $ 24 fins settle C_c within 1 ns at ss from a stiff VMID
N25 VC preset_gn preset_mid VDD pmos_slvt l=20n nfin=24 $ pairs N24
N26 preset_mid preset_g VMID VSS nmos_slvt l=20n nfin=24 $ outer gate, same as N24
N27 preset_mid preset_gn VMID VDD pmos_slvt l=20n nfin=24 $ pairs N26
N28 preset_mid preset_n dummy VSS nmos_slvt l=20n nfin=1 $ holds the middle node at the dummy level
N29 preset_n PRESET VSS VSS nmos_rvt l=20n nfin=2 $ drives the pmos gates through RPGN
N30 preset_n PRESET VDD VDD pmos_rvt l=20n nfin=2 $ matched to N29

* Ramp the switch gates
* With sharp gate edges the pmos halves opened last and alone, and their channel charge
* lifted VMID by 56 mV at tt. The ladder took a few hundred ps to pull it back, and the
* bias passed the step to the line just as the first edge after wake left, 6 ps slow.
* Ramped gates keep VC, the middle node and VMID joined until the channels are nearly
* gone, so the charge spreads over C_c and VC moves by under 0.3 mV.
RPG PRESET preset_g {60k*rspread}
RPGN preset_n preset_gn {60k*rspread}

* Control capacitor
* 120 fF sets a near 0.27 at tt with the band-scaled pump current of kielo_bias.
Cc VC VSS {120f*cspread}

* Hold the dummy node
* While only one of UP and DN is on, the dummy node carries a whole pump current that the
* follower cannot supply at once. A source switched over from a dummy node that has moved
* shares its drain charge with VC, which flattened the charge curve within 6 ps of zero.
Cd dummy VSS {150f*cspread}

* Wire load
Cw_icp_stack icp_stack VSS {cwire*cspread}
Cw_up_stack up_stack VSS {cwire*cspread}
Cw_up_source up_source VSS {cwire*cspread}
Cw_feed_stack feed_stack VSS {cwire*cspread}
Cw_diode_stack diode_stack VSS {cwire*cspread}
Cw_dn_stack dn_stack VSS {cwire*cspread}
Cw_dn_source dn_source VSS {cwire*cspread}
Cw_dn_bias dn_bias VSS {cwire*cspread}
Cw_dummy dummy VSS {cwire*cspread}
Cw_follower_mirror follower_mirror VSS {cwire*cspread}
Cw_follower_tail follower_tail VSS {cwire*cspread}
Cw_follower_in_stack follower_in_stack VSS {cwire*cspread}
Cw_follower_out_stack follower_out_stack VSS {cwire*cspread}
Cw_follower_mirror_stack follower_mirror_stack VSS {cwire*cspread}
Cw_follower_load_stack follower_load_stack VSS {cwire*cspread}
Cw_enable_n enable_n VSS {cwire*cspread}
Cw_preset_mid preset_mid VSS {cwire*cspread}
Cw_preset_n preset_n VSS {cwire*cspread}
Cw_preset_g preset_g VSS {cwire*cspread}
Cw_preset_gn preset_gn VSS {cwire*cspread}
Cw_vbp vbp VSS {cwire*cspread}
Cw_replica_up_stack replica_up_stack VSS {cwire*cspread}
Cw_replica_up replica_up VSS {cwire*cspread}
Cw_replica replica VSS {cwire*cspread}
Cw_replica_dn replica_dn VSS {cwire*cspread}
Cw_replica_dn_stack replica_dn_stack VSS {cwire*cspread}
Cw_amp_mirror amp_mirror VSS {cwire*cspread}
Cw_amp_tail amp_tail VSS {cwire*cspread}
Cw_miller miller VSS {cwire*cspread}
Cw_VC VC VSS {cwire*cspread}
.ends kielo_cp
