* KIELO DLL top level
.subckt kielo_dll REF RST_N STBY CKOUT CLK_DIV LATE EARLY LATE_W EARLY_W ABOVE BELOW
+ BAND1 BAND2 BAND3 BAND4 D0 D1 D2 D3 D4 D5 D6 D7
+ PFD_EN CP_EN LINE_EN BIAS_EN OUT_EN VDD VSS

* reference path and line
xref REF LINE_OPEN TAP0P TAP0N REFO REFOB VBN VBP VDD VSS kielo_refbuf
xline TAP0P TAP0N TAP1P TAP1N TAP2P TAP2N TAP3P TAP3N TAP4P TAP4N TAP5P TAP5N
+ TAP6P TAP6N TAP7P TAP7N TAP8P TAP8N VBN VBP BAND1 BAND2 BAND3 BAND4 VDD VSS kielo_line
xcomb TAP0P TAP1P TAP2P TAP3P TAP4P TAP5P TAP6P TAP7P TAP8P
+ TAP0N TAP1N TAP2N TAP3N TAP4N TAP5N TAP6N TAP7N TAP8N CKI BUF0N BUF8N VDD VSS kielo_combiner
xobuf CKI OUT_EN CKOUT VDD VSS kielo_obuf

* phase detector, pump and bias
xpfd BUF0N BUF8N PFD_ON UP UPB DN DNB VDD VSS kielo_pfd
xcp UP UPB DN DNB ICP CP_EN LINE_SHUT VMID VC VDD VSS kielo_cp
xbias VC D0 D1 D2 D3 D4 D5 D6 D7 BAND1 BAND2 BAND3 BAND4 BIAS_EN VBN VBP ICP VMID VHI VLO
+ VDD VSS kielo_bias
xwin VC VHI VLO ABOVE BELOW BIAS_EN VDD VSS kielo_wcomp
xdiv REFO RST_N CLK_DIV VDD VSS kielo_div4

* standby request retimed on REF, reset parks the analog side in standby
xstby1 STBY REFO RST_N STBY1 STBY1B VDD VSS kielo_rtflop
xstby2 STBY1B REFO RST_N AWAKE AWAKEB VDD VSS kielo_rtflop

* line gate on the falling edge of REF, VC preset while it is shut
xgate AWAKE REFOB LINE_EN LINE_OPEN LINE_SHUT VDD VSS kielo_rtflop

* PFD released just after the first tap 0 edge, cleared at once by standby
* TAP0P rises as TAP0N falls, and kielo_pfd holds its release back until its
* input inverter has passed that edge, so the first tap 8 edge is paired with
* the second tap 0 edge.
xpfden PFD_EN TAP0P AWAKE PFD_ON PFD_ONB VDD VSS kielo_rtflop

* sign of the phase error
xlate UP DN AWAKE LATE LATEB VDD VSS kielo_rtflop
xearly DN UP AWAKE EARLY EARLYB VDD VSS kielo_rtflop

* sign beyond the lock window, behind matched delays on UP and DN
NWU1 UPD1 UP VSS VSS nmos_rvt l=20n nfin=1 $ 1 fin, slow first stage of the window delay
NWU2 UPD1 UP VDD VDD pmos_rvt l=20n nfin=1 $ 1 fin, pairs NWU1
NWU3 UPD UPD1 VSS VSS nmos_rvt l=20n nfin=1 $ 1 fin, second stage restores the polarity
NWU4 UPD UPD1 VDD VDD pmos_rvt l=20n nfin=1 $ 1 fin, pairs NWU3
NWD1 DND1 DN VSS VSS nmos_rvt l=20n nfin=1 $ matched to NWU1 so UP and DN see equal loads
NWD2 DND1 DN VDD VDD pmos_rvt l=20n nfin=1 $ matched to NWU2
NWD3 DND DND1 VSS VSS nmos_rvt l=20n nfin=1 $ matched to NWU3
NWD4 DND DND1 VDD VDD pmos_rvt l=20n nfin=1 $ matched to NWU4
CWU1 UPD1 VSS {0.5f*cspread} $ sets the window to about 20 ps at tt
CWD1 DND1 VSS {0.5f*cspread} $ matched to CWU1
Cw_UPD UPD VSS {cwire*cspread}
Cw_DND DND VSS {cwire*cspread}
xlatew UPD DN AWAKE LATE_W LATEWB VDD VSS kielo_rtflop
xearlyw DND UP AWAKE EARLY_W EARLYWB VDD VSS kielo_rtflop
.ends kielo_dll
