* Reference buffer testbench
.include header.spice
.include cells.spice
.options method=trap

.param fck=1g
.param tper={1/fck}

VDD VDD 0 {vdd}
VSS VSS 0 0

* bench-only bias: 25 uA into 8-fin diodes
IBN VDD VBN 25u
NDN VBN VBN VSS VSS nmos_lvt l=20n nfin=8
IBP VBP VSS 25u
NDP VBP VBP VDD VDD pmos_lvt l=20n nfin=8

* pad-like reference, rising at 0.5 T plus whole periods
VREF REFS 0 PULSE(0 {vdd} {tper/2 - 10p} 20p 20p {tper/2 - 20p} {tper})
RREF REFS REF 100

* line gate opens at 2.1 T and closes at 6.1 T, both while REF is low
VEN ENS 0 PWL(0 0 {2.1*tper} 0 {2.1*tper + 30p} {vdd} {6.1*tper} {vdd} {6.1*tper + 30p} 0)
REN ENS EN 1k

xbuf REF EN TAP0P TAP0N REFO REFOB VBN VBP VDD VSS kielo_refbuf

* first two delay cells at band 0
xc1 TAP0P TAP0N TAP1P TAP1N VBN VBP 0 0 0 0 VDD VSS kielo_dcell
xc2 TAP1P TAP1N TAP2P TAP2N VBN VBP 0 0 0 0 VDD VSS kielo_dcell
Cw_TAP1P TAP1P VSS {cwire*cspread*wirex}
Cw_TAP1N TAP1N VSS {cwire*cspread*wirex}
Cw_TAP2P TAP2P VSS {cwire*cspread*wirex}
Cw_TAP2N TAP2N VSS {cwire*cspread*wirex}

* PFD and combiner inputs on tap 0, the combiner copy on tap 1
NLP0P L0P TAP0P VDD VDD pmos_rvt l=20n nfin=10
NLN0P L0P TAP0P VSS VSS nmos_rvt l=20n nfin=14
NLP0N L0N TAP0N VDD VDD pmos_rvt l=20n nfin=3
NLN0N L0N TAP0N VSS VSS nmos_rvt l=20n nfin=2
NLP1P L1P TAP1P VDD VDD pmos_rvt l=20n nfin=3
NLN1P L1P TAP1P VSS VSS nmos_rvt l=20n nfin=2
NLP1N L1N TAP1N VDD VDD pmos_rvt l=20n nfin=3
NLN1N L1N TAP1N VSS VSS nmos_rvt l=20n nfin=2
CL0P L0P VSS {1f*cspread}
CL0N L0N VSS {1f*cspread}
CL1P L1P VSS {1f*cspread}
CL1N L1N VSS {1f*cspread}

* six flop clocks and the divider
xf1 VSS REFO VDD F1 F1B VDD VSS kielo_rtflop
xf2 VSS REFO VDD F2 F2B VDD VSS kielo_rtflop
xf3 VSS REFO VDD F3 F3B VDD VSS kielo_rtflop
xf4 VSS REFO VDD F4 F4B VDD VSS kielo_rtflop
xf5 VSS REFOB VDD F5 F5B VDD VSS kielo_rtflop
xf6 VSS REFOB VDD F6 F6B VDD VSS kielo_rtflop
xdiv REFO VDD DIV VDD VSS kielo_div4

.control
set noaskquit
let tstop = 7.5e-9
tran 1p $&tstop
let half = v(vdd)[0] / 2
let lo = 0.2 * v(vdd)[0]
let hi = 0.8 * v(vdd)[0]

* gate closed before 2.5 T and after 6 T
meas tran tap0_closed_before max v(tap0p) from=0 to=2.3n
meas tran tap0_closed_after max v(tap0p) from=6.3n to=7.5n
meas tran tap0n_closed_after min v(tap0n) from=6.3n to=7.5n

* delay of the first gated edge and of a steady one
meas tran first_rise trig v(ref) val=$&half rise=3 targ v(tap0p) val=$&half rise=1
meas tran ref_to_tap0p_rise trig v(ref) val=$&half rise=4 targ v(tap0p) val=$&half rise=2
meas tran ref_to_tap0p_fall trig v(ref) val=$&half fall=4 targ v(tap0p) val=$&half fall=2
meas tran ref_to_tap0n_fall trig v(ref) val=$&half rise=4 targ v(tap0n) val=$&half fall=2

* 20 to 80 % edges of tap 0 and tap 1
meas tran tap0p_rise trig v(tap0p) val=$&lo rise=2 targ v(tap0p) val=$&hi rise=2
meas tran tap0p_fall trig v(tap0p) val=$&hi fall=2 targ v(tap0p) val=$&lo fall=2
meas tran tap0n_rise trig v(tap0n) val=$&lo rise=2 targ v(tap0n) val=$&hi rise=2
meas tran tap0n_fall trig v(tap0n) val=$&hi fall=2 targ v(tap0n) val=$&lo fall=2
meas tran tap1p_rise trig v(tap1p) val=$&lo rise=2 targ v(tap1p) val=$&hi rise=2
meas tran tap1p_fall trig v(tap1p) val=$&hi fall=2 targ v(tap1p) val=$&lo fall=2
meas tran tap1_delay trig v(tap0p) val=$&half rise=2 targ v(tap1p) val=$&half rise=2

* crossing of P against N, tap 0 and tap 1
meas tran tap0_skew trig v(tap0p) val=$&half rise=2 targ v(tap0n) val=$&half fall=2
meas tran tap1_skew trig v(tap1p) val=$&half rise=2 targ v(tap1n) val=$&half fall=2
meas tran tap0_skew_fall trig v(tap0p) val=$&half fall=2 targ v(tap0n) val=$&half rise=2
meas tran tap1_skew_fall trig v(tap1p) val=$&half fall=2 targ v(tap1n) val=$&half rise=2
meas tran refo_delay trig v(ref) val=$&half rise=4 targ v(refo) val=$&half rise=4
meas tran refob_delay trig v(ref) val=$&half rise=4 targ v(refob) val=$&half fall=4
meas tran supply_current avg i(vdd) from=3n to=5n

let first_edge_shift_ps = (first_rise - ref_to_tap0p_rise) * 1e12
print first_edge_shift_ps
.endc
.end
