* Tri-state phase-frequency detector
.subckt kielo_pfd REF FB EN UP UPB DN DNB VDD VSS

* Invert the tap falls
* REF and FB are the buffered TAP0N and TAP8N, so the core acts on their falling edges.
* kielo_combiner loads every other tap buffer with the same inverter.
N1 ref_in REF VSS VSS nmos_rvt l=20n nfin=4 $ buffer load matched by the combiner's copies
N2 ref_in REF VDD VDD pmos_rvt l=20n nfin=4 $ buffer load matched by the combiner's copies
N3 fb_in FB VSS VSS nmos_rvt l=20n nfin=4 $ same as N1
N4 fb_in FB VDD VDD pmos_rvt l=20n nfin=4 $ same as N2

* Hold back the release
* The retiming flop that sets EN is clocked by TAP0P, while the core sees the
* same tap 0 edge one inverter later through TAP0N. EN must reach the block
* gates after that edge, or the first tap 0 edge is paired with the first tap 8
* edge, so the release is slowed to some tens of ps. The clear stays fast.
N5 en_n EN VSS VSS nmos_rvt l=20n nfin=1 $ minimum
N6 en_n EN VDD VDD pmos_rvt l=20n nfin=1 $ minimum
N7 en_d en_n VSS VSS nmos_rvt l=20n nfin=2 $ fast clear of the four block gates
N8 en_d en_n VDD VDD pmos_rvt l=20n nfin=1 $ slow release into C_en
C_en en_d VSS {2f*cspread}

* UP side input pull-down
* The pull-down pair is shared by the arm gate and the output gate. Their
* other pull-down devices keep the two outputs apart, so no path joins them.
N9 up_pull ref_in VSS VSS nmos_rvt l=20n nfin=6 $ carries both gates below it
N10 up_pull up_q VSS VSS nmos_rvt l=20n nfin=6 $ holds the pulse after ref_in falls, matches N9

* UP arm gate
N11 up_arm up_block up_pull VSS nmos_rvt l=20n nfin=2 $ 2 fins so arm falls before up_n when blocked
N12 up_arm_stack ref_in VDD VDD pmos_rvt l=20n nfin=1 $ series pair, minimum
N13 up_arm up_q up_arm_stack VDD pmos_rvt l=20n nfin=1 $ series pair, minimum
N14 up_arm up_block VDD VDD pmos_rvt l=20n nfin=1 $ re-arm only, minimum

* UP core output
N15 up_n up_arm up_pull VSS nmos_rvt l=20n nfin=6 $ drives the inverter and the transmission gate
N16 up_n_stack ref_in VDD VDD pmos_rvt l=20n nfin=6 $ series pair sized with N15
N17 up_n up_q up_n_stack VDD pmos_rvt l=20n nfin=6 $ series pair sized with N15
N18 up_n up_arm VDD VDD pmos_rvt l=20n nfin=4 $ ends the pulse, 4 fins

* UP block gate
N19 up_block up_arm up_block_n1 VSS nmos_rvt l=20n nfin=2 $ three-high stack, 2 fins
N20 up_block_n1 reset_n up_block_n2 VSS nmos_rvt l=20n nfin=2 $ three-high stack, 2 fins
N21 up_block_n2 en_d VSS VSS nmos_rvt l=20n nfin=2 $ three-high stack, 2 fins
N22 up_block up_arm VDD VDD pmos_rvt l=20n nfin=1 $ minimum
N23 up_block reset_n VDD VDD pmos_rvt l=20n nfin=1 $ reset edge, minimum
N24 up_block en_d VDD VDD pmos_rvt l=20n nfin=1 $ minimum

