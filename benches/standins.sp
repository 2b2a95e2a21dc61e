* Behavioural stand-ins for the loop bring-up
* These bench-only models share the leaf cells' names and ports, so a deck can
* swap one for its transistor block. Bias currents travel as voltages here:
* VBN is I_B in units of 10 uA per volt, ICP the pump current likewise.

.param sv_gain=60 sv_ibscale=1e-5

* starved pseudo-differential cell with a five-band load
.subckt kielo_dcell INP INN OUTP OUTN VBN VBP BAND1 BAND2 BAND3 BAND4 VDD VSS
.param unitc=25f stepc=11f
Bload_p VSS OUTP I = {sv_ibscale}*2.2*V(VBN)*((0.5+0.5*tanh(sv_gain*(vdd/2-V(INN))))*(0.5+0.5*tanh(sv_gain*(vdd-0.02-V(OUTP))))
+ - (0.5+0.5*tanh(sv_gain*(V(INN)-vdd/2)))*(0.5+0.5*tanh(sv_gain*(V(OUTP)-0.02))))
Bload_n VSS OUTN I = {sv_ibscale}*2.2*V(VBN)*((0.5+0.5*tanh(sv_gain*(vdd/2-V(INP))))*(0.5+0.5*tanh(sv_gain*(vdd-0.02-V(OUTN))))
+ - (0.5+0.5*tanh(sv_gain*(V(INP)-vdd/2)))*(0.5+0.5*tanh(sv_gain*(V(OUTN)-0.02))))
Cp OUTP VSS C = {unitc}
Cn OUTN VSS C = {unitc}
Bcp OUTP VSS I = {stepc}*ddt(V(OUTP))*(V(BAND1)+V(BAND2)+V(BAND3)+V(BAND4))/vdd
Bcn OUTN VSS I = {stepc}*ddt(V(OUTN))*(V(BAND1)+V(BAND2)+V(BAND3)+V(BAND4))/vdd
.ends kielo_dcell

* bias: DAC, VC gain, pump current and ladder
.subckt kielo_bias VC D0 D1 D2 D3 D4 D5 D6 D7 BAND1 BAND2 BAND3 BAND4 EN VBN VBP ICP VMID VHI VLO VDD VSS
Bcode code VSS V = (V(D0)+2*V(D1)+4*V(D2)+8*V(D3)+16*V(D4)+32*V(D5)+64*V(D6)+128*V(D7))/vdd
Bbn VBN VSS V = V(EN)/vdd*5e-8*(384+V(code))*(1+0.6*(V(VC)-V(VMID)))/{sv_ibscale}
Bbp VBP VSS V = V(VBN)
Bband nband VSS V = (V(BAND1)+V(BAND2)+V(BAND3)+V(BAND4))/vdd
Bcp ICP VSS V = V(EN)/vdd*1.0*5e-8*(384+V(code))*pow(1.45,-V(nband))/{sv_ibscale}
Bmid VMID VSS V = vdd/2
Bhi VHI VSS V = vdd/2+0.04
Blo VLO VSS V = vdd/2-0.04
.ends kielo_bias

* pump with preset
.subckt kielo_cp UP UPB DN DNB ICP EN PRESET VMID VC VDD VSS
Bpump VSS VC I = V(EN)/vdd*V(ICP)*{sv_ibscale}*(0.5+0.5*tanh(sv_gain*(V(UP)-vdd/2)) - 0.5-0.5*tanh(sv_gain*(V(DN)-vdd/2)))
Bpre VC VMID I = (V(VC)-V(VMID))*1e-3*(0.5+0.5*tanh(sv_gain*(V(PRESET)-vdd/2)))
Cc VC VSS {200f*cspread}
.ends kielo_cp

* window comparator
.subckt kielo_wcomp VC VHI VLO ABOVE BELOW EN VDD VSS
Ba ABOVE VSS V = V(EN)/vdd*vdd*(0.5+0.5*tanh(200*(V(VC)-V(VHI))))
Bb BELOW VSS V = V(EN)/vdd*vdd*(0.5+0.5*tanh(200*(V(VLO)-V(VC))))
.ends kielo_wcomp

* reference buffer and line gate
.subckt kielo_refbuf REF LINE_EN TAP0P TAP0N REFO REFOB VBN VBP VDD VSS
Bo REFO VSS V = vdd*(0.5+0.5*tanh(sv_gain*(V(REF)-vdd/2)))
Bob REFOB VSS V = vdd-V(REFO)
Bg gate VSS V = vdd*(0.5+0.5*tanh(sv_gain*(V(REF)-vdd/2)))*(0.5+0.5*tanh(sv_gain*(V(LINE_EN)-vdd/2)))
Rp gate TAP0P 1k
Cp TAP0P VSS 40f
Bn TAP0N VSS V = vdd-V(TAP0P)
.ends kielo_refbuf

* edge combiner and buffer
.subckt kielo_combiner TAP0P TAP1P TAP2P TAP3P TAP4P TAP5P TAP6P TAP7P TAP8P
+ TAP0N TAP1N TAP2N TAP3N TAP4N TAP5N TAP6N TAP7N TAP8N CKI VDD VSS
.func hi(x) {0.5+0.5*tanh(sv_gain*(x-vdd/2))}
Bc ckx VSS V = vdd*(1-(1-hi(V(TAP0P))*(1-hi(V(TAP1P))))*(1-hi(V(TAP2P))*(1-hi(V(TAP3P))))
+ *(1-hi(V(TAP4P))*(1-hi(V(TAP5P))))*(1-hi(V(TAP6P))*(1-hi(V(TAP7P)))))
Rc ckx CKI 100
Cc CKI VSS 20f
.ends kielo_combiner

