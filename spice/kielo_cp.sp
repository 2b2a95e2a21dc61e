* Current-steering charge pump
.subckt kielo_cp UP UPB DN DNB ICP EN PRESET VMID VC VDD VSS

* Reference diode and mirrors
* Every mirror device is a series pair, which halves the drain-induced
* threshold shift. The pmos side runs at 62 fins a half so that the UP source
* can have 64 fins and still sit at its DN current when vbp equals ICP.
N1 icp_stack ICP VDD VDD pmos_slvt l=20n nfin=62 $ reference diode, upper half, 62 fins so 64 on the UP source match DN with vbp at ICP
N2 ICP ICP icp_stack VDD pmos_slvt l=20n nfin=62 $ reference diode, lower half
N5 feed_stack ICP VDD VDD pmos_slvt l=20n nfin=59 $ feed, 59 of 62 because it sits at a higher drain voltage than N1
N6 dn_bias ICP feed_stack VDD pmos_slvt l=20n nfin=59 $ feed, lower half
N7 dn_bias dn_bias diode_stack VSS nmos_slvt l=20n nfin=48 $ DN diode, upper half, 48 fins for headroom at VC = VMID - 150 mV
N8 diode_stack dn_bias VSS VSS nmos_slvt l=20n nfin=48 $ DN diode, lower half
N9 dn_source dn_bias dn_stack VSS nmos_slvt l=20n nfin=48 $ DN sink, 1:1 with N7 and N8
N10 dn_stack dn_bias VSS VSS nmos_slvt l=20n nfin=48 $ DN sink, lower half

* UP source
* Its gate (vbp) sits at the reference diode's voltage plus the trim that the
* calibration amplifier holds on Ch, so the UP current equals the DN current
* through these very devices at whatever VC the loop needs.
N3 up_stack vbp VDD VDD pmos_slvt l=20n nfin=64 $ UP source, upper half, 64 fins for headroom at VMID + 150 mV and 100 uA
N4 up_source vbp up_stack VDD pmos_slvt l=20n nfin=64 $ UP source, lower half

* Steering switches
N11 VC UPB up_source VDD pmos_slvt l=20n nfin=48 $ 48 fins leave the source its headroom at VC = 0.5 V
N12 dummy UP up_source VDD pmos_slvt l=20n nfin=48 $ same as N11 so both paths match
N13 VC DN dn_source VSS nmos_slvt l=20n nfin=48 $ same gate load as N11 for the PFD
N14 dummy DNB dn_source VSS nmos_slvt l=20n nfin=48 $ same as N13 so both paths match

* Calibration amplifier
* While both sources are idle they both flow into the dummy node, which then
* integrates UP - DN. The amplifier compares the dummy node with VC and moves
* vbp until the dummy node sits at VC, which holds UP = DN. Its offset is the
* dummy node's offset from VC, and each switching shares the sources' drain
* charge with VC by that offset, so the pair is large (2 x 64 fins a side) and
* the mirror is a stack of four 4-fin devices in moderate inversion, whose
* offset reaches the input divided by gm_p/gm_n of about 0.3. The inputs are
* lvt so that the tail sits low enough for NA2 to keep its drain headroom with
* VC at VMID + 150 mV, hot.
NA1a amp_mirror dummy amp_i1 VSS nmos_lvt l=20n nfin=64 $ input from the dummy node, upper half, 64 fins for about 3 mV sigma over the pair
NA1b amp_i1 dummy amp_tail VSS nmos_lvt l=20n nfin=64 $ input from the dummy node, lower half
NA2a amp_out VC amp_j1 VSS nmos_lvt l=20n nfin=64 $ input from VC, upper half, matched to NA1a
NA2b amp_j1 VC amp_tail VSS nmos_lvt l=20n nfin=64 $ input from VC, lower half
NA3a amp_mirror amp_mirror amp_m1 VDD pmos_slvt l=20n nfin=4 $ mirror diode, four in series for about 4 mV sigma at the input
NA3b amp_m1 amp_mirror amp_m2 VDD pmos_slvt l=20n nfin=4 $ mirror diode, second of four
NA3c amp_m2 amp_mirror amp_m3 VDD pmos_slvt l=20n nfin=4 $ mirror diode, third of four
NA3d amp_m3 amp_mirror VDD VDD pmos_slvt l=20n nfin=4 $ mirror diode, fourth of four
NA4a amp_out amp_mirror amp_o1 VDD pmos_slvt l=20n nfin=4 $ mirror output, matched to NA3a
NA4b amp_o1 amp_mirror amp_o2 VDD pmos_slvt l=20n nfin=4 $ mirror output, second of four
NA4c amp_o2 amp_mirror amp_o3 VDD pmos_slvt l=20n nfin=4 $ mirror output, third of four
NA4d amp_o3 amp_mirror VDD VDD pmos_slvt l=20n nfin=4 $ mirror output, fourth of four
NA5 amp_tail dn_bias VSS VSS nmos_slvt l=20n nfin=2 $ tail, about a seventh of the DN current, small enough for the mirror's headroom at 140 uA
NA6 vbp EN VDD VDD pmos_rvt l=20n nfin=1 $ holds the UP source off while disabled

