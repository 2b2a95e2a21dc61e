* Divide-by-4 testbench
.include header.spice
.include cells.spice
.options method=trap

* set the reference period, changed by the control loop
.param fck=1g
.param tper={1/fck}

VDD VDD 0 {vdd}
VSS VSS 0 0

* drive the buffered reference, rising at 1.5 T plus whole periods
* CK starts high, because with CK and RN both low the clock gate's stack node is held only by
* leakage and the operating point does not converge at ss and -40 C.
VCK CKS 0 PULSE({vdd} 0 {tper - 10p} 20p 20p {tper/2 - 20p} {tper})
RCK CKS CK 100

* clear until 2.2 T and again from 16.2 T, while Q is high
VRN RNS 0 PWL(0 0 {2.2*tper} 0 {2.2*tper + 20p} {vdd} {16.2*tper} {vdd} {16.2*tper + 20p} 0)
RRN RNS RN 100

* load the divider with a logic input
xdiv CK RN Q VDD VSS kielo_div4
NLN QL Q VSS VSS nmos_rvt l=20n nfin=2
NLP QL Q VDD VDD pmos_rvt l=20n nfin=2
CL QL VSS {0.5f*cspread}

.control
set noaskquit
foreach freq 1e9 600e6
  alterparam fck = $freq
  reset
  echo "running at $freq Hz"
  let tstop = 18.5 / $freq
  tran 1p $&tstop
  let half = v(vdd)[0] / 2
  let tper = 1 / $freq
  meas tran q_period trig v(q) val=$&half rise=2 targ v(q) val=$&half rise=3
  meas tran q_high trig v(q) val=$&half rise=2 targ v(q) val=$&half fall=2
  meas tran tcq trig v(ck) val=$&half rise=7 targ v(q) val=$&half rise=2
  meas tran clear_q trig v(rn) val=$&half fall=1 targ v(q) val=$&half fall=last
  let tclear = 2.2 * tper
  let tafter = 16.2 * tper + 100e-12
  meas tran q_in_reset max v(q) from=0 to=$&tclear
  meas tran q_after_clear max v(q) from=$&tafter to=$&tstop
  let ratio = q_period / tper
  let duty_pct = 100 * q_high / q_period
  let tcq_ps = tcq * 1e12
  let clear_q_ps = clear_q * 1e12
  print ratio duty_pct tcq_ps clear_q_ps q_in_reset q_after_clear
end
.endc
.end