* UP complementary outputs
* UPB passes two inverters and UP a transmission gate and one inverter. Both
* final inverters pull down harder than they pull up, so UPB and UP cross low
* and both pmos switches conduct while the UP source changes over. The weak
* pull-up of up_q holds the fall of UPB back, which centres the net charge at
* zero error. The UP side is not an exact mirror of the DN side: with the
* dummy node held at VC, the charge fell by up to
* 1.8 ps from VMID to VMID - 100 mV, and the slower UPB rise (N28) and earlier
* UP rise (N29) take that trend out.
N25 up_q up_n VSS VSS nmos_rvt l=20n nfin=6 $ drives the UPB inverter, the core and the reset gate
N26 up_q up_n VDD VDD pmos_rvt l=20n nfin=5 $ one fin under N25, sets the UPB fall against UP
N27 UPB up_q VSS VSS nmos_rvt l=20n nfin=5 $ drives the 48-fin VC switch alone
N28 UPB up_q VDD VDD pmos_rvt l=20n nfin=2 $ slow rise ends the VC pulse late, most at ss and low VC
N29 up_t VDD up_n VSS nmos_rvt l=20n nfin=3 $ always on, one fin over N30 so UP rises early, which flattens the charge over VC
N30 up_t VSS up_n VDD pmos_rvt l=20n nfin=2 $ always on, pairs N29
N31 UP up_t VSS VSS nmos_rvt l=20n nfin=12 $ drives the dummy switch and the sign flops
N32 UP up_t VDD VDD pmos_rvt l=20n nfin=7 $ slow rise, as N28

* Hold the pull-down nodes while disabled
* With EN low and both inputs resting high, up_pull and dn_pull reach the rails only through
* devices in subthreshold, and the operating point failed at -40 C. Each is lifted to VDD while
* EN is low, where every device on it is off.
N65 up_pull en_d VDD VDD pmos_rvt l=20n nfin=1 $ off once EN has risen, minimum
N66 dn_pull en_d VDD VDD pmos_rvt l=20n nfin=1 $ as N65

* DN side input pull-down
N33 dn_pull fb_in VSS VSS nmos_rvt l=20n nfin=6 $ mirror of N9
N34 dn_pull dn_q VSS VSS nmos_rvt l=20n nfin=6 $ mirror of N10

* DN arm gate
N35 dn_arm dn_block dn_pull VSS nmos_rvt l=20n nfin=2 $ mirror of N11
N36 dn_arm_stack fb_in VDD VDD pmos_rvt l=20n nfin=1 $ mirror of N12
N37 dn_arm dn_q dn_arm_stack VDD pmos_rvt l=20n nfin=1 $ mirror of N13
N38 dn_arm dn_block VDD VDD pmos_rvt l=20n nfin=1 $ mirror of N14

* DN core output
N39 dn_n dn_arm dn_pull VSS nmos_rvt l=20n nfin=6 $ mirror of N15
N40 dn_n_stack fb_in VDD VDD pmos_rvt l=20n nfin=6 $ mirror of N16
N41 dn_n dn_q dn_n_stack VDD pmos_rvt l=20n nfin=6 $ mirror of N17
N42 dn_n dn_arm VDD VDD pmos_rvt l=20n nfin=4 $ mirror of N18

* DN block gate
N43 dn_block dn_arm dn_block_n1 VSS nmos_rvt l=20n nfin=2 $ mirror of N19
N44 dn_block_n1 reset_n dn_block_n2 VSS nmos_rvt l=20n nfin=2 $ mirror of N20
N45 dn_block_n2 en_d VSS VSS nmos_rvt l=20n nfin=2 $ mirror of N21
N46 dn_block dn_arm VDD VDD pmos_rvt l=20n nfin=1 $ mirror of N22
N47 dn_block reset_n VDD VDD pmos_rvt l=20n nfin=1 $ mirror of N23
N48 dn_block en_d VDD VDD pmos_rvt l=20n nfin=1 $ mirror of N24

