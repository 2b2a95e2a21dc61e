* Window comparator thresholds and response
.include header.spice
.include cells.spice

.param vmid={vdd/2} vhi={vdd/2+0.04} vlo={vdd/2-0.04}
.param span=0.015 tramp=60n tmove=20n
.param t1={tmove} t2={t1+tramp} t3={t2+tramp} t4={t3+tmove} t5={t4+tramp} t6={t5+tramp}
.param tstep={t6+tmove}

* Drive supplies and references
VDD vdd 0 {vdd}
VHI vhi 0 {vhi}
VLO vlo 0 {vlo}
VEN en 0 PWL(0 {vdd} {tstep+400n} {vdd} {tstep+400.1n} 0)

* Drive VC: 0.5 mV/ns ramps across each threshold, then 10 mV overdrive steps
VVC vcs 0 PWL(0 {vmid} {t1} {vhi-span} {t2} {vhi+span} {t3} {vhi-span}
+ {t4} {vlo+span} {t5} {vlo-span} {t6} {vlo+span} {tstep} {vmid}
+ {tstep+100n} {vmid} {tstep+100.02n} {vhi+0.01} {tstep+200n} {vhi+0.01} {tstep+200.02n} {vlo-0.01}
+ {tstep+300n} {vlo-0.01} {tstep+300.02n} {vmid})
RVC vcs vc 100
CVC vc 0 {200f*cspread}

XW vc vhi vlo above below en vdd 0 kielo_wcomp

* Load the outputs like synchroniser inputs
NLA1 abar above vdd vdd pmos_rvt l=20n nfin=2
NLA2 abar above 0 0 nmos_rvt l=20n nfin=2
NLB1 bbar below vdd vdd pmos_rvt l=20n nfin=2
NLB2 bbar below 0 0 nmos_rvt l=20n nfin=2
CLA abar 0 {0.3f*cspread}
CLB bbar 0 {0.3f*cspread}

* Keep the step at or under 10 ps. A coarser step stops on timestep too small when an output snaps.
.options method=trap
.tran 1p {tstep+500n} 0 10p

* Measure the thresholds against VHI and VLO
.meas tran above_rise find v(vc) when v(above)={vdd/2} rise=1
.meas tran above_fall find v(vc) when v(above)={vdd/2} fall=1
.meas tran below_rise find v(vc) when v(below)={vdd/2} rise=1
.meas tran below_fall find v(vc) when v(below)={vdd/2} fall=1
.meas tran above_rise_offset param='above_rise-vhi'
.meas tran above_fall_offset param='above_fall-vhi'
.meas tran below_rise_offset param='below_rise-vlo'
.meas tran below_fall_offset param='below_fall-vlo'
.meas tran above_hysteresis param='above_rise-above_fall'
.meas tran below_hysteresis param='below_fall-below_rise'

* Time each output from the start of its VC step
.meas tran above_delay_rise trig at={tstep+100n} targ v(above) val={vdd/2} rise=2
.meas tran above_delay_fall trig at={tstep+200n} targ v(above) val={vdd/2} fall=2
.meas tran below_delay_rise trig at={tstep+200n} targ v(below) val={vdd/2} rise=2
.meas tran below_delay_fall trig at={tstep+300n} targ v(below) val={vdd/2} fall=2

* Measure the supply current on and off
.meas tran idd_on avg i(vdd) from={tstep+350n} to={tstep+400n}
.meas tran idd_off avg i(vdd) from={tstep+450n} to={tstep+500n}
.meas tran above_off find v(above) at={tstep+500n}
.meas tran below_off find v(below) at={tstep+500n}
.end
