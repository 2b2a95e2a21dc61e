* Reference buffer testbench
.include header.spice
.include cells.spice
.options method=trap

.param fck=1g
.param tper={1/fck}

VDD VDD 0 {vdd}
VSS VSS 0 0

* bias the starved stage with 25 uA into 8-fin diodes, bench only
IBN VDD VBN 25u
NDN VBN VBN VSS VSS nmos_lvt l=20n nfin=8
IBP VBP VSS 25u
NDP VBP VBP VDD VDD pmos_lvt l=20n nfin=8

* drive REF like a pad, rising at 0.5 T plus whole periods
VREF REFS 0 PULSE(0 {vdd} {tper/2 - 10p} 20p 20p {tper/2 - 20p} {tper})
RREF REFS REF 100

* retime the line request on the falling edge of REF, as the top level does
VREQ REQS 0 PWL(0 0 {1.7*tper} 0 {1.7*tper + 30p} {vdd} {5.7*tper} {vdd} {5.7*tper + 30p} 0)
RREQ REQS REQ 100
xgate REQ REFOB VDD EN ENB VDD VSS kielo_rtflop

xbuf REF EN TAP0P TAP0N REFO REFOB VBN VBP VDD VSS kielo_refbuf

* load tap 0 with the first two delay cells at band 0
xc1 TAP0P TAP0N TAP1P TAP1N VBN VBP 0 0 0 0 VDD VDD VDD VDD VDD VSS kielo_dcell
xc2 TAP1P TAP1N TAP2P TAP2N VBN VBP 0 0 0 0 VDD VDD VDD VDD VDD VSS kielo_dcell
Cw_TAP1P TAP1P VSS {cwire*cspread*wirex}
Cw_TAP1N TAP1N VSS {cwire*cspread*wirex}
Cw_TAP2P TAP2P VSS {cwire*cspread*wirex}
Cw_TAP2N TAP2N VSS {cwire*cspread*wirex}

* add the PFD input inverter or its copy and a combiner input on both rails of tap 0, and the
* combiner inputs on tap 1
NLP0P L0P TAP0P VDD VDD pmos_rvt l=20n nfin=4
NLN0P L0P TAP0P VSS VSS nmos_rvt l=20n nfin=4
NLP0N L0N TAP0N VDD VDD pmos_rvt l=20n nfin=4
NLN0N L0N TAP0N VSS VSS nmos_rvt l=20n nfin=4
NCP0P C0P TAP0P VDD VDD pmos_slvt l=20n nfin=7
NCN0P C0P TAP0P VSS VSS nmos_slvt l=20n nfin=4
NCP0N C0N TAP0N VDD VDD pmos_slvt l=20n nfin=7
NCN0N C0N TAP0N VSS VSS nmos_slvt l=20n nfin=4
NLP1P L1P TAP1P VDD VDD pmos_slvt l=20n nfin=7
NLN1P L1P TAP1P VSS VSS nmos_slvt l=20n nfin=4
NLP1N L1N TAP1N VDD VDD pmos_slvt l=20n nfin=7
NLN1N L1N TAP1N VSS VSS nmos_slvt l=20n nfin=4
CC0P C0P VSS {1f*cspread}
CC0N C0N VSS {1f*cspread}
CL0P L0P VSS {1f*cspread}
CL0N L0N VSS {1f*cspread}
CL1P L1P VSS {1f*cspread}
CL1N L1N VSS {1f*cspread}

* load REFO and REFOB with six flop clocks and the divider
xf1 VSS REFO VDD F1 F1B VDD VSS kielo_rtflop
xf2 VSS REFO VDD F2 F2B VDD VSS kielo_rtflop
xf3 VSS REFO VDD F3 F3B VDD VSS kielo_rtflop
xf4 VSS REFO VDD F4 F4B VDD VSS kielo_rtflop
xf5 VSS REFOB VDD F5 F5B VDD VSS kielo_rtflop
xdiv REFO VDD DIV VDD VSS kielo_div4

.control
set noaskquit
let tstop = 7.5e-9
echo "running the gated reference"
tran 1p $&tstop
let half = v(vdd)[0] / 2
let lo = 0.2 * v(vdd)[0]
let hi = 0.8 * v(vdd)[0]

* check the gate is shut before 2.5 T and after 6 T
meas tran tap0_closed_before max v(tap0p) from=0 to=2.3n
meas tran tap0_closed_after max v(tap0p) from=6.3n to=7.5n
meas tran tap0n_closed_after min v(tap0n) from=6.3n to=7.5n

* time the first gated edge and a steady one
meas tran first_rise trig v(ref) val=$&half rise=3 targ v(tap0p) val=$&half rise=1
meas tran ref_to_tap0p_rise trig v(ref) val=$&half rise=4 targ v(tap0p) val=$&half rise=2
meas tran ref_to_tap0p_fall trig v(ref) val=$&half fall=4 targ v(tap0p) val=$&half fall=2
meas tran ref_to_tap0n_fall trig v(ref) val=$&half rise=4 targ v(tap0n) val=$&half fall=2

* measure 20 to 80 % edges of tap 0 and tap 1
meas tran tap0p_rise trig v(tap0p) val=$&lo rise=2 targ v(tap0p) val=$&hi rise=2
meas tran tap0p_fall trig v(tap0p) val=$&hi fall=2 targ v(tap0p) val=$&lo fall=2
meas tran tap0n_rise trig v(tap0n) val=$&lo rise=2 targ v(tap0n) val=$&hi rise=2
meas tran tap0n_fall trig v(tap0n) val=$&hi fall=2 targ v(tap0n) val=$&lo fall=2
meas tran tap1p_rise trig v(tap1p) val=$&lo rise=2 targ v(tap1p) val=$&hi rise=2
meas tran tap1p_fall trig v(tap1p) val=$&hi fall=2 targ v(tap1p) val=$&lo fall=2
meas tran tap1_delay trig v(tap0p) val=$&half rise=2 targ v(tap1p) val=$&half rise=2

* compare the P and N crossings of tap 0 and tap 1
meas tran tap0_skew trig v(tap0p) val=$&half rise=2 targ v(tap0n) val=$&half fall=2
meas tran tap1_skew trig v(tap1p) val=$&half rise=2 targ v(tap1n) val=$&half fall=2
meas tran tap0_skew_fall trig v(tap0p) val=$&half fall=2 targ v(tap0n) val=$&half rise=2
meas tran tap1_skew_fall trig v(tap1p) val=$&half fall=2 targ v(tap1n) val=$&half rise=2
meas tran en_settle trig v(ref) val=$&half fall=2 targ v(en) val=$&hi rise=1
meas tran refo_delay trig v(ref) val=$&half rise=4 targ v(refo) val=$&half rise=4
meas tran refob_delay trig v(ref) val=$&half rise=4 targ v(refob) val=$&half fall=4
meas tran supply_current avg i(vdd) from=3n to=5n

let first_edge_shift_ps = (first_rise - ref_to_tap0p_rise) * 1e12
print first_edge_shift_ps
.endc
.end