* Cut the amplifier off vbp while UP is on
* While UP is on VC, the dummy node loses the DN current and says nothing about UP - DN, so
* the amplifier is cut off vbp and Ch holds the trim through the pulse and the reset overlap.
* A bench that holds UP on for good then reads the UP source at the reference diode's voltage
* through Rb, within a few % of DN over the VC span. While DN alone is on, the amplifier stays
* on vbp and starts to answer the UP charge that the dummy node takes.
NG1 amp_out UP vbp VDD pmos_rvt l=20n nfin=1 $ rvt and 1 fin, so its leakage moves vbp by under 0.1 mV through Rb

* Hold the trim
* Ch holds vbp against the reference diode's voltage, so vbp follows ICP from power-up and
* the amplifier only has to move it by the trim (within about 20 mV under mismatch). Rz puts
* the zero of the calibration loop (dummy node and Ch, two integrators) below its unity-gain
* frequency, which runs from about 20 MHz at 20 uA to 1.4 GHz at 140 uA because the
* amplifier's tail and the UP source both scale with ICP; 1.5 pF with 3 kohm keeps 60 degrees
* of phase margin at both ends. Rb gives vbp its DC level while the amplifier is cut off (a
* bench that holds UP on, an operating point) and pulls the UP source back on if both
* amplifier inputs are ever off, with VC near VSS. The amplifier supplies its current, under
* 5 nA for a 20 mV trim, which moves the dummy node by well under 0.1 mV.
Rb vbp ICP {4meg*rspread}
Rz vbp hold {3k*rspread}
Ch hold ICP {1.5p*cspread}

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
* lifted VMID by 56 mV at tt. Ramped gates keep VC, the middle node and VMID joined until the
* channels are nearly gone, so the charge spreads over C_c and VC moves by under 0.3 mV.
RPG PRESET preset_g {60k*rspread}
RPGN preset_n preset_gn {60k*rspread}

* Control capacitor
* 120 fF sets a near 0.27 at tt with the band-scaled pump current of kielo_bias.
Cc VC VSS {120f*cspread}

* Dummy node
* While only one of UP and DN is on, the dummy node takes that pulse's charge, and a source
* switched over from a dummy node that has moved shares its drain charge with VC. 150 fF
* keeps a 4 ps pulse's move near 1 mV, and it is the loop's integrating capacitor.
Cd dummy VSS {150f*cspread}

* Give the dummy node a DC level with both sources on VC
* With UP and DN both held on, the dummy node has only switch leakage, and the operating point
* did not converge at ff and -40 C. 10 Mohm to VC carries under 0.1 nA in normal operation.
Rdh dummy VC {10meg*rspread}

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
Cw_enable_n enable_n VSS {cwire*cspread}
Cw_preset_mid preset_mid VSS {cwire*cspread}
Cw_preset_n preset_n VSS {cwire*cspread}
Cw_preset_g preset_g VSS {cwire*cspread}
Cw_preset_gn preset_gn VSS {cwire*cspread}
Cw_vbp vbp VSS {cwire*cspread}
Cw_hold hold VSS {cwire*cspread}
Cw_amp_mirror amp_mirror VSS {cwire*cspread}
Cw_amp_out amp_out VSS {cwire*cspread}
Cw_amp_tail amp_tail VSS {cwire*cspread}
Cw_amp_i1 amp_i1 VSS {cwire*cspread}
Cw_amp_j1 amp_j1 VSS {cwire*cspread}
Cw_amp_m1 amp_m1 VSS {cwire*cspread}
Cw_amp_m2 amp_m2 VSS {cwire*cspread}
Cw_amp_m3 amp_m3 VSS {cwire*cspread}
Cw_amp_o1 amp_o1 VSS {cwire*cspread}
Cw_amp_o2 amp_o2 VSS {cwire*cspread}
Cw_amp_o3 amp_o3 VSS {cwire*cspread}
Cw_VC VC VSS {cwire*cspread}
.ends kielo_cp