.subckt kielo_obuf A EN Y VDD VSS
By y0 VSS V = vdd*(0.5+0.5*tanh(sv_gain*(V(A)-vdd/2)))*(0.5+0.5*tanh(sv_gain*(V(EN)-vdd/2)))
Ry y0 Y 200
Cy Y VSS 10f
.ends kielo_obuf

* PFD from digital flops with a reset delay
.subckt kielo_pfd REF FB EN UP UPB DN DNB VDD VSS
Ain [REF FB EN] [dref dfb den] sv_adc
Aup one dref zero clear q_up qb_up sv_dff
Adn one dfb zero clear q_dn qb_dn sv_dff
Aclr [q_up q_dn] rst sv_and
Ainv den nden sv_inv
.model sv_inv d_inverter rise_delay=1p fall_delay=1p
Anr [rst nden] clear sv_or
Aout [q_up qb_up q_dn qb_dn] [UP UPB DN DNB] sv_dac
Aone one sv_one
.model sv_one d_pullup
.model sv_adc adc_bridge in_low={vdd*0.45} in_high={vdd*0.55} rise_delay=1p fall_delay=1p
.model sv_dac dac_bridge out_low=0 out_high={vdd} t_rise=15p t_fall=15p input_load=1e-15
.model sv_dff d_dff clk_delay=10p set_delay=10p reset_delay=10p rise_delay=5p fall_delay=5p ic=0
.model sv_and d_and rise_delay=20p fall_delay=20p
.model sv_or d_or rise_delay=1p fall_delay=1p
Azero zero sv_zero
.model sv_zero d_pulldown
.ends kielo_pfd

* retiming flop with clear
.subckt kielo_rtflop D CK RN Q QB VDD VSS
Ain [D CK RN] [dd dck drn] sv_adc
Ainv drn rst sv_inv
.model sv_inv d_inverter rise_delay=1p fall_delay=1p
Af dd dck zero rst dq dqb sv_dff
Azero zero sv_zero
.model sv_zero d_pulldown
Aout [dq dqb] [Q QB] sv_dac
Aone one sv_one
.model sv_one d_pullup
.model sv_adc adc_bridge in_low={vdd*0.45} in_high={vdd*0.55} rise_delay=1p fall_delay=1p
.model sv_dac dac_bridge out_low=0 out_high={vdd} t_rise=15p t_fall=15p input_load=1e-15
.model sv_dff d_dff clk_delay=15p set_delay=15p reset_delay=15p rise_delay=5p fall_delay=5p ic=0
.ends kielo_rtflop

* divide by four
.subckt kielo_div4 CK RN Q VDD VSS
Ain [CK RN] [dck drn] sv_adc
Ainv drn rst sv_inv
.model sv_inv d_inverter rise_delay=1p fall_delay=1p
Af1 q1b dck zero rst q1 q1b sv_dff
Af2 q2b q1b zero rst q2 q2b sv_dff
Azero zero sv_zero
.model sv_zero d_pulldown
Aout [q2] [Q] sv_dac
Aone one sv_one
.model sv_one d_pullup
.model sv_adc adc_bridge in_low={vdd*0.45} in_high={vdd*0.55} rise_delay=1p fall_delay=1p
.model sv_dac dac_bridge out_low=0 out_high={vdd} t_rise=15p t_fall=15p input_load=1e-15
.model sv_dff d_dff clk_delay=15p set_delay=15p reset_delay=15p rise_delay=5p fall_delay=5p ic=0
.ends kielo_div4

* line of eight cells
.subckt kielo_line TAP0P TAP0N TAP1P TAP1N TAP2P TAP2N TAP3P TAP3N TAP4P TAP4N TAP5P TAP5N
+ TAP6P TAP6N TAP7P TAP7N TAP8P TAP8N VBN VBP BAND1 BAND2 BAND3 BAND4 VDD VSS
x1 TAP0P TAP0N TAP1P TAP1N VBN VBP BAND1 BAND2 BAND3 BAND4 VDD VSS kielo_dcell
x2 TAP1P TAP1N TAP2P TAP2N VBN VBP BAND1 BAND2 BAND3 BAND4 VDD VSS kielo_dcell
x3 TAP2P TAP2N TAP3P TAP3N VBN VBP BAND1 BAND2 BAND3 BAND4 VDD VSS kielo_dcell
x4 TAP3P TAP3N TAP4P TAP4N VBN VBP BAND1 BAND2 BAND3 BAND4 VDD VSS kielo_dcell
x5 TAP4P TAP4N TAP5P TAP5N VBN VBP BAND1 BAND2 BAND3 BAND4 VDD VSS kielo_dcell
x6 TAP5P TAP5N TAP6P TAP6N VBN VBP BAND1 BAND2 BAND3 BAND4 VDD VSS kielo_dcell
x7 TAP6P TAP6N TAP7P TAP7N VBN VBP BAND1 BAND2 BAND3 BAND4 VDD VSS kielo_dcell
x8 TAP7P TAP7N TAP8P TAP8N VBN VBP BAND1 BAND2 BAND3 BAND4 VDD VSS kielo_dcell
.ends kielo_line