* DN complementary outputs
* The mirror image of the UP side: both final inverters pull up harder, so DN
* and DNB cross high and both nmos switches conduct while the DN sink changes over.
N49 dn_q dn_n VSS VSS nmos_rvt l=20n nfin=5 $ mirror of N26, sets the DNB rise against DN
N50 dn_q dn_n VDD VDD pmos_rvt l=20n nfin=6 $ mirror of N25
N51 DNB dn_q VSS VSS nmos_rvt l=20n nfin=3 $ slow fall, so DNB crosses DN high
N52 DNB dn_q VDD VDD pmos_rvt l=20n nfin=5 $ mirror of N27
N53 dn_t VDD dn_n VSS nmos_rvt l=20n nfin=2 $ always on, delay matched to N49 and N50
N54 dn_t VSS dn_n VDD pmos_rvt l=20n nfin=2 $ mirror of N30
N55 DN dn_t VSS VSS nmos_rvt l=20n nfin=7 $ mirror of N32
N56 DN dn_t VDD VDD pmos_rvt l=20n nfin=12 $ mirror of N31

* Reset gate
N57 reset_a up_q reset_stack VSS nmos_rvt l=20n nfin=2 $ series pair, 2 fins
N58 reset_stack dn_q VSS VSS nmos_rvt l=20n nfin=2 $ series pair, 2 fins
N59 reset_a up_q VDD VDD pmos_rvt l=20n nfin=1 $ minimum
N60 reset_a dn_q VDD VDD pmos_rvt l=20n nfin=1 $ minimum

* Reset delay
* Two slow inverters hold the reset back until both pump switches have turned
* fully on, so the shortest pulse still steers the whole current and the
* detector has no dead zone.
N61 reset_d reset_a VSS VSS nmos_rvt l=20n nfin=1 $ minimum, sets the delay with the gate load of N63 and N64
N62 reset_d reset_a VDD VDD pmos_rvt l=20n nfin=1 $ minimum
N63 reset_n reset_d VSS VSS nmos_rvt l=20n nfin=2 $ drives both block gates
N64 reset_n reset_d VDD VDD pmos_rvt l=20n nfin=2 $ matched to N63

* Wire load
Cw_ref_in ref_in VSS {cwire*cspread}
Cw_fb_in fb_in VSS {cwire*cspread}
Cw_up_pull up_pull VSS {cwire*cspread}
Cw_up_arm up_arm VSS {cwire*cspread}
Cw_up_arm_stack up_arm_stack VSS {cwire*cspread}
Cw_up_n_stack up_n_stack VSS {cwire*cspread}
Cw_up_block up_block VSS {cwire*cspread}
Cw_up_block_n1 up_block_n1 VSS {cwire*cspread}
Cw_up_block_n2 up_block_n2 VSS {cwire*cspread}
Cw_up_n up_n VSS {cwire*cspread}
Cw_up_q up_q VSS {cwire*cspread}
Cw_up_t up_t VSS {cwire*cspread}
Cw_UPB UPB VSS {cwire*cspread}
Cw_UP UP VSS {cwire*cspread}
Cw_dn_pull dn_pull VSS {cwire*cspread}
Cw_dn_arm dn_arm VSS {cwire*cspread}
Cw_dn_arm_stack dn_arm_stack VSS {cwire*cspread}
Cw_dn_n_stack dn_n_stack VSS {cwire*cspread}
Cw_dn_block dn_block VSS {cwire*cspread}
Cw_dn_block_n1 dn_block_n1 VSS {cwire*cspread}
Cw_dn_block_n2 dn_block_n2 VSS {cwire*cspread}
Cw_dn_n dn_n VSS {cwire*cspread}
Cw_dn_q dn_q VSS {cwire*cspread}
Cw_dn_t dn_t VSS {cwire*cspread}
Cw_DNB DNB VSS {cwire*cspread}
Cw_DN DN VSS {cwire*cspread}
Cw_reset_a reset_a VSS {cwire*cspread}
Cw_reset_stack reset_stack VSS {cwire*cspread}
Cw_reset_d reset_d VSS {cwire*cspread}
Cw_reset_n reset_n VSS {cwire*cspread}
Cw_en_n en_n VSS {cwire*cspread}
Cw_en_d en_d VSS {cwire*cspread}
.ends kielo_pfd
